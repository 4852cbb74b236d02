library ("nokit__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    operating_conditions ("tt_025C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 49.000000000;
    input_threshold_pct_rise : 51.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 48.000000000;
    output_threshold_pct_rise : 52.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 19.000000000;
    slew_lower_threshold_pct_rise : 21.000000000;
    slew_upper_threshold_pct_fall : 81.000000000;
    slew_upper_threshold_pct_rise : 79.000000000;

    cell ("nokit__pass") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.1000000000, 0.2000000000", \
                           "0.3000000000, 0.4000000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0200000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.1000000000, 0.2000000000", \
                           "0.3000000000, 0.4000000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
        }
    }
}
