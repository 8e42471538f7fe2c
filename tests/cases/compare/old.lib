/* compare test library: the library of the old side-state rule */
library (compare_old) {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.2, 0.3", \
                        "0.4, 0.5");
                }
                rise_transition ("delay_2x2_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.05, 0.1", \
                        "0.2, 0.3");
                    ecsm_waveform ("w_1_1") {
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.36, 0.9, 1.44");
                        values ("0.15, 0.2, 0.25");
                    }
                    ecsm_waveform ("w_1_2") {
                        index_1 ("0.01");
                        index_2 ("0.3");
                        index_3 ("0.36, 0.9, 1.44");
                        values ("0.2, 0.3, 0.4");
                    }
                    ecsm_waveform ("w_2_1") {
                        index_1 ("1.5");
                        index_2 ("0.0005");
                        index_3 ("0.36, 0.9, 1.44");
                        values ("0.3, 0.4, 0.5");
                    }
                    ecsm_waveform ("w_2_2") {
                        index_1 ("1.5");
                        index_2 ("0.3");
                        index_3 ("0.36, 0.9, 1.44");
                        values ("0.4, 0.5, 0.7");
                    }
                }
                cell_fall ("delay_2x2_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.25, 0.35", \
                        "0.3, 0.45");
                }
                fall_transition ("delay_2x2_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.04, 0.09", \
                        "0.15, 0.25");
                    ecsm_waveform ("w_1_1") {
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.36, 0.9, 1.44");
                        values ("0.3, 0.25, 0.2");
                    }
                    ecsm_waveform ("w_1_2") {
                        index_1 ("0.01");
                        index_2 ("0.3");
                        index_3 ("0.36, 0.9, 1.44");
                        values ("0.45, 0.35, 0.25");
                    }
                    ecsm_waveform ("w_2_1") {
                        index_1 ("1.5");
                        index_2 ("0.0005");
                        index_3 ("0.36, 0.9, 1.44");
                        values ("0.2, 0.1, 0.01");
                    }
                    ecsm_waveform ("w_2_2") {
                        index_1 ("1.5");
                        index_2 ("0.3");
                        index_3 ("0.36, 0.9, 1.44");
                        values ("0.1, 0.05, -0.04");
                    }
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                when : "CLK";
                cell_fall ("delay_2x2_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.3, 0.4", \
                        "0.5, 0.6");
                }
                fall_transition ("delay_2x2_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.04, 0.09", \
                        "0.15, 0.25");
                }
            }
        }
    }
}
