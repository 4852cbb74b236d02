/* written by `make release` (`uvtau run --release`) from its own ngspice runs (extracted view, corner tt) in 3710 s of wall time on 8 cores, 135984 transients as counted in the ngspice logs of its 1291 decks (retries included, 98 of them taken from the cache of an earlier run); do not edit.
   Left out of this file, and so neither timed nor checked by a tool that reads it:
   sky130_fd_sc_hdll__dfrtp_4 hold_rising: median 16.5 percent against the kit, bound 10
   sky130_fd_sc_hdll__dfstp_2 min_pulse_width: its unseen-point check misses (31.12 ps, 6.64 percent, at 0.375 ns); median 14.6 percent against the kit, bound 10
   sky130_fd_sc_hdll__dfstp_2 setup_rising: median 17.5 percent against the kit, bound 10
   sky130_fd_sc_hdll__dfstp_2 hold_rising: median 17.4 percent against the kit, bound 10
   sky130_fd_sc_hdll__dfstp_2 recovery_rising: median 14.0 percent against the kit, bound 10
   sky130_fd_sc_hdll__sdfxtp_1 min_pulse_width: its unseen-point check misses (16.69 ps, 8.72 percent, at 0.1525 ns, after a point at 0.185 ns was added for a miss of 17.44 ps there); median 11.0 percent against the kit, bound 10
   sky130_fd_sc_hdll__sdfxtp_1 hold_rising: median 15.1 percent against the kit, bound 10
   sky130_fd_sc_hdll__sdfxtp_1 setup_rising: median 12.9 percent against the kit, bound 10
   sky130_fd_sc_hdll__dlxtn_1 setup_rising: median 19.2 percent against the kit, bound 10
   sky130_fd_sc_hdll__dlxtn_1 hold_rising: median 18.4 percent against the kit, bound 10 */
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
  lu_table_template ("constraint_template_8x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
      capacitance : 0.002092641667;
      rise_capacitance : 0.002147040556;
      fall_capacitance : 0.002038242778;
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
            "0.211732739, 0.2124788328, 0.2130866453, 0.2134025307, 0.2142569578, 0.23125, 0.3125, 0.625, 1.875" \
          );
        }
        fall_constraint ("pulse_template_9") {
          index_1 ("0.01, 0.06, 0.09, 0.1, 0.12, 0.185, 0.25, 0.5, 1.5");
          values ( \
            "0.2645487943, 0.2712050443, 0.2784058256, 0.281196711, 0.2873448881, 0.3136909535, 0.3489382842, 0.625, 1.875" \
          );
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002277860278;
      rise_capacitance : 0.002312207222;
      fall_capacitance : 0.002243513333;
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
            "0.08413696289, 0.09269946289, 0.1009210093, 0.1158926679, 0.1421172351, 0.1818163695, 0.2328350112, 0.2640411529", \
            "0.06518554688, 0.07377929688, 0.08203210346, 0.09706627227, 0.1237283599, 0.1637712851, 0.2148040408, 0.2458680464", \
            "0.05010986328, 0.05879736328, 0.06711270048, 0.08227191011, 0.1085590794, 0.1476959179, 0.1978482669, 0.228438116", \
            "0.03082275391, 0.03951025391, 0.0478880911, 0.06314103033, 0.08861565878, 0.1256586657, 0.173319139, 0.2024796123", \
            "0.01226806641, 0.02086181641, 0.02914587299, 0.0440862816, 0.06881084881, 0.1042287332, 0.1486976301, 0.1755422593", \
            "0.003204345703, 0.0117043457, 0.01983212167, 0.03449127006, 0.05874706686, 0.09360241044, 0.1367357647, 0.1624323514", \
            "-0.001220703125, 0.007154296875, 0.01518828202, 0.02956612939, 0.05344755655, 0.08802071361, 0.1303921718, 0.1554823799", \
            "-0.002105712891, 0.006206787109, 0.01402200184, 0.02802487981, 0.05128063575, 0.08544839764, 0.1270535239, 0.1513774003" \
          );
        }
        fall_constraint ("constraint_template_8x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          values ( \
            "0.116027832, 0.125590332, 0.135999705, 0.1576900525, 0.2024144975, 0.2920508875, 0.4565760457, 0.5961324539", \
            "0.09982299805, 0.109385498, 0.119794871, 0.1414852185, 0.1862409135, 0.2760648035, 0.4397226147, 0.578661676", \
            "0.08682250977, 0.09597875977, 0.1063255001, 0.1280156026, 0.1728333078, 0.2624687182, 0.4253356272, 0.5636712862", \
            "0.06317138672, 0.07257763672, 0.08279945865, 0.1042710153, 0.1487766287, 0.2376941054, 0.3991895935, 0.5368413317", \
            "0.02966308594, 0.03919433594, 0.04947869869, 0.07091906659, 0.1151435524, 0.202592524, 0.361653563, 0.498402102", \
            "0.005126953125, 0.01490820312, 0.02541139752, 0.04710185727, 0.09129527677, 0.1776821158, 0.3351380372, 0.4710002087", \
            "-0.01397705078, -0.003789550781, 0.006870026293, 0.02887320034, 0.07322329842, 0.1589547446, 0.3150418797, 0.4503165147", \
            "-0.03997802734, -0.02988427734, -0.01906848089, 0.003247080919, 0.04784695453, 0.1329529518, 0.2872324104, 0.4213556191" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.004104181111;
      rise_capacitance : 0.004032131111;
      fall_capacitance : 0.004176231111;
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
            "-0.1970825195, -0.1771762695, -0.1560356445, -0.1266450195, -0.09068583587, -0.0555079022, -0.02145496853, -0.004209751701, 0.01328546513, 0.08698508246, 0.1642159498", \
            "-0.2153320312, -0.1962070312, -0.1753320312, -0.1467695313, -0.1115928731, -0.07666621494, -0.04298955678, -0.02593247771, -0.008687898627, 0.06369666768, 0.139643734", \
            "-0.2329711914, -0.2149086914, -0.1943774414, -0.1665024414, -0.1321523139, -0.09748968632, -0.06417080878, -0.04735512, -0.03035193123, 0.04078582386, 0.1155485789", \
            "-0.265411377, -0.249317627, -0.229395752, -0.202692627, -0.1696320402, -0.1354464535, -0.1026046168, -0.08621494841, -0.06966903004, -0.0007978565875, 0.07182331687", \
            "-0.2911682129, -0.2765119629, -0.2571525879, -0.2311994629, -0.1991541823, -0.1652964017, -0.1326886211, -0.1166034808, -0.1003933405, -0.03317777926, 0.03772528195", \
            "-0.3121337891, -0.2985712891, -0.2796337891, -0.2542587891, -0.2229909319, -0.1894418248, -0.1569552177, -0.1410556641, -0.1251248605, -0.05918289625, 0.01035281803", \
            "-0.3457946777, -0.3337009277, -0.3155290527, -0.2909196777, -0.2608393206, -0.2277902135, -0.1954598563, -0.1797946778, -0.1641607492, -0.1000937849, -0.03271432064", \
            "-0.3716430664, -0.3605805664, -0.3429868164, -0.3189555664, -0.2898088827, -0.2570684491, -0.2248592654, -0.2092234236, -0.1937438317, -0.1309504644, -0.06515709707", \
            "-0.4093017578, -0.3994267578, -0.3828330078, -0.3595205078, -0.3316384925, -0.2995064772, -0.2673432119, -0.2516990793, -0.2362736966, -0.175103416, -0.1115268854" \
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
            "0.387474999, 0.5267536855, 0.6298028646, 0.7005023173, 1.875" \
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
            "0.4151116, 0.4206414, 0.4346983, 0.4665367, 0.5367911, 0.7124123, 1.219882", \
            "0.4187275, 0.4242581, 0.4383174, 0.4701541, 0.5404083, 0.7160311, 1.223502", \
            "0.4270296, 0.4325593, 0.4466161, 0.4784545, 0.5487116, 0.7243338, 1.231802", \
            "0.4462033, 0.4517355, 0.4657937, 0.4976364, 0.5678926, 0.7435159, 1.250982", \
            "0.4863113, 0.4918444, 0.5059027, 0.5377479, 0.6080052, 0.7836285, 1.291095", \
            "0.5460031, 0.5515353, 0.5655979, 0.5974396, 0.6676997, 0.8433232, 1.350794", \
            "0.6187701, 0.6243019, 0.6383667, 0.6702185, 0.7404822, 0.9161017, 1.423578" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.05703608, 0.06198336, 0.07529273333, 0.1097416133, 0.2054432, 0.5030114667, 1.43688", \
            "0.05706284, 0.06200542667, 0.07529385333, 0.1097309867, 0.20544, 0.5030145333, 1.436881333", \
            "0.05703489333, 0.06198076, 0.07529385333, 0.1097439067, 0.205444, 0.5030132, 1.436881333", \
            "0.05709090667, 0.06202642667, 0.07528638667, 0.10973128, 0.2054490667, 0.5030172, 1.436881333", \
            "0.05709818667, 0.06203112, 0.07528266667, 0.1097469867, 0.2054545333, 0.5030186667, 1.436881333", \
            "0.05709121333, 0.06203282667, 0.07531476, 0.1097470267, 0.2054548, 0.5030204, 1.436882667", \
            "0.05707564, 0.06202492, 0.07534502667, 0.10979428, 0.2054742667, 0.50302, 1.436882667" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.5302631, 0.5356279, 0.5491329, 0.5780325, 0.6327199, 0.7360746, 0.9623388", \
            "0.5338604, 0.5392253, 0.5527317, 0.5816305, 0.6363179, 0.7396735, 0.9659651", \
            "0.5420265, 0.5473913, 0.5608964, 0.589798, 0.6444859, 0.7478404, 0.9741798", \
            "0.5606873, 0.5660523, 0.5795594, 0.6084605, 0.6631488, 0.7665055, 0.9929336", \
            "0.5998151, 0.6051837, 0.6186897, 0.6475947, 0.7022821, 0.8056407, 1.032176", \
            "0.6579583, 0.6633233, 0.6768323, 0.7057396, 0.7604317, 0.86379, 1.090389", \
            "0.7287453, 0.7341106, 0.7476231, 0.7765352, 0.8312321, 0.9345939, 1.161203" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.07687396, 0.08068082667, 0.0901794, 0.1109937867, 0.1557114667, 0.2663573333, 0.5912845333", \
            "0.07688234667, 0.08068112, 0.0901872, 0.1109966267, 0.1557114667, 0.2663562667, 0.5912826667", \
            "0.07687588, 0.08068372, 0.09018064, 0.1109994533, 0.1557126667, 0.2663586667, 0.5912705333", \
            "0.0768838, 0.08068749333, 0.09019022667, 0.1109994133, 0.1557146667, 0.2663585333, 0.5912541333", \
            "0.07689470667, 0.08068748, 0.09019966667, 0.1110096267, 0.155712, 0.2663592, 0.5912341333", \
            "0.076893, 0.08070073333, 0.09020085333, 0.1110180133, 0.1557208, 0.2663642667, 0.5912222667", \
            "0.07690642667, 0.08071568, 0.09021726667, 0.1110335067, 0.1557290667, 0.2663677333, 0.5912216" \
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
            "0.3101143, 0.3157446, 0.3299793, 0.360214, 0.4180013, 0.5194036, 0.7303307", \
            "0.3143353, 0.3199719, 0.3342164, 0.3644704, 0.4222363, 0.5234861, 0.7343496", \
            "0.3245283, 0.3301661, 0.3444177, 0.374682, 0.4323942, 0.533465, 0.7442578", \
            "0.3487985, 0.3544423, 0.3686976, 0.3989628, 0.4565227, 0.5572349, 0.7679105", \
            "0.4066372, 0.4123034, 0.4265816, 0.45686, 0.514584, 0.6131697, 0.8234634", \
            "0.5438521, 0.5494966, 0.5637034, 0.5940718, 0.6516404, 0.7486318, 0.9582233", \
            "0.8560223, 0.8619854, 0.8756779, 0.9008181, 0.9596068, 1.058854, 1.268229" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.08088888, 0.08497208, 0.0950388, 0.1168636667, 0.1632052, 0.2519629333, 0.5604362667", \
            "0.08094284, 0.08503449333, 0.09508202667, 0.11686688, 0.1631036, 0.2515570667, 0.5603350667", \
            "0.08103096, 0.08511118667, 0.09516418667, 0.11688524, 0.1629608, 0.2510454667, 0.5602058667", \
            "0.08119, 0.08526702667, 0.09529177333, 0.1169326133, 0.1630017333, 0.2500268, 0.5599704", \
            "0.08170512, 0.08574586667, 0.09567938667, 0.11753644, 0.1630344, 0.2464804, 0.5592285333", \
            "0.08265105333, 0.0865584, 0.09660354667, 0.1197920267, 0.163056, 0.2464629333, 0.5591310667", \
            "0.09473589333, 0.09866264, 0.1084657867, 0.1296976, 0.1712109333, 0.2484545333, 0.5592965333" \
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
      capacitance : 0.002066301667;
      rise_capacitance : 0.002116711111;
      fall_capacitance : 0.002015892222;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002687591944;
      rise_capacitance : 0.002718439444;
      fall_capacitance : 0.002656744444;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SET_B") {
      direction : input;
      capacitance : 0.0040681675;
      rise_capacitance : 0.004055373889;
      fall_capacitance : 0.004080961111;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("constraint_template_7x7") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          values ( \
            "0.1899414063, 0.1679414063, 0.1584414063, 0.1494414063, 0.1472679369, 0.1490740593, 0.1592475287", \
            "0.2065429688, 0.1845429688, 0.1750429688, 0.1665429688, 0.1643694994, 0.16569603, 0.1758490912", \
            "0.2231445313, 0.2011445313, 0.1916445313, 0.1831445313, 0.1804710619, 0.1822975925, 0.1924506537", \
            "0.2543945313, 0.2323945313, 0.2223945313, 0.21340625, 0.2107327806, 0.2120593112, 0.2226598374", \
            "0.2983398438, 0.2768398438, 0.2663398437, 0.2573398437, 0.2541561703, 0.2554724968, 0.2651051499", \
            "0.3544921875, 0.3329921875, 0.3229921875, 0.3129921875, 0.30979831, 0.3105840242, 0.319675861", \
            "0.3896484375, 0.3686484375, 0.3581484375, 0.3481484375, 0.3449443559, 0.3452402742, 0.353832111" \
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
            "0.5533348, 0.5593958, 0.5726908, 0.601795, 0.6746102, 0.871226, 1.406481", \
            "0.5570385, 0.563104, 0.5763946, 0.6054993, 0.6783144, 0.8749311, 1.410186", \
            "0.5653483, 0.5714099, 0.5847044, 0.6138086, 0.6866238, 0.8832398, 1.418495", \
            "0.5839034, 0.5899676, 0.6032595, 0.6323641, 0.7051793, 0.9017957, 1.43705", \
            "0.6220417, 0.6281033, 0.641394, 0.6704998, 0.7433161, 0.9399312, 1.475186", \
            "0.6788748, 0.6849364, 0.6982303, 0.7273345, 0.8001499, 0.9967662, 1.53202", \
            "0.748898, 0.7549539, 0.7682547, 0.7973646, 0.8701799, 1.066794, 1.602049" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.04143332, 0.04668453333, 0.06048890667, 0.10222308, 0.2302216, 0.5923086667, 1.585817333", \
            "0.04145096, 0.04668876, 0.06050792, 0.1022299867, 0.2302237333, 0.5923132, 1.585816", \
            "0.04143786667, 0.0466856, 0.06049022667, 0.1022244533, 0.230222, 0.5923105333, 1.585816", \
            "0.04144937333, 0.04668885333, 0.06049918667, 0.1022286133, 0.2302233333, 0.5923134667, 1.585817333", \
            "0.04146382667, 0.04665333333, 0.06053741333, 0.1022258533, 0.2302226667, 0.5923132, 1.585813333", \
            "0.04143526667, 0.04668389333, 0.06048892, 0.1022242533, 0.2302221333, 0.5923174667, 1.585816", \
            "0.04145953333, 0.04665384, 0.06054882667, 0.1022308133, 0.2302176, 0.5923157333, 1.585818667" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.4044547, 0.4083186, 0.416803, 0.433922, 0.4689343, 0.5501235, 0.7639914", \
            "0.4080543, 0.4119127, 0.4204009, 0.4375185, 0.4725302, 0.5537196, 0.7676278", \
            "0.4162262, 0.420093, 0.4285775, 0.4456975, 0.4807094, 0.5618986, 0.7758888", \
            "0.4349779, 0.4388372, 0.4473247, 0.4644425, 0.4994542, 0.5806437, 0.7947817", \
            "0.4744748, 0.4783418, 0.4868235, 0.5039433, 0.538955, 0.6201442, 0.8344756", \
            "0.5334075, 0.5372639, 0.5457529, 0.5628724, 0.5978814, 0.679071, 0.8935289", \
            "0.6053277, 0.6091984, 0.6176774, 0.6347986, 0.6698111, 0.751001, 0.9654817" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.02613370667, 0.02917184, 0.03638924, 0.05410414667, 0.10017552, 0.2304598667, 0.6026769333", \
            "0.02612437333, 0.02916521333, 0.03636153333, 0.05411384, 0.1001701333, 0.23046, 0.6026781333", \
            "0.02613492, 0.02917097333, 0.03640438667, 0.05409422667, 0.10017744, 0.2304592, 0.6026757333", \
            "0.02612636, 0.02916728, 0.03636626667, 0.05411254667, 0.1001712133, 0.2304601333, 0.6026770667", \
            "0.02613332, 0.02917037333, 0.03640282667, 0.05409436, 0.1001771467, 0.2304592, 0.6026750667", \
            "0.02605645333, 0.02911729333, 0.03640769333, 0.05411341333, 0.1001510133, 0.2304558667, 0.6026733333", \
            "0.02613077333, 0.02916646667, 0.03641974667, 0.05409178667, 0.1001802133, 0.2304589333, 0.6026737333" \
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
            "0.3662764, 0.3709951, 0.3823759, 0.4102725, 0.4832653, 0.6798393, 1.21496", \
            "0.3698447, 0.3745578, 0.3859298, 0.4138204, 0.4868106, 0.6833829, 1.218504", \
            "0.3793995, 0.384104, 0.3954718, 0.4233555, 0.4963423, 0.6929156, 1.228035", \
            "0.4038507, 0.4085546, 0.4199146, 0.447793, 0.5207804, 0.7173512, 1.252467", \
            "0.4629076, 0.4676066, 0.4789656, 0.5068413, 0.5798217, 0.7763863, 1.311494", \
            "0.5931357, 0.5978319, 0.609187, 0.6370586, 0.7100341, 0.9065882, 1.441675", \
            "0.8622447, 0.866987, 0.8783911, 0.906268, 0.9792228, 1.175803, 1.71094" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
          values ( \
            "0.03183586667, 0.03720046667, 0.05259849333, 0.09784964, 0.2287818667, 0.5915077333, 1.585582667", \
            "0.03185266667, 0.03726616, 0.05258254667, 0.09785284, 0.2287786667, 0.591504, 1.585590667", \
            "0.03180934667, 0.03720764, 0.05259437333, 0.09784774667, 0.2287862667, 0.5915081333, 1.585588", \
            "0.03184644, 0.03727722667, 0.05257742667, 0.09785236, 0.2287774667, 0.5915096, 1.585589333", \
            "0.03185973333, 0.03729449333, 0.05256909333, 0.09784152, 0.2287842667, 0.5915072, 1.585590667", \
            "0.03182610667, 0.03726585333, 0.05259036, 0.09784876, 0.2287841333, 0.5915110667, 1.585585333", \
            "0.03423908, 0.0393706, 0.05406590667, 0.09849118667, 0.2289484, 0.59155, 1.585590667" \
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
      capacitance : 0.002066960278;
      rise_capacitance : 0.002115123333;
      fall_capacitance : 0.002018797222;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0018241025;
      rise_capacitance : 0.001941155556;
      fall_capacitance : 0.001707049444;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.001756638889;
      rise_capacitance : 0.001763718889;
      fall_capacitance : 0.001749558889;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.003961880278;
      rise_capacitance : 0.003945158333;
      fall_capacitance : 0.003978602222;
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
            "0.3041387, 0.3111648, 0.3270558, 0.3640165, 0.4528796, 0.6690305, 1.198871", \
            "0.307759, 0.3147853, 0.3306755, 0.367637, 0.4565012, 0.6726502, 1.202491", \
            "0.3160312, 0.3230573, 0.3389488, 0.3759094, 0.4647725, 0.6809223, 1.210763", \
            "0.3350392, 0.3420655, 0.3579569, 0.3949175, 0.4837819, 0.6999312, 1.229773", \
            "0.3746004, 0.3816277, 0.3975189, 0.4344801, 0.5233428, 0.7394921, 1.269335", \
            "0.4332389, 0.4402663, 0.4561638, 0.4931204, 0.5819815, 0.7981323, 1.327981", \
            "0.5044227, 0.5114541, 0.5273551, 0.5643086, 0.653162, 0.869316, 1.399176" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012308, 0.0030298, 0.0074581, 0.018359, 0.0451927, 0.111247");
          values ( \
            "0.03744208, 0.04727573333, 0.07238818667, 0.1367697333, 0.2985521333, 0.6982026667, 1.682926667", \
            "0.03743746667, 0.0472864, 0.07238414667, 0.1367732, 0.2985594667, 0.6982092, 1.682926667", \
            "0.03744233333, 0.04727305333, 0.07239042667, 0.1367736, 0.2985565333, 0.6982098667, 1.682929333", \
            "0.03742321333, 0.04731150667, 0.07237709333, 0.1367716, 0.2985598667, 0.6982092, 1.682944", \
            "0.03744662667, 0.04729433333, 0.07239070667, 0.1367758667, 0.2985602667, 0.6982142667, 1.682926667", \
            "0.03740341333, 0.04736048, 0.07241654667, 0.1367714667, 0.2985642667, 0.6982122667, 1.682945333", \
            "0.0374772, 0.04740116, 0.07245664, 0.1367846667, 0.2985662667, 0.6982110667, 1.682944" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012308, 0.0030298, 0.0074581, 0.018359, 0.0451927, 0.111247");
          values ( \
            "0.3272781, 0.3321803, 0.3420955, 0.361339, 0.4002295, 0.4876861, 0.6993455", \
            "0.3308866, 0.3357887, 0.3457007, 0.3649423, 0.4038331, 0.4912897, 0.7029829", \
            "0.3390591, 0.3439633, 0.3538778, 0.3731224, 0.4120128, 0.4994696, 0.7112362", \
            "0.3577676, 0.3626685, 0.3725817, 0.3918243, 0.4307151, 0.5181721, 0.7300704", \
            "0.3967321, 0.4016383, 0.4115558, 0.4308026, 0.4696927, 0.5571499, 0.769228", \
            "0.454108, 0.4590146, 0.4689332, 0.4881807, 0.5270705, 0.6145277, 0.8267333", \
            "0.5234346, 0.5283409, 0.5382577, 0.557504, 0.5963957, 0.683853, 0.8960819" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012308, 0.0030298, 0.0074581, 0.018359, 0.0451927, 0.111247");
          values ( \
            "0.02606321333, 0.03052224, 0.04076105333, 0.06419868, 0.12119444, 0.2672956, 0.6375458667", \
            "0.02604146667, 0.03055146667, 0.04075216, 0.06420761333, 0.1211900267, 0.2672948, 0.6375454667", \
            "0.0260732, 0.03051341333, 0.04076454667, 0.06420912, 0.1211963467, 0.267296, 0.6375464", \
            "0.02605196, 0.03054576, 0.04075732, 0.06420596, 0.12119204, 0.2672953333, 0.6375434667", \
            "0.02606492, 0.03053653333, 0.04075548, 0.06423, 0.1211958, 0.2672942667, 0.6375464", \
            "0.02602244, 0.03056848, 0.04073209333, 0.06423418667, 0.1211928133, 0.2672916, 0.6375462667", \
            "0.02608537333, 0.03053396, 0.04077481333, 0.06421065333, 0.1211991067, 0.2672972, 0.6375429333" \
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
      capacitance : 0.002069335556;
      rise_capacitance : 0.002072870556;
      fall_capacitance : 0.002065800556;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10;
        fall_constraint ("pulse_template_7") {
          index_1 ("0.01, 0.12, 0.14, 0.18, 0.25, 0.5, 1.5");
          values ( \
            "0.2908314186, 0.2970736061, 0.2990249555, 0.3046112481, 0.3242544477, 0.625, 1.875" \
          );
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002238523611;
      rise_capacitance : 0.002238305556;
      fall_capacitance : 0.002238741667;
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
            "0.4385244, 0.4456052, 0.4613984, 0.4977625, 0.5848663, 0.7959975, 1.31136", \
            "0.4422718, 0.449353, 0.4651451, 0.501511, 0.5886138, 0.7997457, 1.315108", \
            "0.4520085, 0.4590881, 0.4748808, 0.5112474, 0.5983513, 0.8094809, 1.324844", \
            "0.4765108, 0.4835919, 0.4993846, 0.5357496, 0.6228526, 0.8339842, 1.349347", \
            "0.5349643, 0.5420448, 0.5578358, 0.594204, 0.6813074, 0.8924375, 1.4078", \
            "0.6556946, 0.6627736, 0.6785671, 0.7149331, 0.8020381, 1.013167, 1.52853", \
            "0.8635061, 0.8705851, 0.8863754, 0.922746, 1.009854, 1.220982, 1.736339" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.03753088, 0.04724457333, 0.07175497333, 0.1348305333, 0.2933486667, 0.6835796, 1.641198667", \
            "0.03756193333, 0.04721466667, 0.07175312, 0.1348265333, 0.2933461333, 0.6835785333, 1.641202667", \
            "0.037534, 0.04724476, 0.0717414, 0.1348276, 0.2933514667, 0.6835806667, 1.641201333", \
            "0.03754789333, 0.04723324, 0.07175556, 0.1348292, 0.293346, 0.6835790667, 1.6412", \
            "0.03755682667, 0.04722764, 0.07174953333, 0.1348236, 0.2933516, 0.6835802667, 1.641197333", \
            "0.03751128, 0.04724982667, 0.07173266667, 0.1348286667, 0.2933618667, 0.6835874667, 1.641202667", \
            "0.03753564, 0.0472076, 0.07173777333, 0.1348186667, 0.2933648, 0.6835893333, 1.641217333" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.2830325, 0.2879655, 0.2978652, 0.3169552, 0.3552663, 0.4407801, 0.646472", \
            "0.2868418, 0.2917753, 0.3016764, 0.3207721, 0.35908, 0.4445938, 0.65033", \
            "0.2966377, 0.3015685, 0.3114662, 0.3305593, 0.3688687, 0.4543822, 0.6602123", \
            "0.3211903, 0.3261238, 0.3360247, 0.3551196, 0.3934278, 0.4789423, 0.684938", \
            "0.379965, 0.3848954, 0.3947927, 0.4138854, 0.4521951, 0.5377092, 0.7439308", \
            "0.5068947, 0.5118295, 0.5217333, 0.5408339, 0.5791493, 0.6646683, 0.8710456", \
            "0.7326266, 0.7375733, 0.7474971, 0.7666296, 0.8049853, 0.8905278, 1.096935" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.02580564, 0.03037564, 0.0404226, 0.06352106667, 0.1193246667, 0.2617413333, 0.6216074667", \
            "0.02578612, 0.03037142667, 0.04040668, 0.06354485333, 0.1193203733, 0.2617462667, 0.6216168", \
            "0.02587221333, 0.03030164, 0.04046230667, 0.06353834667, 0.1193131333, 0.2617484, 0.6216082667", \
            "0.0257924, 0.03037494667, 0.04040234667, 0.06354057333, 0.1193221733, 0.261744, 0.6216072", \
            "0.02587050667, 0.03031486667, 0.04046229333, 0.063535, 0.11931584, 0.2617496, 0.6216064", \
            "0.02588054667, 0.03037977333, 0.04047156, 0.06357686667, 0.11932448, 0.2617546667, 0.621622", \
            "0.02605385333, 0.03055793333, 0.04063161333, 0.0637064, 0.1194023467, 0.2617809333, 0.6216225333" \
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
            "0.3524241, 0.3595166, 0.3753378, 0.4117694, 0.4990067, 0.7103746, 1.226078", \
            "0.3558551, 0.3629471, 0.3787683, 0.4151984, 0.5024345, 0.7137991, 1.2295", \
            "0.363578, 0.3706712, 0.3864901, 0.4229181, 0.5101481, 0.7215093, 1.237204", \
            "0.380198, 0.3872892, 0.403107, 0.4395318, 0.5267564, 0.7381071, 1.253795", \
            "0.4038942, 0.4109857, 0.4268026, 0.4632222, 0.5504412, 0.7617884, 1.277479", \
            "0.4308892, 0.4379786, 0.4537965, 0.4902115, 0.5774251, 0.7887682, 1.30447", \
            "0.447231, 0.4543203, 0.4701323, 0.5065378, 0.5937337, 0.8050557, 1.32075" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.03755197333, 0.04724354667, 0.07174742667, 0.1348286667, 0.2933573333, 0.6835908, 1.641204", \
            "0.03754262667, 0.04724902667, 0.07174382667, 0.1348297333, 0.2933574667, 0.6835888, 1.641206667", \
            "0.03757590667, 0.04720148, 0.07175514667, 0.1348233333, 0.2933586667, 0.6835862667, 1.641208", \
            "0.03755398667, 0.04724216, 0.07174829333, 0.1348282667, 0.2933573333, 0.6835888, 1.641197333", \
            "0.03755413333, 0.04723902667, 0.07175888, 0.1348298667, 0.2933566667, 0.6835888, 1.641217333", \
            "0.03752137333, 0.04727056, 0.0717498, 0.1348348, 0.2933557333, 0.6835912, 1.641217333", \
            "0.03754190667, 0.04725846667, 0.07176294667, 0.1348338667, 0.2933548, 0.6835884, 1.641217333" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.2409861, 0.2458316, 0.2556416, 0.2746667, 0.3129569, 0.3981244, 0.5959758", \
            "0.2444075, 0.249255, 0.2590641, 0.2780878, 0.3163765, 0.4015731, 0.5996815", \
            "0.2540828, 0.2589252, 0.2687304, 0.287753, 0.3260408, 0.4112989, 0.61", \
            "0.2788512, 0.2836976, 0.2935026, 0.3125226, 0.3508061, 0.4361721, 0.6361463", \
            "0.3366794, 0.3415246, 0.351329, 0.3703457, 0.4086216, 0.4941124, 0.6964435", \
            "0.44297, 0.4478091, 0.4576102, 0.4766237, 0.5149006, 0.600448, 0.8055048", \
            "0.6227237, 0.627572, 0.63738, 0.6564012, 0.6946792, 0.7802279, 0.9865953" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.02508709333, 0.02971304, 0.0398866, 0.06322090667, 0.11917368, 0.2617372, 0.6216590667", \
            "0.02507961333, 0.02970992, 0.0398848, 0.06322528, 0.1191727867, 0.261734, 0.621656", \
            "0.02513192, 0.02962938667, 0.03996009333, 0.06323464, 0.1191572267, 0.2617337333, 0.6216553333", \
            "0.02508146667, 0.02971088, 0.03988476, 0.06322381333, 0.1191729867, 0.2617198667, 0.6216464", \
            "0.02510714667, 0.02968590667, 0.03992941333, 0.06323784, 0.11916648, 0.261714, 0.6216338667", \
            "0.02512796, 0.02968825333, 0.03997874667, 0.06323853333, 0.1191736267, 0.2617149333, 0.6216256", \
            "0.02517041333, 0.02974842667, 0.03998705333, 0.06328446667, 0.11919444, 0.2617194667, 0.6216205333" \
          );
        }
      }
    }
  }
}
