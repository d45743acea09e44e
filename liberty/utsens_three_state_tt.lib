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
  lu_table_template (delay_template_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0054993, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
  }
  lu_table_template (delay_template_13x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.0054993, 0.00755504, 0.00961078, 0.0132035, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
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
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.00556376, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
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
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0711248, 0.0842627, 0.106074, 0.142964, 0.206423, 0.296109, 0.444109, 0.691675, 1.10419, 1.79238", \
            "0.103599, 0.116407, 0.138117, 0.175191, 0.238979, 0.328946, 0.477195, 0.725024, 1.1377, 1.82503", \
            "0.129159, 0.141831, 0.163328, 0.200212, 0.263995, 0.354047, 0.502412, 0.750365, 1.16329, 1.85127", \
            "0.166774, 0.179562, 0.200769, 0.237393, 0.301017, 0.390913, 0.539251, 0.787238, 1.2002, 1.88823", \
            "0.218996, 0.233094, 0.25455, 0.290527, 0.353537, 0.443248, 0.591441, 0.839212, 1.25208, 1.94005", \
            "0.288877, 0.305868, 0.329919, 0.366249, 0.428214, 0.517132, 0.664788, 0.912358, 1.32494, 2.01265", \
            "0.382171, 0.402924, 0.432423, 0.473601, 0.53619, 0.624289, 0.771335, 1.01823, 1.43031, 2.11773" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0365864, 0.052928, 0.0816683, 0.131965, 0.219853, 0.344776, 0.551357, 0.897262, 1.47376, 2.43458", \
            "0.0368566, 0.0530333, 0.0816911, 0.131968, 0.219855, 0.344778, 0.551363, 0.897255, 1.47374, 2.43457", \
            "0.0389252, 0.0541968, 0.0821802, 0.132107, 0.219858, 0.344779, 0.551364, 0.897263, 1.47375, 2.43456", \
            "0.0439129, 0.0576324, 0.084144, 0.133169, 0.220399, 0.345004, 0.551362, 0.897267, 1.47375, 2.43456", \
            "0.0543637, 0.0662079, 0.0895225, 0.135781, 0.221819, 0.346028, 0.552045, 0.897518, 1.47376, 2.43458", \
            "0.0715001, 0.0831909, 0.103329, 0.143988, 0.225489, 0.348122, 0.553593, 0.898564, 1.47439, 2.43471", \
            "0.0976339, 0.110822, 0.13129, 0.166365, 0.238796, 0.355441, 0.558161, 0.901611, 1.47616, 2.4357" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0789528, 0.0902761, 0.107328, 0.13368, 0.175083, 0.238668, 0.343537, 0.518871, 0.810925, 1.29841", \
            "0.110654, 0.121974, 0.139128, 0.165646, 0.207231, 0.270979, 0.376012, 0.551586, 0.843907, 1.3308", \
            "0.13614, 0.147607, 0.164773, 0.191238, 0.232821, 0.29661, 0.401704, 0.577346, 0.869859, 1.35726", \
            "0.171999, 0.183761, 0.201105, 0.227679, 0.269379, 0.333085, 0.438038, 0.613612, 0.906084, 1.39346", \
            "0.219318, 0.232114, 0.250034, 0.276582, 0.317893, 0.381487, 0.486562, 0.661988, 0.954195, 1.44139", \
            "0.278094, 0.293176, 0.313184, 0.340833, 0.382035, 0.444998, 0.549431, 0.724658, 1.01699, 1.50376", \
            "0.346868, 0.365479, 0.389819, 0.4216, 0.465143, 0.52843, 0.632621, 0.80746, 1.09909, 1.58576" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0355199, 0.0485811, 0.0697034, 0.103721, 0.158229, 0.242606, 0.382183, 0.615896, 1.00543, 1.65464", \
            "0.0358341, 0.0487657, 0.0697858, 0.103748, 0.158234, 0.242608, 0.382189, 0.615895, 1.00544, 1.65465", \
            "0.0382719, 0.0504518, 0.0707553, 0.104156, 0.158307, 0.242612, 0.382184, 0.615905, 1.00544, 1.65465", \
            "0.0435048, 0.0547084, 0.0739423, 0.106455, 0.159714, 0.243353, 0.382416, 0.615913, 1.00543, 1.65464", \
            "0.0537339, 0.0635149, 0.0805621, 0.110691, 0.162428, 0.245326, 0.383926, 0.616838, 1.00568, 1.65466", \
            "0.071142, 0.0802508, 0.0950243, 0.121303, 0.168975, 0.248961, 0.386271, 0.618883, 1.00721, 1.65547", \
            "0.0983664, 0.108432, 0.122811, 0.145724, 0.18726, 0.261011, 0.393644, 0.623479, 1.01038, 1.65765" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!TE_B";
        sdf_cond : "TE_B == 1'b0";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0711248, 0.0842627, 0.106074, 0.142964, 0.206423, 0.296109, 0.444109, 0.691675, 1.10419, 1.79238", \
            "0.103599, 0.116407, 0.138117, 0.175191, 0.238979, 0.328946, 0.477195, 0.725024, 1.1377, 1.82503", \
            "0.129159, 0.141831, 0.163328, 0.200212, 0.263995, 0.354047, 0.502412, 0.750365, 1.16329, 1.85127", \
            "0.166774, 0.179562, 0.200769, 0.237393, 0.301017, 0.390913, 0.539251, 0.787238, 1.2002, 1.88823", \
            "0.218996, 0.233094, 0.25455, 0.290527, 0.353537, 0.443248, 0.591441, 0.839212, 1.25208, 1.94005", \
            "0.288877, 0.305868, 0.329919, 0.366249, 0.428214, 0.517132, 0.664788, 0.912358, 1.32494, 2.01265", \
            "0.382171, 0.402924, 0.432423, 0.473601, 0.53619, 0.624289, 0.771335, 1.01823, 1.43031, 2.11773" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00961078, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0365864, 0.052928, 0.0816683, 0.131965, 0.219853, 0.344776, 0.551357, 0.897262, 1.47376, 2.43458", \
            "0.0368566, 0.0530333, 0.0816911, 0.131968, 0.219855, 0.344778, 0.551363, 0.897255, 1.47374, 2.43457", \
            "0.0389252, 0.0541968, 0.0821802, 0.132107, 0.219858, 0.344779, 0.551364, 0.897263, 1.47375, 2.43456", \
            "0.0439129, 0.0576324, 0.084144, 0.133169, 0.220399, 0.345004, 0.551362, 0.897267, 1.47375, 2.43456", \
            "0.0543637, 0.0662079, 0.0895225, 0.135781, 0.221819, 0.346028, 0.552045, 0.897518, 1.47376, 2.43458", \
            "0.0715001, 0.0831909, 0.103329, 0.143988, 0.225489, 0.348122, 0.553593, 0.898564, 1.47439, 2.43471", \
            "0.0976339, 0.110822, 0.13129, 0.166365, 0.238796, 0.355441, 0.558161, 0.901611, 1.47616, 2.4357" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0789528, 0.0902761, 0.107328, 0.13368, 0.175083, 0.238668, 0.343537, 0.518871, 0.810925, 1.29841", \
            "0.110654, 0.121974, 0.139128, 0.165646, 0.207231, 0.270979, 0.376012, 0.551586, 0.843907, 1.3308", \
            "0.13614, 0.147607, 0.164773, 0.191238, 0.232821, 0.29661, 0.401704, 0.577346, 0.869859, 1.35726", \
            "0.171999, 0.183761, 0.201105, 0.227679, 0.269379, 0.333085, 0.438038, 0.613612, 0.906084, 1.39346", \
            "0.219318, 0.232114, 0.250034, 0.276582, 0.317893, 0.381487, 0.486562, 0.661988, 0.954195, 1.44139", \
            "0.278094, 0.293176, 0.313184, 0.340833, 0.382035, 0.444998, 0.549431, 0.724658, 1.01699, 1.50376", \
            "0.346868, 0.365479, 0.389819, 0.4216, 0.465143, 0.52843, 0.632621, 0.80746, 1.09909, 1.58576" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0355199, 0.0485811, 0.0697034, 0.103721, 0.158229, 0.242606, 0.382183, 0.615896, 1.00543, 1.65464", \
            "0.0358341, 0.0487657, 0.0697858, 0.103748, 0.158234, 0.242608, 0.382189, 0.615895, 1.00544, 1.65465", \
            "0.0382719, 0.0504518, 0.0707553, 0.104156, 0.158307, 0.242612, 0.382184, 0.615905, 1.00544, 1.65465", \
            "0.0435048, 0.0547084, 0.0739423, 0.106455, 0.159714, 0.243353, 0.382416, 0.615913, 1.00543, 1.65464", \
            "0.0537339, 0.0635149, 0.0805621, 0.110691, 0.162428, 0.245326, 0.383926, 0.616838, 1.00568, 1.65466", \
            "0.071142, 0.0802508, 0.0950243, 0.121303, 0.168975, 0.248961, 0.386271, 0.618883, 1.00721, 1.65547", \
            "0.0983664, 0.108432, 0.122811, 0.145724, 0.18726, 0.261011, 0.393644, 0.623479, 1.01038, 1.65765" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_13x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00755504, 0.00961078, 0.0132035, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0446379, 0.0506892, 0.0566927, 0.0671217, 0.077504, 0.113645, 0.17663, 0.266082, 0.413941, 0.661459, 1.07391, 1.76168", \
            "0.0582596, 0.0643568, 0.0703921, 0.080855, 0.0912594, 0.12744, 0.190455, 0.27993, 0.42784, 0.675455, 1.0881, 1.77587", \
            "0.0692136, 0.0760462, 0.0825008, 0.0931677, 0.103649, 0.139942, 0.203025, 0.292536, 0.440466, 0.688098, 1.10075, 1.78844", \
            "0.0847337, 0.093331, 0.101319, 0.11425, 0.12626, 0.164154, 0.227491, 0.317132, 0.465146, 0.712828, 1.12552, 1.81327", \
            "0.10302, 0.115122, 0.12611, 0.14344, 0.159099, 0.206369, 0.275717, 0.365907, 0.514221, 0.762088, 1.1749, 1.86273", \
            "0.111487, 0.126942, 0.140846, 0.162478, 0.181723, 0.238257, 0.31801, 0.414191, 0.563037, 0.811202, 1.22419, 1.91213", \
            "0.113846, 0.132457, 0.149145, 0.174928, 0.197663, 0.2633, 0.353279, 0.458933, 0.611525, 0.86013, 1.27337, 1.96145", \
            "0.106615, 0.131137, 0.15302, 0.186639, 0.21602, 0.299233, 0.409254, 0.533398, 0.704676, 0.957327, 1.3713, 2.05981", \
            "0.0884729, 0.118771, 0.14542, 0.186358, 0.221985, 0.321932, 0.451422, 0.593707, 0.784661, 1.05366, 1.46881, 2.1579", \
            "0.0629241, 0.0984939, 0.129903, 0.17768, 0.219236, 0.335153, 0.483494, 0.643602, 0.853938, 1.14386, 1.56584, 2.25576", \
            "0.0317959, 0.0723414, 0.108239, 0.162645, 0.209868, 0.341116, 0.507712, 0.685286, 0.914774, 1.22531, 1.66236, 2.35336", \
            "-0.00380896, 0.0415731, 0.0816647, 0.142603, 0.195225, 0.341246, 0.525555, 0.720245, 0.968645, 1.29958, 1.75752, 2.45068", \
            "-0.0431081, 0.00696959, 0.0511453, 0.118368, 0.17622, 0.33656, 0.538074, 0.749517, 1.0166, 1.36775, 1.84711, 2.5477" \
          );
        }
        rise_transition (delay_template_13x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00755504, 0.00961078, 0.0132035, 0.0167961, 0.0293535, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0363255, 0.0444931, 0.0527324, 0.0671687, 0.0815971, 0.131953, 0.219852, 0.344776, 0.551357, 0.897258, 1.47374, 2.43456", \
            "0.0371767, 0.0450117, 0.0529972, 0.0672442, 0.0816208, 0.131952, 0.219852, 0.344774, 0.551358, 0.897261, 1.47375, 2.43457", \
            "0.0412458, 0.0485565, 0.0560643, 0.0694923, 0.0831483, 0.132102, 0.219855, 0.344776, 0.551361, 0.897262, 1.47376, 2.43457", \
            "0.0521114, 0.0597193, 0.0670771, 0.0793798, 0.0916958, 0.136948, 0.220774, 0.344779, 0.551364, 0.897258, 1.47376, 2.43456", \
            "0.0738126, 0.0823737, 0.0904661, 0.103942, 0.116775, 0.158698, 0.234035, 0.349827, 0.55147, 0.89726, 1.47375, 2.43458", \
            "0.0949539, 0.104518, 0.11339, 0.127873, 0.141559, 0.185454, 0.256868, 0.364793, 0.557369, 0.897267, 1.47376, 2.43458", \
            "0.115295, 0.125879, 0.135586, 0.151161, 0.16568, 0.211581, 0.284545, 0.386124, 0.570032, 0.900107, 1.47376, 2.43458", \
            "0.153923, 0.166463, 0.177832, 0.195767, 0.212014, 0.262196, 0.339008, 0.440367, 0.608977, 0.920271, 1.47567, 2.43459", \
            "0.190506, 0.204864, 0.217819, 0.23806, 0.2562, 0.310825, 0.391834, 0.496346, 0.660257, 0.953976, 1.48949, 2.43459", \
            "0.225556, 0.241639, 0.256078, 0.278544, 0.298524, 0.357625, 0.443158, 0.551045, 0.717743, 0.997306, 1.51368, 2.43797", \
            "0.259468, 0.277127, 0.292994, 0.317573, 0.339343, 0.402887, 0.493141, 0.604615, 0.774477, 1.0479, 1.54598, 2.44982", \
            "0.292599, 0.3116, 0.328807, 0.355418, 0.378908, 0.44693, 0.541889, 0.657129, 0.830353, 1.10417, 1.58475, 2.46864", \
            "0.324777, 0.345253, 0.363728, 0.392261, 0.417421, 0.489826, 0.589507, 0.708663, 0.88541, 1.16237, 1.62899, 2.49336" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.066635, 0.0774706, 0.0941198, 0.120165, 0.161354, 0.224808, 0.329619, 0.505052, 0.797487, 1.28482", \
            "0.0958046, 0.106714, 0.123417, 0.149494, 0.190728, 0.254216, 0.359079, 0.534585, 0.827042, 1.31402", \
            "0.114408, 0.125593, 0.142558, 0.168813, 0.210089, 0.273607, 0.378484, 0.553982, 0.846454, 1.33399", \
            "0.139835, 0.151464, 0.168733, 0.195207, 0.236748, 0.300518, 0.405432, 0.580942, 0.873374, 1.36078", \
            "0.172649, 0.185314, 0.203426, 0.230392, 0.272097, 0.335933, 0.441158, 0.616932, 0.909372, 1.39668", \
            "0.212284, 0.227055, 0.247182, 0.275689, 0.318245, 0.382451, 0.487813, 0.663706, 0.956541, 1.444", \
            "0.255409, 0.273969, 0.298135, 0.330454, 0.375855, 0.441765, 0.54842, 0.72519, 1.01831, 1.50608" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0133923, 0.0213426, 0.0340124, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0353863, 0.0486118, 0.0697721, 0.103764, 0.158243, 0.242608, 0.382183, 0.615901, 1.00543, 1.65464", \
            "0.035672, 0.0487726, 0.0698481, 0.103793, 0.158247, 0.242607, 0.382181, 0.615908, 1.00542, 1.65465", \
            "0.0366491, 0.0496821, 0.0705246, 0.104214, 0.158433, 0.242629, 0.382188, 0.615909, 1.00544, 1.65462", \
            "0.0385578, 0.0511495, 0.0715918, 0.10499, 0.159037, 0.243098, 0.382446, 0.615914, 1.00544, 1.65465", \
            "0.0427814, 0.0547398, 0.0742281, 0.106506, 0.159705, 0.243539, 0.38294, 0.616448, 1.00566, 1.65466", \
            "0.0510483, 0.0624605, 0.0807795, 0.111238, 0.162492, 0.244754, 0.383421, 0.616963, 1.00624, 1.65512", \
            "0.0656266, 0.0769797, 0.0945933, 0.123085, 0.171307, 0.250694, 0.387023, 0.61903, 1.00741, 1.65586" \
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
      fall_capacitance : 0.00671909;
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
        cell_rise (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0392809, 0.0520621, 0.0735699, 0.110226, 0.173415, 0.263053, 0.411034, 0.658597, 1.07098, 1.75877", \
            "0.045419, 0.0580749, 0.0796676, 0.116554, 0.179998, 0.26982, 0.417959, 0.665674, 1.07826, 1.76556", \
            "0.0523185, 0.0647522, 0.0862317, 0.123152, 0.186724, 0.276669, 0.424919, 0.672736, 1.08544, 1.77296", \
            "0.0639585, 0.0787928, 0.100097, 0.136848, 0.200451, 0.290516, 0.438908, 0.686864, 1.0997, 1.78742", \
            "0.0797453, 0.0994974, 0.127038, 0.165154, 0.228448, 0.318455, 0.46692, 0.715002, 1.12799, 1.81589", \
            "0.100674, 0.127405, 0.165102, 0.216695, 0.286312, 0.375801, 0.523956, 0.771947, 1.18497, 1.87297", \
            "0.127608, 0.163368, 0.214605, 0.286014, 0.382847, 0.490995, 0.640353, 0.887495, 1.30001, 1.98779", \
            "0.160961, 0.208719, 0.277412, 0.374341, 0.508537, 0.660139, 0.858728, 1.12193, 1.53261, 2.21897", \
            "0.199523, 0.263382, 0.355429, 0.485639, 0.667453, 0.876624, 1.15522, 1.52306, 2.00174, 2.68671" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0343325, 0.0509251, 0.0798059, 0.130118, 0.217793, 0.342707, 0.549282, 0.895186, 1.47168, 2.4325", \
            "0.0344351, 0.0509177, 0.079807, 0.130118, 0.217794, 0.342707, 0.549283, 0.895185, 1.47167, 2.4325", \
            "0.0375001, 0.0518634, 0.0798008, 0.130117, 0.217794, 0.342708, 0.549284, 0.895184, 1.47168, 2.4325", \
            "0.046886, 0.0586715, 0.082799, 0.13011, 0.217795, 0.342705, 0.54929, 0.895187, 1.47168, 2.43249", \
            "0.0628055, 0.0773284, 0.0978193, 0.138207, 0.218728, 0.342707, 0.549291, 0.895185, 1.47168, 2.43248", \
            "0.0869926, 0.106134, 0.133222, 0.171153, 0.238644, 0.348919, 0.549292, 0.895186, 1.47168, 2.43248", \
            "0.124623, 0.150432, 0.187267, 0.238261, 0.308894, 0.400355, 0.573176, 0.897041, 1.47168, 2.43249", \
            "0.184984, 0.219423, 0.269032, 0.338951, 0.434867, 0.543678, 0.694979, 0.968568, 1.48735, 2.4325", \
            "0.284935, 0.331168, 0.397763, 0.491825, 0.623233, 0.773327, 0.972039, 1.24061, 1.67292, 2.49977" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0374061, 0.0480438, 0.0646067, 0.0906359, 0.131804, 0.195256, 0.300037, 0.475337, 0.767321, 1.25452", \
            "0.0445145, 0.0552126, 0.0719159, 0.0981108, 0.139427, 0.202999, 0.307887, 0.483307, 0.775479, 1.26209", \
            "0.0520291, 0.0626396, 0.0793492, 0.105616, 0.147025, 0.21068, 0.315643, 0.491138, 0.783406, 1.27027", \
            "0.0653717, 0.0778631, 0.0945765, 0.120813, 0.162291, 0.226043, 0.331104, 0.506692, 0.79907, 1.28612", \
            "0.0844351, 0.101486, 0.123493, 0.151647, 0.192968, 0.256722, 0.361845, 0.537519, 0.83, 1.3172", \
            "0.110784, 0.134626, 0.165542, 0.204943, 0.254794, 0.319111, 0.424029, 0.599635, 0.892126, 1.37939", \
            "0.145857, 0.179089, 0.222655, 0.27872, 0.349718, 0.436536, 0.550241, 0.725134, 1.0172, 1.50426", \
            "0.191118, 0.237144, 0.297861, 0.376791, 0.478008, 0.602656, 0.764707, 0.975952, 1.26934, 1.75513", \
            "0.247328, 0.310757, 0.394832, 0.504723, 0.646782, 0.823891, 1.05686, 1.36086, 1.75131, 2.26162" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0300008, 0.0436175, 0.0652438, 0.0996033, 0.154237, 0.238661, 0.378257, 0.61198, 1.00151, 1.6507", \
            "0.0300097, 0.0435465, 0.0652034, 0.0995873, 0.154234, 0.238663, 0.378258, 0.611982, 1.0015, 1.65072", \
            "0.0323608, 0.0442841, 0.0651314, 0.0995556, 0.154225, 0.238661, 0.378257, 0.611982, 1.0015, 1.65074", \
            "0.0407155, 0.0502254, 0.0680725, 0.0998692, 0.154188, 0.238655, 0.378258, 0.611981, 1.00152, 1.6507", \
            "0.0571475, 0.0679364, 0.0826209, 0.108819, 0.156892, 0.238592, 0.378256, 0.611976, 1.00151, 1.65071", \
            "0.0836991, 0.0983619, 0.117489, 0.142815, 0.180916, 0.250263, 0.379609, 0.611986, 1.00151, 1.65074", \
            "0.125654, 0.146503, 0.173473, 0.207958, 0.252344, 0.310228, 0.41582, 0.621707, 1.00152, 1.65074", \
            "0.192676, 0.222325, 0.260794, 0.310081, 0.372519, 0.449443, 0.552723, 0.716442, 1.04046, 1.65231", \
            "0.302335, 0.344585, 0.399472, 0.469769, 0.559225, 0.669214, 0.812592, 1.00242, 1.26891, 1.77486" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!TE_B";
        sdf_cond : "TE_B == 1'b0";
        cell_rise (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0392809, 0.0520621, 0.0735699, 0.110226, 0.173415, 0.263053, 0.411034, 0.658597, 1.07098, 1.75877", \
            "0.045419, 0.0580749, 0.0796676, 0.116554, 0.179998, 0.26982, 0.417959, 0.665674, 1.07826, 1.76556", \
            "0.0523185, 0.0647522, 0.0862317, 0.123152, 0.186724, 0.276669, 0.424919, 0.672736, 1.08544, 1.77296", \
            "0.0639585, 0.0787928, 0.100097, 0.136848, 0.200451, 0.290516, 0.438908, 0.686864, 1.0997, 1.78742", \
            "0.0797453, 0.0994974, 0.127038, 0.165154, 0.228448, 0.318455, 0.46692, 0.715002, 1.12799, 1.81589", \
            "0.100674, 0.127405, 0.165102, 0.216695, 0.286312, 0.375801, 0.523956, 0.771947, 1.18497, 1.87297", \
            "0.127608, 0.163368, 0.214605, 0.286014, 0.382847, 0.490995, 0.640353, 0.887495, 1.30001, 1.98779", \
            "0.160961, 0.208719, 0.277412, 0.374341, 0.508537, 0.660139, 0.858728, 1.12193, 1.53261, 2.21897", \
            "0.199523, 0.263382, 0.355429, 0.485639, 0.667453, 0.876624, 1.15522, 1.52306, 2.00174, 2.68671" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00969819, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0343325, 0.0509251, 0.0798059, 0.130118, 0.217793, 0.342707, 0.549282, 0.895186, 1.47168, 2.4325", \
            "0.0344351, 0.0509177, 0.079807, 0.130118, 0.217794, 0.342707, 0.549283, 0.895185, 1.47167, 2.4325", \
            "0.0375001, 0.0518634, 0.0798008, 0.130117, 0.217794, 0.342708, 0.549284, 0.895184, 1.47168, 2.4325", \
            "0.046886, 0.0586715, 0.082799, 0.13011, 0.217795, 0.342705, 0.54929, 0.895187, 1.47168, 2.43249", \
            "0.0628055, 0.0773284, 0.0978193, 0.138207, 0.218728, 0.342707, 0.549291, 0.895185, 1.47168, 2.43248", \
            "0.0869926, 0.106134, 0.133222, 0.171153, 0.238644, 0.348919, 0.549292, 0.895186, 1.47168, 2.43248", \
            "0.124623, 0.150432, 0.187267, 0.238261, 0.308894, 0.400355, 0.573176, 0.897041, 1.47168, 2.43249", \
            "0.184984, 0.219423, 0.269032, 0.338951, 0.434867, 0.543678, 0.694979, 0.968568, 1.48735, 2.4325", \
            "0.284935, 0.331168, 0.397763, 0.491825, 0.623233, 0.773327, 0.972039, 1.24061, 1.67292, 2.49977" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0374061, 0.0480438, 0.0646067, 0.0906359, 0.131804, 0.195256, 0.300037, 0.475337, 0.767321, 1.25452", \
            "0.0445145, 0.0552126, 0.0719159, 0.0981108, 0.139427, 0.202999, 0.307887, 0.483307, 0.775479, 1.26209", \
            "0.0520291, 0.0626396, 0.0793492, 0.105616, 0.147025, 0.21068, 0.315643, 0.491138, 0.783406, 1.27027", \
            "0.0653717, 0.0778631, 0.0945765, 0.120813, 0.162291, 0.226043, 0.331104, 0.506692, 0.79907, 1.28612", \
            "0.0844351, 0.101486, 0.123493, 0.151647, 0.192968, 0.256722, 0.361845, 0.537519, 0.83, 1.3172", \
            "0.110784, 0.134626, 0.165542, 0.204943, 0.254794, 0.319111, 0.424029, 0.599635, 0.892126, 1.37939", \
            "0.145857, 0.179089, 0.222655, 0.27872, 0.349718, 0.436536, 0.550241, 0.725134, 1.0172, 1.50426", \
            "0.191118, 0.237144, 0.297861, 0.376791, 0.478008, 0.602656, 0.764707, 0.975952, 1.26934, 1.75513", \
            "0.247328, 0.310757, 0.394832, 0.504723, 0.646782, 0.823891, 1.05686, 1.36086, 1.75131, 2.26162" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0300008, 0.0436175, 0.0652438, 0.0996033, 0.154237, 0.238661, 0.378257, 0.61198, 1.00151, 1.6507", \
            "0.0300097, 0.0435465, 0.0652034, 0.0995873, 0.154234, 0.238663, 0.378258, 0.611982, 1.0015, 1.65072", \
            "0.0323608, 0.0442841, 0.0651314, 0.0995556, 0.154225, 0.238661, 0.378257, 0.611982, 1.0015, 1.65074", \
            "0.0407155, 0.0502254, 0.0680725, 0.0998692, 0.154188, 0.238655, 0.378258, 0.611981, 1.00152, 1.6507", \
            "0.0571475, 0.0679364, 0.0826209, 0.108819, 0.156892, 0.238592, 0.378256, 0.611976, 1.00151, 1.65071", \
            "0.0836991, 0.0983619, 0.117489, 0.142815, 0.180916, 0.250263, 0.379609, 0.611986, 1.00151, 1.65074", \
            "0.125654, 0.146503, 0.173473, 0.207958, 0.252344, 0.310228, 0.41582, 0.621707, 1.00152, 1.65074", \
            "0.192676, 0.222325, 0.260794, 0.310081, 0.372519, 0.449443, 0.552723, 0.716442, 1.04046, 1.65231", \
            "0.302335, 0.344585, 0.399472, 0.469769, 0.559225, 0.669214, 0.812592, 1.00242, 1.26891, 1.77486" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_13x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.00556376, 0.00763097, 0.00969819, 0.0133015, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0420297, 0.0479669, 0.0539, 0.0642365, 0.0745692, 0.110577, 0.173327, 0.262725, 0.410554, 0.658016, 1.07042, 1.75817", \
            "0.0567494, 0.062693, 0.0686274, 0.0789645, 0.0892975, 0.125308, 0.188064, 0.277475, 0.425343, 0.672926, 1.08554, 1.77332", \
            "0.068309, 0.0750219, 0.0813943, 0.0918598, 0.102209, 0.138243, 0.201012, 0.29043, 0.438301, 0.685888, 1.09852, 1.7862", \
            "0.0844071, 0.092893, 0.100783, 0.113542, 0.125424, 0.16292, 0.225801, 0.315273, 0.46318, 0.710791, 1.12344, 1.81116", \
            "0.10312, 0.115154, 0.126082, 0.143276, 0.158825, 0.205707, 0.274502, 0.364358, 0.512461, 0.760189, 1.17292, 1.86069", \
            "0.11178, 0.127203, 0.141065, 0.16259, 0.181752, 0.237929, 0.317097, 0.41294, 0.561464, 0.809424, 1.22229, 1.91015", \
            "0.11424, 0.132874, 0.149533, 0.175222, 0.197888, 0.263193, 0.352584, 0.457899, 0.610135, 0.858466, 1.27154, 1.95951", \
            "0.10715, 0.131772, 0.153667, 0.187196, 0.216515, 0.299412, 0.40884, 0.532668, 0.703597, 0.955886, 1.36961, 2.05796", \
            "0.0893113, 0.119499, 0.146271, 0.187122, 0.22269, 0.322303, 0.451179, 0.593184, 0.783798, 1.05244, 1.46725, 2.15614", \
            "0.0640141, 0.0994669, 0.130851, 0.178632, 0.220126, 0.335684, 0.483373, 0.643217, 0.853236, 1.1428, 1.56441, 2.25408", \
            "0.0330831, 0.0735689, 0.109364, 0.163771, 0.210928, 0.341782, 0.507681, 0.685011, 0.914197, 1.22439, 1.66106, 2.35175", \
            "-0.00233724, 0.0430016, 0.0830421, 0.143833, 0.196445, 0.34204, 0.525594, 0.720052, 0.968169, 1.29877, 1.75634, 2.44915", \
            "-0.0414629, 0.00857358, 0.0527304, 0.119696, 0.177597, 0.337471, 0.538173, 0.749398, 1.01621, 1.36704, 1.84603, 2.54626" \
          );
        }
        rise_transition (delay_template_13x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.00556376, 0.00763097, 0.00969819, 0.0133015, 0.0169049, 0.0294669, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ( \
            "0.0343679, 0.0426431, 0.0509255, 0.0653679, 0.0798064, 0.130118, 0.217794, 0.342707, 0.549285, 0.895185, 1.47168, 2.43249", \
            "0.0355585, 0.0433823, 0.0513347, 0.0654549, 0.0798236, 0.130119, 0.217793, 0.342707, 0.549286, 0.895185, 1.47168, 2.4325", \
            "0.0401693, 0.0472875, 0.0546543, 0.0678666, 0.0814138, 0.130213, 0.217794, 0.342705, 0.549289, 0.895185, 1.47168, 2.4325", \
            "0.0516859, 0.0590877, 0.0662548, 0.0782407, 0.0902827, 0.135181, 0.218693, 0.342707, 0.549289, 0.895187, 1.47168, 2.43248", \
            "0.0740896, 0.0824318, 0.0903446, 0.103461, 0.116018, 0.157435, 0.232148, 0.347768, 0.549379, 0.895187, 1.47168, 2.4325", \
            "0.0955647, 0.10492, 0.113643, 0.127849, 0.141221, 0.184555, 0.2553, 0.362875, 0.555296, 0.895191, 1.47168, 2.4325", \
            "0.116109, 0.126492, 0.136053, 0.151412, 0.165668, 0.210948, 0.283245, 0.384404, 0.568039, 0.898033, 1.47167, 2.4325", \
            "0.154972, 0.16733, 0.178564, 0.196286, 0.2124, 0.261937, 0.338049, 0.439017, 0.607177, 0.91826, 1.47357, 2.43251", \
            "0.191695, 0.205894, 0.21872, 0.238753, 0.256749, 0.310795, 0.391129, 0.495222, 0.658723, 0.952072, 1.48742, 2.4325", \
            "0.22685, 0.242781, 0.257109, 0.279362, 0.299201, 0.35781, 0.442632, 0.5501, 0.71641, 0.995525, 1.51165, 2.43587", \
            "0.260805, 0.278359, 0.294119, 0.3185, 0.340126, 0.403267, 0.492763, 0.603837, 0.773299, 1.04629, 1.54402, 2.44775", \
            "0.293814, 0.312912, 0.330008, 0.356433, 0.379774, 0.447388, 0.541614, 0.656485, 0.829292, 1.1027, 1.58289, 2.46659", \
            "0.326064, 0.346615, 0.365008, 0.393351, 0.41837, 0.490337, 0.589322, 0.70811, 0.884458, 1.161, 1.62719, 2.49133" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0707201, 0.0812294, 0.0975827, 0.123377, 0.164352, 0.227677, 0.332375, 0.507645, 0.799698, 1.28762", \
            "0.102565, 0.113113, 0.129499, 0.155306, 0.196306, 0.259653, 0.364409, 0.539818, 0.832052, 1.31915", \
            "0.125574, 0.136477, 0.153143, 0.17906, 0.220065, 0.283449, 0.388216, 0.563637, 0.856042, 1.34342", \
            "0.157364, 0.168937, 0.186087, 0.212348, 0.25359, 0.317143, 0.421921, 0.597337, 0.889711, 1.37703", \
            "0.198648, 0.21162, 0.229923, 0.256886, 0.298385, 0.361998, 0.467055, 0.642639, 0.934997, 1.42226", \
            "0.249171, 0.26468, 0.285474, 0.314404, 0.356989, 0.420924, 0.526011, 0.701727, 0.994436, 1.48178", \
            "0.306454, 0.32628, 0.351744, 0.385172, 0.431182, 0.49697, 0.603009, 0.779231, 1.07205, 1.55966" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00843291, 0.0134292, 0.0213855, 0.0340558, 0.0542329, 0.0854329, 0.137033, 0.223433, 0.367433, 0.607433");
          values ( \
            "0.0321807, 0.0451301, 0.0660954, 0.0999582, 0.154327, 0.238673, 0.378251, 0.611973, 1.00151, 1.6507", \
            "0.0325067, 0.0453259, 0.0661956, 0.0999963, 0.154341, 0.238671, 0.378257, 0.611973, 1.00152, 1.65072", \
            "0.0341871, 0.0466846, 0.0671035, 0.100483, 0.154499, 0.238692, 0.378257, 0.611984, 1.0015, 1.65074", \
            "0.0372905, 0.0491993, 0.0689468, 0.101736, 0.155291, 0.239149, 0.378444, 0.611982, 1.00152, 1.65073", \
            "0.0432126, 0.054397, 0.0729179, 0.104184, 0.156519, 0.239811, 0.378967, 0.612448, 1.00167, 1.65074", \
            "0.0535253, 0.0642389, 0.0814688, 0.11056, 0.160291, 0.241424, 0.379501, 0.612955, 1.00224, 1.65115", \
            "0.0704565, 0.0812389, 0.0979461, 0.124976, 0.171069, 0.248237, 0.382944, 0.614434, 1.00308, 1.65181" \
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
