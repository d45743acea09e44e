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
  lu_table_template (constraint_template_13x16) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.79635, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
  }
  lu_table_template (constraint_template_8x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (constraint_template_12x13) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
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
            "0.0965625, 0.0833875, 0.0822028, 0.0868559, 0.104062, 0.164062, 0.271563", \
            "0.141242, 0.128598, 0.125398, 0.127924, 0.13974, 0.185488, 0.269804", \
            "0.169687, 0.157348, 0.153883, 0.154043, 0.162006, 0.200191, 0.271383", \
            "0.210937, 0.19722, 0.191587, 0.19125, 0.194687, 0.222188, 0.279688", \
            "0.290313, 0.276728, 0.269653, 0.262477, 0.261563, 0.274063, 0.309063", \
            "0.377188, 0.362998, 0.353611, 0.343518, 0.335938, 0.335938, 0.355938" \
          );
        }
        fall_constraint (constraint_template_13x16) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.79635, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.0442969, 0.0197578, -0.00178125, -0.0185703, -0.0321094, -0.0537633, -0.0623623, -0.0710156, -0.0819042, -0.0918308, -0.101225, -0.1094, -0.138828, -0.158839, -0.176099, -0.206641", \
            "0.0690856, 0.0444177, 0.0227497, 0.00609737, -0.00749248, -0.0289668, -0.0381437, -0.0463206, -0.0573247, -0.0672394, -0.077009, -0.0850426, -0.114638, -0.13563, -0.152522, -0.183477", \
            "0.0882183, 0.0634214, 0.0416245, 0.0247339, 0.0110933, -0.0108263, -0.019929, -0.0282817, -0.0396949, -0.049858, -0.0592265, -0.0678948, -0.0976587, -0.118281, -0.136154, -0.167524", \
            "0.103985, 0.0784958, 0.0559331, 0.039171, 0.0254089, 0.00310652, -0.00610946, -0.0145129, -0.0259388, -0.0361772, -0.045601, -0.0542998, -0.0842316, -0.10516, -0.123339, -0.155306", \
            "0.115568, 0.0898908, 0.0681166, 0.0509831, 0.0370996, 0.0146643, 0.00533508, -0.00311919, -0.0146828, -0.0249963, -0.0344756, -0.0432048, -0.0733046, -0.094539, -0.113023, -0.145589", \
            "0.13644, 0.110463, 0.087972, 0.0704864, 0.0562832, 0.0335816, 0.0240227, 0.0154638, 0.00372618, -0.00682399, -0.0164148, -0.0254432, -0.0559726, -0.0773859, -0.0965458, -0.129427", \
            "0.152109, 0.126347, 0.103585, 0.0860938, 0.0718523, 0.0489988, 0.0392728, 0.0305469, 0.0186351, 0.00797336, -0.00185407, -0.0109315, -0.0419531, -0.0637607, -0.0828182, -0.116016", \
            "0.172754, 0.146563, 0.123373, 0.105632, 0.0911405, 0.0680706, 0.0580524, 0.0491251, 0.0370628, 0.0262506, 0.0162727, 0.00704483, -0.0244922, -0.0465991, -0.065956, -0.0995123", \
            "0.190399, 0.16305, 0.140339, 0.122259, 0.107429, 0.0841631, 0.0737911, 0.0647032, 0.0526133, 0.0415279, 0.0313995, 0.0220212, -0.0100312, -0.0321875, -0.0520937, -0.086009", \
            "0.217422, 0.190812, 0.167202, 0.149041, 0.134131, 0.109446, 0.099574, 0.0902344, 0.0777954, 0.0662817, 0.0560318, 0.0464977, 0.0135156, -0.00928125, -0.0293281, -0.0636719", \
            "0.2362, 0.209103, 0.185006, 0.166695, 0.151634, 0.126768, 0.116547, 0.107375, 0.0944119, 0.0830524, 0.0724917, 0.0628985, 0.0295625, 0.00630469, -0.0140781, -0.0493437", \
            "0.254851, 0.22474, 0.20217, 0.182778, 0.166637, 0.143006, 0.131754, 0.122016, 0.109132, 0.0973231, 0.0866675, 0.0767993, 0.0431094, 0.0196406, -0.00107812, -0.0365156", \
            "0.280234, 0.251801, 0.226367, 0.207901, 0.192685, 0.167005, 0.155779, 0.146797, 0.132957, 0.120916, 0.110362, 0.100419, 0.0657031, 0.041487, 0.0204219, -0.0158594" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template_8x8) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0876562, -0.0743407, -0.0696582, -0.0636542, -0.054375, -0.0339062, -0.0214141, -0.0111719", \
            "-0.113019, -0.100598, -0.0948186, -0.0894981, -0.0805608, -0.0600306, -0.0471215, -0.0366733", \
            "-0.133, -0.119482, -0.114597, -0.108188, -0.0997694, -0.0792549, -0.0664289, -0.0561746", \
            "-0.161624, -0.148284, -0.142102, -0.136002, -0.126468, -0.107374, -0.0948821, -0.0842959", \
            "-0.202031, -0.188288, -0.181304, -0.174393, -0.165, -0.145781, -0.133289, -0.123047", \
            "-0.246334, -0.230834, -0.223968, -0.215847, -0.205353, -0.186151, -0.174841, -0.164476", \
            "-0.278906, -0.263735, -0.257197, -0.247481, -0.238125, -0.217656, -0.205789, -0.196172", \
            "-0.365781, -0.349306, -0.341464, -0.329142, -0.3175, -0.294531, -0.282664, -0.273047" \
          );
        }
        fall_constraint (constraint_template_12x13) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0332812, -0.00895703, 0.0123672, 0.0288789, 0.0423906, 0.064244, 0.0815625, 0.103564, 0.122042, 0.153906, 0.175112, 0.195328, 0.22875", \
            "-0.0587691, -0.034005, -0.0128658, 0.00344522, 0.0168813, 0.0386067, 0.056641, 0.0786404, 0.0974575, 0.127912, 0.149557, 0.169332, 0.204998", \
            "-0.0781423, -0.053171, -0.0317341, -0.0152488, -0.00176341, 0.0200841, 0.0378343, 0.0602046, 0.0789882, 0.109963, 0.132046, 0.15138, 0.185232", \
            "-0.105263, -0.0797353, -0.058009, -0.0412805, -0.027552, -0.00552287, 0.0123464, 0.0345872, 0.0533045, 0.0849538, 0.107035, 0.126366, 0.160711", \
            "-0.125274, -0.0994027, -0.0775307, -0.0606299, -0.046729, -0.0242066, -0.0061565, 0.0163395, 0.0351247, 0.0666316, 0.0887896, 0.10928, 0.143182", \
            "-0.141094, -0.115155, -0.0933728, -0.0762941, -0.0622153, -0.0393871, -0.0210938, 0.00153256, 0.0206355, 0.0525, 0.0747351, 0.0942202, 0.129844", \
            "-0.161248, -0.134827, -0.11276, -0.0954425, -0.0811247, -0.0580076, -0.0394253, -0.0165785, 0.0026825, 0.0348437, 0.0573949, 0.077196, 0.111685", \
            "-0.178403, -0.151307, -0.128731, -0.111383, -0.0970341, -0.073628, -0.0547568, -0.0316895, -0.0121455, 0.0201875, 0.0428047, 0.0631719, 0.0976486", \
            "-0.205156, -0.178469, -0.154781, -0.137081, -0.122381, -0.0986886, -0.0795313, -0.056022, -0.0360361, -0.003125, 0.0198984, 0.0401719, 0.0754687", \
            "-0.222797, -0.19648, -0.173164, -0.154973, -0.139782, -0.115722, -0.096197, -0.0723744, -0.0523355, -0.0188125, 0.00446289, 0.0249883, 0.060625", \
            "-0.238188, -0.21138, -0.187573, -0.169753, -0.154933, -0.130505, -0.110613, -0.0864768, -0.0658642, -0.03225, -0.00872266, 0.0120547, 0.0480312", \
            "-0.264219, -0.237481, -0.213743, -0.195122, -0.179501, -0.15428, -0.133594, -0.109449, -0.0888267, -0.054375, -0.0302813, -0.0091875, 0.0275" \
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
            "0.0759375, 0.0864313, 0.108942, 0.167509, 0.292214, 0.529687, 1.19844, 2.27219" \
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
