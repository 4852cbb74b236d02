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
      capacitance : 0.001447790278;
      rise_capacitance : 0.001447983889;
      fall_capacitance : 0.001447596667;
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
            "0.1292828947, 0.126045075, 0.1225628324, 0.125, 0.15, 0.3125, 0.625, 1.875" \
          );
        }
        fall_constraint ("pulse_template_8") {
          index_1 ("0.01, 0.06, 0.09, 0.1, 0.12, 0.25, 0.5, 1.5");
          values ( \
            "0.1355781456, 0.1389239469, 0.14582155, 0.1492339025, 0.1579133287, 0.3125, 0.625, 1.875" \
          );
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001177931389;
      rise_capacitance : 0.001189793333;
      fall_capacitance : 0.001166069444;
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
            "0.04232788086, 0.05087280273, 0.0588684082, 0.0732421875, 0.09652709961, 0.1288146973, 0.168182373, 0.1910095215", \
            "0.02737426758, 0.03604125977, 0.04406738281, 0.05828857422, 0.08053588867, 0.111541748, 0.1499023437, 0.1722412109", \
            "0.02017211914, 0.02880859375, 0.03680419922, 0.05056762695, 0.07165527344, 0.100769043, 0.1370849609, 0.1582641602", \
            "0.01177978516, 0.02038574219, 0.02822875977, 0.04147338867, 0.06158447266, 0.08901977539, 0.1228942871, 0.1423339844", \
            "0.003204345703, 0.01168823242, 0.01928710938, 0.03210449219, 0.05142211914, 0.07736206055, 0.109161377, 0.127166748", \
            "-0.0005493164062, 0.007843017578, 0.01525878906, 0.02780151367, 0.04672241211, 0.07183837891, 0.1024475098, 0.1196899414", \
            "-0.001434326172, 0.006866455078, 0.01416015625, 0.02648925781, 0.04516601562, 0.06976318359, 0.09954833984, 0.1162414551", \
            "0.002044677734, 0.01016235352, 0.01727294922, 0.029296875, 0.04763793945, 0.07159423828, 0.1002502441, 0.1162109375" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "0.08255004883, 0.0924987793, 0.1029663086, 0.124420166, 0.1671142578, 0.2438354492, 0.3648071289, 0.4619140625", \
            "0.06411743164, 0.07409667969, 0.08456420898, 0.1061096191, 0.1492004395, 0.2256774902, 0.3463439941, 0.4434509277", \
            "0.05154418945, 0.06140136719, 0.07180786133, 0.09332275391, 0.136505127, 0.2124633789, 0.3325195312, 0.4293823242", \
            "0.03341674805, 0.04330444336, 0.05377197266, 0.07534790039, 0.1181945801, 0.193359375, 0.3130187988, 0.4100646973", \
            "0.009613037109, 0.01971435547, 0.0302734375, 0.05184936523, 0.09396362305, 0.1680603027, 0.2869567871, 0.383972168", \
            "-0.006683349609, 0.003662109375, 0.0143737793, 0.03598022461, 0.07760620117, 0.1507568359, 0.2690429688, 0.366027832", \
            "-0.01849365234, -0.007965087891, 0.002838134766, 0.02453613281, 0.06591796875, 0.138458252, 0.2561340332, 0.3529968262", \
            "-0.03323364258, -0.02261352539, -0.01177978516, 0.009918212891, 0.05102539062, 0.122833252, 0.2397155762, 0.3362731934" \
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
            "-0.02529907227, -0.03384399414, -0.04174804688, -0.05581665039, -0.07586669922, -0.1019897461, -0.1312255859, -0.1455688477", \
            "-0.01440429687, -0.02304077148, -0.03106689453, -0.04434204102, -0.06329345703, -0.08831787109, -0.1167602539, -0.1309204102", \
            "-0.008728027344, -0.0173034668, -0.02517700195, -0.03811645508, -0.05657958984, -0.08090209961, -0.1087036133, -0.1225891113", \
            "-0.001861572266, -0.01040649414, -0.01806640625, -0.03067016602, -0.04870605469, -0.07232666016, -0.09951782227, -0.1132202148", \
            "0.004730224609, -0.003662109375, -0.01107788086, -0.02337646484, -0.04110717773, -0.06414794922, -0.09069824219, -0.1042175293", \
            "0.006805419922, -0.00146484375, -0.008697509766, -0.02081298828, -0.03845214844, -0.06115722656, -0.08737182617, -0.1007995605", \
            "0.006256103516, -0.001892089844, -0.009033203125, -0.02096557617, -0.03857421875, -0.06106567383, -0.08700561523, -0.100402832", \
            "0.0005187988281, -0.007476806641, -0.01443481445, -0.02612304688, -0.0436706543, -0.06591796875, -0.0915222168, -0.1047668457" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "-0.0373840332, -0.04742431641, -0.05783081055, -0.07940673828, -0.1211547852, -0.1880187988, -0.2902832031, -0.3704833984", \
            "-0.0224609375, -0.03216552734, -0.04254150391, -0.0641784668, -0.1059265137, -0.1734008789, -0.2776489258, -0.3601074219", \
            "-0.01086425781, -0.02069091797, -0.03109741211, -0.0524597168, -0.09371948242, -0.1614379883, -0.2670593262, -0.3513793945", \
            "0.006713867188, -0.003479003906, -0.01397705078, -0.03533935547, -0.07629394531, -0.1438598633, -0.2503356934, -0.3363647461", \
            "0.03073120117, 0.02005004883, 0.009185791016, -0.0124206543, -0.05307006836, -0.1203613281, -0.2273254395, -0.314453125", \
            "0.04693603516, 0.0361328125, 0.02514648437, 0.003295898438, -0.03726196289, -0.1043395996, -0.2112121582, -0.2988891602", \
            "0.05810546875, 0.04733276367, 0.03637695312, 0.01449584961, -0.02590942383, -0.09289550781, -0.1996459961, -0.2875366211", \
            "0.07138061523, 0.06076049805, 0.04992675781, 0.02822875977, -0.01156616211, -0.07821655273, -0.1848449707, -0.2729492187" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002062611111;
      rise_capacitance : 0.002064203333;
      fall_capacitance : 0.002061018889;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ( \
            "0.1909179688, 0.30078125, 0.5014648438", \
            "0.2763671875, 0.3837890625, 0.5786132813", \
            "0.33984375, 0.4438476563, 0.6323242188" \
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
            "0.2595558096, 0.4082832266, 0.5115246816, 0.625, 1.875" \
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
            "0.2420393, 0.2481488, 0.2622272, 0.2911342, 0.3516685, 0.5018389, 0.9374688", \
            "0.2456305, 0.2517387, 0.2658165, 0.2947214, 0.3552566, 0.505427, 0.9410572", \
            "0.2539205, 0.2600303, 0.2741095, 0.3030132, 0.3635485, 0.5137192, 0.9493488", \
            "0.2722533, 0.278363, 0.2924422, 0.3213498, 0.3818842, 0.532055, 0.967685", \
            "0.3022595, 0.3083696, 0.322449, 0.3513572, 0.4118912, 0.5620621, 0.997693", \
            "0.3427254, 0.3488359, 0.3629157, 0.3918237, 0.4523584, 0.6025303, 1.038163", \
            "0.3889353, 0.3950487, 0.4091324, 0.4380424, 0.4985763, 0.6487507, 1.084387" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.03689872, 0.04213549333, 0.05494725333, 0.085594, 0.1690378667, 0.4296085333, 1.24599", \
            "0.03694404, 0.04217321333, 0.05492196, 0.0856002, 0.169038, 0.4296064, 1.245991467", \
            "0.03696378667, 0.04218486667, 0.05494161333, 0.08559018667, 0.1690366667, 0.4296090667, 1.2459936", \
            "0.03689921333, 0.04213, 0.0549526, 0.08559113333, 0.1690376, 0.4296104, 1.245995333", \
            "0.03690282667, 0.04213981333, 0.05495352, 0.08559764, 0.1690402667, 0.4296105333, 1.245995333", \
            "0.03693729333, 0.04216968, 0.05494221333, 0.08559812, 0.1690397333, 0.4296128, 1.245995333", \
            "0.03694392, 0.04216404, 0.05494936, 0.08560441333, 0.1690430667, 0.4296128, 1.2459948" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.3122193, 0.3180222, 0.3314059, 0.3580209, 0.4069381, 0.5023786, 0.7289354", \
            "0.315758, 0.3215631, 0.3349431, 0.3615619, 0.4104764, 0.5059179, 0.7324795", \
            "0.3240562, 0.3298613, 0.3432423, 0.3698624, 0.4187782, 0.5142195, 0.7408017", \
            "0.3424151, 0.3482199, 0.3616039, 0.3882207, 0.437139, 0.5325786, 0.759193", \
            "0.37135, 0.3771548, 0.3905378, 0.4171607, 0.4660778, 0.5615179, 0.7881657", \
            "0.4098791, 0.4156867, 0.4290696, 0.4556955, 0.5046129, 0.6000539, 0.8267214", \
            "0.4516704, 0.4574801, 0.4708726, 0.4975016, 0.5464246, 0.6418634, 0.8685338" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.04907730667, 0.05342444, 0.06349024, 0.08393336, 0.1277612667, 0.2422222667, 0.5959364", \
            "0.04908222667, 0.05343106667, 0.06349678667, 0.08393612, 0.1277723867, 0.2422209333, 0.5959333333", \
            "0.04908676, 0.05342472, 0.06350388, 0.08393536, 0.1277738267, 0.2422250667, 0.5959326667", \
            "0.04907713333, 0.05342453333, 0.06349508, 0.08393692, 0.1277620533, 0.2422237333, 0.5959293333", \
            "0.04909154667, 0.05343124, 0.06350886667, 0.08393937333, 0.12777584, 0.2422256, 0.5959241333", \
            "0.04909252, 0.05343234667, 0.06351564, 0.08394476, 0.1277779333, 0.2422250667, 0.5959230667", \
            "0.04910024, 0.0534438, 0.06351529333, 0.08394317333, 0.1277721467, 0.2422210667, 0.5959221333" \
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
            "0.2238755, 0.2298342, 0.2437939, 0.2706979, 0.3193339, 0.4034489, 0.6205298", \
            "0.2283196, 0.2342795, 0.2482662, 0.2750505, 0.3237623, 0.4078804, 0.624962", \
            "0.2387772, 0.2447398, 0.2587708, 0.2853071, 0.3341663, 0.418287, 0.6353694", \
            "0.2633064, 0.2693131, 0.2835342, 0.3090313, 0.3584506, 0.4425763, 0.6596621", \
            "0.3211059, 0.3273911, 0.3406465, 0.3658001, 0.4151807, 0.4992928, 0.7163948", \
            "0.4504315, 0.456392, 0.470205, 0.4978265, 0.5470679, 0.6311474, 0.8483082", \
            "0.7142589, 0.7213726, 0.7378692, 0.7703847, 0.8246026, 0.9091365, 1.125878" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.05214042667, 0.05692589333, 0.06666097333, 0.08812517333, 0.1211292, 0.2172068, 0.5778914667", \
            "0.05217492, 0.05698766667, 0.06654065333, 0.08812745333, 0.1211276667, 0.2172054667, 0.5778913333", \
            "0.05224049333, 0.0570756, 0.06631309333, 0.08812454667, 0.1211291867, 0.217206, 0.5778866667", \
            "0.05263786667, 0.05727952, 0.06602457333, 0.08812174667, 0.1211395867, 0.2172076, 0.5778773333", \
            "0.05220918667, 0.05538832, 0.06600050667, 0.08811521333, 0.12117588, 0.2172261333, 0.5778593333", \
            "0.05074842667, 0.05533864, 0.06598872, 0.08821438667, 0.1213419867, 0.2172762667, 0.5778386667", \
            "0.07229341333, 0.07691018667, 0.08786738667, 0.1102149467, 0.1347904, 0.2208190667, 0.5782853333" \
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
      capacitance : 0.001448985833;
      rise_capacitance : 0.001447491667;
      fall_capacitance : 0.00145048;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10;
        fall_constraint ("pulse_template_7") {
          index_1 ("0.01, 0.12, 0.14, 0.18, 0.25, 0.5, 1.5");
          values ( \
            "0.1725026956, 0.1794781175, 0.1821612058, 0.225, 0.3125, 0.625, 1.875" \
          );
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001480779722;
      rise_capacitance : 0.001478648333;
      fall_capacitance : 0.001482911111;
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
            "0.1423339844, 0.1502685547, 0.1573181152, 0.1676635742, 0.1813964844, 0.1972961426, 0.2157287598", \
            "0.125, 0.1329650879, 0.140045166, 0.150390625, 0.1641235352, 0.1800231934, 0.1984558105", \
            "0.1100463867, 0.1180419922, 0.1251220703, 0.1353759766, 0.1491394043, 0.1651306152, 0.1836242676", \
            "0.08975219727, 0.09774780273, 0.1047973633, 0.1151733398, 0.1288757324, 0.1447753906, 0.1632385254", \
            "0.06390380859, 0.07196044922, 0.07904052734, 0.08947753906, 0.1032714844, 0.1192932129, 0.1378479004", \
            "0.04748535156, 0.05557250977, 0.06274414062, 0.07327270508, 0.0871887207, 0.1033325195, 0.1221313477", \
            "0.03634643555, 0.04449462891, 0.05172729492, 0.06231689453, 0.07638549805, 0.09268188477, 0.1116943359", \
            "0.02359008789, 0.03182983398, 0.03915405273, 0.04989624023, 0.06414794922, 0.08062744141, 0.1000976562" \
          );
        }
        fall_constraint ("constraint_template_8x7") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1.5");
          values ( \
            "0.08892822266, 0.09857177734, 0.1089782715, 0.1296386719, 0.1637573242, 0.2154846191, 0.357421875", \
            "0.07543945312, 0.08514404297, 0.09564208984, 0.1164245605, 0.1508178711, 0.202545166, 0.3446350098", \
            "0.07232666016, 0.08209228516, 0.09255981445, 0.11328125, 0.1474304199, 0.1987304687, 0.339630127", \
            "0.07162475586, 0.08120727539, 0.09155273438, 0.1120605469, 0.1458129883, 0.1965026855, 0.3358764648", \
            "0.0771484375, 0.08639526367, 0.0964050293, 0.116394043, 0.1493225098, 0.1990356445, 0.3360290527", \
            "0.08758544922, 0.09631347656, 0.1058044434, 0.1250305176, 0.1569213867, 0.2055969238, 0.3406677246", \
            "0.1010131836, 0.1092529297, 0.1181640625, 0.1364440918, 0.1670532227, 0.2144165039, 0.3475952148", \
            "0.1323242187, 0.1395874023, 0.1474914551, 0.1640625, 0.1920776367, 0.2365112305, 0.3655090332" \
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
            "-0.1357421875, -0.1440429687, -0.1513671875, -0.1616210937, -0.17578125, -0.1923828125, -0.2109375", \
            "-0.1181640625, -0.1264648437, -0.1337890625, -0.14453125, -0.1586914062, -0.1748046875, -0.1938476562", \
            "-0.1030273437, -0.1118164062, -0.1186523437, -0.1293945312, -0.1435546875, -0.16015625, -0.1787109375", \
            "-0.08349609375, -0.091796875, -0.09912109375, -0.109375, -0.1235351562, -0.1401367188, -0.1586914062", \
            "-0.05810546875, -0.06640625, -0.07373046875, -0.08447265625, -0.0986328125, -0.1147460937, -0.1337890625", \
            "-0.0419921875, -0.05029296875, -0.0576171875, -0.068359375, -0.08251953125, -0.09912109375, -0.1181640625", \
            "-0.03125, -0.03955078125, -0.046875, -0.0576171875, -0.07177734375, -0.08837890625, -0.1079101562", \
            "-0.0185546875, -0.02734375, -0.03466796875, -0.04541015625, -0.06005859375, -0.07666015625, -0.09619140625" \
          );
        }
        fall_constraint ("constraint_template_8x7") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1.5");
          values ( \
            "-0.08349609375, -0.09326171875, -0.1040039062, -0.125, -0.1591796875, -0.2119140625, -0.3549804687", \
            "-0.0712890625, -0.0810546875, -0.091796875, -0.1127929687, -0.1474609375, -0.1997070312, -0.3427734375", \
            "-0.0673828125, -0.0771484375, -0.087890625, -0.1088867187, -0.1435546875, -0.1953125, -0.3374023438", \
            "-0.064453125, -0.07421875, -0.0849609375, -0.1059570312, -0.140625, -0.1918945312, -0.3330078125", \
            "-0.0634765625, -0.0732421875, -0.083984375, -0.10546875, -0.1396484375, -0.19140625, -0.3315429687", \
            "-0.06640625, -0.076171875, -0.0869140625, -0.1079101562, -0.142578125, -0.1938476562, -0.333984375", \
            "-0.07080078125, -0.0810546875, -0.091796875, -0.1127929687, -0.1469726562, -0.1982421875, -0.3383789062", \
            "-0.083984375, -0.09375, -0.1044921875, -0.1254882812, -0.1596679688, -0.2109375, -0.3505859375" \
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
            "0.2527618, 0.25941, 0.2732955, 0.3046299, 0.3793529, 0.5605292, 1.003317", \
            "0.2566067, 0.2632527, 0.2771405, 0.308474, 0.383198, 0.5643726, 1.007161", \
            "0.2665216, 0.2731689, 0.287056, 0.3183858, 0.3931112, 0.5742861, 1.017074", \
            "0.2904959, 0.2971437, 0.3110312, 0.3423647, 0.4170887, 0.5982631, 1.041051", \
            "0.3385211, 0.3451678, 0.3590566, 0.3903899, 0.4651143, 0.6462886, 1.089076", \
            "0.4167248, 0.4233719, 0.4372612, 0.4685951, 0.5433203, 0.7244935, 1.16728", \
            "0.5405656, 0.5472139, 0.5611061, 0.5924445, 0.6671722, 0.8483509, 1.291127" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.02006316, 0.02862548, 0.05026952, 0.1057664667, 0.2444485333, 0.5853416, 1.421534667", \
            "0.02007172, 0.02864048, 0.05027104, 0.1057596933, 0.2444558667, 0.5853434667, 1.421534667", \
            "0.02005966667, 0.02867117333, 0.05024154667, 0.1057714267, 0.2444534667, 0.5853414667, 1.421534667", \
            "0.02007501333, 0.02864157333, 0.05027158667, 0.1057592933, 0.244456, 0.5853432, 1.421538667", \
            "0.02006712, 0.02864581333, 0.05027117333, 0.10576184, 0.2444566667, 0.5853418667, 1.421536", \
            "0.020064, 0.02864888, 0.05026821333, 0.10576196, 0.2444564, 0.5853432, 1.421542667", \
            "0.01999026667, 0.02860157333, 0.05025093333, 0.1057648933, 0.24445, 0.5853409333, 1.421542667" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.1617297, 0.1669223, 0.1766134, 0.1949495, 0.2333289, 0.323234, 0.5424533", \
            "0.1656338, 0.1708183, 0.1805111, 0.1988476, 0.2372272, 0.3271322, 0.5463678", \
            "0.1755595, 0.1807539, 0.1904482, 0.2087837, 0.247164, 0.3370688, 0.5563375", \
            "0.1997075, 0.2048973, 0.2145893, 0.2329257, 0.2713044, 0.3612103, 0.580538", \
            "0.2520591, 0.2572564, 0.2669461, 0.2852824, 0.3236637, 0.4135698, 0.6329735", \
            "0.3413405, 0.3465437, 0.3562405, 0.374584, 0.4129782, 0.5028886, 0.7223413", \
            "0.4846473, 0.489856, 0.4995573, 0.5179238, 0.5563462, 0.6462784, 0.8657396" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.01471144, 0.01952938667, 0.030072, 0.05462034667, 0.11553108, 0.2702250667, 0.6541817333", \
            "0.01473665333, 0.01952093333, 0.03006050667, 0.05461229333, 0.1155330533, 0.2702264, 0.6541826667", \
            "0.01477053333, 0.01953994667, 0.03009672, 0.05462406667, 0.1155286133, 0.2702286667, 0.654178", \
            "0.014722, 0.01952334667, 0.03006926667, 0.05461818667, 0.11553212, 0.2702252, 0.6541821333", \
            "0.0147034, 0.01955, 0.03008141333, 0.05462788, 0.1155311867, 0.2702248, 0.6541830667", \
            "0.0147924, 0.01960654667, 0.03014625333, 0.05466006667, 0.11554784, 0.2702316, 0.6541832", \
            "0.0148106, 0.01963236, 0.03018016, 0.05471270667, 0.11557832, 0.2702448, 0.6541854667" \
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
            "0.2259147, 0.2325084, 0.2463455, 0.2776982, 0.3525078, 0.5338407, 0.9768569", \
            "0.229269, 0.2358649, 0.2496996, 0.2810526, 0.3558604, 0.5371912, 0.9802051", \
            "0.2369555, 0.2435488, 0.2573846, 0.2887346, 0.3635373, 0.5448613, 0.9878667", \
            "0.2502926, 0.2568861, 0.2707215, 0.3020705, 0.3768692, 0.5581885, 1.00119", \
            "0.2683166, 0.2749101, 0.2887451, 0.320092, 0.3948883, 0.5762051, 1.019211", \
            "0.2884256, 0.295021, 0.3088546, 0.3401987, 0.4149944, 0.5963111, 1.039327", \
            "0.3009908, 0.3075866, 0.3214186, 0.3527619, 0.4275447, 0.6088503, 1.051865" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.0199446, 0.02846958667, 0.05009293333, 0.1057246, 0.2444534667, 0.5853418667, 1.421542667", \
            "0.01990890667, 0.02843118667, 0.05010573333, 0.1057276133, 0.2444497333, 0.5853412, 1.421536", \
            "0.01994390667, 0.02846914667, 0.05009757333, 0.1057238667, 0.2444530667, 0.5853436, 1.421544", \
            "0.01994604, 0.02845761333, 0.05010749333, 0.1057208267, 0.2444530667, 0.5853450667, 1.421544", \
            "0.0199412, 0.02846573333, 0.05010470667, 0.1057249733, 0.2444532, 0.5853449333, 1.421544", \
            "0.01992046667, 0.02846673333, 0.05010006667, 0.1057283867, 0.2444545333, 0.5853449333, 1.421542667", \
            "0.01996708, 0.02845345333, 0.0501228, 0.1057197467, 0.2444508, 0.5853445333, 1.421544" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.1521523, 0.1572577, 0.1668745, 0.1851752, 0.2235673, 0.3134164, 0.5290142", \
            "0.155997, 0.1610933, 0.170715, 0.1890163, 0.2274071, 0.3172655, 0.5329983", \
            "0.1660582, 0.1711425, 0.1807668, 0.1990677, 0.2374581, 0.3273337, 0.5433699", \
            "0.1901188, 0.1952173, 0.2048364, 0.2231354, 0.2615232, 0.3514294, 0.5681124", \
            "0.234891, 0.2399836, 0.2496059, 0.2679047, 0.3062943, 0.3962368, 0.6140173", \
            "0.3070282, 0.3121298, 0.3217493, 0.3400515, 0.3784419, 0.4684016, 0.6873685", \
            "0.4236931, 0.428783, 0.4384101, 0.456721, 0.4951206, 0.5850824, 0.8045895" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.01420278667, 0.01917065333, 0.02983521333, 0.05448964, 0.1154831467, 0.2702226667, 0.6541853333", \
            "0.01424702667, 0.01914892, 0.02981217333, 0.05448426667, 0.11548744, 0.270222, 0.6541834667", \
            "0.014297, 0.01910697333, 0.02983356, 0.05448850667, 0.11548648, 0.2702246667, 0.6541844", \
            "0.01421934667, 0.01916664, 0.02982777333, 0.05448881333, 0.1154850933, 0.2702212, 0.6541841333", \
            "0.01428529333, 0.01916241333, 0.02985421333, 0.05449706667, 0.1154846533, 0.2702252, 0.6541830667", \
            "0.01424916, 0.01918506667, 0.02984417333, 0.05450416, 0.1154892667, 0.2702264, 0.6541848", \
            "0.0143456, 0.01916330667, 0.02986313333, 0.05451934667, 0.1155110533, 0.2702288, 0.6541834667" \
          );
        }
      }
    }
  }
}
