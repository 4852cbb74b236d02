/* written by `uvtau run` from its own ngspice runs (extracted view, corner tt); do not edit.
   Left out of this file, and so neither timed nor checked by a tool that reads it:
   sky130_fd_sc_hd__dfxtp_1 setup_rising: its unseen-point check misses (9.00 ps, 7.36 percent, at 0.875 and 1 ns); median 20.2 percent against the kit, bound 10
   sky130_fd_sc_hd__dfxtp_1 hold_rising: its unseen-point check misses (3.57 ps, 7.28 percent, at 0.75 and 0.1019 ns); median 16.1 percent against the kit, bound 10
   sky130_fd_sc_hd__dfxtp_1 min_pulse_width: median 17.2 percent against the kit, bound 10 */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  lu_table_template ("delay_template_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.0020190825;
      rise_capacitance : 0.00203878;
      fall_capacitance : 0.001999385;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001836009167;
      rise_capacitance : 0.001867979444;
      fall_capacitance : 0.001804038889;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.2717076, 0.2789249, 0.2960529, 0.3384131, 0.4471308, 0.7293485, 1.467193", \
            "0.2764923, 0.2837091, 0.300834, 0.3431944, 0.451915, 0.7341321, 1.471976", \
            "0.2875384, 0.2947562, 0.3118842, 0.3542444, 0.4629621, 0.7451797, 1.483025", \
            "0.3128067, 0.320025, 0.3371535, 0.3795134, 0.4882307, 0.7704492, 1.508295", \
            "0.3584497, 0.3656689, 0.3827976, 0.425156, 0.5338718, 0.8160913, 1.553939", \
            "0.4211099, 0.4283341, 0.4454668, 0.4878215, 0.5965341, 0.8787604, 1.616616", \
            "0.4939379, 0.5011717, 0.5183123, 0.5606579, 0.6693647, 0.951607, 1.689481" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.02560356, 0.03317697, 0.05383052, 0.1108456, 0.2633258, 0.6640884, 1.715187", \
            "0.02563347, 0.0331809, 0.05381719, 0.1108374, 0.2633252, 0.6640865, 1.715186", \
            "0.02560263, 0.03318261, 0.05383239, 0.1108457, 0.2633292, 0.6640854, 1.715188", \
            "0.02560688, 0.03318698, 0.05383497, 0.1108465, 0.2633324, 0.6640878, 1.715187", \
            "0.02561055, 0.03319334, 0.05383854, 0.1108475, 0.2633317, 0.6640881, 1.715187", \
            "0.02566174, 0.0332227, 0.0538609, 0.1108542, 0.2633359, 0.6640952, 1.715194", \
            "0.02579648, 0.03329551, 0.05391439, 0.1108745, 0.2633362, 0.6640806, 1.715193" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.2869478, 0.292239, 0.3033273, 0.3259109, 0.3755313, 0.4988141, 0.8189237", \
            "0.2916666, 0.2969629, 0.3080641, 0.3306442, 0.3802632, 0.503547, 0.8237643", \
            "0.3025355, 0.3078335, 0.3189236, 0.3415069, 0.3911271, 0.5144118, 0.8348533", \
            "0.3272924, 0.3325903, 0.3436886, 0.3662705, 0.4158897, 0.539176, 0.8600278", \
            "0.371597, 0.3768868, 0.3879791, 0.4105634, 0.4601838, 0.58347, 0.9048753", \
            "0.4316043, 0.4368958, 0.4479901, 0.4705755, 0.5201964, 0.6434835, 0.9652825", \
            "0.4991931, 0.5044897, 0.5155908, 0.5381789, 0.587802, 0.7110889, 1.032964" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01832489, 0.02201009, 0.0307753, 0.0524534, 0.1102709, 0.2691253, 0.6920937", \
            "0.01831252, 0.02200228, 0.03076252, 0.05248488, 0.1102617, 0.2691227, 0.6920991", \
            "0.01832112, 0.02197815, 0.03076787, 0.05246931, 0.110268, 0.2691259, 0.6921039", \
            "0.01829125, 0.02198613, 0.03075487, 0.05248299, 0.1102606, 0.2691257, 0.6921039", \
            "0.01834165, 0.02202673, 0.03078445, 0.05245998, 0.1102722, 0.2691267, 0.6921042", \
            "0.01834742, 0.02203368, 0.03078912, 0.05246491, 0.1102722, 0.26913, 0.692105", \
            "0.01836431, 0.02205235, 0.03080087, 0.05248383, 0.1102761, 0.2691299, 0.6921016" \
          );
        }
      }
    }
  }
}
