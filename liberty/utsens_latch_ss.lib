/* Do not edit, rerun the command that wrote this file: utsens liberty --cells liberty/latch_cells.txt -o build/release/lib/utsens_latch_ss.lib --corner ss */
library (utsens_latch_ss) {
  define (utsens_logical_effort, pin, float);
  define (utsens_parasitic_delay, pin, float);
  define (utsens_tau_ps, library, float);
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  utsens_tau_ps : 20.9287;
  lu_table_template (constraint_template_6x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (constraint_template_13x16) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.0186, 0.14304, 0.20526, 0.26748, 0.29859, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
  }
  lu_table_template (constraint_template_7x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (constraint_template_16x16) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.0186, 0.14304, 0.20526, 0.23637, 0.26748, 0.39192, 0.45414, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
  }
  lu_table_template (width_template_8) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (delay_template_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pin (D) {
      direction : input;
      capacitance : 0.00265465;
      rise_capacitance : 0.00265464;
      fall_capacitance : 0.00265467;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_template_6x7) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.152812, 0.134634, 0.128461, 0.129975, 0.145313, 0.211563, 0.332813", \
            "0.20574, 0.187759, 0.181783, 0.18009, 0.192615, 0.245427, 0.346771", \
            "0.246494, 0.228006, 0.221524, 0.218032, 0.227744, 0.272075, 0.359117", \
            "0.306562, 0.286955, 0.279352, 0.272475, 0.276563, 0.310313, 0.381563", \
            "0.422813, 0.406018, 0.39319, 0.383226, 0.377813, 0.394063, 0.437813", \
            "0.549063, 0.529576, 0.522095, 0.504449, 0.491563, 0.490313, 0.519063" \
          );
        }
        fall_constraint (constraint_template_13x16) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.20526, 0.26748, 0.29859, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.0745312, 0.0222969, -0.00132031, -0.0214375, -0.0303017, -0.0386659, -0.0538942, -0.0801562, -0.112041, -0.13859, -0.160728, -0.181094, -0.21057, -0.236046, -0.257539, -0.277031", \
            "0.125956, 0.0735995, 0.0501715, 0.0302435, 0.0212047, 0.0129158, -0.00241189, -0.0286225, -0.0606131, -0.0871723, -0.109895, -0.129664, -0.159609, -0.185554, -0.208828, -0.228024", \
            "0.147059, 0.0946425, 0.071059, 0.0509756, 0.04216, 0.0335944, 0.0183459, -0.00815159, -0.0402031, -0.0670587, -0.0901036, -0.110528, -0.140158, -0.166337, -0.189462, -0.209549", \
            "0.165663, 0.113185, 0.0894466, 0.0692077, 0.0596457, 0.051273, 0.0358537, 0.00919436, -0.023293, -0.0499451, -0.0733123, -0.0932927, -0.123706, -0.15012, -0.173097, -0.194074", \
            "0.195732, 0.14279, 0.118225, 0.098348, 0.0886644, 0.0800998, 0.0646567, 0.03781, 0.00493661, -0.0222265, -0.0455391, -0.0660897, -0.0965874, -0.123085, -0.146642, -0.168199", \
            "0.220781, 0.166538, 0.14204, 0.122469, 0.11298, 0.104432, 0.0883959, 0.0614062, 0.0281468, 0.000722561, -0.0229103, -0.0439063, -0.0744879, -0.101069, -0.125207, -0.147344", \
            "0.251625, 0.19782, 0.17255, 0.152515, 0.143314, 0.134509, 0.118504, 0.0915944, 0.0575443, 0.0293467, 0.00531586, -0.0159531, -0.046914, -0.0738749, -0.0982244, -0.120574", \
            "0.277969, 0.222646, 0.198603, 0.178061, 0.16851, 0.159864, 0.143667, 0.115469, 0.0814273, 0.0534708, 0.029042, 0.0075, -0.0238402, -0.0511803, -0.0757422, -0.0983041", \
            "0.30125, 0.246215, 0.220091, 0.199679, 0.189925, 0.181508, 0.165336, 0.137188, 0.102814, 0.0741529, 0.0495146, 0.0278906, -0.00397477, -0.0317152, -0.0561914, -0.0789177", \
            "0.322031, 0.266164, 0.240731, 0.218798, 0.210974, 0.200651, 0.184505, 0.156406, 0.121701, 0.0930802, 0.0677373, 0.0457813, 0.0137656, -0.01425, -0.0391406, -0.0620312", \
            "0.351198, 0.295019, 0.269313, 0.249813, 0.23888, 0.230274, 0.212734, 0.184323, 0.149227, 0.119615, 0.0944825, 0.0721359, 0.0397062, 0.0111515, -0.0142368, -0.03725", \
            "0.376865, 0.320374, 0.294628, 0.272382, 0.264402, 0.253923, 0.237464, 0.20874, 0.172387, 0.143852, 0.117728, 0.0949905, 0.0621467, 0.033303, 0.00741711, -0.0159687", \
            "0.420781, 0.363647, 0.335892, 0.315013, 0.304611, 0.294769, 0.279487, 0.250156, 0.213219, 0.182367, 0.156131, 0.133281, 0.0991746, 0.0700267, 0.0438392, 0.0198438" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x8) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.136875, -0.119199, -0.110576, -0.101736, -0.0885937, -0.060625, -0.0436547, -0.03", \
            "-0.191184, -0.173268, -0.164405, -0.155086, -0.142675, -0.114792, -0.0973323, -0.0833879", \
            "-0.231997, -0.213842, -0.204739, -0.194941, -0.181841, -0.154527, -0.137557, -0.123659", \
            "-0.290625, -0.272163, -0.262754, -0.252343, -0.238594, -0.211875, -0.194905, -0.18125", \
            "-0.355244, -0.335931, -0.325671, -0.313557, -0.299463, -0.272744, -0.257052, -0.242809", \
            "-0.406875, -0.387093, -0.376364, -0.363313, -0.347344, -0.320625, -0.303655, -0.29", \
            "-0.533125, -0.514607, -0.500022, -0.484377, -0.466094, -0.436875, -0.422004, -0.40625" \
          );
        }
        fall_constraint (constraint_template_16x16) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.20526, 0.23637, 0.26748, 0.39192, 0.45414, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "-0.0534375, -0.00271875, 0.0205156, 0.0308502, 0.04025, 0.0723035, 0.0859304, 0.0984375, 0.131255, 0.157973, 0.181983, 0.202813, 0.234469, 0.26225, 0.287219, 0.309688", \
            "-0.106907, -0.0554858, -0.0324918, -0.0224024, -0.0129978, 0.0191717, 0.0328591, 0.0452965, 0.0784062, 0.104941, 0.128902, 0.149682, 0.181339, 0.20912, 0.233646, 0.256048", \
            "-0.128204, -0.0766153, -0.0536783, -0.0433531, -0.0338094, -0.0017369, 0.0119483, 0.0245709, 0.0573414, 0.0849765, 0.108913, 0.129669, 0.161325, 0.189106, 0.213786, 0.236155", \
            "-0.146936, -0.0944172, -0.0712365, -0.0611118, -0.0515558, -0.0192705, -0.00546261, 0.00709527, 0.0396785, 0.0672618, 0.0911735, 0.111905, 0.143561, 0.171342, 0.196177, 0.218512", \
            "-0.161764, -0.109495, -0.0866928, -0.0763664, -0.0670671, -0.0344081, -0.020672, -0.00799832, 0.0246857, 0.0520669, 0.0759186, 0.0971793, 0.128701, 0.155926, 0.181217, 0.204282", \
            "-0.176889, -0.123779, -0.100599, -0.0902009, -0.0809193, -0.0480458, -0.0341314, -0.0214669, 0.0113179, 0.0388526, 0.0626706, 0.0839377, 0.115594, 0.143375, 0.168277, 0.190679", \
            "-0.188909, -0.136713, -0.112866, -0.103016, -0.0934971, -0.0605601, -0.0464861, -0.033546, -0.00078543, 0.0267251, 0.0507643, 0.072164, 0.103777, 0.131534, 0.155971, 0.178866", \
            "-0.201562, -0.148661, -0.125082, -0.114581, -0.105004, -0.0716818, -0.0576819, -0.045, -0.0118887, 0.0157226, 0.0398267, 0.06125, 0.0929063, 0.120688, 0.145656, 0.168125", \
            "-0.217012, -0.163296, -0.140795, -0.130537, -0.120247, -0.0871183, -0.0729133, -0.0604295, -0.027051, 0.000699957, 0.0248407, 0.0464258, 0.0779217, 0.105824, 0.131146, 0.154029", \
            "-0.232164, -0.178697, -0.154986, -0.144702, -0.134776, -0.10148, -0.0871385, -0.0741037, -0.0407132, -0.0128226, 0.0113548, 0.0331016, 0.0645895, 0.0923873, 0.117988, 0.140624", \
            "-0.258266, -0.204255, -0.180402, -0.169792, -0.160048, -0.126418, -0.111982, -0.0987075, -0.0649646, -0.0366179, -0.012242, 0.00945313, 0.0414219, 0.0695156, 0.0948195, 0.117623", \
            "-0.281565, -0.226868, -0.202344, -0.191184, -0.181321, -0.147503, -0.133331, -0.119604, -0.085673, -0.0573639, -0.0324705, -0.0107578, 0.0213672, 0.0496172, 0.075066, 0.0980148", \
            "-0.299688, -0.246078, -0.221399, -0.211031, -0.200219, -0.166212, -0.152527, -0.138125, -0.10455, -0.075735, -0.050574, -0.0285938, 0.0036875, 0.0320938, 0.0576875, 0.0807813", \
            "-0.33032, -0.274677, -0.250373, -0.238842, -0.22957, -0.19403, -0.179517, -0.16638, -0.131222, -0.102144, -0.076789, -0.0546146, -0.0217738, 0.00675456, 0.0325644, 0.0558265", \
            "-0.354435, -0.300045, -0.274974, -0.264145, -0.253404, -0.218616, -0.203254, -0.189748, -0.154378, -0.125322, -0.0997723, -0.0774038, -0.0440034, -0.014978, 0.0108274, 0.0343828", \
            "-0.397813, -0.340702, -0.315984, -0.305124, -0.294766, -0.258126, -0.243962, -0.23, -0.193652, -0.164011, -0.137837, -0.114844, -0.0808638, -0.0515716, -0.0250436, -0.00101562" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.00305894;
      rise_capacitance : 0.00305886;
      fall_capacitance : 0.00305903;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_template_8) {
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.121875, 0.127942, 0.141923, 0.191767, 0.313959, 0.564375, 1.26188, 2.36437" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.259442, 0.266349, 0.279534, 0.30596, 0.361926, 0.429577, 0.541051, 0.72745, 1.03794, 1.55529", \
            "0.294025, 0.300918, 0.314103, 0.340539, 0.396514, 0.464162, 0.575652, 0.762095, 1.0727, 1.5903", \
            "0.324756, 0.331658, 0.344839, 0.37128, 0.427259, 0.494909, 0.606402, 0.792857, 1.10349, 1.62121", \
            "0.371399, 0.378294, 0.391483, 0.417919, 0.473893, 0.541548, 0.653042, 0.839497, 1.15013, 1.66782", \
            "0.438124, 0.445022, 0.458217, 0.48465, 0.540621, 0.608274, 0.71977, 0.906227, 1.21686, 1.73454", \
            "0.531499, 0.538408, 0.551604, 0.578032, 0.633997, 0.701651, 0.813157, 0.99962, 1.31026, 1.82795", \
            "0.661277, 0.668206, 0.68143, 0.70783, 0.763804, 0.831463, 0.942976, 1.12946, 1.44011, 1.95781" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253002, 0.0315688, 0.04611, 0.0802022, 0.158004, 0.254069, 0.413283, 0.680051, 1.12474, 1.86591", \
            "0.0252999, 0.0315722, 0.0461111, 0.0802026, 0.158005, 0.254069, 0.413282, 0.680058, 1.12474, 1.86591", \
            "0.0253024, 0.0315751, 0.0461127, 0.0802046, 0.158006, 0.25407, 0.413283, 0.68006, 1.12476, 1.86591", \
            "0.0253168, 0.0315841, 0.0461177, 0.0802089, 0.158007, 0.254069, 0.413284, 0.680059, 1.12476, 1.86591", \
            "0.0253801, 0.0316257, 0.0461528, 0.0802241, 0.158013, 0.254075, 0.413288, 0.680064, 1.12477, 1.86595", \
            "0.0255405, 0.0317884, 0.0462377, 0.0802447, 0.158023, 0.254082, 0.413293, 0.680065, 1.12477, 1.86595", \
            "0.0261794, 0.0324487, 0.0466615, 0.0804497, 0.158099, 0.25409, 0.413305, 0.680072, 1.12468, 1.86594" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22816, 0.234859, 0.247317, 0.270964, 0.319045, 0.37661, 0.471379, 0.629793, 0.893632, 1.3332", \
            "0.262225, 0.268926, 0.281385, 0.305029, 0.353119, 0.410691, 0.505475, 0.66394, 0.92791, 1.36782", \
            "0.292453, 0.299154, 0.311616, 0.335265, 0.383339, 0.440914, 0.535698, 0.694167, 0.958144, 1.39809", \
            "0.337242, 0.343942, 0.356403, 0.380054, 0.42813, 0.485707, 0.580491, 0.738958, 1.00293, 1.44283", \
            "0.398362, 0.405065, 0.417529, 0.441182, 0.489264, 0.546842, 0.641632, 0.800103, 1.06408, 1.504", \
            "0.478273, 0.48498, 0.49745, 0.521114, 0.569202, 0.626792, 0.72159, 0.880065, 1.14405, 1.58396", \
            "0.578237, 0.58499, 0.597491, 0.621182, 0.669298, 0.726902, 0.821711, 0.980198, 1.24419, 1.68413" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231762, 0.0286307, 0.04053, 0.0673375, 0.128507, 0.204721, 0.331513, 0.544131, 0.898565, 1.4893", \
            "0.0231806, 0.0286332, 0.040531, 0.0673385, 0.128507, 0.204722, 0.331512, 0.544131, 0.898567, 1.4893", \
            "0.0231885, 0.0286386, 0.0405349, 0.0673405, 0.128508, 0.204722, 0.331513, 0.54413, 0.898574, 1.48931", \
            "0.0232137, 0.028664, 0.0405535, 0.0673494, 0.128511, 0.204724, 0.331515, 0.544131, 0.898574, 1.48933", \
            "0.0232642, 0.028707, 0.0405949, 0.0673739, 0.128521, 0.204726, 0.331514, 0.544136, 0.898577, 1.48932", \
            "0.0234894, 0.0288723, 0.0407056, 0.0674262, 0.128537, 0.204731, 0.331528, 0.544132, 0.89858, 1.48932", \
            "0.0241451, 0.0294377, 0.0411172, 0.0677127, 0.12866, 0.204764, 0.331529, 0.544152, 0.898549, 1.48932" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "GATE";
        sdf_cond : "GATE == 1'b1";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.259442, 0.266349, 0.279534, 0.30596, 0.361926, 0.429577, 0.541051, 0.72745, 1.03794, 1.55529", \
            "0.294025, 0.300918, 0.314103, 0.340539, 0.396514, 0.464162, 0.575652, 0.762095, 1.0727, 1.5903", \
            "0.324756, 0.331658, 0.344839, 0.37128, 0.427259, 0.494909, 0.606402, 0.792857, 1.10349, 1.62121", \
            "0.371399, 0.378294, 0.391483, 0.417919, 0.473893, 0.541548, 0.653042, 0.839497, 1.15013, 1.66782", \
            "0.438124, 0.445022, 0.458217, 0.48465, 0.540621, 0.608274, 0.71977, 0.906227, 1.21686, 1.73454", \
            "0.531499, 0.538408, 0.551604, 0.578032, 0.633997, 0.701651, 0.813157, 0.99962, 1.31026, 1.82795", \
            "0.661277, 0.668206, 0.68143, 0.70783, 0.763804, 0.831463, 0.942976, 1.12946, 1.44011, 1.95781" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253002, 0.0315688, 0.04611, 0.0802022, 0.158004, 0.254069, 0.413283, 0.680051, 1.12474, 1.86591", \
            "0.0252999, 0.0315722, 0.0461111, 0.0802026, 0.158005, 0.254069, 0.413282, 0.680058, 1.12474, 1.86591", \
            "0.0253024, 0.0315751, 0.0461127, 0.0802046, 0.158006, 0.25407, 0.413283, 0.68006, 1.12476, 1.86591", \
            "0.0253168, 0.0315841, 0.0461177, 0.0802089, 0.158007, 0.254069, 0.413284, 0.680059, 1.12476, 1.86591", \
            "0.0253801, 0.0316257, 0.0461528, 0.0802241, 0.158013, 0.254075, 0.413288, 0.680064, 1.12477, 1.86595", \
            "0.0255405, 0.0317884, 0.0462377, 0.0802447, 0.158023, 0.254082, 0.413293, 0.680065, 1.12477, 1.86595", \
            "0.0261794, 0.0324487, 0.0466615, 0.0804497, 0.158099, 0.25409, 0.413305, 0.680072, 1.12468, 1.86594" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22816, 0.234859, 0.247317, 0.270964, 0.319045, 0.37661, 0.471379, 0.629793, 0.893632, 1.3332", \
            "0.262225, 0.268926, 0.281385, 0.305029, 0.353119, 0.410691, 0.505475, 0.66394, 0.92791, 1.36782", \
            "0.292453, 0.299154, 0.311616, 0.335265, 0.383339, 0.440914, 0.535698, 0.694167, 0.958144, 1.39809", \
            "0.337242, 0.343942, 0.356403, 0.380054, 0.42813, 0.485707, 0.580491, 0.738958, 1.00293, 1.44283", \
            "0.398362, 0.405065, 0.417529, 0.441182, 0.489264, 0.546842, 0.641632, 0.800103, 1.06408, 1.504", \
            "0.478273, 0.48498, 0.49745, 0.521114, 0.569202, 0.626792, 0.72159, 0.880065, 1.14405, 1.58396", \
            "0.578237, 0.58499, 0.597491, 0.621182, 0.669298, 0.726902, 0.821711, 0.980198, 1.24419, 1.68413" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231762, 0.0286307, 0.04053, 0.0673375, 0.128507, 0.204721, 0.331513, 0.544131, 0.898565, 1.4893", \
            "0.0231806, 0.0286332, 0.040531, 0.0673385, 0.128507, 0.204722, 0.331512, 0.544131, 0.898567, 1.4893", \
            "0.0231885, 0.0286386, 0.0405349, 0.0673405, 0.128508, 0.204722, 0.331513, 0.54413, 0.898574, 1.48931", \
            "0.0232137, 0.028664, 0.0405535, 0.0673494, 0.128511, 0.204724, 0.331515, 0.544131, 0.898574, 1.48933", \
            "0.0232642, 0.028707, 0.0405949, 0.0673739, 0.128521, 0.204726, 0.331514, 0.544136, 0.898577, 1.48932", \
            "0.0234894, 0.0288723, 0.0407056, 0.0674262, 0.128537, 0.204731, 0.331528, 0.544132, 0.89858, 1.48932", \
            "0.0241451, 0.0294377, 0.0411172, 0.0677127, 0.12866, 0.204764, 0.331529, 0.544152, 0.898549, 1.48932" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.220714, 0.227803, 0.241222, 0.267744, 0.323725, 0.39136, 0.502823, 0.689211, 0.999681, 1.51699", \
            "0.254829, 0.261918, 0.275333, 0.301858, 0.357843, 0.425486, 0.536963, 0.723392, 1.03397, 1.55151", \
            "0.284888, 0.291977, 0.305397, 0.331921, 0.387905, 0.455549, 0.567031, 0.75347, 1.06408, 1.58175", \
            "0.332366, 0.33946, 0.35288, 0.379399, 0.435379, 0.503028, 0.614515, 0.80096, 1.11158, 1.62925", \
            "0.401465, 0.408568, 0.421989, 0.448501, 0.504477, 0.572129, 0.683628, 0.870082, 1.1807, 1.69837", \
            "0.496637, 0.503775, 0.517225, 0.543719, 0.599686, 0.667354, 0.778874, 0.965349, 1.27598, 1.79365", \
            "0.617832, 0.625133, 0.638716, 0.665216, 0.721157, 0.78885, 0.900388, 1.0869, 1.39756, 1.91522" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258152, 0.0321751, 0.0466179, 0.0804084, 0.158026, 0.254069, 0.413283, 0.680056, 1.12474, 1.86592", \
            "0.0258206, 0.0321802, 0.0466218, 0.0804095, 0.158027, 0.25407, 0.413283, 0.680056, 1.12473, 1.86591", \
            "0.0258328, 0.0321887, 0.046629, 0.0804125, 0.158027, 0.254071, 0.413283, 0.680059, 1.12473, 1.86591", \
            "0.0258834, 0.0322326, 0.0466584, 0.0804263, 0.158033, 0.254075, 0.413286, 0.680059, 1.12474, 1.86591", \
            "0.0260231, 0.0323483, 0.046727, 0.080465, 0.158044, 0.254082, 0.41329, 0.680063, 1.12474, 1.8659", \
            "0.0265129, 0.0327323, 0.0470024, 0.0805906, 0.158088, 0.254098, 0.4133, 0.68007, 1.12476, 1.8659", \
            "0.028084, 0.0339229, 0.047824, 0.0810506, 0.158239, 0.254182, 0.413329, 0.680091, 1.12476, 1.86589" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.232693, 0.23971, 0.252441, 0.2762, 0.324281, 0.381845, 0.47661, 0.635029, 0.898876, 1.33846", \
            "0.267915, 0.27493, 0.287662, 0.311423, 0.359508, 0.417079, 0.51186, 0.670322, 0.934286, 1.37415", \
            "0.299345, 0.30636, 0.319093, 0.342855, 0.390943, 0.448514, 0.543298, 0.701767, 0.965753, 1.40567", \
            "0.34663, 0.353648, 0.366381, 0.390145, 0.438232, 0.495802, 0.590586, 0.749055, 1.01303, 1.45295", \
            "0.412566, 0.419581, 0.432312, 0.456075, 0.504165, 0.561734, 0.656518, 0.814987, 1.07897, 1.51889", \
            "0.497507, 0.504527, 0.517256, 0.541019, 0.589107, 0.646677, 0.741464, 0.899932, 1.16391, 1.60382", \
            "0.599349, 0.606368, 0.619129, 0.642892, 0.690972, 0.748543, 0.843328, 1.0018, 1.26578, 1.7057" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241379, 0.0296264, 0.0412906, 0.0676619, 0.12858, 0.204736, 0.331515, 0.544128, 0.898553, 1.48931", \
            "0.0241415, 0.0296311, 0.0412929, 0.0676633, 0.128581, 0.204737, 0.331515, 0.54413, 0.898566, 1.4893", \
            "0.0241483, 0.0296333, 0.0412944, 0.067665, 0.128582, 0.204737, 0.331515, 0.544131, 0.898567, 1.4893", \
            "0.0241583, 0.0296433, 0.0412985, 0.0676684, 0.128584, 0.204738, 0.331513, 0.544134, 0.898567, 1.4893", \
            "0.0241745, 0.0296585, 0.0413078, 0.0676733, 0.128586, 0.204738, 0.331515, 0.544135, 0.898578, 1.4893", \
            "0.0242598, 0.0297468, 0.0413832, 0.0677045, 0.128598, 0.204756, 0.331519, 0.544132, 0.898581, 1.48929", \
            "0.024728, 0.0300078, 0.0416389, 0.067853, 0.128674, 0.204779, 0.331557, 0.544161, 0.898571, 1.48926" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "!D";
        sdf_cond : "D == 1'b0";
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.232693, 0.23971, 0.252441, 0.2762, 0.324281, 0.381845, 0.47661, 0.635029, 0.898876, 1.33846", \
            "0.267915, 0.27493, 0.287662, 0.311423, 0.359508, 0.417079, 0.51186, 0.670322, 0.934286, 1.37415", \
            "0.299345, 0.30636, 0.319093, 0.342855, 0.390943, 0.448514, 0.543298, 0.701767, 0.965753, 1.40567", \
            "0.34663, 0.353648, 0.366381, 0.390145, 0.438232, 0.495802, 0.590586, 0.749055, 1.01303, 1.45295", \
            "0.412566, 0.419581, 0.432312, 0.456075, 0.504165, 0.561734, 0.656518, 0.814987, 1.07897, 1.51889", \
            "0.497507, 0.504527, 0.517256, 0.541019, 0.589107, 0.646677, 0.741464, 0.899932, 1.16391, 1.60382", \
            "0.599349, 0.606368, 0.619129, 0.642892, 0.690972, 0.748543, 0.843328, 1.0018, 1.26578, 1.7057" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241379, 0.0296264, 0.0412906, 0.0676619, 0.12858, 0.204736, 0.331515, 0.544128, 0.898553, 1.48931", \
            "0.0241415, 0.0296311, 0.0412929, 0.0676633, 0.128581, 0.204737, 0.331515, 0.54413, 0.898566, 1.4893", \
            "0.0241483, 0.0296333, 0.0412944, 0.067665, 0.128582, 0.204737, 0.331515, 0.544131, 0.898567, 1.4893", \
            "0.0241583, 0.0296433, 0.0412985, 0.0676684, 0.128584, 0.204738, 0.331513, 0.544134, 0.898567, 1.4893", \
            "0.0241745, 0.0296585, 0.0413078, 0.0676733, 0.128586, 0.204738, 0.331515, 0.544135, 0.898578, 1.4893", \
            "0.0242598, 0.0297468, 0.0413832, 0.0677045, 0.128598, 0.204756, 0.331519, 0.544132, 0.898581, 1.48929", \
            "0.024728, 0.0300078, 0.0416389, 0.067853, 0.128674, 0.204779, 0.331557, 0.544161, 0.898571, 1.48926" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "D";
        sdf_cond : "D == 1'b1";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.220714, 0.227803, 0.241222, 0.267744, 0.323725, 0.39136, 0.502823, 0.689211, 0.999681, 1.51699", \
            "0.254829, 0.261918, 0.275333, 0.301858, 0.357843, 0.425486, 0.536963, 0.723392, 1.03397, 1.55151", \
            "0.284888, 0.291977, 0.305397, 0.331921, 0.387905, 0.455549, 0.567031, 0.75347, 1.06408, 1.58175", \
            "0.332366, 0.33946, 0.35288, 0.379399, 0.435379, 0.503028, 0.614515, 0.80096, 1.11158, 1.62925", \
            "0.401465, 0.408568, 0.421989, 0.448501, 0.504477, 0.572129, 0.683628, 0.870082, 1.1807, 1.69837", \
            "0.496637, 0.503775, 0.517225, 0.543719, 0.599686, 0.667354, 0.778874, 0.965349, 1.27598, 1.79365", \
            "0.617832, 0.625133, 0.638716, 0.665216, 0.721157, 0.78885, 0.900388, 1.0869, 1.39756, 1.91522" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258152, 0.0321751, 0.0466179, 0.0804084, 0.158026, 0.254069, 0.413283, 0.680056, 1.12474, 1.86592", \
            "0.0258206, 0.0321802, 0.0466218, 0.0804095, 0.158027, 0.25407, 0.413283, 0.680056, 1.12473, 1.86591", \
            "0.0258328, 0.0321887, 0.046629, 0.0804125, 0.158027, 0.254071, 0.413283, 0.680059, 1.12473, 1.86591", \
            "0.0258834, 0.0322326, 0.0466584, 0.0804263, 0.158033, 0.254075, 0.413286, 0.680059, 1.12474, 1.86591", \
            "0.0260231, 0.0323483, 0.046727, 0.080465, 0.158044, 0.254082, 0.41329, 0.680063, 1.12474, 1.8659", \
            "0.0265129, 0.0327323, 0.0470024, 0.0805906, 0.158088, 0.254098, 0.4133, 0.68007, 1.12476, 1.8659", \
            "0.028084, 0.0339229, 0.047824, 0.0810506, 0.158239, 0.254182, 0.413329, 0.680091, 1.12476, 1.86589" \
          );
        }
      }
    }
  }
}
