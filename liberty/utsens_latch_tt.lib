/* Do not edit, rerun the command that wrote this file: utsens liberty --cells liberty/latch_cells.txt -o build/lib/utsens_latch_tt.lib --corner tt */
library (utsens_latch_tt) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  utsens_tau_ps : 13.6011;
  lu_table_template (constraint_template_6x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (constraint_template_11x14) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
  }
  lu_table_template (constraint_template_8x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (constraint_template_16x13) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.79635, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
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
      capacitance : 0.00279858;
      rise_capacitance : 0.00279855;
      fall_capacitance : 0.00279862;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_template_6x7) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0975, 0.0852147, 0.0839961, 0.08992, 0.10875, 0.17375, 0.28875", \
            "0.142837, 0.13093, 0.127496, 0.131582, 0.143639, 0.194121, 0.284712", \
            "0.171757, 0.159991, 0.156123, 0.156826, 0.166484, 0.20803, 0.284909", \
            "0.21375, 0.201143, 0.19562, 0.193045, 0.19875, 0.23, 0.2925", \
            "0.295, 0.280804, 0.272114, 0.266341, 0.265, 0.28125, 0.31875", \
            "0.38375, 0.368963, 0.357937, 0.349238, 0.34125, 0.3425, 0.365" \
          );
        }
        fall_constraint (constraint_template_11x14) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.0452344, 0.0206875, -0.000609375, -0.0171562, -0.0307031, -0.0520527, -0.0691406, -0.0901006, -0.107582, -0.122799, -0.136016, -0.156176, -0.173586, -0.202891", \
            "0.0701455, 0.0454804, 0.0239404, 0.00746287, -0.00595217, -0.0274443, -0.0445498, -0.065688, -0.0833859, -0.0985016, -0.11211, -0.132264, -0.150248, -0.180919", \
            "0.0893137, 0.0645305, 0.0429973, 0.0263391, 0.0126809, -0.00907884, -0.0262019, -0.0476728, -0.0654111, -0.0812553, -0.0952555, -0.115403, -0.133961, -0.164198", \
            "0.116616, 0.0914218, 0.0694777, 0.0526327, 0.0387877, 0.0167429, -0.0010404, -0.0226939, -0.0409633, -0.0566455, -0.070897, -0.0921921, -0.110737, -0.142346", \
            "0.136973, 0.111462, 0.0892009, 0.0724286, 0.0586562, 0.0357449, 0.0178009, -0.00434162, -0.02285, -0.03877, -0.0531899, -0.0746772, -0.0934144, -0.125789", \
            "0.153984, 0.128165, 0.105596, 0.0883068, 0.074018, 0.0514016, 0.0330469, 0.0106029, -0.00808194, -0.02433, -0.0388281, -0.0605075, -0.0794369, -0.112578", \
            "0.174774, 0.148483, 0.125441, 0.107984, 0.0935275, 0.0705028, 0.0522572, 0.0291658, 0.010101, -0.00648857, -0.0213281, -0.0430389, -0.0624997, -0.0958982", \
            "0.192814, 0.166202, 0.142841, 0.125064, 0.110287, 0.086854, 0.0676827, 0.0445412, 0.0252839, 0.0084779, -0.00657812, -0.0285703, -0.0483125, -0.0819684", \
            "0.220234, 0.19341, 0.169835, 0.151845, 0.136855, 0.113133, 0.0936719, 0.0697077, 0.0501277, 0.0327748, 0.0174219, -0.00525, -0.0251719, -0.0597656", \
            "0.258423, 0.228903, 0.204933, 0.186428, 0.170923, 0.145687, 0.126177, 0.101462, 0.081131, 0.0634351, 0.0477391, 0.0242137, 0.00368836, -0.0316172", \
            "0.283984, 0.256058, 0.231381, 0.212366, 0.196351, 0.171631, 0.151172, 0.125782, 0.104776, 0.0866613, 0.0705469, 0.0466994, 0.0257891, -0.0104687" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template_8x7) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.091875, -0.0788766, -0.075038, -0.0711214, -0.0646875, -0.048125, -0.0282813", \
            "-0.117655, -0.104905, -0.100772, -0.0964086, -0.0898428, -0.0738185, -0.0537605", \
            "-0.137833, -0.124287, -0.1199, -0.116093, -0.109395, -0.0934684, -0.0736461", \
            "-0.166463, -0.153737, -0.14864, -0.143737, -0.136776, -0.122195, -0.102291", \
            "-0.208125, -0.194534, -0.188168, -0.183023, -0.175937, -0.160625, -0.142031", \
            "-0.253567, -0.238389, -0.23237, -0.224094, -0.21763, -0.202317, -0.184361", \
            "-0.289375, -0.275097, -0.267241, -0.258027, -0.249688, -0.234375, -0.215781", \
            "-0.378125, -0.361174, -0.353383, -0.341561, -0.330938, -0.313125, -0.294531" \
          );
        }
        fall_constraint (constraint_template_16x13) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.79635, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0377344, -0.0134961, 0.00749219, 0.0238555, 0.0372187, 0.0587695, 0.0761719, 0.0985114, 0.11665, 0.147578, 0.169992, 0.189781, 0.223984", \
            "-0.0631962, -0.0388314, -0.0177167, -0.00157068, 0.0117628, 0.0334806, 0.0510434, 0.0732136, 0.0916839, 0.122792, 0.144184, 0.165034, 0.199056", \
            "-0.0827793, -0.058288, -0.0370468, -0.0206181, -0.00718941, 0.0145704, 0.0323067, 0.054244, 0.0728573, 0.104145, 0.125965, 0.146426, 0.180267", \
            "-0.110635, -0.0853012, -0.0640747, -0.0473666, -0.0336584, -0.0116897, 0.00613062, 0.0284386, 0.0469966, 0.0786433, 0.10063, 0.121003, 0.155039", \
            "-0.121082, -0.0963925, -0.0742567, -0.0577765, -0.0441366, -0.0218984, -0.00399619, 0.0182868, 0.0371322, 0.0686362, 0.0906, 0.110539, 0.144747", \
            "-0.131381, -0.105954, -0.0837766, -0.0670707, -0.0533648, -0.0308572, -0.012998, 0.00938494, 0.0285179, 0.059899, 0.0820181, 0.102336, 0.136612", \
            "-0.139943, -0.114089, -0.0924235, -0.0752929, -0.0612223, -0.0391198, -0.0209912, 0.00142923, 0.0204746, 0.0521112, 0.0745463, 0.0942755, 0.128636", \
            "-0.148359, -0.12259, -0.100071, -0.0831874, -0.069304, -0.0465075, -0.0283594, -0.00583899, 0.0133064, 0.0449219, 0.0674922, 0.0874375, 0.121953", \
            "-0.159018, -0.132576, -0.11014, -0.0937926, -0.0794146, -0.0566689, -0.0384527, -0.0157346, 0.00342092, 0.0353359, 0.0578021, 0.0779541, 0.1126", \
            "-0.169027, -0.142437, -0.120528, -0.10322, -0.0889109, -0.0660292, -0.0475459, -0.0245677, -0.00533956, 0.02675, 0.0491875, 0.0691525, 0.104176", \
            "-0.178125, -0.151323, -0.128525, -0.111083, -0.0976286, -0.0739085, -0.0555059, -0.0327134, -0.0134125, 0.0189141, 0.0415352, 0.0614568, 0.0963223", \
            "-0.186695, -0.160211, -0.136977, -0.119748, -0.105518, -0.0818894, -0.0632325, -0.040234, -0.0207355, 0.0115781, 0.0343828, 0.0545625, 0.0893998", \
            "-0.213984, -0.187665, -0.164595, -0.146841, -0.132087, -0.108461, -0.0889844, -0.0654918, -0.0456574, -0.0128906, 0.0101484, 0.0305625, 0.0660156", \
            "-0.233804, -0.206746, -0.182939, -0.165028, -0.150118, -0.12618, -0.106391, -0.0825977, -0.0626349, -0.0292031, -0.00605078, 0.0146016, 0.0502744", \
            "-0.249297, -0.222665, -0.199282, -0.181216, -0.166149, -0.141899, -0.121797, -0.0974036, -0.0769893, -0.0435156, -0.019875, 0.000890625, 0.0370469", \
            "-0.277109, -0.249776, -0.225692, -0.207054, -0.191416, -0.167188, -0.147109, -0.121947, -0.10101, -0.0666406, -0.0427419, -0.0215313, 0.0150781" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.00322437;
      rise_capacitance : 0.0032243;
      fall_capacitance : 0.00322445;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_template_8) {
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0726562, 0.0843529, 0.107778, 0.16685, 0.292043, 0.526406, 1.19516, 2.26891" \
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
            "0.166443, 0.170908, 0.179405, 0.196352, 0.232147, 0.275351, 0.346513, 0.465485, 0.663649, 0.993998", \
            "0.197815, 0.202276, 0.210778, 0.227709, 0.263526, 0.306737, 0.37792, 0.496943, 0.695237, 1.02577", \
            "0.220299, 0.224765, 0.233264, 0.250214, 0.286012, 0.329223, 0.400406, 0.519427, 0.717723, 1.04823", \
            "0.252821, 0.257291, 0.265788, 0.282738, 0.318535, 0.361747, 0.432931, 0.551951, 0.750233, 1.0807", \
            "0.298627, 0.303102, 0.311602, 0.328547, 0.364337, 0.407553, 0.47874, 0.597758, 0.796046, 1.12651", \
            "0.362653, 0.367137, 0.375645, 0.392593, 0.428381, 0.471599, 0.542789, 0.661817, 0.860102, 1.19059", \
            "0.451438, 0.456037, 0.46457, 0.481503, 0.517277, 0.56049, 0.63169, 0.750746, 0.949053, 1.27955" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163172, 0.0203476, 0.0296991, 0.0517009, 0.102, 0.164137, 0.267135, 0.439709, 0.727426, 1.20698", \
            "0.0163217, 0.020351, 0.0297009, 0.0517022, 0.102002, 0.164138, 0.267138, 0.439736, 0.727424, 1.20696", \
            "0.0163293, 0.0203555, 0.0297058, 0.0517031, 0.102003, 0.16414, 0.267137, 0.439736, 0.727451, 1.20701", \
            "0.016353, 0.020376, 0.0297201, 0.0517095, 0.102007, 0.164143, 0.267136, 0.439736, 0.727454, 1.20699", \
            "0.0164046, 0.0204231, 0.0297552, 0.0517235, 0.102003, 0.164145, 0.267145, 0.439731, 0.727463, 1.207", \
            "0.0167583, 0.0206033, 0.0299052, 0.0518063, 0.102042, 0.164151, 0.267158, 0.439731, 0.727415, 1.20701", \
            "0.0178907, 0.0213717, 0.0304182, 0.0519448, 0.102151, 0.164178, 0.267187, 0.439762, 0.727428, 1.20695" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145734, 0.149961, 0.157727, 0.172221, 0.201189, 0.235669, 0.292357, 0.387084, 0.544849, 0.807735", \
            "0.176566, 0.180792, 0.188561, 0.20305, 0.232024, 0.266511, 0.323215, 0.417989, 0.575865, 0.838992", \
            "0.198466, 0.202694, 0.210462, 0.224947, 0.253922, 0.288409, 0.345114, 0.439884, 0.597747, 0.860821", \
            "0.228784, 0.233014, 0.240783, 0.255272, 0.284249, 0.318739, 0.375446, 0.470219, 0.628088, 0.891194", \
            "0.269228, 0.273462, 0.281236, 0.29573, 0.324713, 0.359207, 0.415919, 0.510695, 0.668562, 0.931663", \
            "0.321132, 0.325379, 0.33317, 0.347684, 0.376683, 0.411182, 0.467904, 0.562683, 0.720558, 0.983652", \
            "0.384042, 0.388381, 0.396189, 0.410761, 0.439782, 0.474301, 0.531025, 0.625829, 0.783706, 1.04681" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145179, 0.0178495, 0.0250556, 0.0411465, 0.0778066, 0.123612, 0.199976, 0.328134, 0.541791, 0.897929", \
            "0.0145236, 0.0178572, 0.0250565, 0.0411487, 0.0778086, 0.123615, 0.199978, 0.328139, 0.541817, 0.897949", \
            "0.0145357, 0.0178649, 0.02507, 0.0411527, 0.0778117, 0.123617, 0.199976, 0.328141, 0.541817, 0.89798", \
            "0.0145716, 0.0178936, 0.0250947, 0.0411711, 0.0778188, 0.123618, 0.199977, 0.32814, 0.541828, 0.897978", \
            "0.0146703, 0.0179798, 0.0251576, 0.0411941, 0.0778317, 0.123631, 0.199989, 0.328146, 0.541825, 0.897984", \
            "0.0148886, 0.018234, 0.0253618, 0.0412973, 0.0778621, 0.123644, 0.200002, 0.328131, 0.541744, 0.897986", \
            "0.0158501, 0.0191629, 0.0258929, 0.0417367, 0.0780689, 0.123749, 0.200033, 0.32817, 0.541707, 0.897844" \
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
            "0.166443, 0.170908, 0.179405, 0.196352, 0.232147, 0.275351, 0.346513, 0.465485, 0.663649, 0.993998", \
            "0.197815, 0.202276, 0.210778, 0.227709, 0.263526, 0.306737, 0.37792, 0.496943, 0.695237, 1.02577", \
            "0.220299, 0.224765, 0.233264, 0.250214, 0.286012, 0.329223, 0.400406, 0.519427, 0.717723, 1.04823", \
            "0.252821, 0.257291, 0.265788, 0.282738, 0.318535, 0.361747, 0.432931, 0.551951, 0.750233, 1.0807", \
            "0.298627, 0.303102, 0.311602, 0.328547, 0.364337, 0.407553, 0.47874, 0.597758, 0.796046, 1.12651", \
            "0.362653, 0.367137, 0.375645, 0.392593, 0.428381, 0.471599, 0.542789, 0.661817, 0.860102, 1.19059", \
            "0.451438, 0.456037, 0.46457, 0.481503, 0.517277, 0.56049, 0.63169, 0.750746, 0.949053, 1.27955" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163172, 0.0203476, 0.0296991, 0.0517009, 0.102, 0.164137, 0.267135, 0.439709, 0.727426, 1.20698", \
            "0.0163217, 0.020351, 0.0297009, 0.0517022, 0.102002, 0.164138, 0.267138, 0.439736, 0.727424, 1.20696", \
            "0.0163293, 0.0203555, 0.0297058, 0.0517031, 0.102003, 0.16414, 0.267137, 0.439736, 0.727451, 1.20701", \
            "0.016353, 0.020376, 0.0297201, 0.0517095, 0.102007, 0.164143, 0.267136, 0.439736, 0.727454, 1.20699", \
            "0.0164046, 0.0204231, 0.0297552, 0.0517235, 0.102003, 0.164145, 0.267145, 0.439731, 0.727463, 1.207", \
            "0.0167583, 0.0206033, 0.0299052, 0.0518063, 0.102042, 0.164151, 0.267158, 0.439731, 0.727415, 1.20701", \
            "0.0178907, 0.0213717, 0.0304182, 0.0519448, 0.102151, 0.164178, 0.267187, 0.439762, 0.727428, 1.20695" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145734, 0.149961, 0.157727, 0.172221, 0.201189, 0.235669, 0.292357, 0.387084, 0.544849, 0.807735", \
            "0.176566, 0.180792, 0.188561, 0.20305, 0.232024, 0.266511, 0.323215, 0.417989, 0.575865, 0.838992", \
            "0.198466, 0.202694, 0.210462, 0.224947, 0.253922, 0.288409, 0.345114, 0.439884, 0.597747, 0.860821", \
            "0.228784, 0.233014, 0.240783, 0.255272, 0.284249, 0.318739, 0.375446, 0.470219, 0.628088, 0.891194", \
            "0.269228, 0.273462, 0.281236, 0.29573, 0.324713, 0.359207, 0.415919, 0.510695, 0.668562, 0.931663", \
            "0.321132, 0.325379, 0.33317, 0.347684, 0.376683, 0.411182, 0.467904, 0.562683, 0.720558, 0.983652", \
            "0.384042, 0.388381, 0.396189, 0.410761, 0.439782, 0.474301, 0.531025, 0.625829, 0.783706, 1.04681" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145179, 0.0178495, 0.0250556, 0.0411465, 0.0778066, 0.123612, 0.199976, 0.328134, 0.541791, 0.897929", \
            "0.0145236, 0.0178572, 0.0250565, 0.0411487, 0.0778086, 0.123615, 0.199978, 0.328139, 0.541817, 0.897949", \
            "0.0145357, 0.0178649, 0.02507, 0.0411527, 0.0778117, 0.123617, 0.199976, 0.328141, 0.541817, 0.89798", \
            "0.0145716, 0.0178936, 0.0250947, 0.0411711, 0.0778188, 0.123618, 0.199977, 0.32814, 0.541828, 0.897978", \
            "0.0146703, 0.0179798, 0.0251576, 0.0411941, 0.0778317, 0.123631, 0.199989, 0.328146, 0.541825, 0.897984", \
            "0.0148886, 0.018234, 0.0253618, 0.0412973, 0.0778621, 0.123644, 0.200002, 0.328131, 0.541744, 0.897986", \
            "0.0158501, 0.0191629, 0.0258929, 0.0417367, 0.0780689, 0.123749, 0.200033, 0.32817, 0.541707, 0.897844" \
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
            "0.141216, 0.145805, 0.154438, 0.17144, 0.207243, 0.250443, 0.321598, 0.440552, 0.638696, 0.968875", \
            "0.172135, 0.176724, 0.185358, 0.202361, 0.238166, 0.281373, 0.352545, 0.471552, 0.669812, 1.00027", \
            "0.195293, 0.199885, 0.20852, 0.225519, 0.261325, 0.304534, 0.375709, 0.494717, 0.692979, 1.0234", \
            "0.229429, 0.234024, 0.242661, 0.259658, 0.295457, 0.338669, 0.409849, 0.528862, 0.727135, 1.05758", \
            "0.277257, 0.281868, 0.290512, 0.307499, 0.343293, 0.386512, 0.457705, 0.576726, 0.775001, 1.10543", \
            "0.339627, 0.344298, 0.352991, 0.369974, 0.405753, 0.448986, 0.520194, 0.639233, 0.837512, 1.16791", \
            "0.414153, 0.418954, 0.427855, 0.444871, 0.480623, 0.523833, 0.595067, 0.714122, 0.912398, 1.24278" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166324, 0.0207143, 0.0300015, 0.0518174, 0.102013, 0.164138, 0.267135, 0.439719, 0.727432, 1.20697", \
            "0.016641, 0.0207219, 0.0300073, 0.0518212, 0.102015, 0.164139, 0.267137, 0.439736, 0.727419, 1.20696", \
            "0.0166608, 0.020737, 0.0300205, 0.051825, 0.102014, 0.164138, 0.267139, 0.439735, 0.727452, 1.20696", \
            "0.0167302, 0.0207856, 0.0300537, 0.0518415, 0.10202, 0.164143, 0.267141, 0.439736, 0.727461, 1.20696", \
            "0.0169328, 0.0209445, 0.0301596, 0.0518876, 0.102041, 0.164154, 0.267144, 0.439741, 0.727464, 1.20695", \
            "0.0175522, 0.0215482, 0.0305673, 0.0520735, 0.10209, 0.164172, 0.267165, 0.439755, 0.727474, 1.20696", \
            "0.019463, 0.0230347, 0.0315206, 0.0526179, 0.102302, 0.164282, 0.267197, 0.439786, 0.727469, 1.20697" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147659, 0.152089, 0.160022, 0.174584, 0.203569, 0.238048, 0.294736, 0.389468, 0.547239, 0.810167", \
            "0.179932, 0.184363, 0.192298, 0.20686, 0.235848, 0.270336, 0.327045, 0.42183, 0.579729, 0.842903", \
            "0.203075, 0.207505, 0.215443, 0.230009, 0.258996, 0.293483, 0.35019, 0.444971, 0.602865, 0.866019", \
            "0.236026, 0.240456, 0.248391, 0.262953, 0.291942, 0.326427, 0.383132, 0.477908, 0.635794, 0.898947", \
            "0.27952, 0.283949, 0.291884, 0.306445, 0.335436, 0.369922, 0.426626, 0.521401, 0.679272, 0.942392", \
            "0.332867, 0.337298, 0.345242, 0.359806, 0.388793, 0.423279, 0.479981, 0.57476, 0.732628, 0.99573", \
            "0.393757, 0.398137, 0.40614, 0.420684, 0.449653, 0.484141, 0.540855, 0.635636, 0.793505, 1.05661" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151481, 0.0184906, 0.0255323, 0.0413595, 0.0778636, 0.123629, 0.199977, 0.328125, 0.541789, 0.897935", \
            "0.0151556, 0.0184999, 0.0255373, 0.0413608, 0.0778645, 0.123627, 0.199977, 0.32814, 0.541811, 0.897923", \
            "0.0151598, 0.0185033, 0.0255396, 0.0413631, 0.0778661, 0.123631, 0.199978, 0.328139, 0.541823, 0.897947", \
            "0.0151733, 0.0185099, 0.025544, 0.0413638, 0.0778674, 0.123633, 0.199982, 0.328135, 0.541829, 0.897993", \
            "0.0152012, 0.0185256, 0.0255521, 0.0413761, 0.0778691, 0.123636, 0.19998, 0.328148, 0.541832, 0.898001", \
            "0.0153626, 0.0186398, 0.0256465, 0.0414568, 0.0778786, 0.123662, 0.200005, 0.328148, 0.541842, 0.898", \
            "0.0159786, 0.0189144, 0.0260905, 0.0415232, 0.0779133, 0.123726, 0.200041, 0.32817, 0.541837, 0.897939" \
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
            "0.147659, 0.152089, 0.160022, 0.174584, 0.203569, 0.238048, 0.294736, 0.389468, 0.547239, 0.810167", \
            "0.179932, 0.184363, 0.192298, 0.20686, 0.235848, 0.270336, 0.327045, 0.42183, 0.579729, 0.842903", \
            "0.203075, 0.207505, 0.215443, 0.230009, 0.258996, 0.293483, 0.35019, 0.444971, 0.602865, 0.866019", \
            "0.236026, 0.240456, 0.248391, 0.262953, 0.291942, 0.326427, 0.383132, 0.477908, 0.635794, 0.898947", \
            "0.27952, 0.283949, 0.291884, 0.306445, 0.335436, 0.369922, 0.426626, 0.521401, 0.679272, 0.942392", \
            "0.332867, 0.337298, 0.345242, 0.359806, 0.388793, 0.423279, 0.479981, 0.57476, 0.732628, 0.99573", \
            "0.393757, 0.398137, 0.40614, 0.420684, 0.449653, 0.484141, 0.540855, 0.635636, 0.793505, 1.05661" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151481, 0.0184906, 0.0255323, 0.0413595, 0.0778636, 0.123629, 0.199977, 0.328125, 0.541789, 0.897935", \
            "0.0151556, 0.0184999, 0.0255373, 0.0413608, 0.0778645, 0.123627, 0.199977, 0.32814, 0.541811, 0.897923", \
            "0.0151598, 0.0185033, 0.0255396, 0.0413631, 0.0778661, 0.123631, 0.199978, 0.328139, 0.541823, 0.897947", \
            "0.0151733, 0.0185099, 0.025544, 0.0413638, 0.0778674, 0.123633, 0.199982, 0.328135, 0.541829, 0.897993", \
            "0.0152012, 0.0185256, 0.0255521, 0.0413761, 0.0778691, 0.123636, 0.19998, 0.328148, 0.541832, 0.898001", \
            "0.0153626, 0.0186398, 0.0256465, 0.0414568, 0.0778786, 0.123662, 0.200005, 0.328148, 0.541842, 0.898", \
            "0.0159786, 0.0189144, 0.0260905, 0.0415232, 0.0779133, 0.123726, 0.200041, 0.32817, 0.541837, 0.897939" \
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
            "0.141216, 0.145805, 0.154438, 0.17144, 0.207243, 0.250443, 0.321598, 0.440552, 0.638696, 0.968875", \
            "0.172135, 0.176724, 0.185358, 0.202361, 0.238166, 0.281373, 0.352545, 0.471552, 0.669812, 1.00027", \
            "0.195293, 0.199885, 0.20852, 0.225519, 0.261325, 0.304534, 0.375709, 0.494717, 0.692979, 1.0234", \
            "0.229429, 0.234024, 0.242661, 0.259658, 0.295457, 0.338669, 0.409849, 0.528862, 0.727135, 1.05758", \
            "0.277257, 0.281868, 0.290512, 0.307499, 0.343293, 0.386512, 0.457705, 0.576726, 0.775001, 1.10543", \
            "0.339627, 0.344298, 0.352991, 0.369974, 0.405753, 0.448986, 0.520194, 0.639233, 0.837512, 1.16791", \
            "0.414153, 0.418954, 0.427855, 0.444871, 0.480623, 0.523833, 0.595067, 0.714122, 0.912398, 1.24278" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166324, 0.0207143, 0.0300015, 0.0518174, 0.102013, 0.164138, 0.267135, 0.439719, 0.727432, 1.20697", \
            "0.016641, 0.0207219, 0.0300073, 0.0518212, 0.102015, 0.164139, 0.267137, 0.439736, 0.727419, 1.20696", \
            "0.0166608, 0.020737, 0.0300205, 0.051825, 0.102014, 0.164138, 0.267139, 0.439735, 0.727452, 1.20696", \
            "0.0167302, 0.0207856, 0.0300537, 0.0518415, 0.10202, 0.164143, 0.267141, 0.439736, 0.727461, 1.20696", \
            "0.0169328, 0.0209445, 0.0301596, 0.0518876, 0.102041, 0.164154, 0.267144, 0.439741, 0.727464, 1.20695", \
            "0.0175522, 0.0215482, 0.0305673, 0.0520735, 0.10209, 0.164172, 0.267165, 0.439755, 0.727474, 1.20696", \
            "0.019463, 0.0230347, 0.0315206, 0.0526179, 0.102302, 0.164282, 0.267197, 0.439786, 0.727469, 1.20697" \
          );
        }
      }
    }
  }
}
