/* written by `make release` (`uvtau run --release`) from its own ngspice runs (plain view, corner tt) in 2336 s of wall time on 8 cores, 111905 transients as counted in the ngspice logs of its 1253 decks (retries included, 474 of them taken from the cache of an earlier run); do not edit.
   Left out of this file, and so neither timed nor checked by a tool that reads it:
   sky130_fd_sc_hd__dfxtp_1 hold_rising: median 38.9 percent against the kit, bound 25
   sky130_fd_sc_hd__dfxtp_1 setup_rising: median 29.1 percent against the kit, bound 25
   sky130_fd_sc_hd__dfxtp_1 min_pulse_width: median 37.6 percent against the kit, bound 25
   sky130_fd_sc_hd__dfrtp_4 recovery_rising: median 109.9 percent against the kit, bound 25
   sky130_fd_sc_hd__dfrtp_4 min_pulse_width: median 40.6 percent against the kit, bound 25
   sky130_fd_sc_hd__dfrtp_4 hold_rising: median 37.2 percent against the kit, bound 25
   sky130_fd_sc_hd__dfrtp_4 setup_rising: median 32.2 percent against the kit, bound 25
   sky130_fd_sc_hd__dfstp_2 hold_rising: median 62.7 percent against the kit, bound 25
   sky130_fd_sc_hd__dfstp_2 recovery_rising: median 49.2 percent against the kit, bound 25
   sky130_fd_sc_hd__dfstp_2 removal_rising: median 47.5 percent against the kit, bound 25
   sky130_fd_sc_hd__dfstp_2 setup_rising: median 44.9 percent against the kit, bound 25
   sky130_fd_sc_hd__dfstp_2 min_pulse_width: median 37.4 percent against the kit, bound 25
   sky130_fd_sc_hd__sdfxtp_1 min_pulse_width: median 41.2 percent against the kit, bound 25
   sky130_fd_sc_hd__sdfxtp_1 hold_rising: median 29.0 percent against the kit, bound 25
   sky130_fd_sc_hd__sdfxtp_1 setup_rising: median 26.9 percent against the kit, bound 25 */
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
      capacitance : 0.001333114444;
      rise_capacitance : 0.001332833333;
      fall_capacitance : 0.001333395556;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001096110278;
      rise_capacitance : 0.001099611111;
      fall_capacitance : 0.001092609444;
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
            "0.1680306, 0.1754484, 0.1924991, 0.2347634, 0.3431992, 0.6251233, 1.362837", \
            "0.1727192, 0.1801374, 0.1971943, 0.2394595, 0.3478923, 0.629817, 1.36753", \
            "0.1834509, 0.1908664, 0.2079179, 0.2501854, 0.3586197, 0.6405438, 1.378258", \
            "0.20399, 0.2114072, 0.2284574, 0.2707228, 0.3791569, 0.6610817, 1.398797", \
            "0.2321843, 0.2396001, 0.2566522, 0.2989159, 0.4073488, 0.6892767, 1.426994", \
            "0.2644352, 0.2718539, 0.2889047, 0.3311651, 0.4395939, 0.7215265, 1.459247", \
            "0.286555, 0.2939781, 0.3110298, 0.3532766, 0.4617035, 0.743652, 1.481385" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01488553, 0.02256399, 0.04368187, 0.1014092, 0.2541879, 0.6551426, 1.706317", \
            "0.01477566, 0.02255608, 0.04370098, 0.1014194, 0.2541893, 0.655143, 1.706316", \
            "0.01487815, 0.02251521, 0.04369793, 0.1014155, 0.2541899, 0.6551431, 1.706317", \
            "0.01489288, 0.0225443, 0.04369206, 0.1014166, 0.2541895, 0.6551428, 1.706318", \
            "0.01488094, 0.0225564, 0.0436942, 0.1014186, 0.2541918, 0.6551426, 1.706316", \
            "0.01489574, 0.0225346, 0.04370496, 0.1014173, 0.2541879, 0.6551422, 1.706317", \
            "0.01492373, 0.02254956, 0.04372601, 0.1014273, 0.2541914, 0.6551419, 1.706317" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.1500715, 0.1555589, 0.1660888, 0.1871268, 0.2352511, 0.3582101, 0.6783456", \
            "0.1547125, 0.1602115, 0.1707376, 0.1917733, 0.2398967, 0.362856, 0.6830986", \
            "0.1655105, 0.1709952, 0.1815189, 0.2025577, 0.2506808, 0.373642, 0.6941078", \
            "0.1852574, 0.1907623, 0.201284, 0.2223209, 0.2704439, 0.3934055, 0.7142767", \
            "0.2115584, 0.217045, 0.2275763, 0.2486143, 0.2967374, 0.4197003, 0.7411162", \
            "0.2403895, 0.2458823, 0.2564173, 0.2774527, 0.3255772, 0.4485393, 0.7703412", \
            "0.2540219, 0.2595132, 0.2700442, 0.2910862, 0.3392125, 0.462176, 0.7840534" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01093961, 0.01461396, 0.0232818, 0.04518028, 0.1043762, 0.2648861, 0.6882034", \
            "0.01092877, 0.01462315, 0.02330439, 0.04518522, 0.1043695, 0.2648906, 0.6882018", \
            "0.01087103, 0.01456081, 0.02327163, 0.04515918, 0.1043716, 0.2648892, 0.6882044", \
            "0.01090964, 0.01460321, 0.02329965, 0.04517935, 0.1043672, 0.2648905, 0.6882034", \
            "0.01094341, 0.01462592, 0.02324209, 0.04516744, 0.1043727, 0.264886, 0.6882026", \
            "0.01095972, 0.01465331, 0.02330958, 0.04519372, 0.1043733, 0.2648907, 0.6882028", \
            "0.01094209, 0.01459978, 0.02328323, 0.04517851, 0.1043781, 0.2648882, 0.6882021" \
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
      capacitance : 0.001333301667;
      rise_capacitance : 0.001333220556;
      fall_capacitance : 0.001333382778;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001095135;
      rise_capacitance : 0.001099550556;
      fall_capacitance : 0.001090719444;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.001922396667;
      rise_capacitance : 0.001916996667;
      fall_capacitance : 0.001927796667;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ( \
            "0.1821289063, 0.3393554688, 0.5986328125", \
            "0.2661132813, 0.4194335938, 0.669921875", \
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
            "0.2227349, 0.2288174, 0.2436658, 0.2764097, 0.3535738, 0.5741696, 1.273628", \
            "0.227408, 0.2334925, 0.2483419, 0.2810846, 0.3582481, 0.5788451, 1.278303", \
            "0.2380367, 0.2441171, 0.258966, 0.2917105, 0.3688745, 0.5894714, 1.288929", \
            "0.258501, 0.264582, 0.2794312, 0.312176, 0.3893401, 0.6099372, 1.309395", \
            "0.2866846, 0.2927665, 0.3076172, 0.3403635, 0.4175278, 0.6381255, 1.337584", \
            "0.3190887, 0.3251707, 0.3400217, 0.3727681, 0.4499312, 0.6705291, 1.36999", \
            "0.340668, 0.3467569, 0.3616136, 0.3943626, 0.4715221, 0.6921204, 1.391588" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.02673398, 0.0308742, 0.04176069, 0.07069392, 0.1600239, 0.4632796, 1.458008", \
            "0.02668737, 0.03085514, 0.04177767, 0.07071037, 0.1600176, 0.463281, 1.458008", \
            "0.02672259, 0.03086628, 0.04178193, 0.07070575, 0.1600191, 0.4632842, 1.45801", \
            "0.02673359, 0.03087395, 0.04177903, 0.07070233, 0.1600216, 0.4632838, 1.458009", \
            "0.02674153, 0.03088125, 0.04178598, 0.07070703, 0.1600234, 0.4632841, 1.458009", \
            "0.02674079, 0.03088166, 0.04178953, 0.07071068, 0.1600244, 0.463283, 1.458009", \
            "0.02672774, 0.03089482, 0.04181252, 0.07073685, 0.1600312, 0.4632861, 1.45801" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.2873375, 0.2935271, 0.3083804, 0.3384032, 0.3947378, 0.5121878, 0.8232663", \
            "0.2919802, 0.2981743, 0.3130324, 0.3430546, 0.3993839, 0.516835, 0.8279878", \
            "0.3027579, 0.3089463, 0.3238033, 0.353827, 0.4101606, 0.5276106, 0.8389107", \
            "0.3224521, 0.3286458, 0.343505, 0.3735298, 0.4298605, 0.5473107, 0.8588585", \
            "0.3486404, 0.3548298, 0.3696897, 0.3997172, 0.4560515, 0.5735007, 0.8853572", \
            "0.3772578, 0.3834519, 0.3983151, 0.4283473, 0.4846842, 0.6021337, 0.91416", \
            "0.3903511, 0.3965471, 0.4114182, 0.441456, 0.4977946, 0.6152461, 0.9273011" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.03751968, 0.04077146, 0.04880091, 0.0657272, 0.104757, 0.2177524, 0.6013567", \
            "0.03751178, 0.04078523, 0.04880569, 0.06573079, 0.104745, 0.2177463, 0.6013551", \
            "0.03750976, 0.04077978, 0.0488087, 0.06572732, 0.1047567, 0.2177521, 0.6013482", \
            "0.03751084, 0.04078759, 0.04880814, 0.0657307, 0.1047487, 0.2177479, 0.601336", \
            "0.03751185, 0.04078597, 0.04881478, 0.06573122, 0.1047578, 0.2177523, 0.6013202", \
            "0.03753644, 0.04079323, 0.04881536, 0.06574325, 0.104756, 0.2177483, 0.601311", \
            "0.03753577, 0.04081419, 0.04883555, 0.06574912, 0.1047574, 0.2177511, 0.6013102" \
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
            "0.210667, 0.2171004, 0.2325884, 0.2629934, 0.3171724, 0.4213375, 0.7266024", \
            "0.2165748, 0.2230009, 0.2385072, 0.2687781, 0.323046, 0.4272139, 0.7324793", \
            "0.2304547, 0.2368562, 0.2524157, 0.282301, 0.3367938, 0.440969, 0.7462367", \
            "0.2630744, 0.2694861, 0.285297, 0.3144556, 0.3690319, 0.473207, 0.7784805", \
            "0.3400302, 0.346733, 0.3609612, 0.3900406, 0.4445561, 0.5487322, 0.8540345", \
            "0.4273507, 0.4321719, 0.4463075, 0.4777727, 0.5322016, 0.6363744, 0.9417171", \
            "0.5089666, 0.5157017, 0.5318349, 0.5639848, 0.6185902, 0.7226627, 1.027962", \
            "0.8146882, 0.8230485, 0.8435804, 0.885299, 0.9486319, 1.053591, 1.358217" \
          );
        }
        fall_transition ("delay_template_8x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.04049521, 0.04393019, 0.05181302, 0.06909657, 0.09589166, 0.1985642, 0.5912325", \
            "0.04050693, 0.04396636, 0.05172526, 0.06909729, 0.09589109, 0.198564, 0.5912304", \
            "0.04056006, 0.04405814, 0.05148395, 0.06910492, 0.09588509, 0.1985611, 0.5912258", \
            "0.04082267, 0.04425861, 0.05126914, 0.06910073, 0.09589944, 0.1985665, 0.5912172", \
            "0.0398435, 0.04270036, 0.05123688, 0.06909874, 0.095955, 0.1985749, 0.5912046", \
            "0.03922742, 0.04274124, 0.05129476, 0.06921199, 0.096042, 0.1985828, 0.5911934", \
            "0.04397722, 0.04720128, 0.055044, 0.07162689, 0.09682835, 0.1986867, 0.5911894", \
            "0.06864877, 0.07202884, 0.08116975, 0.09942107, 0.1123982, 0.2026138, 0.5917633" \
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
      capacitance : 0.001333279167;
      rise_capacitance : 0.001333171111;
      fall_capacitance : 0.001333387222;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001901161944;
      rise_capacitance : 0.001894396667;
      fall_capacitance : 0.001907927222;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SET_B") {
      direction : input;
      capacitance : 0.002027475;
      rise_capacitance : 0.002018805556;
      fall_capacitance : 0.002036144444;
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
            "0.3172214, 0.323213, 0.3362858, 0.3680981, 0.4575583, 0.7163936, 1.470246", \
            "0.3219233, 0.3279316, 0.3409984, 0.3728075, 0.4622706, 0.7211057, 1.474959", \
            "0.332151, 0.3381597, 0.3512272, 0.3830352, 0.4724988, 0.731334, 1.485187", \
            "0.3513414, 0.3573372, 0.3704099, 0.402223, 0.4916834, 0.7505177, 1.504371", \
            "0.3778411, 0.3838476, 0.3969162, 0.4287262, 0.5181887, 0.7770229, 1.530876", \
            "0.4080267, 0.4140386, 0.4271091, 0.4589181, 0.5483797, 0.8072157, 1.561069", \
            "0.4286212, 0.4346179, 0.4476944, 0.4795065, 0.5689662, 0.8277992, 1.581654" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.01817551, 0.02212128, 0.03414442, 0.07412859, 0.1988387, 0.5659391, 1.639565", \
            "0.01807783, 0.02217692, 0.0341678, 0.07414193, 0.1988441, 0.5659383, 1.639571", \
            "0.018096, 0.02218431, 0.03416609, 0.07414033, 0.1988437, 0.565938, 1.639571", \
            "0.01815917, 0.02209464, 0.03413128, 0.07413599, 0.1988419, 0.5659393, 1.639571", \
            "0.01805889, 0.02217178, 0.03416764, 0.07414275, 0.1988443, 0.5659388, 1.639571", \
            "0.01810433, 0.02219404, 0.03417644, 0.07414433, 0.1988432, 0.5659379, 1.63957", \
            "0.01818821, 0.02217138, 0.03415854, 0.07413709, 0.1988468, 0.5659392, 1.63957" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.2041241, 0.2083749, 0.2173225, 0.2355272, 0.2771421, 0.3902723, 0.7173713", \
            "0.2087508, 0.2130369, 0.2219559, 0.2401671, 0.2817824, 0.3949115, 0.7221228", \
            "0.219539, 0.2237929, 0.2327352, 0.2509413, 0.2925565, 0.4056861, 0.7331296", \
            "0.2394906, 0.2437664, 0.2527, 0.2709098, 0.3125244, 0.425654, 0.7535152", \
            "0.2663338, 0.2705862, 0.2795304, 0.2977375, 0.3393529, 0.4524841, 0.7808921", \
            "0.2961168, 0.3003656, 0.30931, 0.3275189, 0.3691347, 0.4822661, 0.8110421", \
            "0.3112859, 0.3155305, 0.3244684, 0.3426799, 0.384298, 0.4974295, 0.826271" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.01238029, 0.01491159, 0.02086877, 0.03699257, 0.08442976, 0.2301539, 0.6623721", \
            "0.01240319, 0.01485269, 0.02090574, 0.03699662, 0.08442579, 0.2301533, 0.6623707", \
            "0.01230913, 0.01484081, 0.02088997, 0.03700691, 0.08443266, 0.2301536, 0.662372", \
            "0.01235752, 0.01480801, 0.020902, 0.03700642, 0.08443108, 0.2301515, 0.662372", \
            "0.01241902, 0.01492163, 0.0208857, 0.03697977, 0.08442546, 0.2301562, 0.6623707", \
            "0.0124009, 0.01492056, 0.02088013, 0.03698935, 0.08442915, 0.2301561, 0.6623715", \
            "0.01244014, 0.01492997, 0.02090075, 0.03698479, 0.08442708, 0.2301566, 0.6623718" \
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
            "0.221655, 0.2266287, 0.2387141, 0.2704279, 0.3599787, 0.61861, 1.37242", \
            "0.2268007, 0.2317717, 0.2438546, 0.2755632, 0.3651154, 0.6237446, 1.377553", \
            "0.240144, 0.245112, 0.2571941, 0.2889061, 0.3784536, 0.6370807, 1.390887", \
            "0.2726491, 0.2776156, 0.289696, 0.3214054, 0.410951, 0.6695752, 1.423378", \
            "0.343368, 0.3483332, 0.3604114, 0.3921216, 0.4816679, 0.7402836, 1.494077", \
            "0.4878756, 0.4928721, 0.5049665, 0.536648, 0.6262032, 0.8848736, 1.638717", \
            "0.7499572, 0.7553664, 0.7677182, 0.7991591, 0.8885054, 1.147372, 1.901482" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00146106, 0.00426941, 0.0124758, 0.0364557, 0.106528, 0.311289");
          values ( \
            "0.01392473, 0.0182523, 0.03144899, 0.07310232, 0.1984047, 0.5657715, 1.639565", \
            "0.01392058, 0.01825108, 0.03145239, 0.07310362, 0.1984107, 0.5657686, 1.639565", \
            "0.01387702, 0.01821502, 0.03143646, 0.07309436, 0.1984058, 0.5657719, 1.639566", \
            "0.01391244, 0.01824384, 0.03144601, 0.07309939, 0.1984072, 0.5657729, 1.639566", \
            "0.01392581, 0.01825466, 0.03145124, 0.07310095, 0.198407, 0.5657729, 1.639565", \
            "0.01454286, 0.01875757, 0.03176453, 0.07319796, 0.1984314, 0.5657735, 1.639566", \
            "0.01629329, 0.02025237, 0.0326831, 0.07351257, 0.1985256, 0.5657831, 1.639567" \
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
      capacitance : 0.001333095278;
      rise_capacitance : 0.001332802222;
      fall_capacitance : 0.001333388333;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001307105;
      rise_capacitance : 0.001359263889;
      fall_capacitance : 0.001254946111;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.001159055;
      rise_capacitance : 0.001167317778;
      fall_capacitance : 0.001150792222;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.002274669444;
      rise_capacitance : 0.002261933889;
      fall_capacitance : 0.002287405;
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
            "0.167883, 0.1753104, 0.1924005, 0.2348065, 0.3437078, 0.6271178, 1.369429", \
            "0.1725567, 0.1799867, 0.1970829, 0.2394878, 0.3483869, 0.6317972, 1.374109", \
            "0.1832488, 0.1906743, 0.2077689, 0.2501758, 0.3590761, 0.6424868, 1.384798", \
            "0.2037772, 0.2112037, 0.2282936, 0.270701, 0.3796009, 0.6630115, 1.405324", \
            "0.2320149, 0.2394395, 0.2565314, 0.298937, 0.4078359, 0.6912495, 1.433565", \
            "0.2643346, 0.2717634, 0.2888554, 0.3312557, 0.4401511, 0.7235693, 1.465889", \
            "0.2865285, 0.2939622, 0.3110535, 0.3534402, 0.4623338, 0.7457692, 1.488101" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ( \
            "0.01488598, 0.0225652, 0.04374955, 0.1016746, 0.2551194, 0.6581956, 1.715925", \
            "0.01474409, 0.02257767, 0.04376672, 0.1016841, 0.2551195, 0.6581939, 1.715923", \
            "0.01485644, 0.02251684, 0.04376465, 0.1016792, 0.2551161, 0.6581959, 1.715924", \
            "0.01488149, 0.02253313, 0.04376044, 0.1016798, 0.2551205, 0.6581952, 1.715925", \
            "0.01487818, 0.02255417, 0.04376156, 0.1016812, 0.25512, 0.6581949, 1.715923", \
            "0.01488706, 0.02253591, 0.04377045, 0.1016795, 0.2551186, 0.6581951, 1.715925", \
            "0.01492224, 0.02256135, 0.04379039, 0.1016875, 0.2551174, 0.6581933, 1.715924" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ( \
            "0.1501425, 0.1556375, 0.1661891, 0.1872875, 0.2356105, 0.359217, 0.681317", \
            "0.1547815, 0.1602896, 0.170834, 0.1919308, 0.2402523, 0.3638604, 0.6860694", \
            "0.1655697, 0.1710612, 0.1816065, 0.2027057, 0.2510281, 0.3746368, 0.6970735", \
            "0.1853044, 0.190814, 0.201355, 0.2224526, 0.2707738, 0.3943844, 0.7172343", \
            "0.2115668, 0.2170608, 0.2276132, 0.2487116, 0.2970338, 0.4206444, 0.7440524", \
            "0.2403514, 0.2458518, 0.256408, 0.277504, 0.325827, 0.4494372, 0.7732421", \
            "0.2539586, 0.259456, 0.2700071, 0.2911098, 0.3394349, 0.463046, 0.7869303" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ( \
            "0.01094176, 0.01462903, 0.02331149, 0.04528618, 0.1047441, 0.2661182, 0.6920743", \
            "0.01092234, 0.014621, 0.0233276, 0.04527991, 0.1047362, 0.2661168, 0.692073", \
            "0.0108824, 0.01456165, 0.02329004, 0.04526606, 0.1047441, 0.2661189, 0.6920742", \
            "0.01090449, 0.01460261, 0.02332241, 0.04527362, 0.1047389, 0.2661176, 0.6920726", \
            "0.01094398, 0.01463357, 0.02326465, 0.04527431, 0.1047443, 0.266117, 0.692072", \
            "0.01096117, 0.01466034, 0.0233351, 0.04529292, 0.1047358, 0.2661169, 0.6920721", \
            "0.0109335, 0.01459547, 0.02330823, 0.04528096, 0.1047477, 0.2661193, 0.6920717" \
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
      capacitance : 0.00133433;
      rise_capacitance : 0.001333445556;
      fall_capacitance : 0.001335214444;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10;
        fall_constraint ("pulse_template_10") {
          index_1 ("0.01, 0.06, 0.09, 0.105, 0.12, 0.14, 0.18, 0.25, 0.5, 1.5");
          values ( \
            "0.1596969795, 0.163314167, 0.1684219795, 0.175, 0.2, 0.2333333333, 0.3, 0.4166666667, 0.8333333333, 2.5" \
          );
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0013625125;
      rise_capacitance : 0.001361011667;
      fall_capacitance : 0.001364013333;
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
            "0.1379699707, 0.1474609375, 0.1546936035, 0.1640625, 0.1748657227, 0.1837158203, 0.1820983887, 0.1695556641", \
            "0.1168762207, 0.1264609375, 0.1335686035, 0.14296875, 0.1538032227, 0.1625908203, 0.1610046387, 0.1484619141", \
            "0.1028137207, 0.1123046875, 0.1194436035, 0.1288125, 0.1395219727, 0.1483408203, 0.1467233887, 0.1342119141", \
            "0.0845324707, 0.0941171875, 0.1012561035, 0.1106875, 0.1214594727, 0.1303408203, 0.1287858887, 0.1163056641", \
            "0.0656262207, 0.0752421875, 0.08253735352, 0.0920625, 0.1029594727, 0.1119658203, 0.1105046387, 0.09802441406", \
            "0.05717787887, 0.06698198342, 0.07424908821, 0.08390114796, 0.09498817164, 0.1041220703, 0.1028190519, 0.09043257733", \
            "0.05438578704, 0.06428427935, 0.07167957291, 0.08139604593, 0.09261062063, 0.1019033203, 0.1007584652, 0.0884969906", \
            "0.05964535338, 0.06963887119, 0.07707179231, 0.08694834186, 0.09819926859, 0.1076220703, 0.1066372918, 0.09450081714" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "0.07943725586, 0.0924987793, 0.1062316895, 0.1307983398, 0.1688232422, 0.2268066406, 0.3178710938, 0.3944396973", \
            "0.06856225586, 0.0816862793, 0.09548168945, 0.1200170898, 0.1578857422, 0.2155253906, 0.3059648437, 0.3819084473", \
            "0.06837475586, 0.0814050293, 0.09510668945, 0.1194233398, 0.1569169922, 0.2139003906, 0.3033398438, 0.3786584473", \
            "0.07306225586, 0.0858425293, 0.09926293945, 0.1231108398, 0.1599482422, 0.2159941406, 0.3041835938, 0.3786271973", \
            "0.09065600586, 0.1024675293, 0.1151379395, 0.1378295898, 0.1732919922, 0.2278378906, 0.3141210938, 0.3873771973", \
            "0.114358812, 0.125338065, 0.136930669, 0.1580362225, 0.1916580636, 0.2444545998, 0.3290426499, 0.4012745187", \
            "0.1408428681, 0.1508961007, 0.1615983986, 0.1812428551, 0.212899135, 0.263696309, 0.346495456, 0.4177343401", \
            "0.1976234803, 0.2060434221, 0.2150276078, 0.2319373704, 0.2601312779, 0.3069297273, 0.3859010682, 0.455185233" \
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
            "-0.105953125, -0.1157070312, -0.12303125, -0.1328085937, -0.1435390625, -0.152328125, -0.150375, -0.1376796875", \
            "-0.091953125, -0.1017070312, -0.10903125, -0.1183085937, -0.1295390625, -0.138328125, -0.136375, -0.1236796875", \
            "-0.073453125, -0.08370703125, -0.09103125, -0.1003085937, -0.1115390625, -0.120328125, -0.118375, -0.1056796875", \
            "-0.054953125, -0.06520703125, -0.07253125, -0.08230859375, -0.0930390625, -0.101828125, -0.100375, -0.0876796875", \
            "-0.04657557398, -0.05682948023, -0.06415369898, -0.07394124682, -0.08516151148, -0.09395057398, -0.09250765307, -0.07981234057", \
            "-0.04369802297, -0.05395192922, -0.06127614797, -0.07157389988, -0.08278396047, -0.09207302297, -0.09064030613, -0.07794499363", \
            "-0.04944292094, -0.05969682719, -0.06702104594, -0.07733920601, -0.08852885844, -0.09781792094, -0.09640561226, -0.08371029976" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "-0.07421875, -0.08740234375, -0.1015625, -0.1264648437, -0.1645507812, -0.2231445312, -0.314453125, -0.390625", \
            "-0.06371875, -0.07690234375, -0.0910625, -0.1159648437, -0.1540507812, -0.2116445312, -0.302453125, -0.378125", \
            "-0.06171875, -0.07540234375, -0.0895625, -0.1139648438, -0.1520507812, -0.2096445312, -0.299453125, -0.3746132812", \
            "-0.06271875, -0.07590234375, -0.0900625, -0.1144648438, -0.1525507812, -0.2096445312, -0.298953125, -0.373625", \
            "-0.06971875, -0.08340234375, -0.0970625, -0.1219648437, -0.1595507812, -0.2166445312, -0.305453125, -0.380125", \
            "-0.08136160714, -0.09455540497, -0.1087053571, -0.1336077009, -0.1711936384, -0.2282873884, -0.3170857781, -0.3912576531", \
            "-0.09500446428, -0.1082084662, -0.1223482143, -0.1467709662, -0.1848364955, -0.2419302455, -0.3302184311, -0.4048785874", \
            "-0.1262901786, -0.1395145886, -0.1536339286, -0.1780362723, -0.2156222098, -0.2727159598, -0.3614837372, -0.4356556122" \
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
            "0.2339306, 0.2413923, 0.258453, 0.3006863, 0.4091288, 0.6911039, 1.428852", \
            "0.2391702, 0.2466283, 0.2636874, 0.3059205, 0.4143631, 0.6963395, 1.434088", \
            "0.2524546, 0.2599159, 0.2769772, 0.3192106, 0.427653, 0.7096282, 1.447377", \
            "0.2828353, 0.2902957, 0.3073575, 0.3495912, 0.4580317, 0.7400086, 1.477757", \
            "0.3361806, 0.3436399, 0.3607036, 0.4029389, 0.5113816, 0.7933555, 1.531103", \
            "0.4222173, 0.4296753, 0.4467336, 0.4889711, 0.5974186, 0.8793885, 1.617134", \
            "0.5644208, 0.5718768, 0.5889392, 0.631185, 0.73963, 1.021592, 1.759331" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.0150098, 0.0227592, 0.04379549, 0.101461, 0.2542122, 0.655144, 1.706315", \
            "0.01510638, 0.02276015, 0.04378209, 0.1014543, 0.2542047, 0.655148, 1.706316", \
            "0.01499137, 0.02275607, 0.04379593, 0.1014615, 0.2542126, 0.6551461, 1.706316", \
            "0.01497072, 0.02275134, 0.04379613, 0.1014619, 0.2542063, 0.655146, 1.706316", \
            "0.01500024, 0.02274071, 0.04379497, 0.1014621, 0.2542134, 0.6551471, 1.706318", \
            "0.01511797, 0.02272888, 0.0437794, 0.101453, 0.2542113, 0.6551447, 1.706319", \
            "0.01509037, 0.02270466, 0.04377474, 0.1014513, 0.2542106, 0.6551465, 1.706319" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.1479709, 0.1534937, 0.164078, 0.1851829, 0.2333608, 0.3563289, 0.6762794", \
            "0.153246, 0.1587686, 0.1693467, 0.1904537, 0.2386314, 0.3616007, 0.6816698", \
            "0.1665704, 0.1720931, 0.1826781, 0.2037823, 0.2519601, 0.3749298, 0.6952459", \
            "0.1980316, 0.203563, 0.2141369, 0.2352438, 0.2834205, 0.4063931, 0.7271598", \
            "0.2585586, 0.2640991, 0.2746756, 0.2957901, 0.3439733, 0.4669487, 0.7883243", \
            "0.35776, 0.3632988, 0.3738997, 0.3950286, 0.4432294, 0.5662085, 0.8880085", \
            "0.5195698, 0.525134, 0.5357617, 0.556937, 0.6051726, 0.7281675, 1.050055" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01111412, 0.01481335, 0.02342771, 0.04529927, 0.1044386, 0.2649001, 0.6882037", \
            "0.01110599, 0.01475796, 0.02342066, 0.04528592, 0.1044393, 0.2648982, 0.6882049", \
            "0.01111859, 0.01481734, 0.02343455, 0.04529995, 0.1044373, 0.2648994, 0.6882043", \
            "0.01103636, 0.01472582, 0.0234187, 0.04526813, 0.1044342, 0.2649011, 0.6882052", \
            "0.01108041, 0.01477409, 0.02344976, 0.04529065, 0.1044373, 0.2649023, 0.688206", \
            "0.01119511, 0.01489903, 0.02351359, 0.04534614, 0.1044533, 0.2649054, 0.6882072", \
            "0.01133738, 0.01503125, 0.0236154, 0.04541825, 0.1044877, 0.2649142, 0.6882103" \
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
            "0.2101065, 0.2175122, 0.2345309, 0.2768028, 0.3853328, 0.6674679, 1.405431", \
            "0.2144329, 0.2218444, 0.2388662, 0.2811332, 0.3896599, 0.6717903, 1.409748", \
            "0.2232445, 0.2306491, 0.2476723, 0.2899393, 0.3984617, 0.6805874, 1.418541", \
            "0.2355291, 0.2429385, 0.2599632, 0.3022269, 0.4107467, 0.6928709, 1.430827", \
            "0.2494235, 0.2568315, 0.2738511, 0.3161176, 0.4246414, 0.7067707, 1.444742", \
            "0.2579044, 0.2653169, 0.2823371, 0.3245973, 0.4331156, 0.7152489, 1.453239", \
            "0.2417577, 0.2491662, 0.2661814, 0.3084388, 0.4169461, 0.6990657, 1.43706" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01504012, 0.02257562, 0.04370819, 0.1014442, 0.2542076, 0.6551456, 1.706316", \
            "0.0150066, 0.02263762, 0.04370581, 0.1014425, 0.254206, 0.655149, 1.706317", \
            "0.015012, 0.0225638, 0.04371292, 0.1014472, 0.2542076, 0.6551483, 1.70632", \
            "0.01493012, 0.02261696, 0.04371296, 0.1014504, 0.2542116, 0.6551498, 1.706322", \
            "0.01503805, 0.02256764, 0.04371258, 0.1014477, 0.2542123, 0.655148, 1.70632", \
            "0.01501851, 0.02264344, 0.04370762, 0.1014458, 0.2542078, 0.6551486, 1.70632", \
            "0.01505691, 0.0225879, 0.04371488, 0.1014478, 0.254213, 0.6551491, 1.70632" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.138655, 0.1440557, 0.1545488, 0.1756162, 0.2238182, 0.3462259, 0.6555798", \
            "0.1439806, 0.1493749, 0.1598676, 0.1809375, 0.2291396, 0.3515989, 0.6613308", \
            "0.1575331, 0.1629366, 0.1734201, 0.1944876, 0.2426869, 0.3652539, 0.6758572", \
            "0.1869824, 0.192379, 0.2028712, 0.2239385, 0.2721383, 0.3948924, 0.7073895", \
            "0.2365047, 0.2418894, 0.2523777, 0.2734503, 0.3216536, 0.4446089, 0.7604008", \
            "0.3174493, 0.3228491, 0.3333476, 0.3544251, 0.4026321, 0.5256736, 0.8453809", \
            "0.455366, 0.460778, 0.4712863, 0.4923785, 0.5405953, 0.6636415, 0.9854197" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ( \
            "0.01071954, 0.01445485, 0.02323376, 0.04520046, 0.1044105, 0.2649002, 0.6882057", \
            "0.01072828, 0.01446047, 0.02321654, 0.04520093, 0.1044154, 0.2648991, 0.6882067", \
            "0.0106749, 0.01441615, 0.02322897, 0.0451904, 0.1044059, 0.2649007, 0.6882048", \
            "0.01073411, 0.01446583, 0.02322556, 0.04520289, 0.1044146, 0.2649012, 0.6882068", \
            "0.01057261, 0.01439425, 0.02321758, 0.04517823, 0.1044145, 0.2649012, 0.6882065", \
            "0.01076215, 0.01449488, 0.02324489, 0.04522005, 0.1044226, 0.2649024, 0.6882061", \
            "0.01080601, 0.01454384, 0.02331199, 0.0452516, 0.1044307, 0.2649041, 0.6882061" \
          );
        }
      }
    }
  }
}
