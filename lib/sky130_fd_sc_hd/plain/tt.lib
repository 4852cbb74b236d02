/* written by `uvtau run` from its own ngspice runs (plain view, corner tt); do not edit */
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
  lu_table_template ("delay_template_8x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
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
            "0.2087461, 0.2152028, 0.2307666, 0.2623454, 0.3168484, 0.4209206, 0.7198575", \
            "0.2146037, 0.2210603, 0.23663, 0.2682159, 0.3227261, 0.4268055, 0.7259092", \
            "0.2283922, 0.2348485, 0.2504137, 0.2819973, 0.3365168, 0.440608, 0.7400811", \
            "0.2607134, 0.2671695, 0.2827337, 0.314308, 0.3688214, 0.472926, 0.773171", \
            "0.3363978, 0.3428493, 0.3584067, 0.3899483, 0.4444129, 0.548537, 0.8501955", \
            "0.4243361, 0.4307622, 0.4462501, 0.4777026, 0.5320887, 0.6362216, 0.9390181", \
            "0.5089227, 0.5156569, 0.5317796, 0.5639227, 0.6184894, 0.7225295, 1.026011", \
            "0.8146486, 0.8230077, 0.8435284, 0.8852443, 0.9485382, 1.053464, 1.357598" \
          );
        }
        fall_transition ("delay_template_8x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ( \
            "0.03917817, 0.04268697, 0.05120616, 0.06902511, 0.0957801, 0.1985406, 0.5912292", \
            "0.03917284, 0.04268798, 0.05120797, 0.06902511, 0.09577269, 0.1985398, 0.5912301", \
            "0.03917851, 0.04269473, 0.0512159, 0.0690355, 0.09579268, 0.1985427, 0.591225", \
            "0.03918025, 0.04269304, 0.0512151, 0.0690451, 0.09581723, 0.1985427, 0.5912179", \
            "0.03914763, 0.04266205, 0.05119313, 0.06905501, 0.09588158, 0.1985524, 0.5912037", \
            "0.03920374, 0.04271611, 0.05126059, 0.06917204, 0.09597477, 0.1985638, 0.5911925", \
            "0.04396633, 0.04717815, 0.0550254, 0.07160414, 0.09677654, 0.1986727, 0.5911887", \
            "0.0686342, 0.07200892, 0.0811494, 0.09939573, 0.1123456, 0.2026071, 0.5917076" \
          );
        }
      }
    }
  }
}
