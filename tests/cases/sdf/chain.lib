/* tests/cases/sdf/chain.lib: five cells with hand-chosen 2x2 tables, every corner different */
library ("sdf_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template ("t2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("dfrtp_4") {
    area : 1;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00165;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0016;
      clock : "true";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.00175;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0017;
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.0034;
      rise_capacitance : 0.0035;
      fall_capacitance : 0.0033;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.2, 0.3", "0.25, 0.37");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.22, 0.33", "0.27, 0.41");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.02, 0.08", "0.03, 0.1");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.015, 0.06", "0.025, 0.075");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "clear";
        timing_sense : "positive_unate";
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.15, 0.25", "0.18, 0.29");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.05, 0.12", "0.07, 0.15");
        }
      }
    }
  }
  cell ("inv_1") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.0019;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0018;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.03, 0.09", "0.06, 0.13");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.02, 0.07", "0.05, 0.11");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.02, 0.1", "0.04, 0.12");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.015, 0.07", "0.03, 0.09");
        }
      }
    }
  }
  cell ("nand2_1") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.04, 0.1", "0.07, 0.15");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.03, 0.08", "0.06, 0.12");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.03, 0.11", "0.05, 0.14");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.02, 0.06", "0.04, 0.09");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.05, 0.11", "0.08, 0.16");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.035, 0.085", "0.065, 0.125");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.04, 0.13", "0.06, 0.17");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.025, 0.07", "0.045, 0.1");
        }
      }
    }
  }
  cell ("nor2_1") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.0028;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0026;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B)";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.06, 0.16", "0.09, 0.21");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.025, 0.065", "0.055, 0.105");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.05, 0.2", "0.07, 0.24");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.02, 0.05", "0.035, 0.07");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.055, 0.15", "0.085, 0.2");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.03, 0.07", "0.06, 0.11");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.045, 0.19", "0.065, 0.23");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.022, 0.055", "0.04, 0.075");
        }
      }
    }
  }
  cell ("xor2_1") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.0024;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0023;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0026;
      rise_capacitance : 0.0027;
      fall_capacitance : 0.0025;
    }
    pin ("X") {
      direction : "output";
      function : "(A&!B) | (!A&B)";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.07, 0.15", "0.09, 0.19");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.08, 0.14", "0.1, 0.18");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.03, 0.12", "0.05, 0.15");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.02, 0.08", "0.03, 0.1");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.075, 0.14", "0.095, 0.2");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.04, 0.1", "0.06, 0.13");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.035, 0.13", "0.055, 0.16");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.018, 0.07", "0.028, 0.09");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.072, 0.152", "0.092, 0.192");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.082, 0.142", "0.102, 0.182");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.031, 0.121", "0.051, 0.151");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.021, 0.081", "0.031, 0.101");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.076, 0.141", "0.096, 0.201");
        }
        cell_fall ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.041, 0.101", "0.061, 0.131");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.036, 0.131", "0.056, 0.161");
        }
        fall_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.019, 0.071", "0.029, 0.091");
        }
      }
    }
  }
}
