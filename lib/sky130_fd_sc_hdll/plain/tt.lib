/* written by `uvtau run` from its own ngspice runs (plain view, corner tt); do not edit.
   Left out of this file, and so neither timed nor checked by a tool that reads it:
   sky130_fd_sc_hdll__dfrtp_4 recovery_rising: median 102.0 percent against the kit, bound 25
   sky130_fd_sc_hdll__dfrtp_4 setup_rising: not searched in the CI sample, whose cost CI's budget does not hold; the library of all nine cells holds it
   sky130_fd_sc_hdll__dfrtp_4 min_pulse_width: not searched in the CI sample, whose cost CI's budget does not hold; the library of all nine cells holds it
   sky130_fd_sc_hdll__dlxtn_1 hold_rising: not searched in the CI sample, whose cost CI's budget does not hold; the library of all nine cells holds it */
library ("sky130_fd_sc_hdll__tt_025C_1v80") {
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
  slew_derate_from_library : 0.75;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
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
  lu_table_template ("constraint_template_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("constraint_template_8x7") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("constraint_template_8x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("pulse_template_7") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hdll__dfrtp_4") {
    area : 31.28;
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
      capacitance : 0.001448004444;
      rise_capacitance : 0.001448168889;
      fall_capacitance : 0.00144784;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001182959444;
      rise_capacitance : 0.001196994444;
      fall_capacitance : 0.001168924444;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "-0.02529907227, -0.03383032227, -0.04177060844, -0.05580483845, -0.07587329849, -0.1019789686, -0.1312245963, -0.145563974", \
            "-0.01440429687, -0.02306054687, -0.03106337387, -0.04434766511, -0.06329124761, -0.08830341259, -0.1167548973, -0.1309251319", \
            "-0.008728027344, -0.01735302734, -0.02516834413, -0.03810892618, -0.05658384029, -0.0808774185, -0.1087061496, -0.1225973806", \
            "-0.001861572266, -0.01039282227, -0.01805185844, -0.03067993028, -0.04868607396, -0.07235461132, -0.0995327488, -0.1132108863", \
            "0.004730224609, -0.003644775391, -0.01105376053, -0.02336931195, -0.04112541479, -0.06413762046, -0.09069505552, -0.1041899906", \
            "0.006805419922, -0.001444580078, -0.008697274396, -0.02082529519, -0.03845633679, -0.06115591998, -0.08735659998, -0.10080728", \
            "0.006256103516, -0.001900146484, -0.009027810185, -0.02096831057, -0.03856806133, -0.06108006287, -0.08702292315, -0.1004032834", \
            "0.0005187988281, -0.007481201172, -0.01442131384, -0.0261430234, -0.04364894251, -0.06594203074, -0.09153187918, -0.1047779776" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "-0.0373840332, -0.0474152832, -0.05782480925, -0.07942171287, -0.1211780201, -0.1880343846, -0.2903442383, -0.370591592", \
            "-0.0224609375, -0.0321484375, -0.04255785128, -0.06418578041, -0.1059103887, -0.1733908552, -0.2776794434, -0.3601867815", \
            "-0.01086425781, -0.02067675781, -0.03108621242, -0.05243297318, -0.09372024471, -0.1614822878, -0.2670898438, -0.3514473997", \
            "0.006713867188, -0.003473632812, -0.01397695989, -0.03535518494, -0.07626788505, -0.1438745353, -0.2503472908, -0.3363825464", \
            "0.03073120117, 0.02004370117, 0.009196460805, -0.01243197855, -0.05306385727, -0.1203588647, -0.2273206146, -0.3144386145", \
            "0.04693603516, 0.03612353516, 0.02515125397, 0.003304023785, -0.03723418658, -0.1043106073, -0.2112012619, -0.2988731665", \
            "0.05810546875, 0.04732421875, 0.03638319777, 0.01450472779, -0.02590846216, -0.09289109206, -0.1996215868, -0.2874770815", \
            "0.07138061523, 0.06075561523, 0.04993964528, 0.02824873653, -0.01153933095, -0.07820921593, -0.1847702057, -0.2728624455" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002064961944;
      rise_capacitance : 0.002064437778;
      fall_capacitance : 0.002065486111;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ( \
            "0.1909179688, 0.30078125, 0.5014920281", \
            "0.2763671875, 0.3837890625, 0.5785173789", \
            "0.33984375, 0.4438476563, 0.6326005262" \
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
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.2420204, 0.24813, 0.2622087, 0.2911126, 0.3516486, 0.5018181, 0.937448", \
            "0.2456252, 0.2517306, 0.2658131, 0.2947147, 0.3552506, 0.50542, 0.9410501", \
            "0.2539195, 0.2600298, 0.2741077, 0.3030122, 0.3635481, 0.5137175, 0.9493475", \
            "0.2722573, 0.2783678, 0.2924466, 0.3213518, 0.3818875, 0.5320583, 0.9676882", \
            "0.3022654, 0.3083747, 0.3224552, 0.3513601, 0.4118961, 0.5620671, 0.9976972", \
            "0.3427294, 0.3488383, 0.3629187, 0.3918291, 0.4523633, 0.6025354, 1.038167", \
            "0.388944, 0.3950511, 0.4091378, 0.4380482, 0.4985845, 0.6487562, 1.084393" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.03691522667, 0.0422178, 0.05497961333, 0.08560453333, 0.1690478667, 0.429608, 1.24599", \
            "0.03696165333, 0.04223094667, 0.05497106667, 0.08561448, 0.1690448, 0.4296062667, 1.245988533", \
            "0.03690917333, 0.04221389333, 0.05498104, 0.08560226667, 0.1690485333, 0.4296076, 1.245988", \
            "0.03691154667, 0.04221577333, 0.05498374667, 0.08560476, 0.1690496, 0.4296117333, 1.245995867", \
            "0.0369274, 0.04222704, 0.05498457333, 0.08561189333, 0.1690502667, 0.4296116, 1.245995733", \
            "0.03703384, 0.04221026667, 0.05498304, 0.08561272, 0.1690542667, 0.4296122667, 1.245995333", \
            "0.03704414667, 0.04226281333, 0.05497728, 0.08564733333, 0.1690566667, 0.4296141333, 1.245994933" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.312205, 0.3180074, 0.3313866, 0.3580055, 0.4069215, 0.502363, 0.7289135", \
            "0.3157595, 0.3215605, 0.3349409, 0.3615588, 0.4104761, 0.5059171, 0.7324767", \
            "0.3240678, 0.3298717, 0.343251, 0.3698707, 0.4187863, 0.5142282, 0.7408068", \
            "0.3424253, 0.3482297, 0.3616104, 0.388231, 0.4371475, 0.5325888, 0.7592036", \
            "0.3713596, 0.3771653, 0.3905493, 0.4171689, 0.466087, 0.5615277, 0.7881736", \
            "0.4098889, 0.4156939, 0.429075, 0.4557011, 0.5046195, 0.6000605, 0.8267277", \
            "0.4516824, 0.4574863, 0.4708791, 0.4975052, 0.5464325, 0.6418726, 0.8685367" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.04908630667, 0.05343977333, 0.06350665333, 0.08395325333, 0.1277799067, 0.2422305333, 0.5959330667", \
            "0.04909118667, 0.05343449333, 0.06351277333, 0.08395382667, 0.1277828533, 0.2422284, 0.5959328", \
            "0.04908689333, 0.05344349333, 0.06350613333, 0.08395426667, 0.1277790533, 0.2422317333, 0.5959304", \
            "0.04908865333, 0.05344496, 0.06350842667, 0.08395532, 0.1277800133, 0.2422317333, 0.5959318667", \
            "0.04910058667, 0.05344570667, 0.06351286667, 0.08394054667, 0.1277762267, 0.2422318667, 0.5959229333", \
            "0.04911070667, 0.05343877333, 0.06352634667, 0.08395964, 0.1277794667, 0.2422346667, 0.5959222667", \
            "0.0491282, 0.05344305333, 0.06354604, 0.08396689333, 0.1277937067, 0.2422322667, 0.595922" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.2238246, 0.2297849, 0.2437423, 0.270637, 0.3192765, 0.4033963, 0.6204763", \
            "0.2283069, 0.2342624, 0.24825, 0.2750234, 0.3237425, 0.4078635, 0.6249437", \
            "0.2387714, 0.2447352, 0.2587636, 0.2852945, 0.3341559, 0.4182811, 0.6353636", \
            "0.2633066, 0.26931, 0.2835253, 0.3090265, 0.3584461, 0.4425744, 0.6596599", \
            "0.3211082, 0.3273838, 0.3406415, 0.3657983, 0.4151803, 0.4992928, 0.7163945", \
            "0.4504358, 0.4563927, 0.4702064, 0.4978267, 0.5470645, 0.6311482, 0.8483086", \
            "0.7142601, 0.7213734, 0.7378669, 0.7703837, 0.8245989, 0.9091372, 1.125878" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.05215390667, 0.0569246, 0.06666354667, 0.08813210667, 0.12113672, 0.2172142667, 0.5778944", \
            "0.05218848, 0.05700166667, 0.06653634667, 0.08812428, 0.1211460533, 0.2172141333, 0.577892", \
            "0.05226541333, 0.05708150667, 0.06631284, 0.08813338667, 0.1211400267, 0.217206, 0.5778882667", \
            "0.05263248, 0.05728393333, 0.06603756, 0.08812538667, 0.12115504, 0.2172196, 0.5778768", \
            "0.05219189333, 0.05539812, 0.06602016, 0.08812509333, 0.1211898533, 0.2172285333, 0.5778594667", \
            "0.05074253333, 0.0553548, 0.06599110667, 0.08823116, 0.12135076, 0.217288, 0.5778402667", \
            "0.07231177333, 0.07692058667, 0.08787448, 0.1102143867, 0.1348010667, 0.2208310667, 0.5782877333" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hdll__dlxtn_1") {
    area : 16.2656;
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
      capacitance : 0.001449020278;
      rise_capacitance : 0.001447713333;
      fall_capacitance : 0.001450327222;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10;
        fall_constraint ("pulse_template_7") {
          index_1 ("0.01, 0.12, 0.14, 0.18, 0.25, 0.5, 1.5");
          values ( \
            "0.1725509277, 0.1794884277, 0.1821794788, 0.225, 0.3125, 0.625, 1.875" \
          );
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001483328333;
      rise_capacitance : 0.001481225;
      fall_capacitance : 0.001485431667;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_template_8x7") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1.5");
          values ( \
            "0.148223877, 0.1561889648, 0.1632080078, 0.1735839844, 0.1873168945, 0.2034301758, 0.2221679687", \
            "0.130817627, 0.1387514648, 0.1458017578, 0.1561777344, 0.1699418945, 0.1860239258, 0.2047929687", \
            "0.116036377, 0.1240014648, 0.1310205078, 0.1413652344, 0.1550981445, 0.1712426758, 0.1900429687", \
            "0.09569262695, 0.1036889648, 0.1106455078, 0.1210839844, 0.1348481445, 0.1509614258, 0.1696679687", \
            "0.06978637695, 0.07778271484, 0.08489550781, 0.09533398438, 0.1091606445, 0.1253676758, 0.1442617187", \
            "0.05353892798, 0.06156651587, 0.06874499762, 0.07924597418, 0.09323015984, 0.1095328544, 0.1285869739", \
            "0.04263522901, 0.0507253169, 0.05793823742, 0.06853296398, 0.08261217516, 0.09907303294, 0.118318479", \
            "0.03023408106, 0.03841791895, 0.04573096702, 0.05648194359, 0.07071995578, 0.08737214009, 0.1070627392" \
          );
        }
        fall_constraint ("constraint_template_8x7") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1.5");
          values ( \
            "0.0895690918, 0.09918212891, 0.1096496582, 0.1303100586, 0.1646118164, 0.2164611816, 0.3590698242", \
            "0.0761940918, 0.08590087891, 0.0963996582, 0.1171850586, 0.1517055664, 0.2036174316, 0.3463198242", \
            "0.0734440918, 0.08305712891, 0.0935559082, 0.1142475586, 0.1484868164, 0.1999611816, 0.3414135742", \
            "0.0728190918, 0.08240087891, 0.0927746582, 0.1132788086, 0.1471118164, 0.1979924316, 0.3378198242", \
            "0.0785378418, 0.08790087891, 0.0980246582, 0.1179975586, 0.1509555664, 0.2008361816, 0.3382885742", \
            "0.08949830098, 0.0981068738, 0.1077880511, 0.1269688596, 0.1589090103, 0.2077067174, 0.3431418905", \
            "0.1032087602, 0.1113128687, 0.1204889439, 0.1386901606, 0.1693312042, 0.2168585031, 0.3502764569", \
            "0.1350359285, 0.1421311085, 0.1504219796, 0.1668827627, 0.1949255919, 0.2394745745, 0.3686393395" \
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
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.2527505, 0.2593957, 0.2732845, 0.3046116, 0.3793338, 0.5605092, 1.003297", \
            "0.2566098, 0.2632544, 0.2771443, 0.3084699, 0.3831939, 0.5643692, 1.007157", \
            "0.26653, 0.2731815, 0.2870635, 0.318395, 0.3931178, 0.5742926, 1.017081", \
            "0.2905143, 0.2971617, 0.3110494, 0.342377, 0.4171001, 0.5982742, 1.041062", \
            "0.338537, 0.3451801, 0.3590721, 0.3903985, 0.465123, 0.6462972, 1.089084", \
            "0.4167365, 0.4233864, 0.4372736, 0.4686039, 0.543328, 0.7245006, 1.167287", \
            "0.5405885, 0.5472422, 0.5611269, 0.5924653, 0.667189, 0.8483602, 1.291143" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.02015109333, 0.02871706667, 0.05028610667, 0.10577112, 0.2444496, 0.5853424, 1.421536", \
            "0.02019453333, 0.02869805333, 0.05025169333, 0.10576372, 0.2444569333, 0.5853434667, 1.421530667", \
            "0.02003585333, 0.02869889333, 0.05029802667, 0.10578044, 0.2444454667, 0.5853406667, 1.421542667", \
            "0.02015698667, 0.02871857333, 0.05028829333, 0.1057719733, 0.2444522667, 0.5853424, 1.421538667", \
            "0.02019221333, 0.02869896, 0.05024801333, 0.1057661333, 0.2444610667, 0.5853428, 1.42154", \
            "0.02013706667, 0.0286816, 0.0502666, 0.1057750267, 0.2444594667, 0.5853430667, 1.421544", \
            "0.0200002, 0.02866794667, 0.05029464, 0.1057807733, 0.2444476, 0.5853396, 1.421541333" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.1616978, 0.1668908, 0.1765856, 0.194923, 0.2333022, 0.3232064, 0.5424252", \
            "0.1656218, 0.1708197, 0.1805052, 0.1988414, 0.2372205, 0.3271248, 0.5463597", \
            "0.1755581, 0.1807502, 0.1904476, 0.2087843, 0.2471632, 0.3370677, 0.5563365", \
            "0.1997072, 0.2049033, 0.2145959, 0.2329334, 0.2713125, 0.3612169, 0.5805438", \
            "0.252063, 0.2572584, 0.2669514, 0.285289, 0.32367, 0.4135754, 0.6329786", \
            "0.341343, 0.3465484, 0.3562448, 0.3745919, 0.4129838, 0.5028942, 0.7223461", \
            "0.4846505, 0.4898592, 0.4995677, 0.5179352, 0.5563556, 0.646283, 0.8657475" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.01479678667, 0.0196394, 0.03007064, 0.05464186667, 0.1155428533, 0.2702317333, 0.6541829333", \
            "0.01471777333, 0.01956893333, 0.03013745333, 0.05464902667, 0.11553728, 0.2702310667, 0.6541810667", \
            "0.01484328, 0.01964212, 0.03011573333, 0.05462092, 0.1155407067, 0.2702302667, 0.6541838667", \
            "0.01476926667, 0.01962128, 0.03010125333, 0.05464282667, 0.11554108, 0.2702296, 0.6541818667", \
            "0.01478182667, 0.01963336, 0.03010310667, 0.05464798667, 0.1155434267, 0.2702332, 0.6541837333", \
            "0.01483368, 0.01968394667, 0.03014098667, 0.05468176, 0.1155501333, 0.2702312, 0.6541865333", \
            "0.01498749333, 0.01978157333, 0.03027321333, 0.05473056, 0.1155940933, 0.2702473333, 0.6541892" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.2259014, 0.232492, 0.2463318, 0.2776802, 0.352487, 0.533822, 0.9768373", \
            "0.2292771, 0.2358683, 0.2497071, 0.2810543, 0.3558592, 0.5371917, 0.9802047", \
            "0.236971, 0.2435659, 0.2573984, 0.2887476, 0.3635493, 0.5448726, 0.9878773", \
            "0.2503107, 0.2569059, 0.2707377, 0.302085, 0.3768829, 0.5582009, 1.001201", \
            "0.2683326, 0.2749224, 0.2887589, 0.3200998, 0.3948964, 0.5762139, 1.019219", \
            "0.2884347, 0.2950332, 0.308865, 0.340208, 0.4150002, 0.5963167, 1.039333", \
            "0.3010019, 0.3076013, 0.3214291, 0.3527705, 0.4275525, 0.6088558, 1.05187" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.02007312, 0.02850457333, 0.05009253333, 0.1057207733, 0.2444513333, 0.5853434667, 1.421542667", \
            "0.02007093333, 0.02850442667, 0.05008830667, 0.10572216, 0.2444512, 0.5853433333, 1.421541333", \
            "0.02000646667, 0.02851694667, 0.05013990667, 0.1057360933, 0.24445, 0.5853453333, 1.421544", \
            "0.02000778667, 0.02851852, 0.05014024, 0.1057361733, 0.2444522667, 0.585346, 1.421544", \
            "0.02007836, 0.02850574667, 0.050115, 0.1057242, 0.2444566667, 0.5853462667, 1.421545333", \
            "0.02002834667, 0.02849637333, 0.05011638667, 0.1057339333, 0.2444561333, 0.5853464, 1.421542667", \
            "0.01996808, 0.02852085333, 0.05015037333, 0.1057419467, 0.2444489333, 0.5853454667, 1.421542667" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.1521347, 0.1572314, 0.16685, 0.1851534, 0.223546, 0.3133943, 0.528992", \
            "0.1560004, 0.1610947, 0.1707131, 0.1890131, 0.227404, 0.3172614, 0.5329939", \
            "0.166053, 0.1711508, 0.1807732, 0.1990743, 0.2374625, 0.3273378, 0.5433745", \
            "0.190136, 0.1952308, 0.2048467, 0.2231461, 0.2615335, 0.3514389, 0.5681215", \
            "0.2348992, 0.2399985, 0.2496136, 0.2679143, 0.3063027, 0.3962446, 0.6140251", \
            "0.3070466, 0.3121398, 0.3217561, 0.3400585, 0.3784503, 0.4684087, 0.687374", \
            "0.4237012, 0.4288003, 0.4384186, 0.4567288, 0.4951279, 0.5850886, 0.8045953" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.01428876, 0.01921044, 0.02985417333, 0.05450822667, 0.1154960133, 0.2702277333, 0.6541857333", \
            "0.01430153333, 0.01915864, 0.02989634667, 0.0545202, 0.11549116, 0.2702256, 0.6541858667", \
            "0.01437118667, 0.01925494667, 0.02982225333, 0.05449985333, 0.1154985467, 0.2702257333, 0.6541842667", \
            "0.01425074667, 0.01917908, 0.02987594667, 0.05451486667, 0.1154940533, 0.2702292, 0.6541857333", \
            "0.01428314667, 0.01920678667, 0.02986934667, 0.05451493333, 0.115497, 0.2702290667, 0.6541844", \
            "0.01428749333, 0.01919185333, 0.02990949333, 0.05453441333, 0.1155034, 0.27023, 0.6541861333", \
            "0.01431565333, 0.01922996, 0.02994150667, 0.05456041333, 0.1155151867, 0.270232, 0.6541833333" \
          );
        }
      }
    }
  }
}
