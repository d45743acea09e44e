/* Do not edit, rerun the command that wrote this file: utsens liberty --cells liberty/flipflop_cells.txt -o build/release/lib/utsens_flipflop_tt.lib --corner tt */
library (utsens_flipflop_tt) {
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
  lu_table_template (width_template_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (constraint_template_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (delay_template_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.00374903;
      rise_capacitance : 0.00374897;
      fall_capacitance : 0.0037491;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10875, 0.54375, 1.23375, 2.34875" \
          );
        }
        fall_constraint (width_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.135, 0.465, 1.07, 2.1" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00172044;
      rise_capacitance : 0.00172043;
      fall_capacitance : 0.00172046;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.120937, 0.0461719, 0.00382813, -0.0388281", \
            "0.282188, 0.193672, 0.145078, 0.0999219", \
            "0.420938, 0.314922, 0.256328, 0.206172", \
            "0.564688, 0.446172, 0.377578, 0.322422" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.12375, -0.00480469, -0.0852344, -0.169414", \
            "0.301875, 0.17582, 0.0928906, 0.00558594", \
            "0.4575, 0.333945, 0.253516, 0.166211", \
            "0.628125, 0.50457, 0.426641, 0.341836" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0452344, -0.00246094, 0.0284375, 0.0637109", \
            "-0.162422, -0.133398, -0.10375, -0.0691016", \
            "-0.227109, -0.228086, -0.199688, -0.166289", \
            "-0.279297, -0.317773, -0.299375, -0.265977" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0223828, 0.0760547, 0.141992, 0.21293", \
            "-0.163008, -0.0820703, -0.0201953, 0.0498047", \
            "-0.246133, -0.205195, -0.15332, -0.0883203", \
            "-0.324258, -0.33582, -0.301445, -0.242695" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00442091;
      rise_capacitance : 0.00450596;
      fall_capacitance : 0.00433587;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.130312, 0.0567187, 0.0142969, -0.0285938", \
            "0.285938, 0.201094, 0.156172, 0.113281", \
            "0.431563, 0.334219, 0.281797, 0.235156", \
            "0.612187, 0.504844, 0.442422, 0.393281" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.10125, -0.0426562, -0.00710938, 0.0321875", \
            "-0.25125, -0.182656, -0.147109, -0.108437", \
            "-0.38125, -0.307656, -0.267109, -0.228437", \
            "-0.53625, -0.462656, -0.422109, -0.380937" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.118125, 0.609375, 1.32563, 2.48687" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.178242, 0.182971, 0.19161, 0.20851, 0.244311, 0.28756, 0.358734, 0.477681, 0.675798, 1.0059", \
            "0.211532, 0.216263, 0.224904, 0.241804, 0.277607, 0.320862, 0.392051, 0.511037, 0.709257, 1.03958", \
            "0.238369, 0.243102, 0.251744, 0.268643, 0.304445, 0.347701, 0.418894, 0.537891, 0.736137, 1.06656", \
            "0.278587, 0.283325, 0.291972, 0.30887, 0.344669, 0.387923, 0.459114, 0.578104, 0.776304, 1.10658", \
            "0.336117, 0.340861, 0.349511, 0.366403, 0.402197, 0.445452, 0.516653, 0.635658, 0.833906, 1.16431", \
            "0.416814, 0.421586, 0.43027, 0.447152, 0.482921, 0.526178, 0.597382, 0.716399, 0.91465, 1.24505", \
            "0.52781, 0.532806, 0.541622, 0.558494, 0.59423, 0.637466, 0.708683, 0.827703, 1.02598, 1.35637" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191825, 0.0227215, 0.0312678, 0.0525357, 0.10249, 0.16449, 0.267328, 0.439776, 0.72744, 1.20697", \
            "0.0191964, 0.0227317, 0.0312757, 0.0525391, 0.102492, 0.164493, 0.26733, 0.439795, 0.727428, 1.20694", \
            "0.0192071, 0.0227454, 0.0312827, 0.0525436, 0.102494, 0.164493, 0.267331, 0.439796, 0.727421, 1.20697", \
            "0.019255, 0.0227819, 0.0313154, 0.052561, 0.102502, 0.164498, 0.267333, 0.439799, 0.72742, 1.20696", \
            "0.0193224, 0.0228723, 0.0313758, 0.0525787, 0.102503, 0.164503, 0.267341, 0.439805, 0.727465, 1.20696", \
            "0.0196725, 0.0232227, 0.0316347, 0.0526781, 0.102532, 0.164513, 0.267345, 0.439786, 0.727444, 1.20697", \
            "0.0211602, 0.0244352, 0.0327004, 0.0532368, 0.102702, 0.164578, 0.267409, 0.439821, 0.727469, 1.20694" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158282, 0.162421, 0.17005, 0.1844, 0.213377, 0.247892, 0.304572, 0.399281, 0.55702, 0.819854", \
            "0.191771, 0.19591, 0.203539, 0.217889, 0.24687, 0.281391, 0.338086, 0.432837, 0.590687, 0.853763", \
            "0.218227, 0.222366, 0.229995, 0.244346, 0.273327, 0.307849, 0.364549, 0.459309, 0.61719, 0.880368", \
            "0.256726, 0.260865, 0.268496, 0.282845, 0.311828, 0.346351, 0.403051, 0.497807, 0.655671, 0.918795", \
            "0.309734, 0.313879, 0.321512, 0.335866, 0.364845, 0.399372, 0.456072, 0.550828, 0.708688, 0.971789", \
            "0.379415, 0.383554, 0.391195, 0.405541, 0.43452, 0.469048, 0.525753, 0.620514, 0.778374, 1.0415", \
            "0.469243, 0.473449, 0.481066, 0.495406, 0.524368, 0.558888, 0.615598, 0.710373, 0.868267, 1.13143" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015131, 0.0183139, 0.0253282, 0.0413314, 0.0780271, 0.123809, 0.200073, 0.328148, 0.541777, 0.897919", \
            "0.0151308, 0.018313, 0.025328, 0.0413308, 0.0780276, 0.123808, 0.200074, 0.328145, 0.541769, 0.897913", \
            "0.0151354, 0.0183167, 0.0253353, 0.0413334, 0.0780264, 0.12381, 0.200076, 0.32815, 0.541809, 0.897917", \
            "0.0151495, 0.018332, 0.0253481, 0.0413421, 0.0780328, 0.123813, 0.200077, 0.328151, 0.541809, 0.897966", \
            "0.0152197, 0.0183609, 0.0253805, 0.0413595, 0.0780425, 0.123815, 0.200084, 0.328154, 0.541813, 0.897918", \
            "0.015371, 0.0185082, 0.0254482, 0.041397, 0.0780649, 0.123841, 0.200089, 0.32816, 0.541754, 0.897942", \
            "0.0158714, 0.0191408, 0.0259119, 0.0414519, 0.0781607, 0.123891, 0.200119, 0.328203, 0.541837, 0.897923" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "!D&RESET_B";
        sdf_cond : "D == 1'b0 && RESET_B == 1'b1";
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158282, 0.162421, 0.17005, 0.1844, 0.213377, 0.247892, 0.304572, 0.399281, 0.55702, 0.819854", \
            "0.191771, 0.19591, 0.203539, 0.217889, 0.24687, 0.281391, 0.338086, 0.432837, 0.590687, 0.853763", \
            "0.218227, 0.222366, 0.229995, 0.244346, 0.273327, 0.307849, 0.364549, 0.459309, 0.61719, 0.880368", \
            "0.256726, 0.260865, 0.268496, 0.282845, 0.311828, 0.346351, 0.403051, 0.497807, 0.655671, 0.918795", \
            "0.309734, 0.313879, 0.321512, 0.335866, 0.364845, 0.399372, 0.456072, 0.550828, 0.708688, 0.971789", \
            "0.379415, 0.383554, 0.391195, 0.405541, 0.43452, 0.469048, 0.525753, 0.620514, 0.778374, 1.0415", \
            "0.469243, 0.473449, 0.481066, 0.495406, 0.524368, 0.558888, 0.615598, 0.710373, 0.868267, 1.13143" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015131, 0.0183139, 0.0253282, 0.0413314, 0.0780271, 0.123809, 0.200073, 0.328148, 0.541777, 0.897919", \
            "0.0151308, 0.018313, 0.025328, 0.0413308, 0.0780276, 0.123808, 0.200074, 0.328145, 0.541769, 0.897913", \
            "0.0151354, 0.0183167, 0.0253353, 0.0413334, 0.0780264, 0.12381, 0.200076, 0.32815, 0.541809, 0.897917", \
            "0.0151495, 0.018332, 0.0253481, 0.0413421, 0.0780328, 0.123813, 0.200077, 0.328151, 0.541809, 0.897966", \
            "0.0152197, 0.0183609, 0.0253805, 0.0413595, 0.0780425, 0.123815, 0.200084, 0.328154, 0.541813, 0.897918", \
            "0.015371, 0.0185082, 0.0254482, 0.041397, 0.0780649, 0.123841, 0.200089, 0.32816, 0.541754, 0.897942", \
            "0.0158714, 0.0191408, 0.0259119, 0.0414519, 0.0781607, 0.123891, 0.200119, 0.328203, 0.541837, 0.897923" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "D&RESET_B";
        sdf_cond : "D == 1'b1 && RESET_B == 1'b1";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.178242, 0.182971, 0.19161, 0.20851, 0.244311, 0.28756, 0.358734, 0.477681, 0.675798, 1.0059", \
            "0.211532, 0.216263, 0.224904, 0.241804, 0.277607, 0.320862, 0.392051, 0.511037, 0.709257, 1.03958", \
            "0.238369, 0.243102, 0.251744, 0.268643, 0.304445, 0.347701, 0.418894, 0.537891, 0.736137, 1.06656", \
            "0.278587, 0.283325, 0.291972, 0.30887, 0.344669, 0.387923, 0.459114, 0.578104, 0.776304, 1.10658", \
            "0.336117, 0.340861, 0.349511, 0.366403, 0.402197, 0.445452, 0.516653, 0.635658, 0.833906, 1.16431", \
            "0.416814, 0.421586, 0.43027, 0.447152, 0.482921, 0.526178, 0.597382, 0.716399, 0.91465, 1.24505", \
            "0.52781, 0.532806, 0.541622, 0.558494, 0.59423, 0.637466, 0.708683, 0.827703, 1.02598, 1.35637" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191825, 0.0227215, 0.0312678, 0.0525357, 0.10249, 0.16449, 0.267328, 0.439776, 0.72744, 1.20697", \
            "0.0191964, 0.0227317, 0.0312757, 0.0525391, 0.102492, 0.164493, 0.26733, 0.439795, 0.727428, 1.20694", \
            "0.0192071, 0.0227454, 0.0312827, 0.0525436, 0.102494, 0.164493, 0.267331, 0.439796, 0.727421, 1.20697", \
            "0.019255, 0.0227819, 0.0313154, 0.052561, 0.102502, 0.164498, 0.267333, 0.439799, 0.72742, 1.20696", \
            "0.0193224, 0.0228723, 0.0313758, 0.0525787, 0.102503, 0.164503, 0.267341, 0.439805, 0.727465, 1.20696", \
            "0.0196725, 0.0232227, 0.0316347, 0.0526781, 0.102532, 0.164513, 0.267345, 0.439786, 0.727444, 1.20697", \
            "0.0211602, 0.0244352, 0.0327004, 0.0532368, 0.102702, 0.164578, 0.267409, 0.439821, 0.727469, 1.20694" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.239961, 0.244444, 0.25248, 0.267197, 0.296432, 0.33107, 0.387809, 0.482503, 0.640181, 0.90292", \
            "0.273054, 0.277539, 0.285577, 0.300296, 0.329535, 0.36418, 0.420934, 0.515672, 0.673477, 0.93648", \
            "0.30202, 0.306503, 0.314542, 0.329262, 0.3585, 0.393147, 0.449903, 0.544647, 0.70246, 0.96551", \
            "0.359544, 0.363651, 0.371236, 0.385552, 0.414493, 0.448995, 0.505691, 0.600441, 0.758268, 1.02129", \
            "0.452727, 0.45684, 0.46443, 0.478752, 0.507699, 0.542205, 0.598907, 0.693661, 0.851501, 1.11455", \
            "0.581239, 0.585367, 0.592976, 0.607309, 0.636267, 0.67078, 0.727487, 0.822245, 0.980082, 1.24311", \
            "0.752716, 0.756848, 0.764506, 0.778855, 0.80779, 0.842326, 0.899029, 0.993799, 1.15162, 1.41464" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178571, 0.0208396, 0.0274381, 0.0428065, 0.0788997, 0.124371, 0.200392, 0.328276, 0.541825, 0.897938", \
            "0.0178596, 0.0208456, 0.0274409, 0.0428097, 0.0789007, 0.124371, 0.200392, 0.328273, 0.541821, 0.897913", \
            "0.0178643, 0.0208502, 0.0274471, 0.0428132, 0.0789033, 0.124376, 0.200395, 0.328279, 0.541837, 0.897957", \
            "0.0178809, 0.0208643, 0.0274599, 0.0428226, 0.0789075, 0.124378, 0.200397, 0.328279, 0.541835, 0.897965", \
            "0.017924, 0.0209329, 0.0275102, 0.0428526, 0.0789124, 0.124379, 0.200395, 0.328282, 0.541841, 0.897974", \
            "0.0181399, 0.021113, 0.0276154, 0.0429272, 0.0789667, 0.124388, 0.200413, 0.328286, 0.541835, 0.897995", \
            "0.018472, 0.0217663, 0.0281117, 0.04319, 0.0791141, 0.124473, 0.200468, 0.328333, 0.541879, 0.897982" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CLK&!D";
        sdf_cond : "CLK == 1'b0 && D == 1'b0";
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.239961, 0.244444, 0.25248, 0.267197, 0.296432, 0.33107, 0.387809, 0.482503, 0.640181, 0.90292", \
            "0.273054, 0.277539, 0.285577, 0.300296, 0.329535, 0.36418, 0.420934, 0.515672, 0.673477, 0.93648", \
            "0.30202, 0.306503, 0.314542, 0.329262, 0.3585, 0.393147, 0.449903, 0.544647, 0.70246, 0.96551", \
            "0.345457, 0.349943, 0.357982, 0.372704, 0.401942, 0.436588, 0.493343, 0.588085, 0.745894, 1.00891", \
            "0.4071, 0.411592, 0.419636, 0.43436, 0.4636, 0.498246, 0.555002, 0.649746, 0.807553, 1.07055", \
            "0.492798, 0.497304, 0.505364, 0.520093, 0.549334, 0.583983, 0.640742, 0.735483, 0.893293, 1.15631", \
            "0.611881, 0.616468, 0.624552, 0.639292, 0.66854, 0.703187, 0.759948, 0.85469, 1.01252, 1.27552" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178571, 0.0208396, 0.0274381, 0.0428057, 0.078898, 0.124371, 0.200392, 0.328276, 0.541825, 0.897938", \
            "0.0178596, 0.0208456, 0.0274403, 0.0428097, 0.0789007, 0.124371, 0.200392, 0.328273, 0.541821, 0.897911", \
            "0.0178643, 0.0208502, 0.0274471, 0.0428132, 0.0789033, 0.124376, 0.200395, 0.328279, 0.541837, 0.897957", \
            "0.0178809, 0.0208643, 0.0274599, 0.0428226, 0.0789075, 0.124378, 0.200396, 0.328278, 0.541832, 0.897965", \
            "0.017924, 0.0209329, 0.02751, 0.0428526, 0.0789078, 0.124374, 0.200395, 0.328277, 0.541841, 0.897974", \
            "0.0181292, 0.0210955, 0.0275909, 0.0429272, 0.0789667, 0.124382, 0.200409, 0.328286, 0.541835, 0.897979", \
            "0.018472, 0.0217663, 0.0281117, 0.04319, 0.0791141, 0.124473, 0.200468, 0.328333, 0.541879, 0.897954" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CLK&D";
        sdf_cond : "CLK == 1'b0 && D == 1'b1";
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.239729, 0.24421, 0.252248, 0.266967, 0.296201, 0.330839, 0.387578, 0.482272, 0.639954, 0.90269", \
            "0.272829, 0.277313, 0.285351, 0.300069, 0.329306, 0.363951, 0.420706, 0.515444, 0.673253, 0.936265", \
            "0.301762, 0.306246, 0.314284, 0.329004, 0.358241, 0.392885, 0.449641, 0.544386, 0.702199, 0.965252", \
            "0.345137, 0.349621, 0.357661, 0.37238, 0.401618, 0.436263, 0.493019, 0.587759, 0.74557, 1.00858", \
            "0.406699, 0.411189, 0.41923, 0.433953, 0.463194, 0.497842, 0.554597, 0.64934, 0.807143, 1.07014", \
            "0.492374, 0.496867, 0.504928, 0.519658, 0.548895, 0.583546, 0.640304, 0.735048, 0.892861, 1.15588", \
            "0.61154, 0.616106, 0.624205, 0.638941, 0.668187, 0.702833, 0.759591, 0.85434, 1.01216, 1.27516" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178554, 0.0208374, 0.0274371, 0.0428065, 0.0788997, 0.124371, 0.200391, 0.328275, 0.541799, 0.897928", \
            "0.0178586, 0.0208421, 0.0274409, 0.0428083, 0.0789002, 0.12437, 0.20039, 0.328273, 0.541793, 0.897913", \
            "0.0178619, 0.0208458, 0.0274421, 0.0428091, 0.0789026, 0.124371, 0.200394, 0.328278, 0.541801, 0.897938", \
            "0.0178722, 0.0208568, 0.0274598, 0.0428204, 0.0789013, 0.124377, 0.200397, 0.328279, 0.541835, 0.897958", \
            "0.0179215, 0.0209134, 0.0275102, 0.0428355, 0.0789124, 0.124379, 0.200394, 0.328282, 0.541841, 0.897972", \
            "0.0181399, 0.021113, 0.0276154, 0.0429039, 0.0789602, 0.124388, 0.200413, 0.328284, 0.541835, 0.897995", \
            "0.0184616, 0.0217428, 0.028058, 0.0431765, 0.0791092, 0.124465, 0.200463, 0.328332, 0.541878, 0.897976" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK&!D";
        sdf_cond : "CLK == 1'b1 && D == 1'b0";
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.230941, 0.235047, 0.242629, 0.256944, 0.285881, 0.320373, 0.377047, 0.471741, 0.629427, 0.892118", \
            "0.264639, 0.268743, 0.276327, 0.290642, 0.319581, 0.35408, 0.410772, 0.505512, 0.663324, 0.926324", \
            "0.298188, 0.302294, 0.309878, 0.324194, 0.353134, 0.387635, 0.444329, 0.539076, 0.696902, 0.959939", \
            "0.359544, 0.363651, 0.371236, 0.385552, 0.414493, 0.448995, 0.505691, 0.600441, 0.758268, 1.02129", \
            "0.452727, 0.45684, 0.46443, 0.478752, 0.507699, 0.542205, 0.598907, 0.693661, 0.851501, 1.11455", \
            "0.581233, 0.585361, 0.59297, 0.607304, 0.636262, 0.670775, 0.727482, 0.822239, 0.980068, 1.2431", \
            "0.752706, 0.756837, 0.764495, 0.778844, 0.807779, 0.842315, 0.899018, 0.993787, 1.15161, 1.41463" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0149479, 0.0181347, 0.0251791, 0.0412073, 0.0779205, 0.123724, 0.200031, 0.328136, 0.5418, 0.897914", \
            "0.0149532, 0.0181438, 0.0251827, 0.0412107, 0.0779211, 0.123725, 0.200029, 0.328136, 0.541774, 0.897912", \
            "0.0149598, 0.0181497, 0.0251892, 0.0412113, 0.0779222, 0.123725, 0.200032, 0.328133, 0.541772, 0.897911", \
            "0.0149867, 0.0181697, 0.0252051, 0.0412239, 0.0779286, 0.123727, 0.200033, 0.328141, 0.541804, 0.897914", \
            "0.0150784, 0.018258, 0.0252822, 0.041264, 0.0779462, 0.123736, 0.200039, 0.328147, 0.541815, 0.897969", \
            "0.0153858, 0.0185278, 0.0255032, 0.0414024, 0.0779982, 0.123762, 0.200052, 0.328158, 0.541792, 0.897968", \
            "0.0162519, 0.0190117, 0.0261353, 0.0417373, 0.0780906, 0.123863, 0.200096, 0.328155, 0.541682, 0.897853" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK&D";
        sdf_cond : "CLK == 1'b1 && D == 1'b1";
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.230917, 0.23502, 0.242604, 0.256918, 0.285855, 0.320347, 0.377021, 0.471715, 0.6294, 0.892092", \
            "0.264616, 0.268721, 0.276305, 0.290618, 0.319559, 0.354058, 0.410749, 0.50549, 0.663302, 0.926303", \
            "0.298172, 0.302274, 0.309858, 0.324173, 0.353114, 0.387615, 0.444308, 0.539056, 0.696883, 0.959919", \
            "0.35953, 0.363638, 0.371223, 0.385539, 0.41448, 0.448983, 0.505679, 0.600428, 0.758255, 1.02128", \
            "0.452725, 0.456837, 0.464428, 0.478749, 0.507696, 0.542204, 0.598905, 0.693659, 0.851498, 1.11455", \
            "0.581239, 0.585367, 0.592976, 0.607309, 0.636267, 0.67078, 0.727487, 0.822245, 0.980082, 1.24311", \
            "0.752716, 0.756848, 0.764506, 0.778855, 0.80779, 0.842326, 0.899029, 0.993799, 1.15162, 1.41464" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0149482, 0.0181346, 0.0251777, 0.0412073, 0.0779202, 0.123724, 0.200031, 0.328136, 0.541802, 0.897914", \
            "0.014953, 0.0181439, 0.0251794, 0.0412087, 0.0779206, 0.123725, 0.20003, 0.328136, 0.541774, 0.897912", \
            "0.0149594, 0.0181498, 0.0251854, 0.0412093, 0.077922, 0.123725, 0.200032, 0.328133, 0.541772, 0.897911", \
            "0.0149863, 0.0181698, 0.0252049, 0.0412215, 0.0779274, 0.123727, 0.200033, 0.328141, 0.541804, 0.89791", \
            "0.0150784, 0.0182578, 0.0252821, 0.0412641, 0.0779481, 0.123738, 0.200039, 0.328147, 0.541815, 0.897969", \
            "0.015386, 0.0185281, 0.0255031, 0.0414023, 0.0779981, 0.123762, 0.200052, 0.328158, 0.541809, 0.897975", \
            "0.0162483, 0.0190084, 0.0261359, 0.0417369, 0.07809, 0.123863, 0.200096, 0.32817, 0.541684, 0.897982" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122176, 0.128915, 0.141368, 0.163585, 0.203804, 0.2482, 0.319749, 0.438906, 0.637175, 0.967411", \
            "0.15567, 0.162409, 0.174861, 0.197075, 0.237285, 0.28168, 0.353241, 0.472441, 0.670819, 1.00129", \
            "0.18212, 0.188861, 0.201317, 0.223532, 0.263736, 0.308125, 0.379687, 0.498898, 0.697319, 1.02789", \
            "0.220597, 0.227345, 0.239812, 0.262035, 0.302229, 0.346612, 0.418168, 0.537374, 0.735783, 1.06633", \
            "0.273584, 0.280334, 0.29281, 0.315046, 0.355258, 0.39965, 0.471203, 0.590408, 0.788811, 1.11934", \
            "0.343306, 0.350027, 0.362463, 0.384676, 0.424884, 0.469286, 0.540849, 0.66006, 0.858448, 1.18898", \
            "0.433232, 0.439918, 0.452279, 0.474358, 0.514429, 0.558817, 0.63035, 0.749561, 0.947969, 1.27849" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244274, 0.0301036, 0.0414751, 0.0637795, 0.110337, 0.169276, 0.269712, 0.441367, 0.728904, 1.20841", \
            "0.0244157, 0.0300898, 0.0414595, 0.0637658, 0.110333, 0.169275, 0.269713, 0.441364, 0.7289, 1.20841", \
            "0.0244225, 0.0300964, 0.0414647, 0.0637719, 0.110338, 0.169283, 0.269715, 0.44137, 0.728936, 1.20843", \
            "0.024457, 0.030131, 0.0414979, 0.0637964, 0.11035, 0.169286, 0.269718, 0.441365, 0.728932, 1.20847", \
            "0.0245009, 0.0301851, 0.0415607, 0.0638653, 0.110405, 0.169339, 0.269734, 0.44137, 0.728936, 1.20848", \
            "0.0245169, 0.0302385, 0.0415977, 0.0638771, 0.110462, 0.169388, 0.269776, 0.441381, 0.728917, 1.20847", \
            "0.0248322, 0.0306778, 0.0417569, 0.0638379, 0.110397, 0.16931, 0.269759, 0.441363, 0.728913, 1.20842" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135901, 0.144272, 0.159418, 0.1848, 0.225256, 0.264777, 0.324109, 0.419775, 0.577751, 0.840579", \
            "0.169168, 0.177544, 0.19269, 0.218079, 0.258558, 0.298095, 0.357446, 0.453155, 0.611232, 0.874284", \
            "0.196022, 0.204384, 0.219505, 0.244879, 0.285377, 0.324931, 0.384298, 0.480024, 0.638135, 0.901288", \
            "0.23621, 0.244562, 0.259665, 0.285043, 0.325596, 0.36518, 0.424569, 0.520307, 0.678421, 0.941544", \
            "0.293706, 0.302043, 0.317107, 0.342456, 0.383038, 0.422666, 0.482098, 0.57788, 0.736018, 0.999153", \
            "0.373727, 0.382246, 0.397512, 0.423022, 0.463748, 0.503441, 0.562933, 0.658744, 0.816898, 1.08005", \
            "0.481833, 0.491231, 0.507621, 0.534213, 0.575708, 0.615656, 0.675297, 0.771185, 0.929377, 1.19253" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0312458, 0.0373635, 0.0485966, 0.0676574, 0.100948, 0.141047, 0.210946, 0.334444, 0.545848, 0.901376", \
            "0.0312966, 0.0374164, 0.0486528, 0.0677097, 0.100978, 0.141064, 0.210953, 0.334452, 0.545881, 0.90142", \
            "0.0313096, 0.0374402, 0.048693, 0.0677592, 0.101011, 0.141077, 0.210955, 0.334454, 0.545884, 0.901409", \
            "0.0314798, 0.0376195, 0.0488811, 0.0679501, 0.101131, 0.141136, 0.210984, 0.334462, 0.545886, 0.901409", \
            "0.0319086, 0.0380061, 0.0491984, 0.0681912, 0.101287, 0.141237, 0.211055, 0.334501, 0.545916, 0.901428", \
            "0.0339042, 0.039818, 0.0506557, 0.0692185, 0.101818, 0.141543, 0.2112, 0.334565, 0.545937, 0.901469", \
            "0.0399657, 0.0455081, 0.0558109, 0.0731729, 0.10413, 0.142966, 0.21196, 0.334907, 0.546065, 0.901471" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "!D&RESET_B";
        sdf_cond : "D == 1'b0 && RESET_B == 1'b1";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122176, 0.128915, 0.141368, 0.163585, 0.203804, 0.2482, 0.319749, 0.438906, 0.637175, 0.967411", \
            "0.15567, 0.162409, 0.174861, 0.197075, 0.237285, 0.28168, 0.353241, 0.472441, 0.670819, 1.00129", \
            "0.18212, 0.188861, 0.201317, 0.223532, 0.263736, 0.308125, 0.379687, 0.498898, 0.697319, 1.02789", \
            "0.220597, 0.227345, 0.239812, 0.262035, 0.302229, 0.346612, 0.418168, 0.537374, 0.735783, 1.06633", \
            "0.273584, 0.280334, 0.29281, 0.315046, 0.355258, 0.39965, 0.471203, 0.590408, 0.788811, 1.11934", \
            "0.343306, 0.350027, 0.362463, 0.384676, 0.424884, 0.469286, 0.540849, 0.66006, 0.858448, 1.18898", \
            "0.433232, 0.439918, 0.452279, 0.474358, 0.514429, 0.558817, 0.63035, 0.749561, 0.947969, 1.27849" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244274, 0.0301036, 0.0414751, 0.0637795, 0.110337, 0.169276, 0.269712, 0.441367, 0.728904, 1.20841", \
            "0.0244157, 0.0300898, 0.0414595, 0.0637658, 0.110333, 0.169275, 0.269713, 0.441364, 0.7289, 1.20841", \
            "0.0244225, 0.0300964, 0.0414647, 0.0637719, 0.110338, 0.169283, 0.269715, 0.44137, 0.728936, 1.20843", \
            "0.024457, 0.030131, 0.0414979, 0.0637964, 0.11035, 0.169286, 0.269718, 0.441365, 0.728932, 1.20847", \
            "0.0245009, 0.0301851, 0.0415607, 0.0638653, 0.110405, 0.169339, 0.269734, 0.44137, 0.728936, 1.20848", \
            "0.0245169, 0.0302385, 0.0415977, 0.0638771, 0.110462, 0.169388, 0.269776, 0.441381, 0.728917, 1.20847", \
            "0.0248322, 0.0306778, 0.0417569, 0.0638379, 0.110397, 0.16931, 0.269759, 0.441363, 0.728913, 1.20842" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "D&RESET_B";
        sdf_cond : "D == 1'b1 && RESET_B == 1'b1";
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135901, 0.144272, 0.159418, 0.1848, 0.225256, 0.264777, 0.324109, 0.419775, 0.577751, 0.840579", \
            "0.169168, 0.177544, 0.19269, 0.218079, 0.258558, 0.298095, 0.357446, 0.453155, 0.611232, 0.874284", \
            "0.196022, 0.204384, 0.219505, 0.244879, 0.285377, 0.324931, 0.384298, 0.480024, 0.638135, 0.901288", \
            "0.23621, 0.244562, 0.259665, 0.285043, 0.325596, 0.36518, 0.424569, 0.520307, 0.678421, 0.941544", \
            "0.293706, 0.302043, 0.317107, 0.342456, 0.383038, 0.422666, 0.482098, 0.57788, 0.736018, 0.999153", \
            "0.373727, 0.382246, 0.397512, 0.423022, 0.463748, 0.503441, 0.562933, 0.658744, 0.816898, 1.08005", \
            "0.481833, 0.491231, 0.507621, 0.534213, 0.575708, 0.615656, 0.675297, 0.771185, 0.929377, 1.19253" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0312458, 0.0373635, 0.0485966, 0.0676574, 0.100948, 0.141047, 0.210946, 0.334444, 0.545848, 0.901376", \
            "0.0312966, 0.0374164, 0.0486528, 0.0677097, 0.100978, 0.141064, 0.210953, 0.334452, 0.545881, 0.90142", \
            "0.0313096, 0.0374402, 0.048693, 0.0677592, 0.101011, 0.141077, 0.210955, 0.334454, 0.545884, 0.901409", \
            "0.0314798, 0.0376195, 0.0488811, 0.0679501, 0.101131, 0.141136, 0.210984, 0.334462, 0.545886, 0.901409", \
            "0.0319086, 0.0380061, 0.0491984, 0.0681912, 0.101287, 0.141237, 0.211055, 0.334501, 0.545916, 0.901428", \
            "0.0339042, 0.039818, 0.0506557, 0.0692185, 0.101818, 0.141543, 0.2112, 0.334565, 0.545937, 0.901469", \
            "0.0399657, 0.0455081, 0.0558109, 0.0731729, 0.10413, 0.142966, 0.21196, 0.334907, 0.546065, 0.901471" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.195556, 0.204521, 0.220529, 0.24726, 0.2919, 0.338231, 0.410718, 0.530202, 0.728606, 1.05888", \
            "0.228895, 0.237615, 0.253625, 0.280356, 0.324997, 0.371336, 0.443842, 0.563371, 0.761902, 1.09245", \
            "0.262443, 0.2691, 0.282588, 0.309318, 0.353956, 0.400296, 0.472808, 0.592348, 0.790888, 1.12147", \
            "0.323775, 0.330436, 0.342588, 0.364125, 0.40344, 0.447617, 0.519173, 0.638392, 0.836762, 1.16718", \
            "0.416712, 0.423446, 0.435679, 0.457268, 0.49658, 0.540733, 0.612295, 0.731542, 0.929947, 1.2604", \
            "0.544681, 0.551583, 0.564017, 0.58577, 0.62515, 0.669301, 0.740847, 0.860078, 1.05845, 1.38891", \
            "0.715165, 0.72239, 0.735175, 0.75723, 0.79674, 0.840878, 0.912392, 1.03162, 1.23001, 1.56043" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354896, 0.0420781, 0.0541719, 0.0762112, 0.120306, 0.176678, 0.274699, 0.444685, 0.7316, 1.21097", \
            "0.0354914, 0.0420794, 0.0541744, 0.0762139, 0.120309, 0.17668, 0.274698, 0.444685, 0.731594, 1.21099", \
            "0.0354953, 0.0420836, 0.0541775, 0.0762176, 0.120314, 0.176683, 0.274699, 0.444687, 0.731601, 1.211", \
            "0.0355675, 0.0421456, 0.0542298, 0.076257, 0.120344, 0.176698, 0.274709, 0.444691, 0.731602, 1.21097", \
            "0.0357417, 0.0423171, 0.054376, 0.076371, 0.120391, 0.17669, 0.274679, 0.444663, 0.731604, 1.21101", \
            "0.036246, 0.0427683, 0.0547857, 0.0766625, 0.120604, 0.1768, 0.274703, 0.444597, 0.731477, 1.21093", \
            "0.0375573, 0.0438047, 0.0556654, 0.0773442, 0.120965, 0.176987, 0.274816, 0.444644, 0.731492, 1.21086" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "!CLK&!D";
        sdf_cond : "CLK == 1'b0 && D == 1'b0";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.195556, 0.204521, 0.220529, 0.24726, 0.2919, 0.338231, 0.410718, 0.530202, 0.728606, 1.05888", \
            "0.228649, 0.237615, 0.253625, 0.280356, 0.324997, 0.371336, 0.443842, 0.563371, 0.761902, 1.09245", \
            "0.257614, 0.26658, 0.282588, 0.309318, 0.353956, 0.400296, 0.472808, 0.592348, 0.790888, 1.12147", \
            "0.301032, 0.310005, 0.326018, 0.352746, 0.397378, 0.443718, 0.516237, 0.635779, 0.834323, 1.16487", \
            "0.362613, 0.371604, 0.387638, 0.414377, 0.458996, 0.505313, 0.577811, 0.697361, 0.89591, 1.22647", \
            "0.448158, 0.457194, 0.473281, 0.500062, 0.544706, 0.591043, 0.663555, 0.783086, 0.981586, 1.31212", \
            "0.56691, 0.576064, 0.592264, 0.619151, 0.663822, 0.710165, 0.782663, 0.902218, 1.10077, 1.43128" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354896, 0.0420781, 0.0541719, 0.0762112, 0.120306, 0.176678, 0.274699, 0.444685, 0.7316, 1.21096", \
            "0.0354914, 0.0420794, 0.0541744, 0.0762139, 0.120309, 0.17668, 0.274698, 0.444684, 0.731594, 1.21099", \
            "0.0354953, 0.0420836, 0.0541775, 0.0762176, 0.120314, 0.176683, 0.274698, 0.444686, 0.731601, 1.211", \
            "0.0355675, 0.0421456, 0.0542298, 0.076257, 0.120344, 0.176698, 0.274709, 0.444691, 0.731602, 1.21096", \
            "0.0357417, 0.0423171, 0.054376, 0.076371, 0.120391, 0.17669, 0.274679, 0.44466, 0.731604, 1.21101", \
            "0.036246, 0.0427683, 0.0547857, 0.0766625, 0.120604, 0.1768, 0.274702, 0.444597, 0.731477, 1.21093", \
            "0.0375573, 0.0438047, 0.0556654, 0.0773442, 0.120965, 0.176987, 0.274816, 0.444641, 0.731492, 1.21086" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "!CLK&D";
        sdf_cond : "CLK == 1'b0 && D == 1'b1";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.195328, 0.204291, 0.2203, 0.247031, 0.29167, 0.338001, 0.410488, 0.529973, 0.728369, 1.05865", \
            "0.228428, 0.237393, 0.253402, 0.280131, 0.32477, 0.371109, 0.443615, 0.563145, 0.761673, 1.09223", \
            "0.257362, 0.266327, 0.282335, 0.309063, 0.353698, 0.400035, 0.472548, 0.592088, 0.790623, 1.12121", \
            "0.300721, 0.309691, 0.325703, 0.352427, 0.397055, 0.443393, 0.515912, 0.635453, 0.833995, 1.16455", \
            "0.362235, 0.371216, 0.387243, 0.413976, 0.458589, 0.504905, 0.5774, 0.696952, 0.895498, 1.22605", \
            "0.447776, 0.456797, 0.472863, 0.499631, 0.544265, 0.590599, 0.663109, 0.782641, 0.981138, 1.31167", \
            "0.566607, 0.575748, 0.591936, 0.618797, 0.663457, 0.709795, 0.782288, 0.901852, 1.1004, 1.4309" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354726, 0.0420622, 0.0541582, 0.0762005, 0.1203, 0.176675, 0.274698, 0.444684, 0.731587, 1.21097", \
            "0.0354741, 0.042064, 0.0541588, 0.0762035, 0.120304, 0.176677, 0.274697, 0.444685, 0.731588, 1.21097", \
            "0.0354748, 0.0420655, 0.0541618, 0.076208, 0.120308, 0.17668, 0.274699, 0.444687, 0.731597, 1.21096", \
            "0.0355323, 0.0421176, 0.0541991, 0.0762392, 0.120334, 0.176694, 0.274708, 0.444689, 0.731602, 1.21097", \
            "0.0356799, 0.0422592, 0.0543349, 0.0763312, 0.120373, 0.176677, 0.274675, 0.444663, 0.731604, 1.21101", \
            "0.036141, 0.0426669, 0.0547076, 0.0766166, 0.120577, 0.176796, 0.274703, 0.444597, 0.731473, 1.21093", \
            "0.0374721, 0.043741, 0.0556028, 0.0772774, 0.120945, 0.176983, 0.274809, 0.444644, 0.731488, 1.21084" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "CLK&!D";
        sdf_cond : "CLK == 1'b1 && D == 1'b0";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.195198, 0.201856, 0.21401, 0.235565, 0.274909, 0.319089, 0.390612, 0.509754, 0.70796, 1.03802", \
            "0.228895, 0.235551, 0.247705, 0.269259, 0.308601, 0.352785, 0.424324, 0.543511, 0.741846, 1.07223", \
            "0.262443, 0.2691, 0.281254, 0.302804, 0.342139, 0.386322, 0.457866, 0.577065, 0.775414, 1.10581", \
            "0.323775, 0.330436, 0.342588, 0.364125, 0.40344, 0.447617, 0.519173, 0.638392, 0.836762, 1.16718", \
            "0.416712, 0.423446, 0.435679, 0.457268, 0.49658, 0.540733, 0.612295, 0.731542, 0.929947, 1.26039", \
            "0.544675, 0.551578, 0.564011, 0.585765, 0.625145, 0.669296, 0.740841, 0.860073, 1.05845, 1.3889", \
            "0.715155, 0.722379, 0.735164, 0.75722, 0.79673, 0.840868, 0.912381, 1.03161, 1.23, 1.56041" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0247658, 0.0301153, 0.0408287, 0.062292, 0.108853, 0.168299, 0.269373, 0.441299, 0.728927, 1.20844", \
            "0.0247733, 0.0301215, 0.0408347, 0.0622978, 0.108855, 0.168299, 0.269369, 0.441297, 0.728923, 1.20847", \
            "0.0247882, 0.030133, 0.0408442, 0.0623056, 0.10886, 0.168302, 0.269371, 0.441297, 0.728917, 1.2084", \
            "0.0249017, 0.0302387, 0.0409337, 0.0623749, 0.108898, 0.168315, 0.269373, 0.441295, 0.728915, 1.20845", \
            "0.025589, 0.0308701, 0.0414637, 0.0627202, 0.109041, 0.168362, 0.26937, 0.441297, 0.728911, 1.20846", \
            "0.0270065, 0.032149, 0.0425533, 0.063484, 0.109431, 0.168522, 0.269375, 0.441222, 0.728839, 1.20841", \
            "0.0293992, 0.0345405, 0.0444997, 0.0647823, 0.11009, 0.168824, 0.269517, 0.441266, 0.728788, 1.20822" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "CLK&D";
        sdf_cond : "CLK == 1'b1 && D == 1'b1";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.195174, 0.201829, 0.213984, 0.235539, 0.274882, 0.319063, 0.390586, 0.509728, 0.707932, 1.03799", \
            "0.228872, 0.23553, 0.247683, 0.269235, 0.308578, 0.352762, 0.424301, 0.543489, 0.741823, 1.07221", \
            "0.262426, 0.26908, 0.281233, 0.302783, 0.342118, 0.386301, 0.457845, 0.577045, 0.775394, 1.10579", \
            "0.323762, 0.330423, 0.342575, 0.364113, 0.403427, 0.447604, 0.51916, 0.638379, 0.836749, 1.16717", \
            "0.416709, 0.423443, 0.435676, 0.457265, 0.496577, 0.54073, 0.612292, 0.731539, 0.929945, 1.2604", \
            "0.544681, 0.551583, 0.564017, 0.58577, 0.62515, 0.669301, 0.740847, 0.860078, 1.05845, 1.38891", \
            "0.715165, 0.72239, 0.735175, 0.75723, 0.79674, 0.840878, 0.912392, 1.03162, 1.23001, 1.56043" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0247663, 0.0301156, 0.0408288, 0.0622921, 0.108852, 0.168299, 0.269372, 0.441298, 0.728926, 1.20843", \
            "0.0247738, 0.0301222, 0.040835, 0.0622981, 0.108855, 0.168299, 0.269368, 0.441297, 0.728922, 1.20846", \
            "0.0247885, 0.0301337, 0.0408442, 0.0623059, 0.10886, 0.168302, 0.26937, 0.441296, 0.728917, 1.2084", \
            "0.0249017, 0.0302392, 0.0409338, 0.0623751, 0.108898, 0.168315, 0.269372, 0.441295, 0.728914, 1.20844", \
            "0.0255896, 0.0308706, 0.0414642, 0.0627206, 0.109041, 0.168363, 0.26937, 0.441297, 0.728911, 1.20846", \
            "0.0270075, 0.0321498, 0.0425537, 0.0634843, 0.109431, 0.168522, 0.269375, 0.441222, 0.728839, 1.20841", \
            "0.0294011, 0.0345413, 0.0445012, 0.0647834, 0.11009, 0.168824, 0.269517, 0.441266, 0.728784, 1.20831" \
          );
        }
      }
    }
  }
}
