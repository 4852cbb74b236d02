/* written by `uvtau run` from its own ngspice runs (plain view, corner tt); do not edit.
   Left out of this file, and so neither timed nor checked by a tool that reads it:
   sky130_fd_sc_hdll__dfrtp_4 recovery_rising: median 102.0 percent against the kit, bound 25 */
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
  lu_table_template ("pulse_template_5") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5");
  }
  lu_table_template ("pulse_template_7") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("pulse_template_8") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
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
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10;
        rise_constraint ("pulse_template_8") {
          index_1 ("0.01, 0.06, 0.09, 0.1, 0.12, 0.25, 0.5, 1.5");
          values ( \
            "0.1293967224, 0.1260685974, 0.1225443786, 0.125, 0.15, 0.3125, 0.625, 1.875" \
          );
        }
        fall_constraint ("pulse_template_8") {
          index_1 ("0.01, 0.06, 0.09, 0.1, 0.12, 0.25, 0.5, 1.5");
          values ( \
            "0.135547277, 0.1388988395, 0.1458238395, 0.1492337354, 0.1579168083, 0.3125, 0.625, 1.875" \
          );
        }
      }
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
        timing_type : setup_rising;
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "0.04217529297, 0.05080029297, 0.05880310976, 0.07318113059, 0.09640592227, 0.1286992556, 0.1680727676, 0.1908525295", \
            "0.02734375, 0.03596875, 0.04412781679, 0.05834953661, 0.08060547627, 0.1115861056, 0.1499056297, 0.1722251538", \
            "0.02011108398, 0.02882983398, 0.03686393139, 0.05061700325, 0.07174814697, 0.1008229344, 0.1370967353, 0.1583080362", \
            "0.01171875, 0.02034375, 0.02825281679, 0.04153711823, 0.06160572112, 0.08905542691, 0.1229502346, 0.1423762924", \
            "0.003112792969, 0.01161279297, 0.01933431893, 0.03211859996, 0.05143716201, 0.07735553612, 0.1091564272, 0.1271760682", \
            "-0.0006408691406, 0.007765380859, 0.01536187621, 0.02783363682, 0.04674590804, 0.07188295049, 0.1024642871, 0.1197018738", \
            "-0.001556396484, 0.006756103516, 0.01422756825, 0.02651180844, 0.04520528884, 0.06977974963, 0.09952546044, 0.1162399212", \
            "0.001861572266, 0.01004907227, 0.01730174617, 0.02930472615, 0.04765443612, 0.07160385604, 0.1002302233, 0.1162003405" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "0.08236694336, 0.09261694336, 0.1031202908, 0.1246235567, 0.1671925885, 0.2440494019, 0.3648071289, 0.4620648559", \
            "0.06372070312, 0.07400195312, 0.08450531082, 0.1060710971, 0.1492339197, 0.2257470648, 0.3463439941, 0.4434721735", \
            "0.05114746094, 0.06127246094, 0.0717445176, 0.09327896204, 0.1365353509, 0.2124856287, 0.3325195312, 0.4293659338", \
            "0.03298950195, 0.04323950195, 0.05371159944, 0.07530862551, 0.1181901777, 0.193390782, 0.3130187988, 0.4100530657", \
            "0.009216308594, 0.01962255859, 0.03021970711, 0.05178554441, 0.09397971902, 0.1680868182, 0.2869567871, 0.383951756", \
            "-0.007080078125, 0.003607421875, 0.01429841224, 0.03595815261, 0.07765263335, 0.1507915948, 0.2690547816, 0.3660679683", \
            "-0.01885986328, -0.008047363281, 0.002799917908, 0.0245221889, 0.06596673088, 0.1384808148, 0.2561562413, 0.3530191678", \
            "-0.03359985352, -0.02269360352, -0.01184629171, 0.009938540507, 0.05107070494, 0.1228350338, 0.2397303478, 0.3363131619" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "-0.025390625, -0.033828125, -0.04167463055, -0.05580257995, -0.07590222876, -0.1021015264, -0.1313194807, -0.145693685", \
            "-0.01434326172, -0.02299951172, -0.03112733871, -0.04450533915, -0.06335509002, -0.08842959177, -0.1168832943, -0.1310557469", \
            "-0.008636474609, -0.01732397461, -0.02523306181, -0.03823615407, -0.05664858859, -0.08100470764, -0.1088048231, -0.1226986885", \
            "-0.001831054687, -0.01039355469, -0.01811510106, -0.03074317291, -0.04878056659, -0.07241785397, -0.09959471597, -0.113302828", \
            "0.004791259766, -0.003521240234, -0.01118020496, -0.02343313395, -0.04118899191, -0.06420070785, -0.09075714343, -0.104282329", \
            "0.006896972656, -0.001384277344, -0.008824481867, -0.02085871186, -0.03852092184, -0.06122034181, -0.08742068869, -0.1008710356", \
            "0.006408691406, -0.001810058594, -0.009125242706, -0.02100322269, -0.03860293266, -0.0611148526, -0.08705754637, -0.1004377401", \
            "0.0007019042969, -0.007423095703, -0.0144882492, -0.02614749958, -0.04368475034, -0.06597800186, -0.09156818354, -0.1048146152" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "-0.03707885742, -0.04748510742, -0.05789475594, -0.07949190446, -0.1214049515, -0.1882622956, -0.2906799316, -0.3709725677", \
            "-0.02206420898, -0.03206420898, -0.04256747482, -0.06416432743, -0.1059830326, -0.1734641931, -0.2777404785, -0.360235514", \
            "-0.01055908203, -0.02068408203, -0.03112488869, -0.05250309334, -0.09375950262, -0.1615848212, -0.2671813965, -0.3515279718", \
            "0.007019042969, -0.003480957031, -0.01401563616, -0.0354565551, -0.07633839296, -0.1439770687, -0.2504526825, -0.3364907962", \
            "0.03103637695, 0.02003637695, 0.009157784529, -0.01250209871, -0.05316561518, -0.1205238981, -0.2274585317, -0.3145806653", \
            "0.04724121094, 0.03614746094, 0.0251125879, 0.003233944446, -0.03736709245, -0.1044754163, -0.2112749291, -0.299011942", \
            "0.05841064453, 0.04731689453, 0.03634452149, 0.01440335763, -0.02604147008, -0.0930248755, -0.1997882029, -0.2876765303", \
            "0.07162475586, 0.06074975586, 0.04990245426, 0.02814889245, -0.01167073116, -0.07834122839, -0.1849347177, -0.2730282069" \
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
            "0.1904296875, 0.3002929688, 0.5010037469", \
            "0.2758789062, 0.3833007813, 0.5780290976", \
            "0.3393554688, 0.443359375, 0.6321122449" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10;
        fall_constraint ("pulse_template_5") {
          index_1 ("0.01, 0.25, 0.4, 0.5, 1.5");
          values ( \
            "0.2593088613, 0.4082832266, 0.5118922048, 0.625, 1.875" \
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
            "0.17246411, 0.1795070787, 0.1822133997, 0.225, 0.3125, 0.625, 1.875" \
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
            "0.1429138184, 0.1507568359, 0.1577148438, 0.1682434082, 0.1818847656, 0.1977844238, 0.2161865234", \
            "0.1255388184, 0.1333818359, 0.1403398437, 0.1508684082, 0.1642597656, 0.1804094238, 0.1988115234", \
            "0.1106638184, 0.1185693359, 0.1254335937, 0.1358059082, 0.1494785156, 0.1655969238, 0.1840927734", \
            "0.09032006836, 0.09822558594, 0.1052773438, 0.1155559082, 0.1292597656, 0.1451906738, 0.1636552734", \
            "0.06453881836, 0.07244433594, 0.07940234375, 0.0900246582, 0.1037285156, 0.1197844238, 0.1383115234", \
            "0.04810642041, 0.05607443799, 0.06312428253, 0.07381611229, 0.08767621971, 0.1038284289, 0.1225130541", \
            "0.03698652245, 0.04498579003, 0.05209622131, 0.06292006638, 0.0768426738, 0.09312243405, 0.1120895847", \
            "0.02421547655, 0.03227724413, 0.03941509888, 0.05044047456, 0.06458183198, 0.08105419426, 0.1004613959" \
          );
        }
        fall_constraint ("constraint_template_8x7") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1.5");
          values ( \
            "0.08871459961, 0.0983581543, 0.1090393066, 0.1296386719, 0.1636657715, 0.2154846191, 0.3574829102", \
            "0.07533959961, 0.0852644043, 0.09585180664, 0.1165449219, 0.1509782715, 0.2027346191, 0.3448266602", \
            "0.07246459961, 0.0822019043, 0.09278930664, 0.1133886719, 0.1475720215, 0.1988596191, 0.3397954102", \
            "0.07152709961, 0.0812019043, 0.09172680664, 0.1121699219, 0.1459470215, 0.1966721191, 0.3360141602", \
            "0.07693334961, 0.0862956543, 0.09657055664, 0.1164824219, 0.1494157715, 0.1991721191, 0.3361704102", \
            "0.08729368124, 0.09611835838, 0.1059819087, 0.1251016821, 0.1570803123, 0.2057543895, 0.3407985989", \
            "0.1006227629, 0.1089098125, 0.1183307607, 0.1365334423, 0.1671823531, 0.21455541, 0.3477080377", \
            "0.1317496761, 0.1390239706, 0.1476534648, 0.1641157127, 0.1922301847, 0.2366574508, 0.3656206653" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_8x7") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1.5");
          values ( \
            "-0.1362304688, -0.1440429687, -0.1513671875, -0.162109375, -0.1762695312, -0.1923828125, -0.2114257812", \
            "-0.1187304687, -0.1265429687, -0.1338671875, -0.144609375, -0.1587695312, -0.1748828125, -0.1939257812", \
            "-0.1037304687, -0.1120429687, -0.1188671875, -0.129609375, -0.1437695312, -0.1603828125, -0.1789257812", \
            "-0.08373046875, -0.09204296875, -0.0988671875, -0.109609375, -0.1237695312, -0.1398828125, -0.1589257812", \
            "-0.05873046875, -0.06654296875, -0.0738671875, -0.084609375, -0.09876953125, -0.1148828125, -0.1339257812", \
            "-0.04222026468, -0.05052256059, -0.05785698342, -0.06859917093, -0.08275932718, -0.09937260843, -0.1184155772", \
            "-0.0317100606, -0.03950215244, -0.04684677935, -0.05808896685, -0.0722491231, -0.08886240435, -0.1079053731", \
            "-0.01918965245, -0.02746133612, -0.0348263712, -0.0455685587, -0.06022871495, -0.0768419962, -0.09638496495" \
          );
        }
        fall_constraint ("constraint_template_8x7") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1.5");
          values ( \
            "-0.0830078125, -0.09326171875, -0.1040039062, -0.125, -0.1591796875, -0.2119140625, -0.3549804687", \
            "-0.0710078125, -0.08126171875, -0.09200390625, -0.113, -0.1476796875, -0.1999140625, -0.3424804687", \
            "-0.0675078125, -0.07726171875, -0.08800390625, -0.109, -0.1436796875, -0.1954140625, -0.3374804687", \
            "-0.0640078125, -0.07426171875, -0.08500390625, -0.106, -0.1406796875, -0.1924140625, -0.3329804687", \
            "-0.0635078125, -0.07326171875, -0.08450390625, -0.105, -0.1396796875, -0.1914140625, -0.3314804687", \
            "-0.06599760842, -0.07624131059, -0.08699370217, -0.1079795918, -0.1426592793, -0.1938936543, -0.3339498565", \
            "-0.07098740434, -0.08072090242, -0.09148349809, -0.1124591837, -0.1471388712, -0.1983732462, -0.3384192443", \
            "-0.08346699617, -0.0936800861, -0.1044630899, -0.1254183673, -0.1595980548, -0.2108324298, -0.3508580198" \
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
