/* written by `make release` (`uvtau run --release`) from its own ngspice runs (plain view, corner tt) in 2049 s of wall time on 6 cores, 86873 transients as counted in the ngspice logs of its 4780 decks (retries included); do not edit */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
  define ("violation_delay_degrade_pct", "timing", "float");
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
  lu_table_template ("delay_template_8x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("constraint_template_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("constraint_template_8x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("pulse_template_10") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 28.7776;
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
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.001333535;
      rise_capacitance : 0.00133364;
      fall_capacitance : 0.00133343;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001079782222;
      rise_capacitance : 0.001092768889;
      fall_capacitance : 0.001066795556;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.001922227778;
      rise_capacitance : 0.001916683333;
      fall_capacitance : 0.001927772222;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ( \
            "0.1821289063, 0.3393554688, 0.5981445312", \
            "0.2661132813, 0.4194335938, 0.6694335938", \
            "0.3032226563, 0.4506835937, 0.6938476563" \
          );
        }
      }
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
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.2227477, 0.2288323, 0.2436822, 0.2764249, 0.3535888, 0.5741868, 1.273644", \
            "0.227408, 0.2334926, 0.2483433, 0.2810853, 0.3582488, 0.5788466, 1.278305", \
            "0.2380256, 0.2441103, 0.2589604, 0.2917032, 0.3688671, 0.5894646, 1.288923", \
            "0.2584904, 0.2645752, 0.2794256, 0.3121686, 0.3893324, 0.6099306, 1.309389", \
            "0.2866764, 0.292762, 0.3076124, 0.3403578, 0.417522, 0.6381201, 1.337579", \
            "0.3190809, 0.3251667, 0.3400171, 0.3727627, 0.4499254, 0.6705247, 1.369985", \
            "0.3406637, 0.3467528, 0.3616087, 0.3943581, 0.4715186, 0.6921171, 1.391585" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.02668196, 0.03083449, 0.0417546, 0.07069372, 0.1600192, 0.4632837, 1.458009", \
            "0.02667267, 0.03082571, 0.04174767, 0.07069021, 0.1600195, 0.4632831, 1.458009", \
            "0.02668604, 0.03083333, 0.04173028, 0.07068893, 0.1600189, 0.4632836, 1.45801", \
            "0.02668476, 0.03083732, 0.041757, 0.07069539, 0.1600202, 0.4632838, 1.458009", \
            "0.02670553, 0.03085068, 0.04174913, 0.07069221, 0.1600186, 0.4632833, 1.458009", \
            "0.02670802, 0.03085308, 0.04175352, 0.0706957, 0.1600187, 0.4632835, 1.458009", \
            "0.02672682, 0.03087779, 0.04179311, 0.07072179, 0.1600316, 0.4632848, 1.458009" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.2873465, 0.2935376, 0.3083915, 0.3384142, 0.3947462, 0.5121913, 0.8232768", \
            "0.29198, 0.2981726, 0.3130263, 0.3430491, 0.3993808, 0.5168263, 0.8279829", \
            "0.3027503, 0.3089432, 0.3237983, 0.3538217, 0.4101531, 0.5276012, 0.8389035", \
            "0.3224401, 0.3286341, 0.3434924, 0.3735182, 0.4298501, 0.5472986, 0.8588511", \
            "0.3486286, 0.3548243, 0.3696824, 0.3997087, 0.4560435, 0.5734904, 0.8853483", \
            "0.377247, 0.3834417, 0.3983071, 0.42834, 0.4846771, 0.6021231, 0.9141533", \
            "0.3903441, 0.396543, 0.4114114, 0.4414495, 0.4977886, 0.6152379, 0.9273007" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.03750598, 0.04077378, 0.04879663, 0.06572453, 0.1047416, 0.2177363, 0.6013577", \
            "0.03750386, 0.04077211, 0.04879484, 0.06572338, 0.1047436, 0.217738, 0.6013541", \
            "0.03750149, 0.04076818, 0.04879299, 0.06571957, 0.1047462, 0.2177432, 0.6013475", \
            "0.03750387, 0.04076965, 0.04879636, 0.06571887, 0.104747, 0.2177454, 0.6013361", \
            "0.03751793, 0.04078119, 0.04880528, 0.06572859, 0.1047459, 0.2177416, 0.6013204", \
            "0.03752637, 0.04078883, 0.04881339, 0.06573248, 0.1047482, 0.2177435, 0.6013107", \
            "0.03752867, 0.04079696, 0.04882432, 0.06573683, 0.1047558, 0.2177495, 0.6013127" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall ("delay_template_8x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.2107008, 0.217132, 0.2326208, 0.2630377, 0.3172063, 0.4213701, 0.7266355", \
            "0.2165874, 0.2230093, 0.2385193, 0.268797, 0.3230562, 0.4272252, 0.732491", \
            "0.2304559, 0.2368617, 0.2524202, 0.2823103, 0.336801, 0.4409728, 0.7462405", \
            "0.263075, 0.2694877, 0.285303, 0.3144584, 0.3690372, 0.4732081, 0.778482", \
            "0.3400287, 0.3467369, 0.3609675, 0.390043, 0.4445583, 0.5487318, 0.8540345", \
            "0.427349, 0.4321744, 0.4463092, 0.4777734, 0.5322018, 0.6363735, 0.9417165", \
            "0.508964, 0.5157018, 0.5318337, 0.5639845, 0.6185881, 0.7226616, 1.027961", \
            "0.8146885, 0.8230501, 0.8435792, 0.8853011, 0.9486318, 1.05359, 1.358218" \
          );
        }
        fall_transition ("delay_template_8x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.04049463, 0.04391871, 0.05182061, 0.06909857, 0.09587935, 0.1985574, 0.5912292", \
            "0.04051092, 0.04395681, 0.0517235, 0.06909469, 0.09587657, 0.1985605, 0.5912301", \
            "0.04054014, 0.04405212, 0.05147856, 0.0690982, 0.09588272, 0.1985593, 0.591225", \
            "0.04081537, 0.04426232, 0.05125473, 0.06909921, 0.09589221, 0.1985594, 0.5912179", \
            "0.03985499, 0.0426826, 0.05122516, 0.06909606, 0.09593987, 0.198568, 0.5912037", \
            "0.03921174, 0.04273159, 0.05128529, 0.06920468, 0.09602244, 0.1985778, 0.5911925", \
            "0.04397172, 0.04718955, 0.05504501, 0.07163031, 0.09681906, 0.1986842, 0.5911887", \
            "0.06864921, 0.07202766, 0.08116897, 0.09942277, 0.1123818, 0.2026156, 0.5917633" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dfstp_2") {
    area : 26.2752;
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
      preset : "!SET_B";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.001333529444;
      rise_capacitance : 0.001333582222;
      fall_capacitance : 0.001333476667;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001873729722;
      rise_capacitance : 0.001883241111;
      fall_capacitance : 0.001864218333;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SET_B") {
      direction : input;
      capacitance : 0.002024424167;
      rise_capacitance : 0.002016165556;
      fall_capacitance : 0.002032682778;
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
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.3172413, 0.3232386, 0.3363033, 0.3681162, 0.4575778, 0.7164144, 1.470268", \
            "0.3219398, 0.3279373, 0.3410043, 0.3728168, 0.4622784, 0.7211151, 1.474968", \
            "0.33216, 0.338159, 0.3512261, 0.3830387, 0.4725022, 0.7313376, 1.485191", \
            "0.3513459, 0.357343, 0.3704082, 0.4022214, 0.4916844, 0.7505188, 1.504372", \
            "0.3778472, 0.3838456, 0.3969136, 0.4287258, 0.5181889, 0.7770236, 1.530877", \
            "0.4080323, 0.4140342, 0.4271061, 0.4589184, 0.5483813, 0.8072165, 1.56107", \
            "0.4286204, 0.4346204, 0.447692, 0.4795048, 0.5689659, 0.8278004, 1.581655" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.01809096, 0.02212114, 0.03413887, 0.07412556, 0.1988389, 0.5659377, 1.639565", \
            "0.01807253, 0.02211189, 0.03413526, 0.07412231, 0.1988378, 0.5659375, 1.639564", \
            "0.01806838, 0.02208672, 0.03411065, 0.07413445, 0.1988406, 0.5659383, 1.639565", \
            "0.01810967, 0.02212507, 0.03413776, 0.07413209, 0.1988433, 0.5659379, 1.639569", \
            "0.01805636, 0.02210176, 0.03413064, 0.07412439, 0.1988422, 0.5659379, 1.63957", \
            "0.01801576, 0.02208441, 0.03412627, 0.07413305, 0.1988439, 0.5659388, 1.639569", \
            "0.01806272, 0.0221194, 0.03414278, 0.0741272, 0.1988399, 0.565939, 1.639569" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.2041486, 0.2083925, 0.2173343, 0.2355371, 0.2771518, 0.3902825, 0.7173819", \
            "0.208761, 0.21302, 0.2219587, 0.2401638, 0.281779, 0.3949095, 0.7221209", \
            "0.2195333, 0.2237951, 0.2327276, 0.2509341, 0.2925499, 0.4056804, 0.7331241", \
            "0.239497, 0.2437568, 0.2526925, 0.270899, 0.3125143, 0.4256455, 0.7535068", \
            "0.2663315, 0.2705877, 0.2795213, 0.2977281, 0.339344, 0.452475, 0.7808835", \
            "0.296108, 0.3003707, 0.3093034, 0.3275111, 0.3691273, 0.4822589, 0.811035", \
            "0.3112526, 0.3155281, 0.3244639, 0.3426732, 0.3842915, 0.4974233, 0.8262653" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.01234424, 0.01481172, 0.02084461, 0.03697429, 0.08441707, 0.2301522, 0.6623708", \
            "0.01231698, 0.01482594, 0.02085529, 0.03696929, 0.08442076, 0.2301531, 0.662371", \
            "0.01228914, 0.01483652, 0.02086082, 0.0369639, 0.08442322, 0.2301536, 0.662371", \
            "0.01230713, 0.01483072, 0.02085835, 0.03696517, 0.08442194, 0.2301534, 0.6623702", \
            "0.01230529, 0.01483915, 0.02085967, 0.03696945, 0.08442387, 0.2301537, 0.66237", \
            "0.01235733, 0.01484272, 0.02085856, 0.0369755, 0.08441953, 0.2301522, 0.6623707", \
            "0.01230293, 0.01484656, 0.02087061, 0.03697095, 0.08442687, 0.2301542, 0.662371" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.2216701, 0.2266392, 0.2387246, 0.2704428, 0.3599962, 0.6186291, 1.372439", \
            "0.2267958, 0.2317629, 0.2438454, 0.2755635, 0.3651151, 0.6237453, 1.377554", \
            "0.2401329, 0.2450973, 0.2571767, 0.2888952, 0.3784458, 0.6370735, 1.39088", \
            "0.2726337, 0.2775999, 0.2896788, 0.3213928, 0.4109412, 0.6695657, 1.423367", \
            "0.3433548, 0.3483156, 0.3603918, 0.3921086, 0.4816587, 0.740274, 1.494068", \
            "0.4878631, 0.4928568, 0.50495, 0.5366389, 0.6261963, 0.8848641, 1.638708", \
            "0.7499597, 0.7553673, 0.7677124, 0.7991551, 0.8885039, 1.147371, 1.901481" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.01381438, 0.01817996, 0.03142074, 0.07309721, 0.1984054, 0.5657706, 1.63956", \
            "0.01387224, 0.01818071, 0.03142162, 0.07309317, 0.1984033, 0.5657732, 1.639563", \
            "0.01384202, 0.018198, 0.03143143, 0.07309562, 0.1984051, 0.5657725, 1.639565", \
            "0.01380377, 0.01818276, 0.03142323, 0.0730979, 0.1984078, 0.5657735, 1.639565", \
            "0.01387755, 0.01814698, 0.03141667, 0.07309751, 0.1984069, 0.5657729, 1.639565", \
            "0.01444119, 0.01870619, 0.03174253, 0.0731952, 0.1984314, 0.5657736, 1.639565", \
            "0.01623939, 0.02016813, 0.03262776, 0.07350462, 0.1985219, 0.565784, 1.639567" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 26.2752;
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
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.001332313889;
      rise_capacitance : 0.001333256667;
      fall_capacitance : 0.001331371111;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001282862222;
      rise_capacitance : 0.001334027778;
      fall_capacitance : 0.001231696667;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.001157769167;
      rise_capacitance : 0.001167326111;
      fall_capacitance : 0.001148212222;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.002272874722;
      rise_capacitance : 0.002261624444;
      fall_capacitance : 0.002284125;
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
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ( \
            "0.1678865, 0.1753109, 0.192412, 0.2348188, 0.3437209, 0.627131, 1.369443", \
            "0.1725509, 0.1799777, 0.1970773, 0.2394848, 0.3483861, 0.6317964, 1.374108", \
            "0.18323, 0.1906622, 0.207759, 0.2501675, 0.3590681, 0.6424787, 1.38479", \
            "0.20376, 0.2111859, 0.2282861, 0.2706922, 0.3795923, 0.6630031, 1.405316", \
            "0.2319962, 0.2394264, 0.2565223, 0.2989293, 0.407828, 0.691242, 1.433557", \
            "0.2643166, 0.271752, 0.2888459, 0.3312483, 0.4401445, 0.723563, 1.465882", \
            "0.2865105, 0.293951, 0.3110418, 0.3534326, 0.4623277, 0.7457632, 1.488094" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ( \
            "0.01478128, 0.02252773, 0.04374763, 0.1016774, 0.2551176, 0.6581948, 1.715922", \
            "0.0147673, 0.02251777, 0.04375309, 0.1016767, 0.2551169, 0.6581946, 1.715921", \
            "0.01476479, 0.02253746, 0.04375761, 0.1016738, 0.2551199, 0.658194, 1.715922", \
            "0.0147891, 0.02253199, 0.04374359, 0.1016818, 0.2551191, 0.6581958, 1.715922", \
            "0.01478926, 0.02255079, 0.0437605, 0.1016763, 0.2551195, 0.6581945, 1.715924", \
            "0.01481064, 0.02256469, 0.04376423, 0.1016722, 0.2551181, 0.6581948, 1.715924", \
            "0.01485864, 0.02259971, 0.04378121, 0.1016805, 0.2551208, 0.658189, 1.715924" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ( \
            "0.1501498, 0.1556485, 0.1661942, 0.187292, 0.2356152, 0.3592222, 0.6813226", \
            "0.1547794, 0.1602836, 0.1708261, 0.1919235, 0.2402463, 0.3638543, 0.6860641", \
            "0.1655568, 0.1710522, 0.1815985, 0.2026948, 0.2510178, 0.3746265, 0.6970638", \
            "0.1853006, 0.1907946, 0.2013417, 0.2224378, 0.2707609, 0.3943706, 0.7172209", \
            "0.2115617, 0.2170497, 0.2276015, 0.2486975, 0.297021, 0.4206309, 0.7440394", \
            "0.2403489, 0.2458362, 0.2563922, 0.2774903, 0.3258148, 0.4494254, 0.7732306", \
            "0.2539458, 0.2594474, 0.2699979, 0.2910992, 0.3394252, 0.4630361, 0.7869208" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ( \
            "0.01083113, 0.01458731, 0.023281, 0.04527005, 0.1047348, 0.2661136, 0.6920736", \
            "0.01085647, 0.0145858, 0.02326492, 0.04527184, 0.1047368, 0.2661135, 0.6920736", \
            "0.01087945, 0.01457195, 0.02327618, 0.04526983, 0.1047378, 0.2661161, 0.6920735", \
            "0.01088232, 0.0145692, 0.02327746, 0.04526931, 0.1047379, 0.2661148, 0.6920702", \
            "0.01089162, 0.01455157, 0.023277, 0.04526954, 0.1047335, 0.2661145, 0.6920724", \
            "0.01089632, 0.01453974, 0.02329243, 0.0452624, 0.1047371, 0.2661147, 0.6920719", \
            "0.01084758, 0.0146003, 0.02329821, 0.04527418, 0.1047362, 0.2661145, 0.6920721" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dlxtn_1") {
    area : 15.0144;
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
    latch ("IQ", "IQ_N") {
      enable : "!GATE_N";
      data_in : "D";
    }
    pin ("GATE_N") {
      direction : input;
      capacitance : 0.001333124722;
      rise_capacitance : 0.001331087222;
      fall_capacitance : 0.001335162222;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10;
        fall_constraint ("pulse_template_10") {
          index_1 ("0.01, 0.06, 0.09, 0.105, 0.12, 0.14, 0.18, 0.25, 0.5, 1.5");
          values ( \
            "0.1596969795, 0.1632974382, 0.168388907, 0.175, 0.2, 0.2333333333, 0.3, 0.4166666667, 0.8333333333, 2.5" \
          );
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001333871111;
      rise_capacitance : 0.001336530556;
      fall_capacitance : 0.001331211667;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "0.1327819824, 0.1424255371, 0.1495361328, 0.1588745117, 0.1695861816, 0.1781921387, 0.1763916016, 0.1637573242", \
            "0.1116333008, 0.1212463379, 0.1283569336, 0.1376953125, 0.1484069824, 0.1570129395, 0.1552429199, 0.1426086426", \
            "0.09741210938, 0.1071166992, 0.1141662598, 0.1235046387, 0.1341552734, 0.1426696777, 0.140838623, 0.1282653809", \
            "0.07913208008, 0.08874511719, 0.09585571289, 0.1052246094, 0.1159973145, 0.1246032715, 0.1228637695, 0.1102905273", \
            "0.06005859375, 0.06976318359, 0.07696533203, 0.08645629883, 0.09732055664, 0.1060791016, 0.1044616699, 0.09188842773", \
            "0.05130004883, 0.06112670898, 0.06845092773, 0.07806396484, 0.08908081055, 0.09802246094, 0.09658813477, 0.08413696289", \
            "0.04840087891, 0.0583190918, 0.0657043457, 0.07540893555, 0.08657836914, 0.09567260742, 0.09439086914, 0.08206176758", \
            "0.05383300781, 0.06381225586, 0.07125854492, 0.08102416992, 0.09216308594, 0.1013183594, 0.100189209, 0.08798217773" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "0.0788269043, 0.09188842773, 0.1056213379, 0.1300964355, 0.16796875, 0.2256774902, 0.3163146973, 0.392578125", \
            "0.06774902344, 0.08087158203, 0.09463500977, 0.1190795898, 0.156829834, 0.2142333984, 0.3042907715, 0.3799438477", \
            "0.06732177734, 0.0803527832, 0.09405517578, 0.1183166504, 0.1556396484, 0.2124328613, 0.3015441895, 0.3765869141", \
            "0.07171630859, 0.08447265625, 0.0979309082, 0.1217346191, 0.158416748, 0.214263916, 0.3021240234, 0.3763427734", \
            "0.08880615234, 0.1006469727, 0.1133728027, 0.1359863281, 0.1713256836, 0.2257080078, 0.311706543, 0.3847351074", \
            "0.1122436523, 0.1230773926, 0.1347961426, 0.1557922363, 0.1893310547, 0.241973877, 0.3263244629, 0.3984069824", \
            "0.1383666992, 0.1482543945, 0.1591186523, 0.1786193848, 0.2102050781, 0.2609558105, 0.3435058594, 0.4146118164", \
            "0.194732666, 0.2028198242, 0.2120361328, 0.228729248, 0.2568054199, 0.3036193848, 0.3823852539, 0.4515991211" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "-0.126953125, -0.1372070312, -0.14453125, -0.1538085938, -0.1650390625, -0.173828125, -0.171875, -0.1591796875", \
            "-0.1059570312, -0.1157226562, -0.123046875, -0.1328125, -0.1435546875, -0.15234375, -0.150390625, -0.1376953125", \
            "-0.091796875, -0.1015625, -0.1088867187, -0.1186523437, -0.1293945312, -0.1381835937, -0.1362304688, -0.1235351562", \
            "-0.07373046875, -0.08349609375, -0.0908203125, -0.1005859375, -0.111328125, -0.1201171875, -0.1186523437, -0.10546875", \
            "-0.05517578125, -0.06494140625, -0.072265625, -0.08203125, -0.09326171875, -0.1020507812, -0.1005859375, -0.08740234375", \
            "-0.04638671875, -0.056640625, -0.06396484375, -0.07373046875, -0.0849609375, -0.09423828125, -0.0927734375, -0.080078125", \
            "-0.0439453125, -0.05419921875, -0.0615234375, -0.0712890625, -0.08251953125, -0.091796875, -0.09033203125, -0.078125", \
            "-0.04931640625, -0.0595703125, -0.0673828125, -0.0771484375, -0.08837890625, -0.09765625, -0.0966796875, -0.083984375" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "-0.07421875, -0.08740234375, -0.1015625, -0.1264648437, -0.1645507812, -0.2231445312, -0.314453125, -0.390625", \
            "-0.06396484375, -0.0771484375, -0.09130859375, -0.1157226562, -0.1538085938, -0.2119140625, -0.3022460938, -0.3784179687", \
            "-0.06201171875, -0.0751953125, -0.08935546875, -0.1142578125, -0.1518554688, -0.2094726562, -0.2993164062, -0.3745117188", \
            "-0.0625, -0.07568359375, -0.08984375, -0.1147460937, -0.15234375, -0.2094726562, -0.298828125, -0.3740234375", \
            "-0.06982421875, -0.0830078125, -0.09716796875, -0.1220703125, -0.1596679688, -0.216796875, -0.3056640625, -0.3803710937", \
            "-0.08154296875, -0.0947265625, -0.1088867187, -0.1333007812, -0.1713867188, -0.2280273437, -0.3168945312, -0.3916015625", \
            "-0.09521484375, -0.1083984375, -0.1225585938, -0.1469726562, -0.1845703125, -0.2416992188, -0.3305664062, -0.4047851562", \
            "-0.1264648437, -0.1396484375, -0.1538085938, -0.1782226562, -0.2158203125, -0.2724609375, -0.361328125, -0.435546875" \
          );
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.2339352, 0.2413901, 0.2584554, 0.3006917, 0.4091345, 0.6911112, 1.42886", \
            "0.2391581, 0.2466152, 0.263678, 0.3059144, 0.4143594, 0.6963349, 1.434084", \
            "0.252437, 0.2598956, 0.2769566, 0.3191934, 0.4276385, 0.7096147, 1.447363", \
            "0.2828175, 0.2902794, 0.3073397, 0.3495779, 0.4580223, 0.7399979, 1.477746", \
            "0.3361624, 0.3436239, 0.3606866, 0.4029253, 0.5113706, 0.7933445, 1.531092", \
            "0.4221972, 0.4296587, 0.4467193, 0.4889625, 0.5974085, 0.8793799, 1.617125", \
            "0.5644006, 0.5718603, 0.5889257, 0.6311752, 0.7396172, 1.021583, 1.759323" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01503191, 0.02270469, 0.04377446, 0.1014561, 0.2542069, 0.655143, 1.706317", \
            "0.01502613, 0.02271061, 0.04376456, 0.1014571, 0.2542115, 0.6551414, 1.706319", \
            "0.01503044, 0.02271778, 0.04377191, 0.1014569, 0.2542057, 0.6551467, 1.706317", \
            "0.01501392, 0.02271297, 0.04378514, 0.1014523, 0.2542093, 0.655145, 1.706315", \
            "0.01499479, 0.02270504, 0.04378579, 0.1014501, 0.2542117, 0.6551463, 1.706317", \
            "0.01501842, 0.02271499, 0.04378014, 0.1014564, 0.2542113, 0.6551464, 1.706319", \
            "0.01499621, 0.02269867, 0.04377097, 0.1014526, 0.2542044, 0.6551461, 1.706319" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.1479883, 0.1535193, 0.1640921, 0.1851975, 0.2333754, 0.3563444, 0.6762957", \
            "0.1532469, 0.1587718, 0.1693489, 0.1904548, 0.238633, 0.3616023, 0.6816719", \
            "0.1665656, 0.1720912, 0.1826707, 0.2037764, 0.2519547, 0.3749248, 0.6952419", \
            "0.1980253, 0.203552, 0.2141288, 0.235235, 0.2834134, 0.4063856, 0.7271524", \
            "0.2585593, 0.2640874, 0.2746664, 0.2957792, 0.3439643, 0.4669393, 0.7883154", \
            "0.3577563, 0.3632966, 0.373889, 0.3950217, 0.4432233, 0.5662027, 0.8880027", \
            "0.5195757, 0.5251418, 0.5357555, 0.5569305, 0.6051666, 0.7281633, 1.050051" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01100726, 0.01473939, 0.02338748, 0.04527818, 0.1044332, 0.2648987, 0.6882015", \
            "0.01102463, 0.01473156, 0.02340518, 0.0452728, 0.1044305, 0.2649002, 0.6882048", \
            "0.01105415, 0.01471511, 0.02340768, 0.04527172, 0.1044274, 0.2648999, 0.6882043", \
            "0.01101278, 0.01473643, 0.0234045, 0.04527421, 0.1044314, 0.2648998, 0.6882045", \
            "0.01106308, 0.01475574, 0.02340577, 0.04529365, 0.1044391, 0.2648984, 0.6882048", \
            "0.01111581, 0.01481325, 0.02348077, 0.04532074, 0.1044488, 0.2649022, 0.6882057", \
            "0.01122188, 0.01494928, 0.02357313, 0.04539729, 0.1044827, 0.2649138, 0.6882085" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.2101084, 0.2175153, 0.2345439, 0.2768144, 0.3853451, 0.6674798, 1.405443", \
            "0.2144007, 0.2218095, 0.2388363, 0.2811062, 0.3896343, 0.6717649, 1.409723", \
            "0.2232185, 0.23063, 0.2476475, 0.2899163, 0.398441, 0.6805654, 1.418527", \
            "0.2355116, 0.2429174, 0.2599451, 0.3022113, 0.4107328, 0.6928591, 1.430815", \
            "0.2494107, 0.2568217, 0.2738454, 0.3161114, 0.4246351, 0.7067646, 1.444736", \
            "0.2578911, 0.2653021, 0.2823245, 0.3245883, 0.4331094, 0.7152416, 1.453233", \
            "0.241742, 0.2491505, 0.2661753, 0.3084315, 0.4169383, 0.6990599, 1.437054" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01495064, 0.02257427, 0.04369052, 0.1014423, 0.2542098, 0.6551463, 1.706315", \
            "0.01491655, 0.0225647, 0.0437032, 0.1014376, 0.2542106, 0.6551489, 1.706315", \
            "0.0149228, 0.02258108, 0.04370399, 0.1014373, 0.2542102, 0.6551457, 1.706317", \
            "0.01494188, 0.02256494, 0.04369961, 0.1014411, 0.2542103, 0.6551493, 1.706317", \
            "0.01496161, 0.02259326, 0.04368961, 0.1014445, 0.2542092, 0.6551476, 1.706319", \
            "0.01496438, 0.02259551, 0.04369086, 0.1014443, 0.2542105, 0.6551482, 1.70632", \
            "0.01496949, 0.02258747, 0.04369752, 0.1014439, 0.2542107, 0.6551486, 1.70632" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.1386756, 0.1440658, 0.1545563, 0.1756267, 0.2238299, 0.3462378, 0.6555927", \
            "0.143991, 0.1493761, 0.1598665, 0.1809352, 0.2291381, 0.3515973, 0.6613304", \
            "0.1575329, 0.1629193, 0.1734082, 0.1944749, 0.2426762, 0.3652429, 0.6758463", \
            "0.1869898, 0.1923705, 0.2028603, 0.2239266, 0.2721273, 0.3948817, 0.7073794", \
            "0.2364976, 0.2418798, 0.2523709, 0.2734413, 0.3216458, 0.444601, 0.7603933", \
            "0.317451, 0.3228508, 0.3333398, 0.3544169, 0.4026238, 0.525667, 0.8453745", \
            "0.4553687, 0.4607735, 0.471277, 0.492371, 0.5405889, 0.6636365, 0.9854154" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01062161, 0.01437598, 0.02319337, 0.04517675, 0.1044061, 0.2648983, 0.6882029", \
            "0.01064775, 0.01433388, 0.02318879, 0.04517206, 0.1044044, 0.2649003, 0.6882034", \
            "0.01064678, 0.0143722, 0.0231835, 0.04517378, 0.1044084, 0.2649011, 0.688204", \
            "0.01065443, 0.01434588, 0.02318454, 0.04516949, 0.1044057, 0.2649007, 0.6882053", \
            "0.0106599, 0.01439042, 0.02319541, 0.04518188, 0.1044118, 0.2648989, 0.6882055", \
            "0.01063983, 0.01443348, 0.02319623, 0.04520014, 0.1044171, 0.2648989, 0.6882054", \
            "0.01073133, 0.01447365, 0.02325738, 0.04523067, 0.1044306, 0.2648995, 0.688204" \
          );
        }
      }
    }
  }
}
