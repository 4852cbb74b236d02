/* written by `make release` (`uvtau run --release`) from its own ngspice runs (extracted view, corner tt) in 9 s of wall time on 8 cores, 61344 transients as counted in the ngspice logs of its 3365 decks (retries included, 3365 of them taken from the cache of an earlier run); do not edit */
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
  lu_table_template ("constraint_template_7x7") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("constraint_template_9x11") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("pulse_template_5") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5");
  }
  lu_table_template ("pulse_template_7") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("pulse_template_9") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
      capacitance : 0.002092654722;
      rise_capacitance : 0.002147281667;
      fall_capacitance : 0.002038027778;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10;
        rise_constraint ("pulse_template_9") {
          index_1 ("0.01, 0.06, 0.09, 0.1, 0.12, 0.185, 0.25, 0.5, 1.5");
          values ( \
            "0.1981370807, 0.202912705, 0.2054873367, 0.2063849188, 0.2082947241, 0.23125, 0.3125, 0.625, 1.875" \
          );
        }
        fall_constraint ("pulse_template_9") {
          index_1 ("0.01, 0.06, 0.09, 0.1, 0.12, 0.185, 0.25, 0.5, 1.5");
          values ( \
            "0.2643674417, 0.2711070181, 0.2783417555, 0.2811370245, 0.2873020616, 0.3136929832, 0.3489404331, 0.625, 1.875" \
          );
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002274749167;
      rise_capacitance : 0.00230805;
      fall_capacitance : 0.002241448333;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.004098758889;
      rise_capacitance : 0.004032394444;
      fall_capacitance : 0.004165123333;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_template_9x11") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.255, 0.3775, 0.5, 0.625, 0.75, 0.875, 0.9375, 1, 1.25, 1.5");
          values ( \
            "-0.2345581055, -0.1885986328, -0.1634216309, -0.1342163086, -0.09957885742, -0.06369018555, -0.0276184082, -0.008972167969, 0.009918212891, 0.08660888672, 0.1641845703", \
            "-0.2534484863, -0.2077026367, -0.1826171875, -0.1539306641, -0.1200561523, -0.08462524414, -0.04913330078, -0.03082275391, -0.01223754883, 0.06323242188, 0.1396179199", \
            "-0.2720947266, -0.2265625, -0.2016296387, -0.1733703613, -0.1402282715, -0.1052856445, -0.07028198242, -0.05230712891, -0.03405761719, 0.04025268555, 0.1155090332", \
            "-0.3062744141, -0.2613525391, -0.2366333008, -0.2091064453, -0.177154541, -0.1429748535, -0.108795166, -0.09143066406, -0.07379150391, -0.001525878906, 0.07171630859", \
            "-0.3333129883, -0.2889404297, -0.264465332, -0.2373352051, -0.206237793, -0.1726379395, -0.1389770508, -0.1220397949, -0.1048278809, -0.03414916992, 0.03762817383", \
            "-0.3553161621, -0.3113708496, -0.2870483398, -0.2602233887, -0.2298278809, -0.1966552734, -0.1633605957, -0.146697998, -0.1298522949, -0.06042480469, 0.01022338867", \
            "-0.390411377, -0.3471679687, -0.3231201172, -0.2967529297, -0.2672729492, -0.2348327637, -0.2019958496, -0.1856689453, -0.1692810059, -0.1018676758, -0.03295898438", \
            "-0.4173583984, -0.3746643066, -0.3508300781, -0.3247070312, -0.2959594727, -0.2639770508, -0.2314453125, -0.2152709961, -0.1991577148, -0.1332092285, -0.06558227539", \
            "-0.4565429688, -0.414642334, -0.3911132812, -0.3653259277, -0.3375244141, -0.3062744141, -0.2740478516, -0.2580566406, -0.2421264648, -0.1781311035, -0.1123352051" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ( \
            "0.3217773438, 0.423828125, 0.6708984375", \
            "0.4282226563, 0.5302734375, 0.7739257813", \
            "0.5219726563, 0.6225585938, 0.8608398438" \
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
            "0.387474999, 0.5267536855, 0.629731957, 0.7003994375, 1.875" \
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
            "0.4151395, 0.4206699, 0.43472, 0.4665605, 0.5368169, 0.7124392, 1.21991", \
            "0.4187352, 0.4242668, 0.4383196, 0.4701626, 0.5404182, 0.7160426, 1.223509", \
            "0.4270288, 0.4325624, 0.4466155, 0.4784559, 0.5487111, 0.7243355, 1.231805", \
            "0.4462036, 0.4517373, 0.465792, 0.4976356, 0.567892, 0.7435183, 1.250984", \
            "0.48631, 0.4918441, 0.5059014, 0.5377451, 0.6080026, 0.7836272, 1.291094", \
            "0.5460012, 0.5515342, 0.5655884, 0.5974369, 0.6676955, 0.8433191, 1.350792", \
            "0.6187571, 0.6242917, 0.6383566, 0.6702109, 0.7404743, 0.9160999, 1.423571" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.0570212, 0.06199188, 0.07526050667, 0.1097266133, 0.2054294667, 0.5030134667, 1.436881333", \
            "0.05704333333, 0.06198778667, 0.07526966667, 0.1097329733, 0.2054390667, 0.5030142667, 1.43688", \
            "0.05704526667, 0.0619712, 0.07528158667, 0.1097269067, 0.2054405333, 0.5030130667, 1.43688", \
            "0.05704990667, 0.06197648, 0.07528502667, 0.1097321333, 0.2054441333, 0.5030145333, 1.436878667", \
            "0.05705496, 0.06198182667, 0.07529152, 0.1097381333, 0.2054481333, 0.5030149333, 1.436881333", \
            "0.05705736, 0.06199749333, 0.07529528, 0.10973768, 0.2054501333, 0.5030184, 1.436882667", \
            "0.05706144, 0.06200810667, 0.07529821333, 0.1097647867, 0.2054592, 0.5030221333, 1.436882667" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.5302872, 0.5356537, 0.5491612, 0.5780582, 0.6327451, 0.7361015, 0.9623681", \
            "0.5338637, 0.5392303, 0.5527366, 0.5816373, 0.6363217, 0.7396789, 0.9659709", \
            "0.5420233, 0.5473887, 0.5608958, 0.5897965, 0.6444835, 0.7478386, 0.9741809", \
            "0.5606815, 0.5660474, 0.5795564, 0.6084562, 0.6631456, 0.7665007, 0.9929303", \
            "0.5998085, 0.605175, 0.6186832, 0.6475874, 0.7022751, 0.805634, 1.032169", \
            "0.6579517, 0.6633179, 0.6768284, 0.7057366, 0.7604263, 0.8637874, 1.090387", \
            "0.7287241, 0.7340916, 0.747608, 0.7765173, 0.8312104, 0.9345734, 1.161183" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.07688129333, 0.08066877333, 0.09018350667, 0.1109941067, 0.1556982667, 0.2663465333, 0.5912888", \
            "0.07687484, 0.08066581333, 0.09018514667, 0.1109925867, 0.155698, 0.2663494667, 0.591284", \
            "0.07688074667, 0.08067421333, 0.09018022667, 0.1109918, 0.1557026667, 0.2663528, 0.5912733333", \
            "0.07688792, 0.08067824, 0.09018706667, 0.1110004133, 0.1557021333, 0.2663526667, 0.5912568", \
            "0.07688338667, 0.08067766667, 0.09019613333, 0.1110032933, 0.1557036, 0.2663525333, 0.5912341333", \
            "0.0768896, 0.08068756, 0.09020438667, 0.1110116933, 0.1557092, 0.2663557333, 0.5912216", \
            "0.0769046, 0.08069994667, 0.09021638667, 0.11102308, 0.1557097333, 0.2663528, 0.5912208" \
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
            "0.3101593, 0.3157911, 0.3300242, 0.3602604, 0.4180516, 0.5194525, 0.7303793", \
            "0.314352, 0.3199891, 0.3342344, 0.3644891, 0.4222587, 0.5235035, 0.7343666", \
            "0.3245338, 0.3301734, 0.3444239, 0.3746886, 0.4324086, 0.5334721, 0.744263", \
            "0.3488011, 0.3544448, 0.3687013, 0.3989678, 0.4565338, 0.5572382, 0.7679127", \
            "0.4066376, 0.4123033, 0.4265833, 0.4568622, 0.5145858, 0.6131704, 0.8234632", \
            "0.5438632, 0.5495137, 0.5637062, 0.5940729, 0.651648, 0.7486323, 0.9582231", \
            "0.8560241, 0.8619939, 0.8756881, 0.9008195, 0.9596078, 1.058853, 1.268227" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.08087729333, 0.08497241333, 0.09502846667, 0.1168580267, 0.1632, 0.2519597333, 0.5604388", \
            "0.08093886667, 0.08503165333, 0.09508264, 0.1168652, 0.1630929333, 0.2515528, 0.5603329333", \
            "0.08102284, 0.08510485333, 0.09515276, 0.1168717733, 0.1629628, 0.2510322667, 0.5602010667", \
            "0.08118153333, 0.08526304, 0.09529409333, 0.1169245867, 0.1629945333, 0.2500198667, 0.559972", \
            "0.08170253333, 0.08574397333, 0.09567822667, 0.1175275067, 0.1630274667, 0.246478, 0.5592238667", \
            "0.08263945333, 0.08655273333, 0.09659553333, 0.1197945333, 0.1630410667, 0.2464616, 0.55913", \
            "0.09472449333, 0.09865776, 0.1084583067, 0.1296896933, 0.1712054667, 0.2484468, 0.5592938667" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hdll__dfstp_2") {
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
      preset : "!SET_B";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.002063946944;
      rise_capacitance : 0.002116726667;
      fall_capacitance : 0.002011167222;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002681536944;
      rise_capacitance : 0.002711348889;
      fall_capacitance : 0.002651725;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SET_B") {
      direction : input;
      capacitance : 0.004057733333;
      rise_capacitance : 0.004045127778;
      fall_capacitance : 0.004070338889;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("constraint_template_7x7") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          values ( \
            "0.1899414063, 0.1674804688, 0.158203125, 0.1494140625, 0.1469726563, 0.1484375, 0.1591796875", \
            "0.2065429688, 0.1845703125, 0.1748046875, 0.166015625, 0.1640625, 0.1655273438, 0.17578125", \
            "0.2231445313, 0.201171875, 0.19140625, 0.1826171875, 0.1801757812, 0.181640625, 0.1923828125", \
            "0.25390625, 0.2319335938, 0.2221679688, 0.2133789063, 0.2104492188, 0.2119140625, 0.2221679688", \
            "0.2983398438, 0.2763671875, 0.2661132813, 0.2568359375, 0.2543945313, 0.2553710938, 0.2651367188", \
            "0.3544921875, 0.3330078125, 0.3227539063, 0.3129882813, 0.3095703125, 0.3100585938, 0.3193359375", \
            "0.3896484375, 0.3681640625, 0.3579101563, 0.3481445313, 0.3447265625, 0.3447265625, 0.353515625" \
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
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.5533784, 0.5594366, 0.5727247, 0.6018286, 0.6746452, 0.8712614, 1.406517", \
            "0.5570569, 0.5631163, 0.5764051, 0.6055086, 0.6783255, 0.8749416, 1.410197", \
            "0.5653604, 0.5714198, 0.5847117, 0.6138151, 0.6866317, 0.8832486, 1.418503", \
            "0.5839155, 0.5899744, 0.6032667, 0.6323695, 0.7051853, 0.9018019, 1.437057", \
            "0.6220477, 0.6281066, 0.6413989, 0.6705016, 0.7433174, 0.939934, 1.475189", \
            "0.678882, 0.6849408, 0.6982368, 0.7273401, 0.800157, 0.9967732, 1.532028", \
            "0.748909, 0.7549724, 0.7682655, 0.7973717, 0.8701894, 1.066805, 1.60206" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.04141005333, 0.04662248, 0.06047524, 0.1022096667, 0.2302062667, 0.5923072, 1.585816", \
            "0.04138364, 0.04661034667, 0.06048433333, 0.1022132533, 0.2302189333, 0.5923145333, 1.585813333", \
            "0.04139502667, 0.04661096, 0.06049736, 0.1022059467, 0.2302173333, 0.5923138667, 1.585817333", \
            "0.0414064, 0.0466244, 0.06049318667, 0.10220236, 0.230214, 0.5923138667, 1.585816", \
            "0.04140585333, 0.04662378667, 0.06049293333, 0.1022022933, 0.2302138667, 0.5923133333, 1.585817333", \
            "0.04139156, 0.04660782667, 0.06049526667, 0.10220576, 0.2302173333, 0.5923153333, 1.585813333", \
            "0.04140321333, 0.0466138, 0.06049669333, 0.1022146667, 0.2302182667, 0.5923164, 1.585817333" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.4044814, 0.4083472, 0.416832, 0.4339499, 0.4689604, 0.5501502, 0.7640184", \
            "0.4080565, 0.411922, 0.4204065, 0.437527, 0.472536, 0.5537255, 0.7676342", \
            "0.4162357, 0.4200995, 0.4285809, 0.4456989, 0.4807091, 0.5618986, 0.775889", \
            "0.4349734, 0.4388378, 0.4473257, 0.4644398, 0.4994504, 0.5806402, 0.7947781", \
            "0.4744726, 0.4783351, 0.4868216, 0.5039373, 0.5389504, 0.6201402, 0.8344715", \
            "0.5333987, 0.5372631, 0.5457506, 0.5628653, 0.5978761, 0.6790661, 0.8935247", \
            "0.6053286, 0.6091882, 0.6176743, 0.6347929, 0.6698031, 0.7509934, 0.9654747" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.02606837333, 0.02911838667, 0.03636928, 0.05406362667, 0.1001552533, 0.2304492, 0.6026736", \
            "0.02603970667, 0.02912165333, 0.03636170667, 0.05408097333, 0.1001573733, 0.2304533333, 0.6026777333", \
            "0.02607165333, 0.02907133333, 0.03637321333, 0.05408114667, 0.1001522, 0.230452, 0.6026769333", \
            "0.02608266667, 0.02909101333, 0.03638097333, 0.05406973333, 0.1001508533, 0.2304504, 0.6026744", \
            "0.02604814667, 0.029124, 0.03635408, 0.05406737333, 0.1001547467, 0.2304514667, 0.6026721333", \
            "0.02608325333, 0.02908925333, 0.03638194667, 0.05407052, 0.1001510133, 0.230452, 0.6026716", \
            "0.0260244, 0.02908529333, 0.03634966667, 0.05406386667, 0.10014408, 0.2304490667, 0.6026718667" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.3663078, 0.3710248, 0.3824083, 0.4103055, 0.4832971, 0.6798725, 1.214994", \
            "0.3698549, 0.3745646, 0.3859385, 0.413829, 0.4868202, 0.6833942, 1.218516", \
            "0.3793967, 0.3841025, 0.3954693, 0.4233548, 0.4963424, 0.6929171, 1.228037", \
            "0.4038459, 0.4085475, 0.4199094, 0.4477906, 0.5207771, 0.7173479, 1.252465", \
            "0.4628979, 0.4675989, 0.4789564, 0.5068343, 0.5798165, 0.7763818, 1.311489", \
            "0.5931266, 0.597825, 0.6091785, 0.6370522, 0.7100295, 0.9065841, 1.441671", \
            "0.8622389, 0.8669792, 0.8783851, 0.9062647, 0.9792174, 1.175798, 1.710936" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.03180565333, 0.03720430667, 0.05256108, 0.09783542667, 0.2287790667, 0.5915076, 1.585578667", \
            "0.03180950667, 0.03719522667, 0.05255966667, 0.09783301333, 0.2287762667, 0.59151, 1.585589333", \
            "0.03178745333, 0.03719174667, 0.05253465333, 0.09783548, 0.2287762667, 0.5915086667, 1.585586667", \
            "0.03175605333, 0.03723229333, 0.05255494667, 0.09784281333, 0.2287786667, 0.59151, 1.585585333", \
            "0.03179106667, 0.03723441333, 0.05256616, 0.09784362667, 0.2287785333, 0.5915092, 1.585582667", \
            "0.03181828, 0.03721884, 0.05256872, 0.09783864, 0.2287776, 0.5915086667, 1.585588", \
            "0.03415110667, 0.03929693333, 0.05401752, 0.09848041333, 0.2289424, 0.5915389333, 1.585590667" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hdll__sdfxtp_1") {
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
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.002066940278;
      rise_capacitance : 0.002115208889;
      fall_capacitance : 0.002018671667;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001816831944;
      rise_capacitance : 0.001934157778;
      fall_capacitance : 0.001699506111;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.001756649167;
      rise_capacitance : 0.001763495;
      fall_capacitance : 0.001749803333;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.003961572222;
      rise_capacitance : 0.003945016667;
      fall_capacitance : 0.003978127778;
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
          index_2 ("0.0005, 0.0012308, 0.0030298, 0.0074581, 0.018359, 0.0451927, 0.111247");
          values ( \
            "0.3041628, 0.3111864, 0.3270796, 0.3640418, 0.4529083, 0.6690571, 1.198898", \
            "0.3077638, 0.3147884, 0.330682, 0.3676421, 0.4565085, 0.6726576, 1.202499", \
            "0.3160278, 0.3230535, 0.3389468, 0.3759069, 0.4647731, 0.6809224, 1.210763", \
            "0.3350343, 0.3420602, 0.3579538, 0.3949142, 0.4837797, 0.6999293, 1.229771", \
            "0.3745946, 0.3816198, 0.397513, 0.4344754, 0.5233392, 0.7394887, 1.269332", \
            "0.4332329, 0.4402619, 0.4561581, 0.4931179, 0.5819787, 0.7981302, 1.327978", \
            "0.5044118, 0.5114447, 0.5273439, 0.5643003, 0.6531579, 0.8693116, 1.399171" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012308, 0.0030298, 0.0074581, 0.018359, 0.0451927, 0.111247");
          values ( \
            "0.03736872, 0.04729178667, 0.07237822667, 0.1367505333, 0.2985445333, 0.6981965333, 1.682932", \
            "0.03739629333, 0.04727946667, 0.07238525333, 0.1367644, 0.2985557333, 0.6982090667, 1.682932", \
            "0.03738416, 0.04726668, 0.07237649333, 0.1367636, 0.2985561333, 0.6981981333, 1.682932", \
            "0.03738028, 0.04727276, 0.07237492, 0.1367638667, 0.2985530667, 0.6981981333, 1.682930667", \
            "0.0373522, 0.04729557333, 0.07237609333, 0.1367616, 0.2985592, 0.6982072, 1.682938667", \
            "0.03739617333, 0.04730557333, 0.07239088, 0.1367737333, 0.2985621333, 0.6982125333, 1.682945333", \
            "0.03743432, 0.04733142667, 0.07241688, 0.1367774667, 0.2985641333, 0.6982126667, 1.682945333" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012308, 0.0030298, 0.0074581, 0.018359, 0.0451927, 0.111247");
          values ( \
            "0.3273206, 0.332217, 0.3421325, 0.3613774, 0.400267, 0.4877214, 0.6993824", \
            "0.3308925, 0.3357975, 0.3457122, 0.3649546, 0.4038448, 0.4912986, 0.702995", \
            "0.3390648, 0.3439716, 0.3538853, 0.373128, 0.4120183, 0.4994734, 0.7112425", \
            "0.3577679, 0.3626694, 0.372585, 0.3918297, 0.4307199, 0.5181761, 0.7300773", \
            "0.3967374, 0.4016457, 0.4115607, 0.4308023, 0.4696927, 0.5571481, 0.7692288", \
            "0.4541141, 0.4590159, 0.4689343, 0.4881797, 0.52707, 0.6145258, 0.8267328", \
            "0.5234314, 0.5283373, 0.5382544, 0.5574997, 0.5963906, 0.683846, 0.8960787" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012308, 0.0030298, 0.0074581, 0.018359, 0.0451927, 0.111247");
          values ( \
            "0.02600218667, 0.03050082667, 0.04071813333, 0.0641904, 0.1211815867, 0.267288, 0.6375430667", \
            "0.02600888, 0.03050904, 0.04071693333, 0.06420710667, 0.12118416, 0.2672845333, 0.6375434667", \
            "0.02596477333, 0.03050729333, 0.0406982, 0.06420118667, 0.1211825867, 0.2672870667, 0.6375432", \
            "0.0259778, 0.03048593333, 0.04070434667, 0.06418344, 0.1211770267, 0.2672894667, 0.6375437333", \
            "0.02600192, 0.03050669333, 0.0407116, 0.0642092, 0.1211832133, 0.267284, 0.6375448", \
            "0.02598326667, 0.03048753333, 0.04070989333, 0.06418354667, 0.1211770267, 0.2672894667, 0.6375425333", \
            "0.02598477333, 0.03048454667, 0.04068508, 0.06418164, 0.1211784933, 0.2672862667, 0.6375422667" \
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
      capacitance : 0.002068955556;
      rise_capacitance : 0.002072476111;
      fall_capacitance : 0.002065435;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10;
        fall_constraint ("pulse_template_7") {
          index_1 ("0.01, 0.12, 0.14, 0.18, 0.25, 0.5, 1.5");
          values ( \
            "0.2908082672, 0.2970697714, 0.2990175215, 0.3046033712, 0.3242457462, 0.625, 1.875" \
          );
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00223626;
      rise_capacitance : 0.002236923889;
      fall_capacitance : 0.002235596111;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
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
            "0.4385493, 0.4456294, 0.4614216, 0.4977898, 0.584894, 0.7960254, 1.311388", \
            "0.4422789, 0.4493577, 0.4651508, 0.5015179, 0.5886234, 0.7997544, 1.315117", \
            "0.4520067, 0.4590868, 0.4748798, 0.511247, 0.5983507, 0.8094823, 1.324845", \
            "0.4765049, 0.4835847, 0.4993764, 0.5357449, 0.6228496, 0.8339806, 1.349343", \
            "0.5349561, 0.5420364, 0.5578288, 0.5941966, 0.6813006, 0.8924326, 1.407794", \
            "0.6556855, 0.6627651, 0.6785582, 0.7149255, 0.80203, 1.013161, 1.528523", \
            "0.8634909, 0.8705683, 0.8863613, 0.9227317, 1.009842, 1.220971, 1.736329" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.03746882667, 0.04721028, 0.07173254667, 0.1348236, 0.2933522667, 0.6835890667, 1.641201333", \
            "0.03750992, 0.04721556, 0.07174174667, 0.1348185333, 0.2933430667, 0.6835768, 1.641201333", \
            "0.03750056, 0.04719630667, 0.07171681333, 0.1348224, 0.2933489333, 0.6835773333, 1.641202667", \
            "0.03748241333, 0.04721366667, 0.07173616, 0.1348233333, 0.2933488, 0.6835792, 1.641201333", \
            "0.03747154667, 0.04720041333, 0.07172390667, 0.1348124, 0.2933436, 0.6835770667, 1.641201333", \
            "0.03751077333, 0.04718929333, 0.07172414667, 0.1348206667, 0.2933588, 0.6835888, 1.641214667", \
            "0.03743813333, 0.04716585333, 0.0717006, 0.1348116, 0.2933576, 0.6835878667, 1.641217333" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.2830702, 0.287996, 0.2978953, 0.3169885, 0.3552966, 0.44081, 0.6465028", \
            "0.2868588, 0.291792, 0.3016904, 0.3207816, 0.3590905, 0.4446049, 0.6503416", \
            "0.2966411, 0.3015708, 0.3114697, 0.3305633, 0.3688718, 0.4543852, 0.6602156", \
            "0.3212003, 0.326125, 0.3360244, 0.3551179, 0.393426, 0.4789401, 0.684938", \
            "0.379961, 0.3848905, 0.3947893, 0.4138825, 0.4521917, 0.5377059, 0.7439278", \
            "0.5068972, 0.5118355, 0.5217362, 0.54083, 0.5791461, 0.6646656, 0.8710433", \
            "0.7326574, 0.7376006, 0.7475212, 0.7666486, 0.8050041, 0.8905467, 1.096956" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.02581206667, 0.03031186667, 0.04041866667, 0.06352256, 0.1193014533, 0.2617393333, 0.6216204", \
            "0.02580334667, 0.03030945333, 0.0404096, 0.0635234, 0.1193048933, 0.2617469333, 0.6216085333", \
            "0.02578414667, 0.03028297333, 0.04040390667, 0.0635044, 0.1193098267, 0.2617417333, 0.6216068", \
            "0.02581126667, 0.03031138667, 0.04041913333, 0.06352172, 0.11930056, 0.2617428, 0.6216068", \
            "0.02578430667, 0.03027956, 0.04039986667, 0.06350388, 0.1193109467, 0.2617368, 0.6216068", \
            "0.02581454667, 0.03033341333, 0.04042561333, 0.06354278667, 0.1193216933, 0.2617516, 0.6216190667", \
            "0.02594805333, 0.03047885333, 0.04057545333, 0.06365108, 0.11939036, 0.2617725333, 0.6216204" \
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
            "0.3524451, 0.3595375, 0.3753584, 0.4117915, 0.4990286, 0.7103972, 1.226102", \
            "0.3558573, 0.3629488, 0.3787707, 0.4152015, 0.5024385, 0.7138044, 1.229505", \
            "0.3635703, 0.3706623, 0.3864818, 0.4229109, 0.5101444, 0.7215047, 1.237199", \
            "0.3801901, 0.3872802, 0.4030989, 0.4395249, 0.5267518, 0.738104, 1.253792", \
            "0.4038876, 0.4109774, 0.4267949, 0.4632158, 0.5504367, 0.7617838, 1.277475", \
            "0.4308834, 0.437974, 0.4537892, 0.4902084, 0.5774218, 0.7887657, 1.304467", \
            "0.4472257, 0.4543146, 0.4701262, 0.5065349, 0.593731, 0.8050532, 1.320747" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.03748698667, 0.04721806667, 0.07173774667, 0.1348228, 0.2933557333, 0.6835878667, 1.641210667", \
            "0.03753057333, 0.04720729333, 0.07174381333, 0.1348176, 0.2933536, 0.6835873333, 1.641216", \
            "0.03746690667, 0.04721234667, 0.07173192, 0.1348246667, 0.2933564, 0.6835876, 1.641212", \
            "0.03751556, 0.04722061333, 0.07174453333, 0.1348233333, 0.2933538667, 0.6835902667, 1.641214667", \
            "0.03753084, 0.04720708, 0.07174373333, 0.1348172, 0.2933548, 0.6835894667, 1.641216", \
            "0.03750072, 0.04722838667, 0.07174577333, 0.1348282667, 0.2933569333, 0.6835908, 1.641217333", \
            "0.03750876, 0.04720958667, 0.07172508, 0.1348238667, 0.2933573333, 0.683588, 1.641201333" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.2410195, 0.2458616, 0.2556697, 0.2746917, 0.3129818, 0.3981498, 0.5960031", \
            "0.2444217, 0.249272, 0.2590761, 0.2780972, 0.3163867, 0.4015832, 0.5996927", \
            "0.2540869, 0.2589279, 0.2687348, 0.2877549, 0.3260421, 0.4113011, 0.6100047", \
            "0.2788546, 0.2836994, 0.2935043, 0.3125184, 0.3508033, 0.4361698, 0.6361438", \
            "0.3366786, 0.3415278, 0.3513289, 0.3703402, 0.4086173, 0.4941085, 0.6964395", \
            "0.4429556, 0.4478055, 0.4576074, 0.4766196, 0.5148959, 0.6004438, 0.8055003", \
            "0.6227233, 0.6275754, 0.6373783, 0.656395, 0.6946741, 0.7802235, 0.9865922" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.02506765333, 0.02965773333, 0.03991361333, 0.06320908, 0.119156, 0.2617368, 0.6216582667", \
            "0.02505221333, 0.02961806667, 0.03987065333, 0.06318896, 0.1191614933, 0.2617304, 0.6216578667", \
            "0.02506825333, 0.02965646667, 0.03991584, 0.06320917333, 0.11915508, 0.2617305333, 0.6216538667", \
            "0.02505988, 0.02965437333, 0.03990414667, 0.06320594667, 0.1191572133, 0.2617221333, 0.6216461333", \
            "0.02503561333, 0.0296394, 0.03988373333, 0.06319693333, 0.1191609733, 0.2617117333, 0.6216328", \
            "0.02505712, 0.0296616, 0.03990512, 0.06321409333, 0.1191707733, 0.2617113333, 0.6216232", \
            "0.02509802667, 0.02970012, 0.03994141333, 0.06324381333, 0.11918892, 0.2617176, 0.6216190667" \
          );
        }
      }
    }
  }
}
