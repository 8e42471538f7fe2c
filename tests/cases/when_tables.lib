/* when_arcs test library: when groups with whole, garbled and short tables */
library (nokit_when) {
    time_unit : "1ns";
    cell ("nokit_xor2") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B";
                cell_rise ("delay_3x2") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.001, 0.05");
                    values ("1.0, 2.0", \
                        "3.0, 5.0", \
                        "7.0, 11.0");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.05");
                    values ("1.0, 2.0", \
                        "3.0, x");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.05");
                    values ("1.0, 2.0");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "A";
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "A";
            }
        }
    }
}
