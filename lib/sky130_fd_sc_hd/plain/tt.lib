/* written by `uvtau run` from its own ngspice runs (plain view, corner tt); do not edit.
   Left out of this file, and so neither timed nor checked by a tool that reads it:
   sky130_fd_sc_hd__dfxtp_1 hold_rising: median 38.9 percent against the kit, bound 25
   sky130_fd_sc_hd__dfxtp_1 setup_rising: median 29.1 percent against the kit, bound 25
   sky130_fd_sc_hd__dfxtp_1 min_pulse_width: median 37.6 percent against the kit, bound 25 */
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
      capacitance : 0.001332318889;
      rise_capacitance : 0.001333263333;
      fall_capacitance : 0.001331374444;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001080672222;
      rise_capacitance : 0.001092776111;
      fall_capacitance : 0.001068568333;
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
            "0.1680343, 0.1754492, 0.1925091, 0.234776, 0.3432118, 0.6251368, 1.36285", \
            "0.1727116, 0.1801266, 0.1971878, 0.2394546, 0.3478901, 0.629815, 1.367528", \
            "0.1834324, 0.1908515, 0.2079099, 0.250177, 0.3586124, 0.6405367, 1.37825", \
            "0.2039727, 0.21139, 0.2284484, 0.2707142, 0.3791481, 0.6610735, 1.398788", \
            "0.2321667, 0.2395852, 0.2566427, 0.2989082, 0.4073414, 0.6892691, 1.426986", \
            "0.2644141, 0.2718392, 0.288894, 0.3311554, 0.439586, 0.7215181, 1.459239", \
            "0.2865381, 0.2939684, 0.3110193, 0.3532684, 0.4616979, 0.7436474, 1.48138" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01478632, 0.0225199, 0.04367985, 0.1014117, 0.2541896, 0.6551464, 1.706314", \
            "0.01478463, 0.02251416, 0.0436857, 0.101413, 0.25419, 0.6551443, 1.706314", \
            "0.01474836, 0.02251398, 0.04369156, 0.101407, 0.2541885, 0.6551427, 1.706315", \
            "0.01479585, 0.02252942, 0.04367573, 0.1014168, 0.2541888, 0.6551437, 1.706316", \
            "0.01476655, 0.02253051, 0.04369581, 0.1014115, 0.2541887, 0.6551428, 1.706316", \
            "0.01480464, 0.02255124, 0.04369881, 0.1014093, 0.2541864, 0.6551427, 1.706317", \
            "0.01485449, 0.02258782, 0.04371444, 0.1014162, 0.2541882, 0.6551403, 1.706317" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.1500782, 0.1555707, 0.1660945, 0.1871317, 0.2352559, 0.3582158, 0.6783515", \
            "0.1547115, 0.1602082, 0.1707289, 0.1917657, 0.2398902, 0.3628502, 0.6830932", \
            "0.1654989, 0.1709845, 0.1815111, 0.2025466, 0.2506714, 0.3736315, 0.6940984", \
            "0.1852576, 0.1907435, 0.2012707, 0.2223061, 0.2704308, 0.3933921, 0.7142636", \
            "0.2115528, 0.2170334, 0.2275642, 0.2485996, 0.296724, 0.4196865, 0.7411033", \
            "0.2403866, 0.2458701, 0.2564013, 0.2774388, 0.3255647, 0.4485271, 0.7703291", \
            "0.2540056, 0.2595044, 0.2700345, 0.2910756, 0.3392026, 0.4621662, 0.7840439" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01083813, 0.01458248, 0.02324781, 0.04517031, 0.1043706, 0.2648857, 0.6882039", \
            "0.01086211, 0.01457796, 0.02324413, 0.0451698, 0.1043705, 0.2648835, 0.6882036", \
            "0.01088236, 0.01456083, 0.02325292, 0.04516515, 0.1043691, 0.2648861, 0.6882033", \
            "0.0108842, 0.01455906, 0.02325359, 0.04516464, 0.1043689, 0.2648852, 0.6882009", \
            "0.01089053, 0.01454348, 0.02325069, 0.04517104, 0.1043672, 0.2648872, 0.6882022", \
            "0.01089438, 0.01453624, 0.02326581, 0.04516467, 0.1043651, 0.2648871, 0.688202", \
            "0.01086192, 0.01459178, 0.02327314, 0.04517388, 0.1043726, 0.2648884, 0.6882021" \
          );
        }
      }
    }
  }
}
