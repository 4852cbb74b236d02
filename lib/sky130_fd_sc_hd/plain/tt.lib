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
}
