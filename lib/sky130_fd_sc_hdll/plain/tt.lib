/* written by `uvtau run` from its own ngspice runs (plain view, corner tt); do not edit */
library ("sky130_fd_sc_hdll__tt_025C_1v80") {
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
      capacitance : 0.00144779;
      rise_capacitance : 0.001447983889;
      fall_capacitance : 0.001447596111;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001177931389;
      rise_capacitance : 0.001189793333;
      fall_capacitance : 0.001166069444;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002062617222;
      rise_capacitance : 0.002064206111;
      fall_capacitance : 0.002061028333;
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
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.2420393, 0.2481488, 0.2622272, 0.2911342, 0.3516685, 0.5018388, 0.9374688", \
            "0.2456305, 0.2517387, 0.2658165, 0.2947214, 0.3552565, 0.5054269, 0.9410571", \
            "0.2539205, 0.2600303, 0.2741095, 0.3030131, 0.3635485, 0.5137192, 0.9493488", \
            "0.2722533, 0.278363, 0.2924422, 0.3213498, 0.3818841, 0.532055, 0.967685", \
            "0.3022595, 0.3083696, 0.322449, 0.3513571, 0.4118912, 0.5620621, 0.9976929", \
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
            "0.03694392, 0.04216404, 0.05494936, 0.0856044, 0.1690430667, 0.4296128, 1.2459948" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.3122193, 0.3180222, 0.3314059, 0.3580209, 0.4069381, 0.5023786, 0.7290497", \
            "0.315758, 0.3215631, 0.3349431, 0.3615619, 0.4104764, 0.5059179, 0.7325848", \
            "0.3240562, 0.3298613, 0.3432423, 0.3698624, 0.4187783, 0.5142195, 0.740889", \
            "0.3424151, 0.3482199, 0.3616039, 0.3882207, 0.437139, 0.5325786, 0.7592496", \
            "0.37135, 0.3771548, 0.3905378, 0.4171607, 0.4660778, 0.5615179, 0.7881866", \
            "0.4098791, 0.4156867, 0.4290696, 0.4556955, 0.5046129, 0.6000539, 0.8267235", \
            "0.4516704, 0.4574801, 0.4708726, 0.4975016, 0.5464246, 0.6418634, 0.8685338" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.04907730667, 0.05342444, 0.06349024, 0.08393336, 0.12776128, 0.2422222667, 0.5959224", \
            "0.04908222667, 0.05343106667, 0.06349678667, 0.08393612, 0.1277723867, 0.2422209333, 0.5959209333", \
            "0.04908676, 0.05342472, 0.06350388, 0.08393536, 0.1277738267, 0.2422250667, 0.5959222667", \
            "0.04907713333, 0.05342453333, 0.06349508, 0.08393692, 0.1277620533, 0.2422237333, 0.5959224", \
            "0.04909154667, 0.05343124, 0.06350886667, 0.08393937333, 0.12777584, 0.2422256, 0.5959216", \
            "0.04909252, 0.05343234667, 0.06351564, 0.08394476, 0.1277779333, 0.2422250667, 0.5959228", \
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
            "0.2220101, 0.2279904, 0.2418505, 0.2695667, 0.3189236, 0.4029818, 0.6200205", \
            "0.2264428, 0.2324248, 0.2462882, 0.2740115, 0.3233789, 0.4074395, 0.6244792", \
            "0.2368837, 0.2428654, 0.2567293, 0.2844539, 0.3338264, 0.4178966, 0.6349376", \
            "0.2612628, 0.2672445, 0.2811051, 0.308823, 0.3581925, 0.4422695, 0.6593147", \
            "0.3181263, 0.3241065, 0.3379662, 0.3656762, 0.4150139, 0.4990842, 0.7161458", \
            "0.4503812, 0.4563383, 0.4701441, 0.4977565, 0.5469662, 0.6310114, 0.8481345", \
            "0.7142149, 0.7213258, 0.7378171, 0.7703275, 0.8245198, 0.909025, 1.125725" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
          values ( \
            "0.0507768, 0.05535357333, 0.06594944, 0.08805588, 0.1209971067, 0.2171462667, 0.5778190667", \
            "0.05077685333, 0.05535917333, 0.06594674667, 0.08806328, 0.1210041467, 0.2171497333, 0.5778214667", \
            "0.05078213333, 0.05535889333, 0.06595974667, 0.08806213333, 0.1210092667, 0.2171504, 0.5778214667", \
            "0.0507698, 0.05535532, 0.0659714, 0.0880748, 0.12103936, 0.2171590667, 0.5778201333", \
            "0.05077681333, 0.05535638667, 0.06596153333, 0.08807296, 0.1210907333, 0.2171852, 0.5778233333", \
            "0.05073285333, 0.05531692, 0.06596158667, 0.0881868, 0.1212841733, 0.2172465333, 0.5778242667", \
            "0.07227682667, 0.0768902, 0.08784733333, 0.11019488, 0.1347468, 0.2208002667, 0.5782822667" \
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
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001480779722;
      rise_capacitance : 0.001478648333;
      fall_capacitance : 0.001482911111;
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
            "0.2259093, 0.2324952, 0.2463133, 0.2776225, 0.3523406, 0.5335099, 0.9458479", \
            "0.2292637, 0.2358519, 0.2496678, 0.2809792, 0.3556968, 0.5368667, 0.9512883", \
            "0.2369504, 0.2435364, 0.2573547, 0.2886641, 0.363382, 0.5445518, 0.9632509", \
            "0.2502879, 0.2568744, 0.2706932, 0.3020035, 0.3767208, 0.5578915, 0.9837273", \
            "0.2683121, 0.274899, 0.2887181, 0.3200282, 0.3947459, 0.5759168, 1.010582", \
            "0.2884214, 0.2950106, 0.3088294, 0.3401392, 0.414859, 0.5960299, 1.03713", \
            "0.3009873, 0.3075779, 0.3213979, 0.3527119, 0.4274292, 0.6086018, 1.051334" \
          );
        }
        rise_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.01994449333, 0.02846957333, 0.05009066667, 0.1057250133, 0.2444530667, 0.5853404, 1.421538667", \
            "0.0199096, 0.02842942667, 0.05010652, 0.1057265867, 0.244448, 0.5853436, 1.421545333", \
            "0.01994390667, 0.02846930667, 0.05009565333, 0.1057243867, 0.2444529333, 0.5853413333, 1.421538667", \
            "0.01994558667, 0.02845822667, 0.05010616, 0.1057217067, 0.2444530667, 0.5853448, 1.421544", \
            "0.01994136, 0.02846613333, 0.05010324, 0.10572568, 0.2444533333, 0.5853442667, 1.421542667", \
            "0.0199198, 0.02846581333, 0.05010028, 0.1057280133, 0.2444542667, 0.5853441333, 1.421544", \
            "0.0199672, 0.02845377333, 0.05012272, 0.10571852, 0.2444517333, 0.5853448, 1.421542667" \
          );
        }
        cell_fall ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.1521523, 0.1572577, 0.1668745, 0.1851752, 0.2235673, 0.3134165, 0.5292775", \
            "0.155997, 0.1610933, 0.170715, 0.1890163, 0.2274071, 0.3172657, 0.5332356", \
            "0.1660582, 0.1711425, 0.1807668, 0.1990677, 0.2374581, 0.3273338, 0.5435558", \
            "0.1901188, 0.1952173, 0.2048364, 0.2231353, 0.2615232, 0.3514295, 0.5682202", \
            "0.234891, 0.2399836, 0.2496059, 0.2679047, 0.3062942, 0.3962368, 0.6140502", \
            "0.3070282, 0.3121298, 0.3217493, 0.3400515, 0.3784418, 0.4684016, 0.6873713", \
            "0.4236931, 0.428783, 0.4384101, 0.456721, 0.4951206, 0.5850825, 0.8045896" \
          );
        }
        fall_transition ("delay_template_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0012257, 0.0030046, 0.0073655, 0.0180555, 0.0442609, 0.1085");
          values ( \
            "0.01420278667, 0.01917065333, 0.02983521333, 0.05448964, 0.1154831467, 0.2702226667, 0.6541848", \
            "0.01424702667, 0.01914892, 0.02981217333, 0.05448426667, 0.11548744, 0.270222, 0.6541832", \
            "0.014297, 0.01910697333, 0.02983356, 0.05448850667, 0.11548648, 0.2702246667, 0.6541844", \
            "0.01421934667, 0.01916664, 0.02982777333, 0.05448881333, 0.1154850933, 0.2702212, 0.6541845333", \
            "0.01428529333, 0.01916241333, 0.02985421333, 0.05449706667, 0.1154846533, 0.2702252, 0.6541832", \
            "0.01424916, 0.01918506667, 0.02984417333, 0.05450416, 0.1154892667, 0.2702264, 0.6541848", \
            "0.0143456, 0.01916330667, 0.02986313333, 0.05451934667, 0.11551104, 0.2702288, 0.6541834667" \
          );
        }
      }
    }
  }
}
