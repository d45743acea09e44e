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
  lu_table_template (constraint_template_12x14) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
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
            "0.149062, 0.130767, 0.124133, 0.124196, 0.137812, 0.201563, 0.322813", \
            "0.201923, 0.183747, 0.177232, 0.175764, 0.184011, 0.23472, 0.33538", \
            "0.242835, 0.224098, 0.217022, 0.211904, 0.218262, 0.260671, 0.346213", \
            "0.300937, 0.282169, 0.275061, 0.268732, 0.269688, 0.298438, 0.369688", \
            "0.415313, 0.398641, 0.385737, 0.375448, 0.369063, 0.380313, 0.424063", \
            "0.544688, 0.521677, 0.510328, 0.495255, 0.483438, 0.479688, 0.503438" \
          );
        }
        fall_constraint (constraint_template_12x14) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.0670313, 0.0155781, -0.00777344, -0.027625, -0.0598149, -0.0857812, -0.117384, -0.143397, -0.166228, -0.186094, -0.21561, -0.240877, -0.263566, -0.281406", \
            "0.118745, 0.0669009, 0.043604, 0.0238071, -0.0084765, -0.0345366, -0.0664042, -0.0927177, -0.115154, -0.135783, -0.164745, -0.191113, -0.213532, -0.233726", \
            "0.158103, 0.105869, 0.0821265, 0.0618843, 0.029257, 0.00285309, -0.0293505, -0.0559644, -0.0791632, -0.0993979, -0.129462, -0.155275, -0.178737, -0.199971", \
            "0.187972, 0.135058, 0.111428, 0.0912984, 0.0580683, 0.0310657, -0.00162665, -0.0284793, -0.0518348, -0.0724973, -0.102303, -0.128887, -0.152652, -0.17419", \
            "0.213281, 0.159688, 0.135267, 0.114345, 0.0811701, 0.0542187, 0.0211626, -0.00605373, -0.029587, -0.0501563, -0.0807325, -0.107059, -0.131127, -0.152969", \
            "0.243406, 0.189865, 0.165469, 0.144574, 0.110722, 0.0830938, 0.0497009, 0.0219702, -0.0018563, -0.0228438, -0.0537384, -0.0803831, -0.104502, -0.126394", \
            "0.269031, 0.215542, 0.191172, 0.170302, 0.135095, 0.107469, 0.0736503, 0.0454941, 0.0212494, -3.125e-05, -0.0309944, -0.0582075, -0.0827887, -0.10432", \
            "0.291656, 0.237433, 0.211632, 0.191459, 0.15704, 0.128844, 0.0945722, 0.0659628, 0.04139, 0.0197812, -0.0116769, -0.03901, -0.0634403, -0.0856442", \
            "0.312031, 0.255788, 0.231327, 0.210366, 0.176056, 0.147969, 0.113244, 0.0841816, 0.0592807, 0.0373437, 0.00551562, -0.0220625, -0.0467538, -0.0692188", \
            "0.340655, 0.28388, 0.259294, 0.238208, 0.203507, 0.17503, 0.140032, 0.110696, 0.0855216, 0.0633113, 0.0306716, 0.00253198, -0.0225045, -0.0451563", \
            "0.365533, 0.309794, 0.284299, 0.262305, 0.227213, 0.198345, 0.163074, 0.133464, 0.108016, 0.0855326, 0.0525814, 0.0238802, -0.00155978, -0.0245234", \
            "0.408281, 0.351727, 0.325825, 0.303422, 0.267584, 0.237969, 0.201986, 0.171665, 0.145835, 0.122969, 0.0892349, 0.0599628, 0.0336924, 0.00992187" \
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
