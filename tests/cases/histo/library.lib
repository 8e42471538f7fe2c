/* histo test library: one cell of each kind, timing groups only */
library (histo_case) {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        latch ("IQ", "IQ_N") {
            enable : "!GATE_N";
            data_in : "D";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "falling_edge";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        clock_gating_integrated_cell : "latch_posedge";
        pin ("GCLK") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }
    cell ("odd_edge_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "rising_edge";
            }
        }
    }
    cell ("odd_ff_latch_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        latch ("IL", "IL_N") {
            enable : "CLK";
            data_in : "D";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
