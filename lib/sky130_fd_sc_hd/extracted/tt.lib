/* written by `uvtau run` from its own ngspice runs (extracted view, corner tt); do not edit.
   Left out of this file, and so neither timed nor checked by a tool that reads it:
   sky130_fd_sc_hd__dfxtp_1 setup_rising: its unseen-point check misses (9.02 ps, 7.38 percent, at 0.875 and 1 ns); median 20.3 percent against the kit, bound 10
   sky130_fd_sc_hd__dfxtp_1 hold_rising: its unseen-point check misses (3.59 ps, 7.31 percent, at 0.75 and 0.1019 ns); median 16.2 percent against the kit, bound 10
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
      capacitance : 0.002017666389;
      rise_capacitance : 0.002038988889;
      fall_capacitance : 0.001996343889;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001796270278;
      rise_capacitance : 0.001830467778;
      fall_capacitance : 0.001762072778;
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
            "0.2717215, 0.2789372, 0.2960658, 0.3384282, 0.4471488, 0.7293655, 1.46721", \
            "0.276491, 0.2837072, 0.3008354, 0.343198, 0.4519185, 0.7341353, 1.47198", \
            "0.2875349, 0.2947514, 0.3118796, 0.3542423, 0.4629625, 0.7451797, 1.483025", \
            "0.3128002, 0.3200186, 0.3371445, 0.3795084, 0.4882292, 0.770447, 1.508292", \
            "0.3584423, 0.3656603, 0.382789, 0.4251503, 0.5338666, 0.8160878, 1.553936", \
            "0.4210987, 0.4283213, 0.4454546, 0.4878114, 0.5965266, 0.8787522, 1.616608", \
            "0.4939319, 0.5011667, 0.5183078, 0.5606537, 0.6693629, 0.9516047, 1.689479" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.02557278, 0.03315258, 0.05381726, 0.1108389, 0.2633292, 0.6640933, 1.715189", \
            "0.02557559, 0.03315204, 0.05381499, 0.1108379, 0.2633258, 0.6640927, 1.715189", \
            "0.02557698, 0.03315263, 0.053815, 0.110839, 0.2633246, 0.6640803, 1.715189", \
            "0.02560709, 0.03316283, 0.0538107, 0.1108402, 0.2633288, 0.6640894, 1.715189", \
            "0.02558767, 0.03316111, 0.05381865, 0.1108413, 0.2633255, 0.6640809, 1.715189", \
            "0.02562617, 0.033199, 0.05384785, 0.1108477, 0.2633332, 0.6640945, 1.715194", \
            "0.02574924, 0.03327621, 0.05390839, 0.110863, 0.2633367, 0.6640843, 1.715193" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.2869565, 0.2922474, 0.3033458, 0.3259244, 0.3755443, 0.4988277, 0.818938", \
            "0.2916742, 0.2969678, 0.3080644, 0.3306442, 0.3802639, 0.5035477, 0.8237662", \
            "0.3025311, 0.3078274, 0.3189221, 0.3415032, 0.3911228, 0.5144073, 0.8348508", \
            "0.3272964, 0.3325879, 0.3436819, 0.3662636, 0.4158841, 0.5391691, 0.8600217", \
            "0.3715837, 0.37688, 0.3879762, 0.4105563, 0.4601757, 0.5834626, 0.9048694", \
            "0.4315904, 0.4368922, 0.4479846, 0.4705688, 0.5201892, 0.6434756, 0.9652748", \
            "0.4991892, 0.5044839, 0.5155834, 0.5381698, 0.5877933, 0.7110796, 1.032957" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01826568, 0.02198598, 0.03074413, 0.05246051, 0.1102602, 0.2691251, 0.6921036", \
            "0.01826411, 0.02198903, 0.03074562, 0.05245705, 0.1102621, 0.2691259, 0.6921044", \
            "0.01828078, 0.02198916, 0.03074413, 0.05245432, 0.1102639, 0.2691261, 0.6920984", \
            "0.01830636, 0.0219544, 0.03075398, 0.05246507, 0.1102607, 0.269126, 0.6921031", \
            "0.01827832, 0.0219924, 0.03074709, 0.05245561, 0.1102636, 0.2691263, 0.6921031", \
            "0.01830878, 0.02198294, 0.0307411, 0.05245431, 0.1102649, 0.2691268, 0.6921042", \
            "0.01832406, 0.02197752, 0.03076894, 0.05247456, 0.1102653, 0.2691275, 0.692102" \
          );
        }
      }
    }
  }
}
