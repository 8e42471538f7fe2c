library ("demo_asym__tt_025C_1v80") {
    define(driver_model,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    /* Templates */
    lu_table_template ("constraint_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del_1_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0200000000, 0.2000000000, 1.2000000000");
        index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 60.000000000;
    input_threshold_pct_rise : 40.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 55.000000000;
    output_threshold_pct_rise : 45.000000000;
    slew_derate_from_library : 0.6000000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall :  70.00000000;
    slew_upper_threshold_pct_rise :  90.00000000;

    cell ("demo_hd__dlat_1") {
        area : 15.014400000;
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "GATE";
                rise_constraint ("constraint_2_2") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0100000000, 1.0000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.1500000000, 0.2500000000");
                }
                timing_type : "setup_falling";
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                cell_fall ("del_1_3_4") {
                    index_1("0.0200000000, 0.2000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
                    values("0.31, 0.33, 0.38, 0.52", \
                        "0.35, 0.37, 0.42, 0.56", \
                        "0.51, 0.53, 0.58, 0.72");
                }
                cell_rise ("del_1_3_4") {
                    values("0.28, 0.30, 0.36, 0.55", \
                        "0.32, 0.34, 0.40, 0.59", \
                        "0.47, 0.49, 0.55, 0.74");
                }
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
