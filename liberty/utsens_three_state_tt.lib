/* Do not edit, rerun the command that wrote this file: utsens liberty --cells liberty/three_state_cells.txt -o build/lib/utsens_three_state_tt.lib --corner tt */
library (utsens_three_state_tt) {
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
  lu_table_template (delay_template_7x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0054993, 0.00572272, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
  }
  lu_table_template (delay_template_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
  }
  lu_table_template (delay_template_14x16) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.0054993, 0.00572272, 0.00766675, 0.00961078, 0.0114071, 0.0132035, 0.0167961, 0.0230748, 0.0293535, 0.0403264, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
  }
  lu_table_template (delay_template_8x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0054993, 0.604499");
  }
  lu_table_template (delay_template_9x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.00840361, 0.607404");
  }
  lu_table_template (delay_template_9x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.00556376, 0.00572184, 0.00771001, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
  }
  lu_table_template (delay_template_15x16) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.00556376, 0.00572184, 0.00771001, 0.00969819, 0.0114999, 0.0133015, 0.0169049, 0.0231859, 0.0294669, 0.0404154, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    pin (A) {
      direction : input;
      capacitance : 0.00330016;
      rise_capacitance : 0.00330002;
      fall_capacitance : 0.00330031;
      utsens_logical_effort : 0.860265;
      utsens_parasitic_delay : 4.27708;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00657768;
      rise_capacitance : 0.0061554;
      fall_capacitance : 0.00699997;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00547224;
      rise_capacitance : 0.00572272;
      fall_capacitance : 0.00522175;
      max_capacitance : 0.607404;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x11) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00572272, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0509668, 0.0509668, 0.0657028, 0.0887852, 0.126254, 0.189925, 0.279673, 0.427695, 0.675272, 1.08779, 1.77598", \
            "0.0844355, 0.0844356, 0.09841, 0.120877, 0.158383, 0.222411, 0.312475, 0.460768, 0.708614, 1.1213, 1.80863", \
            "0.109083, 0.109083, 0.123972, 0.146262, 0.183456, 0.247417, 0.337561, 0.485976, 0.733952, 1.14688, 1.83487", \
            "0.144148, 0.144148, 0.161277, 0.183932, 0.220727, 0.284496, 0.374439, 0.522814, 0.770821, 1.18379, 1.87182", \
            "0.192221, 0.19222, 0.212556, 0.23765, 0.274152, 0.337088, 0.426796, 0.575031, 0.822802, 1.23567, 1.92366", \
            "0.25751, 0.257512, 0.281046, 0.31119, 0.350032, 0.41199, 0.500788, 0.648401, 0.895958, 1.30854, 1.99625", \
            "0.34643, 0.346428, 0.372877, 0.409497, 0.455874, 0.520128, 0.608056, 0.754991, 1.00187, 1.41392, 2.10134" \
          );
        }
        rise_transition (delay_template_7x11) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00572272, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0154648, 0.0154639, 0.0302539, 0.0587698, 0.109043, 0.196939, 0.321866, 0.528449, 0.874343, 1.45083, 2.41166", \
            "0.0167212, 0.0167197, 0.0306569, 0.0588455, 0.10905, 0.19694, 0.321866, 0.528449, 0.874349, 1.45085, 2.41166", \
            "0.0206305, 0.0206332, 0.0331827, 0.0598044, 0.109295, 0.196946, 0.321866, 0.528449, 0.874351, 1.45085, 2.41167", \
            "0.0271057, 0.0271115, 0.0389781, 0.0628303, 0.110674, 0.197589, 0.32214, 0.528456, 0.874356, 1.45085, 2.41167", \
            "0.037314, 0.037333, 0.0497645, 0.0706718, 0.114159, 0.199151, 0.323216, 0.529177, 0.874613, 1.45085, 2.41165", \
            "0.0535391, 0.0535213, 0.0664901, 0.0872208, 0.124598, 0.203549, 0.32544, 0.53076, 0.875693, 1.45149, 2.41182", \
            "0.0791843, 0.0792643, 0.0920252, 0.115166, 0.149946, 0.218724, 0.333428, 0.535514, 0.878804, 1.45333, 2.41279" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0655365, 0.0783997, 0.0962137, 0.122881, 0.164405, 0.228036, 0.332925, 0.508267, 0.800324, 1.28781", \
            "0.0974863, 0.110105, 0.127942, 0.154785, 0.196517, 0.26033, 0.365391, 0.540978, 0.833305, 1.32019", \
            "0.122572, 0.135582, 0.153605, 0.180392, 0.222103, 0.285956, 0.39108, 0.566736, 0.859255, 1.34666", \
            "0.157392, 0.171417, 0.189832, 0.216801, 0.258629, 0.322456, 0.427423, 0.603002, 0.89548, 1.38286", \
            "0.202456, 0.218664, 0.238485, 0.265774, 0.307238, 0.370848, 0.475932, 0.651396, 0.943599, 1.43079", \
            "0.257794, 0.277306, 0.300451, 0.329781, 0.37148, 0.434454, 0.538852, 0.714063, 1.00638, 1.49316", \
            "0.322414, 0.345906, 0.374407, 0.409193, 0.454287, 0.517902, 0.622063, 0.796893, 1.08852, 1.57517" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0221365, 0.0349156, 0.0557976, 0.0896723, 0.144118, 0.22848, 0.368058, 0.601772, 0.991301, 1.64052", \
            "0.0226785, 0.0352389, 0.0559383, 0.0897086, 0.144123, 0.228483, 0.368064, 0.601784, 0.991293, 1.64053", \
            "0.0260972, 0.0377174, 0.0573283, 0.0903004, 0.144241, 0.22849, 0.368064, 0.601783, 0.991307, 1.64052", \
            "0.0325916, 0.0430027, 0.0611601, 0.0928719, 0.145831, 0.22931, 0.36832, 0.601779, 0.991316, 1.64052", \
            "0.0435814, 0.0532938, 0.0691542, 0.0979468, 0.148801, 0.231349, 0.369875, 0.602753, 0.991573, 1.64053", \
            "0.0604427, 0.0707032, 0.0852152, 0.11005, 0.156166, 0.235297, 0.372265, 0.604793, 0.993143, 1.64137", \
            "0.0862523, 0.0979001, 0.113464, 0.136012, 0.175918, 0.248147, 0.379988, 0.609517, 0.996314, 1.64355" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!TE_B";
        sdf_cond : "TE_B == 1'b0";
        cell_rise (delay_template_7x11) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00572272, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0509668, 0.0509668, 0.0657028, 0.0887852, 0.126254, 0.189925, 0.279673, 0.427695, 0.675272, 1.08779, 1.77598", \
            "0.0844355, 0.0844356, 0.09841, 0.120877, 0.158383, 0.222411, 0.312475, 0.460768, 0.708614, 1.1213, 1.80863", \
            "0.109083, 0.109083, 0.123972, 0.146262, 0.183456, 0.247417, 0.337561, 0.485976, 0.733952, 1.14688, 1.83487", \
            "0.144148, 0.144148, 0.161277, 0.183932, 0.220727, 0.284496, 0.374439, 0.522814, 0.770821, 1.18379, 1.87182", \
            "0.192221, 0.19222, 0.212556, 0.23765, 0.274152, 0.337088, 0.426796, 0.575031, 0.822802, 1.23567, 1.92366", \
            "0.25751, 0.257512, 0.281046, 0.31119, 0.350032, 0.41199, 0.500788, 0.648401, 0.895958, 1.30854, 1.99625", \
            "0.34643, 0.346428, 0.372877, 0.409497, 0.455874, 0.520128, 0.608056, 0.754991, 1.00187, 1.41392, 2.10134" \
          );
        }
        rise_transition (delay_template_7x11) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00572272, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0154648, 0.0154639, 0.0302539, 0.0587698, 0.109043, 0.196939, 0.321866, 0.528449, 0.874343, 1.45083, 2.41166", \
            "0.0167212, 0.0167197, 0.0306569, 0.0588455, 0.10905, 0.19694, 0.321866, 0.528449, 0.874349, 1.45085, 2.41166", \
            "0.0206305, 0.0206332, 0.0331827, 0.0598044, 0.109295, 0.196946, 0.321866, 0.528449, 0.874351, 1.45085, 2.41167", \
            "0.0271057, 0.0271115, 0.0389781, 0.0628303, 0.110674, 0.197589, 0.32214, 0.528456, 0.874356, 1.45085, 2.41167", \
            "0.037314, 0.037333, 0.0497645, 0.0706718, 0.114159, 0.199151, 0.323216, 0.529177, 0.874613, 1.45085, 2.41165", \
            "0.0535391, 0.0535213, 0.0664901, 0.0872208, 0.124598, 0.203549, 0.32544, 0.53076, 0.875693, 1.45149, 2.41182", \
            "0.0791843, 0.0792643, 0.0920252, 0.115166, 0.149946, 0.218724, 0.333428, 0.535514, 0.878804, 1.45333, 2.41279" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0655365, 0.0783997, 0.0962137, 0.122881, 0.164405, 0.228036, 0.332925, 0.508267, 0.800324, 1.28781", \
            "0.0974863, 0.110105, 0.127942, 0.154785, 0.196517, 0.26033, 0.365391, 0.540978, 0.833305, 1.32019", \
            "0.122572, 0.135582, 0.153605, 0.180392, 0.222103, 0.285956, 0.39108, 0.566736, 0.859255, 1.34666", \
            "0.157392, 0.171417, 0.189832, 0.216801, 0.258629, 0.322456, 0.427423, 0.603002, 0.89548, 1.38286", \
            "0.202456, 0.218664, 0.238485, 0.265774, 0.307238, 0.370848, 0.475932, 0.651396, 0.943599, 1.43079", \
            "0.257794, 0.277306, 0.300451, 0.329781, 0.37148, 0.434454, 0.538852, 0.714063, 1.00638, 1.49316", \
            "0.322414, 0.345906, 0.374407, 0.409193, 0.454287, 0.517902, 0.622063, 0.796893, 1.08852, 1.57517" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0221365, 0.0349156, 0.0557976, 0.0896723, 0.144118, 0.22848, 0.368058, 0.601772, 0.991301, 1.64052", \
            "0.0226785, 0.0352389, 0.0559383, 0.0897086, 0.144123, 0.228483, 0.368064, 0.601784, 0.991293, 1.64053", \
            "0.0260972, 0.0377174, 0.0573283, 0.0903004, 0.144241, 0.22849, 0.368064, 0.601783, 0.991307, 1.64052", \
            "0.0325916, 0.0430027, 0.0611601, 0.0928719, 0.145831, 0.22931, 0.36832, 0.601779, 0.991316, 1.64052", \
            "0.0435814, 0.0532938, 0.0691542, 0.0979468, 0.148801, 0.231349, 0.369875, 0.602753, 0.991573, 1.64053", \
            "0.0604427, 0.0707032, 0.0852152, 0.11005, 0.156166, 0.235297, 0.372265, 0.604793, 0.993143, 1.64137", \
            "0.0862523, 0.0979001, 0.113464, 0.136012, 0.175918, 0.248147, 0.379988, 0.609517, 0.996314, 1.64355" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_14x16) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00572272, 0.00766675, 0.00961078, 0.0114071, 0.0132035, 0.0167961, 0.0230748, 0.0293535, 0.0403264, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0271698, 0.0271698, 0.033904, 0.0398383, 0.0451847, 0.0504706, 0.0609452, 0.0791074, 0.0971914, 0.128722, 0.160212, 0.249676, 0.397538, 0.645058, 1.05751, 1.74528", \
            "0.039523, 0.0395225, 0.047184, 0.0533969, 0.0588135, 0.0641396, 0.0746622, 0.0928669, 0.110975, 0.142529, 0.174033, 0.263522, 0.411437, 0.659053, 1.0717, 1.75948", \
            "0.0469284, 0.0469283, 0.0560592, 0.0635295, 0.0698476, 0.0758062, 0.0868835, 0.105265, 0.12344, 0.155055, 0.186592, 0.276125, 0.424063, 0.671695, 1.08435, 1.77204", \
            "0.0553791, 0.055378, 0.0675912, 0.0774323, 0.0855395, 0.0930329, 0.106719, 0.128058, 0.147447, 0.179357, 0.211016, 0.300704, 0.448736, 0.696424, 1.10912, 1.79687", \
            "0.0590234, 0.0590239, 0.0743491, 0.0865675, 0.0964636, 0.105494, 0.121704, 0.146381, 0.168352, 0.203086, 0.235206, 0.325143, 0.473317, 0.721088, 1.13384, 1.82163", \
            "0.0596382, 0.0596388, 0.0779542, 0.0925178, 0.104163, 0.114706, 0.133414, 0.161408, 0.185913, 0.224041, 0.258617, 0.349419, 0.497791, 0.745675, 1.1585, 1.84633", \
            "0.0549185, 0.0549231, 0.0788634, 0.0979654, 0.112954, 0.126413, 0.150004, 0.184537, 0.214057, 0.258882, 0.298611, 0.397462, 0.54657, 0.794778, 1.20779, 1.89573", \
            "0.0448487, 0.0448488, 0.0740606, 0.0974076, 0.115612, 0.131821, 0.160087, 0.200974, 0.235413, 0.286836, 0.331634, 0.440711, 0.595002, 0.84369, 1.25695, 1.94505", \
            "0.0310605, 0.0310626, 0.0653048, 0.0925881, 0.113957, 0.132756, 0.165499, 0.212514, 0.251751, 0.309661, 0.359461, 0.478605, 0.642713, 0.892364, 1.30597, 1.99425", \
            "0.0144722, 0.0144607, 0.0535501, 0.0845768, 0.10897, 0.130303, 0.167329, 0.220273, 0.264182, 0.328455, 0.383195, 0.512302, 0.686914, 0.940834, 1.35487, 2.04339", \
            "-0.0250212, -0.0250266, 0.0232779, 0.0614463, 0.0913779, 0.117748, 0.162856, 0.22713, 0.28002, 0.356636, 0.421044, 0.569792, 0.765086, 1.03697, 1.45235, 2.14149", \
            "-0.0708304, -0.0708271, -0.0137827, 0.0311917, 0.0663285, 0.0972868, 0.150227, 0.225227, 0.286673, 0.375137, 0.448911, 0.616909, 0.832582, 1.12603, 1.54935, 2.23933", \
            "-0.121409, -0.121449, -0.0559694, -0.00448164, 0.0356804, 0.0709656, 0.131493, 0.216671, 0.286318, 0.386188, 0.469034, 0.655857, 0.891656, 1.20636, 1.64581, 2.33691", \
            "-0.23338, -0.233342, -0.15192, -0.0880182, -0.0383048, 0.00527312, 0.0798352, 0.184552, 0.269766, 0.391331, 0.491535, 0.71475, 0.990013, 1.34661, 1.82946, 2.53123" \
          );
        }
        rise_transition (delay_template_14x16) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00572272, 0.00766675, 0.00961078, 0.0114071, 0.0132035, 0.0167961, 0.0230748, 0.0293535, 0.0403264, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0152483, 0.0152475, 0.0225316, 0.0300181, 0.0370589, 0.0441972, 0.0586087, 0.0838305, 0.109017, 0.152989, 0.196935, 0.321865, 0.528448, 0.874352, 1.45084, 2.41165", \
            "0.0175892, 0.0175913, 0.0240886, 0.0311649, 0.0378756, 0.0447259, 0.0587649, 0.0838497, 0.109019, 0.152987, 0.196937, 0.321866, 0.528451, 0.874353, 1.45085, 2.41166", \
            "0.0213768, 0.0213778, 0.0286315, 0.0357068, 0.0418948, 0.0482924, 0.0614984, 0.0852774, 0.109581, 0.153034, 0.196942, 0.321865, 0.528451, 0.874353, 1.45084, 2.41166", \
            "0.0296985, 0.0296968, 0.0379236, 0.0458797, 0.0528116, 0.0594534, 0.0721979, 0.0936316, 0.115977, 0.156589, 0.198532, 0.321875, 0.52845, 0.874346, 1.45084, 2.41167", \
            "0.0383868, 0.038386, 0.0475627, 0.0562849, 0.0637469, 0.0707943, 0.0841605, 0.106081, 0.12683, 0.164778, 0.204572, 0.323368, 0.528452, 0.874345, 1.45084, 2.41166", \
            "0.0470119, 0.0470108, 0.0571476, 0.0666172, 0.074612, 0.0820757, 0.0960364, 0.118713, 0.140006, 0.175979, 0.21371, 0.328109, 0.528723, 0.874354, 1.45085, 2.41165", \
            "0.0637651, 0.0637677, 0.0758459, 0.0867781, 0.0958525, 0.104189, 0.119413, 0.143613, 0.165962, 0.202885, 0.238346, 0.344333, 0.535466, 0.874364, 1.45085, 2.41165", \
            "0.0797841, 0.0797847, 0.0938477, 0.106168, 0.116292, 0.125509, 0.142102, 0.167854, 0.191348, 0.229558, 0.265985, 0.366854, 0.548955, 0.877748, 1.45084, 2.41165", \
            "0.0952374, 0.095236, 0.111273, 0.124862, 0.136011, 0.146091, 0.16407, 0.191431, 0.216133, 0.255709, 0.293047, 0.393807, 0.56731, 0.886313, 1.45087, 2.41168", \
            "0.110335, 0.110336, 0.128235, 0.142995, 0.155123, 0.166033, 0.185392, 0.214428, 0.240341, 0.281366, 0.319666, 0.422146, 0.58944, 0.898945, 1.45308, 2.41166", \
            "0.13979, 0.139786, 0.160751, 0.177933, 0.191868, 0.204381, 0.226373, 0.258868, 0.287122, 0.331273, 0.371641, 0.477651, 0.642146, 0.933632, 1.46756, 2.41168", \
            "0.168389, 0.168405, 0.191802, 0.211608, 0.227082, 0.241094, 0.265597, 0.301463, 0.332182, 0.379488, 0.422057, 0.531881, 0.699624, 0.977911, 1.49241, 2.4154", \
            "0.196327, 0.196342, 0.22209, 0.244106, 0.261147, 0.276534, 0.303426, 0.342525, 0.375733, 0.426184, 0.471069, 0.584935, 0.756107, 1.02937, 1.5253, 2.42765", \
            "0.250699, 0.250712, 0.280855, 0.306227, 0.326784, 0.344561, 0.375856, 0.421083, 0.459077, 0.515759, 0.56545, 0.687877, 0.86645, 1.14436, 1.60948, 2.47199" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0542815, 0.0661137, 0.0832365, 0.109464, 0.150717, 0.214192, 0.319011, 0.49445, 0.786885, 1.27422", \
            "0.0832601, 0.0952851, 0.112506, 0.138783, 0.180086, 0.2436, 0.348472, 0.523984, 0.816441, 1.30342", \
            "0.101342, 0.113875, 0.131495, 0.158067, 0.199439, 0.262987, 0.367876, 0.54338, 0.835852, 1.32338", \
            "0.125751, 0.139264, 0.157503, 0.184371, 0.226036, 0.289885, 0.394822, 0.570339, 0.862773, 1.35018", \
            "0.156525, 0.172012, 0.191722, 0.219426, 0.261369, 0.325268, 0.43052, 0.606323, 0.898767, 1.38608", \
            "0.192462, 0.21152, 0.234292, 0.264248, 0.307386, 0.371752, 0.477166, 0.653083, 0.945928, 1.43339", \
            "0.229468, 0.254428, 0.282784, 0.317715, 0.364482, 0.430872, 0.537683, 0.714544, 1.00769, 1.49548" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0212916, 0.0347699, 0.0558583, 0.089724, 0.144135, 0.22848, 0.368062, 0.601779, 0.99131, 1.64051", \
            "0.0217918, 0.0350638, 0.0559775, 0.0897653, 0.144143, 0.228485, 0.368055, 0.601773, 0.991314, 1.64052", \
            "0.0229055, 0.0360481, 0.0568105, 0.0902807, 0.14438, 0.228509, 0.368067, 0.601777, 0.991307, 1.6405", \
            "0.0252952, 0.0379861, 0.0581109, 0.0911411, 0.145028, 0.229006, 0.368342, 0.601781, 0.991301, 1.64053", \
            "0.0299585, 0.0422474, 0.061352, 0.0930472, 0.145829, 0.22945, 0.368837, 0.602331, 0.991546, 1.64053", \
            "0.0382549, 0.0504715, 0.0687002, 0.0984742, 0.149023, 0.230849, 0.369331, 0.602827, 0.992128, 1.64102", \
            "0.0522069, 0.0650119, 0.083129, 0.111223, 0.158565, 0.237202, 0.373104, 0.604928, 0.993312, 1.64177" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_8x2) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.604499");
          values ( \
            "0.0391849, 0.0391849", \
            "0.0556162, 0.0556162", \
            "0.0674072, 0.0674072", \
            "0.0820346, 0.0820346", \
            "0.102557, 0.102557", \
            "0.132811, 0.132811", \
            "0.173393, 0.173393", \
            "0.226491, 0.226491" \
          );
        }
        rise_transition (delay_template_8x2) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.604499");
          values ( \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0" \
          );
        }
        cell_fall (delay_template_9x2) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.607404");
          values ( \
            "0.0255062, 0.0255062", \
            "0.031757, 0.031757", \
            "0.0282929, 0.0282929", \
            "0.0262557, 0.0262557", \
            "0.0284429, 0.0284429", \
            "0.035139, 0.035139", \
            "0.0492904, 0.0492904", \
            "0.077737, 0.077737", \
            "0.134643, 0.134643" \
          );
        }
        fall_transition (delay_template_9x2) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.607404");
          values ( \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0" \
          );
        }
      }
    }
  }
  cell (sg13g2_einvn_2) {
    area : 16.3296;
    pin (A) {
      direction : input;
      capacitance : 0.00671896;
      rise_capacitance : 0.00671883;
      fall_capacitance : 0.0067191;
      utsens_logical_effort : 1.57234;
      utsens_parasitic_delay : 1.34321;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00540894;
      rise_capacitance : 0.00498617;
      fall_capacitance : 0.00583171;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.00547204;
      rise_capacitance : 0.00572184;
      fall_capacitance : 0.00522223;
      max_capacitance : 0.607433;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00572184, 0.00771001, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0208034, 0.0208039, 0.0276438, 0.0342039, 0.0565505, 0.0935992, 0.156939, 0.246625, 0.394625, 0.642195, 1.05459, 1.74238", \
            "0.0267939, 0.0267938, 0.0343001, 0.0404953, 0.0625658, 0.0998311, 0.163472, 0.253369, 0.401539, 0.64927, 1.06186, 1.74916", \
            "0.0302424, 0.0302424, 0.0398664, 0.0474731, 0.0692002, 0.1064, 0.170167, 0.260201, 0.408491, 0.656328, 1.06903, 1.75656", \
            "0.0352415, 0.0352416, 0.0475353, 0.0572563, 0.0833062, 0.120136, 0.183876, 0.274028, 0.422469, 0.670448, 1.0833, 1.77102", \
            "0.0420144, 0.042014, 0.0579774, 0.0708254, 0.105734, 0.148615, 0.211916, 0.301966, 0.450471, 0.698584, 1.11158, 1.79949", \
            "0.0509087, 0.0509092, 0.071785, 0.0887591, 0.135919, 0.194775, 0.269759, 0.35938, 0.507525, 0.755528, 1.16856, 1.85657", \
            "0.0616639, 0.0616656, 0.0892683, 0.111772, 0.174848, 0.255558, 0.35983, 0.472866, 0.624009, 0.871113, 1.28362, 1.9714", \
            "0.0733002, 0.0732936, 0.109875, 0.139842, 0.22408, 0.332778, 0.476416, 0.63472, 0.838826, 1.10564, 1.51627, 2.20259", \
            "0.0836546, 0.0836565, 0.131588, 0.17136, 0.283943, 0.429746, 0.623673, 0.841268, 1.12719, 1.50122, 1.98471, 2.6704" \
          );
        }
        rise_transition (delay_template_9x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00572184, 0.00771001, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0117997, 0.0117975, 0.0199235, 0.0279495, 0.0568782, 0.107205, 0.194886, 0.319797, 0.526379, 0.872275, 1.44876, 2.40958", \
            "0.0165899, 0.0165896, 0.02203, 0.0286761, 0.0568765, 0.107204, 0.194886, 0.319798, 0.52638, 0.872279, 1.44877, 2.40957", \
            "0.0209909, 0.0209891, 0.0270702, 0.032537, 0.0573561, 0.107203, 0.194883, 0.319797, 0.526382, 0.872271, 1.44876, 2.40957", \
            "0.0263909, 0.0263919, 0.035324, 0.0426559, 0.063353, 0.108006, 0.194886, 0.319798, 0.526375, 0.872278, 1.44876, 2.40958", \
            "0.0357056, 0.0357089, 0.0471672, 0.056382, 0.0820467, 0.11904, 0.196887, 0.319802, 0.526381, 0.872277, 1.44877, 2.40959", \
            "0.0512177, 0.0512169, 0.0661913, 0.0784197, 0.112224, 0.155095, 0.219983, 0.327843, 0.526383, 0.872282, 1.44876, 2.40959", \
            "0.0772561, 0.0772511, 0.097048, 0.113218, 0.158716, 0.216506, 0.291783, 0.382752, 0.55299, 0.874753, 1.44876, 2.40959", \
            "0.121896, 0.121897, 0.148125, 0.16975, 0.230513, 0.309022, 0.411966, 0.525255, 0.678321, 0.949322, 1.46578, 2.40959", \
            "0.202278, 0.20229, 0.23594, 0.264551, 0.346079, 0.451452, 0.591637, 0.748071, 0.951983, 1.22429, 1.6547, 2.4789" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0257448, 0.0369158, 0.0537688, 0.0799344, 0.121162, 0.18464, 0.28943, 0.464733, 0.75672, 1.24391", \
            "0.0330529, 0.0440248, 0.0609876, 0.0873519, 0.128757, 0.192369, 0.297277, 0.472705, 0.764878, 1.25149", \
            "0.0392072, 0.0515475, 0.0684063, 0.0948272, 0.136335, 0.20004, 0.305027, 0.480531, 0.772804, 1.25967", \
            "0.0483588, 0.0647407, 0.0837318, 0.11002, 0.151583, 0.21539, 0.32048, 0.496083, 0.788467, 1.27552", \
            "0.0612524, 0.0835723, 0.109599, 0.140786, 0.182275, 0.246063, 0.351217, 0.526908, 0.819395, 1.30659", \
            "0.0787655, 0.109584, 0.146019, 0.189765, 0.242924, 0.308496, 0.413412, 0.589023, 0.88152, 1.36879", \
            "0.101663, 0.144192, 0.195085, 0.257082, 0.332854, 0.423306, 0.539698, 0.714553, 1.00661, 1.49366", \
            "0.130282, 0.188815, 0.259384, 0.346214, 0.453865, 0.58366, 0.749963, 0.964522, 1.25878, 1.74455", \
            "0.164159, 0.24417, 0.341511, 0.462072, 0.612762, 0.796751, 1.0356, 1.3445, 1.73873, 2.25109" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0157381, 0.0293872, 0.0510573, 0.0854511, 0.140101, 0.224533, 0.364132, 0.597856, 0.987389, 1.63657", \
            "0.017569, 0.0294337, 0.050996, 0.0854274, 0.140096, 0.224529, 0.364132, 0.597855, 0.987392, 1.6366", \
            "0.0220955, 0.0318591, 0.0512336, 0.0853842, 0.140088, 0.224533, 0.364133, 0.597855, 0.987388, 1.63661", \
            "0.0299578, 0.040338, 0.0560749, 0.0864258, 0.140034, 0.224526, 0.364133, 0.597856, 0.98738, 1.63657", \
            "0.0428728, 0.0566177, 0.0732613, 0.0974951, 0.143955, 0.224487, 0.364131, 0.597859, 0.987385, 1.63659", \
            "0.0637244, 0.0829616, 0.105373, 0.132878, 0.170445, 0.238029, 0.36599, 0.597849, 0.987391, 1.63661", \
            "0.0973472, 0.1246, 0.156443, 0.194643, 0.241652, 0.300699, 0.404355, 0.608629, 0.987373, 1.63661", \
            "0.152445, 0.191183, 0.236489, 0.291067, 0.357673, 0.43764, 0.543096, 0.70577, 1.02789, 1.63842", \
            "0.245432, 0.300191, 0.364794, 0.442634, 0.537907, 0.652445, 0.799507, 0.99202, 1.25901, 1.76297" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!TE_B";
        sdf_cond : "TE_B == 1'b0";
        cell_rise (delay_template_9x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00572184, 0.00771001, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0208034, 0.0208039, 0.0276438, 0.0342039, 0.0565505, 0.0935992, 0.156939, 0.246625, 0.394625, 0.642195, 1.05459, 1.74238", \
            "0.0267939, 0.0267938, 0.0343001, 0.0404953, 0.0625658, 0.0998311, 0.163472, 0.253369, 0.401539, 0.64927, 1.06186, 1.74916", \
            "0.0302424, 0.0302424, 0.0398664, 0.0474731, 0.0692002, 0.1064, 0.170167, 0.260201, 0.408491, 0.656328, 1.06903, 1.75656", \
            "0.0352415, 0.0352416, 0.0475353, 0.0572563, 0.0833062, 0.120136, 0.183876, 0.274028, 0.422469, 0.670448, 1.0833, 1.77102", \
            "0.0420144, 0.042014, 0.0579774, 0.0708254, 0.105734, 0.148615, 0.211916, 0.301966, 0.450471, 0.698584, 1.11158, 1.79949", \
            "0.0509087, 0.0509092, 0.071785, 0.0887591, 0.135919, 0.194775, 0.269759, 0.35938, 0.507525, 0.755528, 1.16856, 1.85657", \
            "0.0616639, 0.0616656, 0.0892683, 0.111772, 0.174848, 0.255558, 0.35983, 0.472866, 0.624009, 0.871113, 1.28362, 1.9714", \
            "0.0733002, 0.0732936, 0.109875, 0.139842, 0.22408, 0.332778, 0.476416, 0.63472, 0.838826, 1.10564, 1.51627, 2.20259", \
            "0.0836546, 0.0836565, 0.131588, 0.17136, 0.283943, 0.429746, 0.623673, 0.841268, 1.12719, 1.50122, 1.98471, 2.6704" \
          );
        }
        rise_transition (delay_template_9x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00572184, 0.00771001, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0117997, 0.0117975, 0.0199235, 0.0279495, 0.0568782, 0.107205, 0.194886, 0.319797, 0.526379, 0.872275, 1.44876, 2.40958", \
            "0.0165899, 0.0165896, 0.02203, 0.0286761, 0.0568765, 0.107204, 0.194886, 0.319798, 0.52638, 0.872279, 1.44877, 2.40957", \
            "0.0209909, 0.0209891, 0.0270702, 0.032537, 0.0573561, 0.107203, 0.194883, 0.319797, 0.526382, 0.872271, 1.44876, 2.40957", \
            "0.0263909, 0.0263919, 0.035324, 0.0426559, 0.063353, 0.108006, 0.194886, 0.319798, 0.526375, 0.872278, 1.44876, 2.40958", \
            "0.0357056, 0.0357089, 0.0471672, 0.056382, 0.0820467, 0.11904, 0.196887, 0.319802, 0.526381, 0.872277, 1.44877, 2.40959", \
            "0.0512177, 0.0512169, 0.0661913, 0.0784197, 0.112224, 0.155095, 0.219983, 0.327843, 0.526383, 0.872282, 1.44876, 2.40959", \
            "0.0772561, 0.0772511, 0.097048, 0.113218, 0.158716, 0.216506, 0.291783, 0.382752, 0.55299, 0.874753, 1.44876, 2.40959", \
            "0.121896, 0.121897, 0.148125, 0.16975, 0.230513, 0.309022, 0.411966, 0.525255, 0.678321, 0.949322, 1.46578, 2.40959", \
            "0.202278, 0.20229, 0.23594, 0.264551, 0.346079, 0.451452, 0.591637, 0.748071, 0.951983, 1.22429, 1.6547, 2.4789" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0257448, 0.0369158, 0.0537688, 0.0799344, 0.121162, 0.18464, 0.28943, 0.464733, 0.75672, 1.24391", \
            "0.0330529, 0.0440248, 0.0609876, 0.0873519, 0.128757, 0.192369, 0.297277, 0.472705, 0.764878, 1.25149", \
            "0.0392072, 0.0515475, 0.0684063, 0.0948272, 0.136335, 0.20004, 0.305027, 0.480531, 0.772804, 1.25967", \
            "0.0483588, 0.0647407, 0.0837318, 0.11002, 0.151583, 0.21539, 0.32048, 0.496083, 0.788467, 1.27552", \
            "0.0612524, 0.0835723, 0.109599, 0.140786, 0.182275, 0.246063, 0.351217, 0.526908, 0.819395, 1.30659", \
            "0.0787655, 0.109584, 0.146019, 0.189765, 0.242924, 0.308496, 0.413412, 0.589023, 0.88152, 1.36879", \
            "0.101663, 0.144192, 0.195085, 0.257082, 0.332854, 0.423306, 0.539698, 0.714553, 1.00661, 1.49366", \
            "0.130282, 0.188815, 0.259384, 0.346214, 0.453865, 0.58366, 0.749963, 0.964522, 1.25878, 1.74455", \
            "0.164159, 0.24417, 0.341511, 0.462072, 0.612762, 0.796751, 1.0356, 1.3445, 1.73873, 2.25109" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0157381, 0.0293872, 0.0510573, 0.0854511, 0.140101, 0.224533, 0.364132, 0.597856, 0.987389, 1.63657", \
            "0.017569, 0.0294337, 0.050996, 0.0854274, 0.140096, 0.224529, 0.364132, 0.597855, 0.987392, 1.6366", \
            "0.0220955, 0.0318591, 0.0512336, 0.0853842, 0.140088, 0.224533, 0.364133, 0.597855, 0.987388, 1.63661", \
            "0.0299578, 0.040338, 0.0560749, 0.0864258, 0.140034, 0.224526, 0.364133, 0.597856, 0.98738, 1.63657", \
            "0.0428728, 0.0566177, 0.0732613, 0.0974951, 0.143955, 0.224487, 0.364131, 0.597859, 0.987385, 1.63659", \
            "0.0637244, 0.0829616, 0.105373, 0.132878, 0.170445, 0.238029, 0.36599, 0.597849, 0.987391, 1.63661", \
            "0.0973472, 0.1246, 0.156443, 0.194643, 0.241652, 0.300699, 0.404355, 0.608629, 0.987373, 1.63661", \
            "0.152445, 0.191183, 0.236489, 0.291067, 0.357673, 0.43764, 0.543096, 0.70577, 1.02789, 1.63842", \
            "0.245432, 0.300191, 0.364794, 0.442634, 0.537907, 0.652445, 0.799507, 0.99202, 1.25901, 1.76297" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_15x16) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.00556376, 0.00572184, 0.00771001, 0.00969819, 0.0114999, 0.0133015, 0.0169049, 0.0231859, 0.0294669, 0.0404154, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0259103, 0.0259106, 0.0317343, 0.0374661, 0.0426446, 0.047819, 0.0581596, 0.0761715, 0.0941767, 0.125554, 0.156929, 0.246328, 0.394156, 0.641619, 1.05402, 1.74178", \
            "0.0335582, 0.0335582, 0.0395383, 0.0452823, 0.0504604, 0.0556337, 0.065973, 0.0839849, 0.101991, 0.133371, 0.164749, 0.254159, 0.402019, 0.649575, 1.06214, 1.74908", \
            "0.0390515, 0.039051, 0.0460024, 0.0521485, 0.0573689, 0.0625475, 0.072889, 0.0909011, 0.108907, 0.140288, 0.171666, 0.261078, 0.408945, 0.656529, 1.06914, 1.75692", \
            "0.046815, 0.0468164, 0.0554082, 0.0628439, 0.0690257, 0.0748605, 0.0857581, 0.103815, 0.121835, 0.153227, 0.184612, 0.274033, 0.421903, 0.669491, 1.08213, 1.7698", \
            "0.0555265, 0.0555247, 0.0674144, 0.0773252, 0.0853198, 0.0926887, 0.106172, 0.127211, 0.1464, 0.177944, 0.209381, 0.298869, 0.446779, 0.694391, 1.10705, 1.79476", \
            "0.0592634, 0.0592649, 0.0743672, 0.0867325, 0.0965464, 0.105465, 0.121487, 0.145868, 0.167624, 0.202004, 0.233838, 0.323479, 0.471474, 0.719135, 1.13182, 1.81957", \
            "0.0599332, 0.0599354, 0.0781118, 0.0928446, 0.104432, 0.114871, 0.133413, 0.161126, 0.185417, 0.223182, 0.257484, 0.347915, 0.496048, 0.743787, 1.15652, 1.8443", \
            "0.0552796, 0.0552799, 0.0792546, 0.0984861, 0.11347, 0.126844, 0.150287, 0.184564, 0.213887, 0.258343, 0.297786, 0.396265, 0.545023, 0.793013, 1.20589, 1.89375", \
            "0.0452481, 0.0452488, 0.0746454, 0.0981052, 0.116286, 0.132441, 0.160566, 0.201198, 0.235456, 0.286512, 0.331023, 0.439731, 0.593647, 0.84204, 1.25513, 1.94311", \
            "0.0314923, 0.0315031, 0.0660424, 0.0935136, 0.11473, 0.133532, 0.166133, 0.212889, 0.251948, 0.309489, 0.359006, 0.477794, 0.641534, 0.890832, 1.30421, 1.99236", \
            "0.0149415, 0.0149388, 0.0544114, 0.0857291, 0.109859, 0.131198, 0.168104, 0.220774, 0.264505, 0.328401, 0.382857, 0.511626, 0.68587, 0.939414, 1.35319, 2.04155", \
            "-0.0244891, -0.0245117, 0.0243692, 0.0629785, 0.0926341, 0.118798, 0.163878, 0.227844, 0.280544, 0.356757, 0.42087, 0.56932, 0.764259, 1.03577, 1.4508, 2.13972", \
            "-0.0702483, -0.0702404, -0.0124821, 0.0330359, 0.0679216, 0.0986427, 0.151466, 0.226128, 0.287362, 0.375388, 0.448855, 0.616571, 0.831913, 1.12499, 1.54793, 2.23765", \
            "-0.120774, -0.12079, -0.0544699, -0.00233988, 0.0375455, 0.0726282, 0.132846, 0.217744, 0.287159, 0.386546, 0.469065, 0.655627, 0.891115, 1.20546, 1.64453, 2.33532", \
            "-0.232633, -0.232604, -0.150039, -0.0853311, -0.0359416, 0.00741454, 0.0816553, 0.185944, 0.270881, 0.391871, 0.491696, 0.714671, 0.989655, 1.34592, 1.82839, 2.52979" \
          );
        }
        rise_transition (delay_template_15x16) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.00556376, 0.00572184, 0.00771001, 0.00969819, 0.0114999, 0.0133015, 0.0169049, 0.0231859, 0.0294669, 0.0404154, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0123615, 0.0123596, 0.0201238, 0.0280288, 0.035227, 0.0424407, 0.0568782, 0.0820472, 0.107204, 0.151048, 0.194886, 0.319799, 0.526377, 0.872272, 1.44876, 2.40957", \
            "0.0134685, 0.0134669, 0.0206457, 0.0282261, 0.0353139, 0.0424788, 0.0568871, 0.0820479, 0.107205, 0.151047, 0.194884, 0.319799, 0.526381, 0.872279, 1.44877, 2.40957", \
            "0.015977, 0.0159748, 0.0225737, 0.0296827, 0.0363658, 0.0431898, 0.0571075, 0.0820599, 0.107204, 0.151046, 0.194885, 0.3198, 0.526382, 0.872272, 1.44876, 2.40957", \
            "0.0205387, 0.020542, 0.0278519, 0.0349028, 0.0408941, 0.0471095, 0.0600485, 0.0835401, 0.107745, 0.151058, 0.194883, 0.319798, 0.526378, 0.872274, 1.44876, 2.40957", \
            "0.0297289, 0.0297315, 0.0380163, 0.045791, 0.0524716, 0.0589093, 0.0712954, 0.0921975, 0.114314, 0.154672, 0.196462, 0.319803, 0.526383, 0.87228, 1.44877, 2.40959", \
            "0.0387854, 0.0387861, 0.0481193, 0.0566405, 0.0638274, 0.0706678, 0.0836525, 0.105025, 0.125484, 0.163039, 0.202605, 0.321291, 0.52638, 0.872281, 1.44877, 2.40959", \
            "0.0475785, 0.0475796, 0.0579694, 0.0672637, 0.0749788, 0.0822338, 0.0958405, 0.117929, 0.13893, 0.174466, 0.211896, 0.326069, 0.526635, 0.872276, 1.44876, 2.40957", \
            "0.0645206, 0.0645198, 0.0769462, 0.087768, 0.0965678, 0.104696, 0.119622, 0.143244, 0.165264, 0.201761, 0.23691, 0.342455, 0.533413, 0.872282, 1.44877, 2.40959", \
            "0.0807529, 0.0807541, 0.0950757, 0.107368, 0.117229, 0.126241, 0.142551, 0.16781, 0.190922, 0.228696, 0.264788, 0.365196, 0.546985, 0.875661, 1.44877, 2.40958", \
            "0.0964388, 0.0964345, 0.112523, 0.126205, 0.137092, 0.146975, 0.164669, 0.19163, 0.215918, 0.255051, 0.292049, 0.392359, 0.565449, 0.884261, 1.44877, 2.40959", \
            "0.111706, 0.111705, 0.129444, 0.144446, 0.156323, 0.167032, 0.18611, 0.214799, 0.240286, 0.280866, 0.31882, 0.420848, 0.5877, 0.896938, 1.45098, 2.40957", \
            "0.141298, 0.141295, 0.162072, 0.179508, 0.193242, 0.205563, 0.22728, 0.2594, 0.287396, 0.331014, 0.371049, 0.476599, 0.640656, 0.931737, 1.46549, 2.40958", \
            "0.169938, 0.169946, 0.193456, 0.213149, 0.228588, 0.242412, 0.266639, 0.302123, 0.332628, 0.379394, 0.421637, 0.531018, 0.698329, 0.976156, 1.49038, 2.41333", \
            "0.197888, 0.197895, 0.223927, 0.245679, 0.262717, 0.277963, 0.304582, 0.343294, 0.376267, 0.42623, 0.47078, 0.584204, 0.754945, 1.02777, 1.52336, 2.42557", \
            "0.25225, 0.252263, 0.282818, 0.308332, 0.328319, 0.346119, 0.377187, 0.422023, 0.459767, 0.516059, 0.565343, 0.687391, 0.865523, 1.14304, 1.60771, 2.46997" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0591084, 0.0702449, 0.0868794, 0.112758, 0.153747, 0.217074, 0.321776, 0.497045, 0.789099, 1.27702", \
            "0.0907852, 0.102079, 0.118784, 0.144685, 0.185701, 0.249052, 0.353809, 0.529216, 0.821453, 1.30855", \
            "0.112993, 0.125064, 0.142269, 0.168418, 0.209458, 0.272846, 0.377615, 0.553034, 0.845442, 1.33282", \
            "0.143329, 0.156824, 0.174955, 0.201598, 0.242929, 0.306535, 0.411319, 0.586736, 0.87911, 1.36643", \
            "0.181975, 0.198028, 0.218135, 0.245943, 0.287705, 0.351359, 0.456427, 0.632035, 0.924394, 1.41166", \
            "0.228036, 0.248376, 0.272211, 0.302847, 0.346155, 0.410269, 0.515385, 0.69111, 0.983824, 1.47117", \
            "0.27843, 0.305434, 0.335669, 0.372076, 0.419731, 0.486131, 0.592325, 0.768604, 1.06143, 1.54906" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0188526, 0.0316024, 0.0522983, 0.0859558, 0.140233, 0.22455, 0.364126, 0.597855, 0.987392, 1.63658", \
            "0.0194534, 0.0319354, 0.0524529, 0.0860153, 0.140247, 0.22455, 0.364132, 0.597857, 0.987387, 1.6366", \
            "0.0214548, 0.0336318, 0.0536385, 0.0866442, 0.14047, 0.224582, 0.364126, 0.597854, 0.987394, 1.63661", \
            "0.0251542, 0.0367619, 0.0558847, 0.088081, 0.141357, 0.225074, 0.364349, 0.597859, 0.987377, 1.63661", \
            "0.0315673, 0.0427143, 0.0606648, 0.0911014, 0.142799, 0.22578, 0.364871, 0.598327, 0.987576, 1.63662", \
            "0.0418197, 0.0530317, 0.0701094, 0.0983232, 0.147099, 0.227652, 0.365458, 0.598838, 0.988103, 1.637", \
            "0.0580291, 0.0698809, 0.0871287, 0.113678, 0.158769, 0.23501, 0.369106, 0.600332, 0.988976, 1.63771" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_8x2) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.604564");
          values ( \
            "0.0434562, 0.0434562", \
            "0.0606444, 0.0606444", \
            "0.0741212, 0.0741212", \
            "0.0911056, 0.0911056", \
            "0.117864, 0.117864", \
            "0.155483, 0.155483", \
            "0.205548, 0.205548", \
            "0.27082, 0.27082" \
          );
        }
        rise_transition (delay_template_8x2) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.604564");
          values ( \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0" \
          );
        }
        cell_fall (delay_template_9x2) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.607433");
          values ( \
            "0.0264155, 0.0264155", \
            "0.0340407, 0.0340407", \
            "0.0278399, 0.0278399", \
            "0.0259859, 0.0259859", \
            "0.0283569, 0.0283569", \
            "0.0351063, 0.0351063", \
            "0.0492649, 0.0492649", \
            "0.0777068, 0.0777068", \
            "0.134602, 0.134602" \
          );
        }
        fall_transition (delay_template_9x2) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.607433");
          values ( \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0", \
            "0, 0" \
          );
        }
      }
    }
  }
}
