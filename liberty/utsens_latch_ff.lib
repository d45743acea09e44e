/* Do not edit, rerun the command that wrote this file: utsens liberty --cells liberty/latch_cells.txt -o build/release/lib/utsens_latch_ff.lib --corner ff */
library (utsens_latch_ff) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
  utsens_tau_ps : 9.20896;
  lu_table_template (constraint_template_7x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (constraint_template_10x13) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
  }
  lu_table_template (constraint_template_9x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
    index_2 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (constraint_template_12x11) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
    index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (width_template_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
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
      capacitance : 0.00295304;
      rise_capacitance : 0.002953;
      fall_capacitance : 0.00295308;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x8) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0628125, 0.0574882, 0.0557795, 0.056767, 0.0629954, 0.0796875, 0.137813, 0.235938", \
            "0.08355, 0.0779494, 0.0767479, 0.0764465, 0.0805119, 0.0935589, 0.140627, 0.222768", \
            "0.0974472, 0.0915938, 0.0893562, 0.0892857, 0.0919973, 0.10248, 0.143812, 0.216537", \
            "0.116753, 0.111178, 0.109218, 0.10754, 0.108472, 0.116283, 0.149622, 0.210755", \
            "0.145313, 0.139101, 0.136506, 0.133017, 0.132995, 0.137187, 0.160312, 0.207188", \
            "0.201562, 0.194709, 0.191471, 0.185608, 0.181326, 0.179687, 0.189062, 0.215938", \
            "0.262812, 0.2556, 0.252002, 0.244222, 0.237843, 0.230937, 0.230312, 0.243438" \
          );
        }
        fall_constraint (constraint_template_10x13) {
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.0307031, 0.00852734, -0.00664844, -0.0178242, -0.02675, -0.0412266, -0.0532031, -0.0676711, -0.0803192, -0.100859, -0.114751, -0.127671, -0.149766", \
            "0.0419466, 0.0196883, 0.00455496, -0.00667209, -0.0156804, -0.0301736, -0.042073, -0.05698, -0.069407, -0.0900747, -0.104701, -0.117739, -0.139954", \
            "0.05069, 0.0283492, 0.0130084, 0.00173003, -0.00736079, -0.0221206, -0.0339428, -0.048789, -0.0616925, -0.0826953, -0.0971508, -0.110307, -0.132641", \
            "0.0632309, 0.040725, 0.0252192, 0.0137133, 0.00445744, -0.0104605, -0.0226285, -0.037781, -0.0504399, -0.0719054, -0.0869247, -0.100318, -0.12386", \
            "0.0808008, 0.0578398, 0.0418789, 0.030168, 0.020707, 0.00534766, -0.00701172, -0.0225284, -0.0355451, -0.057429, -0.0729993, -0.0864446, -0.110657", \
            "0.103828, 0.079859, 0.0636926, 0.0517682, 0.0420937, 0.0262266, 0.0133594, -0.0026674, -0.0161942, -0.0386719, -0.0548503, -0.0689037, -0.0938281", \
            "0.127402, 0.102725, 0.0855058, 0.0733291, 0.0634023, 0.0468716, 0.0334219, 0.0169004, 0.00287891, -0.0205391, -0.0369531, -0.0517422, -0.0771444", \
            "0.143203, 0.118587, 0.101428, 0.0884384, 0.0785871, 0.0616202, 0.0477344, 0.0308242, 0.0164141, -0.00765625, -0.0245078, -0.0394844, -0.0653125", \
            "0.163636, 0.138341, 0.120504, 0.10728, 0.0963058, 0.0787183, 0.065003, 0.0471695, 0.0323359, 0.0075625, -0.00978125, -0.025125, -0.0520846", \
            "0.176328, 0.150865, 0.132945, 0.119687, 0.108679, 0.091041, 0.0764844, 0.0585908, 0.0436269, 0.0182812, 0.000445312, -0.0152656, -0.0428125" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template_9x8) {
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.058125, -0.0524256, -0.0500235, -0.0470525, -0.0434094, -0.0367969, -0.0217187, -0.0034375", \
            "-0.0697843, -0.0640452, -0.0616034, -0.0588458, -0.0548468, -0.0486633, -0.0333212, -0.0150905", \
            "-0.0789435, -0.0731648, -0.0706833, -0.0675536, -0.0637842, -0.0575297, -0.0424237, -0.0239934", \
            "-0.0924184, -0.0867821, -0.0835795, -0.0807112, -0.0768154, -0.0703466, -0.0556287, -0.0370494", \
            "-0.112174, -0.105775, -0.102672, -0.0993329, -0.0949193, -0.0886585, -0.074314, -0.0556612", \
            "-0.139687, -0.133326, -0.130262, -0.125967, -0.120943, -0.113984, -0.100156, -0.081875", \
            "-0.170385, -0.16362, -0.160152, -0.155049, -0.149359, -0.142182, -0.127729, -0.10965", \
            "-0.195, -0.187793, -0.183883, -0.177896, -0.171981, -0.164297, -0.149219, -0.130937", \
            "-0.255312, -0.247665, -0.243315, -0.236449, -0.228773, -0.219609, -0.204531, -0.18625" \
          );
        }
        fall_constraint (constraint_template_12x11) {
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0241406, -0.00242969, 0.0124063, 0.0325781, 0.0471643, 0.0592969, 0.0744209, 0.0875429, 0.109609, 0.140132, 0.164922", \
            "-0.0355956, -0.0137876, 0.000989132, 0.0209957, 0.0357799, 0.0479698, 0.0630621, 0.0761395, 0.0986667, 0.129228, 0.154295", \
            "-0.0445505, -0.0223955, -0.00755299, 0.0126633, 0.0273955, 0.0396428, 0.054837, 0.0680013, 0.090224, 0.120825, 0.146169", \
            "-0.0569605, -0.0346113, -0.0196372, 0.000748522, 0.0156267, 0.0279888, 0.0432985, 0.0565051, 0.0788841, 0.109563, 0.134724", \
            "-0.0741911, -0.0514453, -0.0360915, -0.0153669, -0.000196698, 0.0122698, 0.0279349, 0.04135, 0.0640415, 0.0948766, 0.120172", \
            "-0.0870204, -0.0638576, -0.0482115, -0.0269605, -0.0115921, 0.00101016, 0.016873, 0.0304233, 0.0531148, 0.0841061, 0.109461", \
            "-0.0963281, -0.073669, -0.0578849, -0.0363984, -0.0207067, -0.00796875, 0.00802925, 0.0216522, 0.0448437, 0.0759913, 0.101406", \
            "-0.108949, -0.0858077, -0.0696519, -0.0477183, -0.0317786, -0.0189176, -0.00259751, 0.0112226, 0.0343867, 0.0656236, 0.0923863", \
            "-0.11907, -0.0951874, -0.0792472, -0.0570382, -0.0408505, -0.0276165, -0.0112868, 0.00279297, 0.0264297, 0.0577558, 0.084037", \
            "-0.134766, -0.111069, -0.0943573, -0.0715623, -0.0549137, -0.0417187, -0.0247227, -0.0104766, 0.0135156, 0.0456007, 0.0719531", \
            "-0.153172, -0.129202, -0.112217, -0.0888748, -0.0716793, -0.0579375, -0.0406289, -0.0260703, -0.00145312, 0.031507, 0.0587009", \
            "-0.166953, -0.142465, -0.124962, -0.100938, -0.083508, -0.0695312, -0.0517227, -0.0366641, -0.0117969, 0.0216719, 0.0491406" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.00340224;
      rise_capacitance : 0.0034022;
      fall_capacitance : 0.00340228;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.050625, 0.500625, 1.14563, 2.21563" \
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
            "0.110687, 0.113682, 0.119289, 0.130232, 0.153041, 0.180489, 0.225672, 0.301203, 0.427041, 0.636769", \
            "0.135624, 0.138624, 0.144235, 0.155176, 0.177986, 0.205441, 0.250632, 0.326181, 0.452072, 0.661979", \
            "0.15106, 0.15406, 0.159669, 0.17061, 0.193422, 0.220873, 0.266057, 0.341588, 0.467386, 0.677024", \
            "0.173373, 0.176376, 0.181986, 0.192925, 0.215733, 0.243189, 0.28838, 0.363931, 0.489791, 0.699596", \
            "0.205329, 0.208339, 0.21396, 0.224899, 0.247708, 0.275163, 0.320358, 0.395907, 0.52177, 0.731588", \
            "0.250441, 0.253474, 0.259117, 0.270065, 0.292861, 0.320321, 0.365537, 0.441102, 0.566979, 0.776806", \
            "0.313478, 0.316727, 0.322413, 0.333321, 0.35611, 0.383595, 0.428778, 0.504358, 0.630262, 0.840057" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110881, 0.0136771, 0.0195909, 0.0335031, 0.0655594, 0.105324, 0.171314, 0.281899, 0.466332, 0.773672", \
            "0.0110949, 0.0136839, 0.0195937, 0.0335039, 0.0655618, 0.105325, 0.171316, 0.281923, 0.466346, 0.773667", \
            "0.0111075, 0.0136957, 0.0196075, 0.0335113, 0.0655645, 0.105329, 0.171318, 0.281928, 0.466342, 0.773695", \
            "0.0111358, 0.0137206, 0.0196211, 0.0335132, 0.0655667, 0.105328, 0.171316, 0.281934, 0.466346, 0.7737", \
            "0.0112258, 0.0138405, 0.0196761, 0.0335655, 0.0655859, 0.105336, 0.171323, 0.281895, 0.466316, 0.773699", \
            "0.0117362, 0.0140866, 0.0199052, 0.0337021, 0.0656385, 0.105377, 0.171325, 0.281937, 0.466353, 0.773687", \
            "0.0132035, 0.0153474, 0.0208208, 0.0341718, 0.065803, 0.105487, 0.1714, 0.281992, 0.46636, 0.773745" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099204, 0.102062, 0.10731, 0.117064, 0.136473, 0.159512, 0.19736, 0.260612, 0.366016, 0.541728", \
            "0.123301, 0.12616, 0.131408, 0.141163, 0.160576, 0.183619, 0.221478, 0.284744, 0.390155, 0.565966", \
            "0.137351, 0.14021, 0.145459, 0.155218, 0.174634, 0.197678, 0.235535, 0.298796, 0.404183, 0.579896", \
            "0.156563, 0.159426, 0.164677, 0.174437, 0.193855, 0.216902, 0.25476, 0.318024, 0.423412, 0.599106", \
            "0.181772, 0.184639, 0.1899, 0.199667, 0.219091, 0.242144, 0.280008, 0.343273, 0.448645, 0.624312", \
            "0.212727, 0.215615, 0.220904, 0.2307, 0.250142, 0.273201, 0.31107, 0.374345, 0.479733, 0.655372", \
            "0.246886, 0.24986, 0.255229, 0.265052, 0.284521, 0.307597, 0.345465, 0.408751, 0.51416, 0.689836" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0099361, 0.0122119, 0.0171162, 0.0280958, 0.0531572, 0.0845064, 0.136809, 0.224622, 0.371038, 0.615095", \
            "0.00994612, 0.0122212, 0.0171281, 0.0281032, 0.0531595, 0.0845046, 0.136806, 0.224627, 0.37104, 0.615103", \
            "0.00996083, 0.0122371, 0.017143, 0.0281131, 0.0531645, 0.0845123, 0.136811, 0.224626, 0.371067, 0.615121", \
            "0.0100069, 0.0122798, 0.017171, 0.0281357, 0.0531725, 0.0845156, 0.136816, 0.224624, 0.371065, 0.615118", \
            "0.0101393, 0.0123879, 0.0172407, 0.0281894, 0.0532052, 0.084536, 0.136827, 0.224629, 0.371047, 0.615115", \
            "0.0106317, 0.0127003, 0.0175907, 0.0283471, 0.0532795, 0.0845476, 0.136858, 0.224657, 0.37109, 0.615015", \
            "0.0121953, 0.0134135, 0.0181707, 0.0287624, 0.0535106, 0.0846801, 0.136908, 0.224659, 0.37109, 0.615196" \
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
            "0.110687, 0.113682, 0.119289, 0.130232, 0.153041, 0.180489, 0.225672, 0.301203, 0.427041, 0.636769", \
            "0.135624, 0.138624, 0.144235, 0.155176, 0.177986, 0.205441, 0.250632, 0.326181, 0.452072, 0.661979", \
            "0.15106, 0.15406, 0.159669, 0.17061, 0.193422, 0.220873, 0.266057, 0.341588, 0.467386, 0.677024", \
            "0.173373, 0.176376, 0.181986, 0.192925, 0.215733, 0.243189, 0.28838, 0.363931, 0.489791, 0.699596", \
            "0.205329, 0.208339, 0.21396, 0.224899, 0.247708, 0.275163, 0.320358, 0.395907, 0.52177, 0.731588", \
            "0.250441, 0.253474, 0.259117, 0.270065, 0.292861, 0.320321, 0.365537, 0.441102, 0.566979, 0.776806", \
            "0.313478, 0.316727, 0.322413, 0.333321, 0.35611, 0.383595, 0.428778, 0.504358, 0.630262, 0.840057" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110881, 0.0136771, 0.0195909, 0.0335031, 0.0655594, 0.105324, 0.171314, 0.281899, 0.466332, 0.773672", \
            "0.0110949, 0.0136839, 0.0195937, 0.0335039, 0.0655618, 0.105325, 0.171316, 0.281923, 0.466346, 0.773667", \
            "0.0111075, 0.0136957, 0.0196075, 0.0335113, 0.0655645, 0.105329, 0.171318, 0.281928, 0.466342, 0.773695", \
            "0.0111358, 0.0137206, 0.0196211, 0.0335132, 0.0655667, 0.105328, 0.171316, 0.281934, 0.466346, 0.7737", \
            "0.0112258, 0.0138405, 0.0196761, 0.0335655, 0.0655859, 0.105336, 0.171323, 0.281895, 0.466316, 0.773699", \
            "0.0117362, 0.0140866, 0.0199052, 0.0337021, 0.0656385, 0.105377, 0.171325, 0.281937, 0.466353, 0.773687", \
            "0.0132035, 0.0153474, 0.0208208, 0.0341718, 0.065803, 0.105487, 0.1714, 0.281992, 0.46636, 0.773745" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099204, 0.102062, 0.10731, 0.117064, 0.136473, 0.159512, 0.19736, 0.260612, 0.366016, 0.541728", \
            "0.123301, 0.12616, 0.131408, 0.141163, 0.160576, 0.183619, 0.221478, 0.284744, 0.390155, 0.565966", \
            "0.137351, 0.14021, 0.145459, 0.155218, 0.174634, 0.197678, 0.235535, 0.298796, 0.404183, 0.579896", \
            "0.156563, 0.159426, 0.164677, 0.174437, 0.193855, 0.216902, 0.25476, 0.318024, 0.423412, 0.599106", \
            "0.181772, 0.184639, 0.1899, 0.199667, 0.219091, 0.242144, 0.280008, 0.343273, 0.448645, 0.624312", \
            "0.212727, 0.215615, 0.220904, 0.2307, 0.250142, 0.273201, 0.31107, 0.374345, 0.479733, 0.655372", \
            "0.246886, 0.24986, 0.255229, 0.265052, 0.284521, 0.307597, 0.345465, 0.408751, 0.51416, 0.689836" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0099361, 0.0122119, 0.0171162, 0.0280958, 0.0531572, 0.0845064, 0.136809, 0.224622, 0.371038, 0.615095", \
            "0.00994612, 0.0122212, 0.0171281, 0.0281032, 0.0531595, 0.0845046, 0.136806, 0.224627, 0.37104, 0.615103", \
            "0.00996083, 0.0122371, 0.017143, 0.0281131, 0.0531645, 0.0845123, 0.136811, 0.224626, 0.371067, 0.615121", \
            "0.0100069, 0.0122798, 0.017171, 0.0281357, 0.0531725, 0.0845156, 0.136816, 0.224624, 0.371065, 0.615118", \
            "0.0101393, 0.0123879, 0.0172407, 0.0281894, 0.0532052, 0.084536, 0.136827, 0.224629, 0.371047, 0.615115", \
            "0.0106317, 0.0127003, 0.0175907, 0.0283471, 0.0532795, 0.0845476, 0.136858, 0.224657, 0.37109, 0.615015", \
            "0.0121953, 0.0134135, 0.0181707, 0.0287624, 0.0535106, 0.0846801, 0.136908, 0.224659, 0.37109, 0.615196" \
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
            "0.0945409, 0.0976227, 0.103323, 0.114305, 0.137119, 0.164562, 0.209734, 0.285242, 0.411014, 0.620499", \
            "0.119919, 0.123001, 0.128702, 0.139684, 0.162499, 0.189948, 0.235133, 0.310674, 0.436532, 0.646299", \
            "0.136279, 0.139366, 0.145069, 0.156047, 0.178863, 0.206315, 0.251502, 0.327043, 0.452896, 0.662705", \
            "0.15962, 0.162714, 0.168424, 0.179397, 0.202211, 0.229668, 0.274857, 0.350402, 0.47625, 0.686034", \
            "0.190758, 0.193882, 0.199617, 0.21059, 0.233404, 0.260862, 0.306063, 0.381612, 0.507447, 0.71717", \
            "0.228567, 0.231778, 0.2376, 0.248613, 0.271409, 0.29888, 0.344087, 0.419636, 0.545469, 0.755147", \
            "0.269432, 0.272862, 0.278963, 0.290102, 0.312838, 0.340288, 0.385505, 0.461063, 0.586873, 0.796477" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113046, 0.0139292, 0.0197977, 0.0335858, 0.0655712, 0.105326, 0.171316, 0.281924, 0.466306, 0.773664", \
            "0.0113198, 0.0139434, 0.0198053, 0.0335913, 0.0655717, 0.105327, 0.171314, 0.281929, 0.466338, 0.773677", \
            "0.0113535, 0.013973, 0.019826, 0.0336063, 0.0655794, 0.105331, 0.171318, 0.281927, 0.466341, 0.773716", \
            "0.0114568, 0.014055, 0.0198986, 0.0336289, 0.0655867, 0.105337, 0.17132, 0.281932, 0.466351, 0.773701", \
            "0.0117666, 0.0143396, 0.0200943, 0.0337343, 0.065626, 0.105356, 0.171333, 0.281945, 0.466336, 0.773706", \
            "0.0126788, 0.0150997, 0.0205618, 0.0340529, 0.0657044, 0.105412, 0.171339, 0.281949, 0.466328, 0.773704", \
            "0.0143215, 0.0169317, 0.0221814, 0.0349096, 0.0660159, 0.105515, 0.171452, 0.281987, 0.466386, 0.77372" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100891, 0.103874, 0.109228, 0.11903, 0.13845, 0.161489, 0.199337, 0.26258, 0.367957, 0.543465", \
            "0.126904, 0.129889, 0.135243, 0.145047, 0.16447, 0.187514, 0.225374, 0.288654, 0.394106, 0.569993", \
            "0.142737, 0.14572, 0.151073, 0.160876, 0.180298, 0.203341, 0.241199, 0.304468, 0.409872, 0.585653", \
            "0.164251, 0.167232, 0.172585, 0.182389, 0.201811, 0.224854, 0.262711, 0.325978, 0.431376, 0.607128", \
            "0.191433, 0.194417, 0.199775, 0.20958, 0.228998, 0.252043, 0.2899, 0.353163, 0.458557, 0.634232", \
            "0.223148, 0.226129, 0.2315, 0.241308, 0.260719, 0.283753, 0.321621, 0.384888, 0.490277, 0.665934", \
            "0.256273, 0.259304, 0.264677, 0.2745, 0.293884, 0.316889, 0.354773, 0.418021, 0.523412, 0.699118" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103467, 0.0126211, 0.0174147, 0.0282304, 0.0531925, 0.0845165, 0.136811, 0.224622, 0.371026, 0.61509", \
            "0.0103514, 0.0126246, 0.0174194, 0.0282327, 0.0531953, 0.0845178, 0.136811, 0.224627, 0.371055, 0.615068", \
            "0.0103559, 0.0126339, 0.0174289, 0.0282377, 0.0531956, 0.0845193, 0.136806, 0.224629, 0.37107, 0.615151", \
            "0.0103695, 0.012642, 0.0174437, 0.0282483, 0.0531994, 0.0845231, 0.136808, 0.224629, 0.371055, 0.615147", \
            "0.0104358, 0.0126818, 0.0174486, 0.0282758, 0.0532189, 0.084529, 0.136813, 0.224631, 0.371075, 0.615159", \
            "0.010751, 0.0128415, 0.0176836, 0.0283752, 0.0532645, 0.0845614, 0.136849, 0.224634, 0.371092, 0.615062", \
            "0.011221, 0.0138704, 0.018353, 0.0287538, 0.0533858, 0.084561, 0.136903, 0.22466, 0.37112, 0.615142" \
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
            "0.100891, 0.103874, 0.109228, 0.11903, 0.13845, 0.161489, 0.199337, 0.26258, 0.367957, 0.543465", \
            "0.126904, 0.129889, 0.135243, 0.145047, 0.16447, 0.187514, 0.225374, 0.288654, 0.394106, 0.569993", \
            "0.142737, 0.14572, 0.151073, 0.160876, 0.180298, 0.203341, 0.241199, 0.304468, 0.409872, 0.585653", \
            "0.164251, 0.167232, 0.172585, 0.182389, 0.201811, 0.224854, 0.262711, 0.325978, 0.431376, 0.607128", \
            "0.191433, 0.194417, 0.199775, 0.20958, 0.228998, 0.252043, 0.2899, 0.353163, 0.458557, 0.634232", \
            "0.223148, 0.226129, 0.2315, 0.241308, 0.260719, 0.283753, 0.321621, 0.384888, 0.490277, 0.665934", \
            "0.256273, 0.259304, 0.264677, 0.2745, 0.293884, 0.316889, 0.354773, 0.418021, 0.523412, 0.699118" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103467, 0.0126211, 0.0174147, 0.0282304, 0.0531925, 0.0845165, 0.136811, 0.224622, 0.371026, 0.61509", \
            "0.0103514, 0.0126246, 0.0174194, 0.0282327, 0.0531953, 0.0845178, 0.136811, 0.224627, 0.371055, 0.615068", \
            "0.0103559, 0.0126339, 0.0174289, 0.0282377, 0.0531956, 0.0845193, 0.136806, 0.224629, 0.37107, 0.615151", \
            "0.0103695, 0.012642, 0.0174437, 0.0282483, 0.0531994, 0.0845231, 0.136808, 0.224629, 0.371055, 0.615147", \
            "0.0104358, 0.0126818, 0.0174486, 0.0282758, 0.0532189, 0.084529, 0.136813, 0.224631, 0.371075, 0.615159", \
            "0.010751, 0.0128415, 0.0176836, 0.0283752, 0.0532645, 0.0845614, 0.136849, 0.224634, 0.371092, 0.615062", \
            "0.011221, 0.0138704, 0.018353, 0.0287538, 0.0533858, 0.084561, 0.136903, 0.22466, 0.37112, 0.615142" \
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
            "0.0945409, 0.0976227, 0.103323, 0.114305, 0.137119, 0.164562, 0.209734, 0.285242, 0.411014, 0.620499", \
            "0.119919, 0.123001, 0.128702, 0.139684, 0.162499, 0.189948, 0.235133, 0.310674, 0.436532, 0.646299", \
            "0.136279, 0.139366, 0.145069, 0.156047, 0.178863, 0.206315, 0.251502, 0.327043, 0.452896, 0.662705", \
            "0.15962, 0.162714, 0.168424, 0.179397, 0.202211, 0.229668, 0.274857, 0.350402, 0.47625, 0.686034", \
            "0.190758, 0.193882, 0.199617, 0.21059, 0.233404, 0.260862, 0.306063, 0.381612, 0.507447, 0.71717", \
            "0.228567, 0.231778, 0.2376, 0.248613, 0.271409, 0.29888, 0.344087, 0.419636, 0.545469, 0.755147", \
            "0.269432, 0.272862, 0.278963, 0.290102, 0.312838, 0.340288, 0.385505, 0.461063, 0.586873, 0.796477" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113046, 0.0139292, 0.0197977, 0.0335858, 0.0655712, 0.105326, 0.171316, 0.281924, 0.466306, 0.773664", \
            "0.0113198, 0.0139434, 0.0198053, 0.0335913, 0.0655717, 0.105327, 0.171314, 0.281929, 0.466338, 0.773677", \
            "0.0113535, 0.013973, 0.019826, 0.0336063, 0.0655794, 0.105331, 0.171318, 0.281927, 0.466341, 0.773716", \
            "0.0114568, 0.014055, 0.0198986, 0.0336289, 0.0655867, 0.105337, 0.17132, 0.281932, 0.466351, 0.773701", \
            "0.0117666, 0.0143396, 0.0200943, 0.0337343, 0.065626, 0.105356, 0.171333, 0.281945, 0.466336, 0.773706", \
            "0.0126788, 0.0150997, 0.0205618, 0.0340529, 0.0657044, 0.105412, 0.171339, 0.281949, 0.466328, 0.773704", \
            "0.0143215, 0.0169317, 0.0221814, 0.0349096, 0.0660159, 0.105515, 0.171452, 0.281987, 0.466386, 0.77372" \
          );
        }
      }
    }
  }
}
