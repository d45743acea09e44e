library (twin_cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typical;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (twin_xor2) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.08, 0.35", \
            "0.15, 0.45" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.04, 0.27", \
            "0.08, 0.31" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.11, 0.36", \
            "0.21, 0.46" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.05, 0.28", \
            "0.09, 0.33" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (delay_2x2) {
          values ( \
            "0.08, 0.35", \
            "0.15, 0.45" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.04, 0.27", \
            "0.08, 0.31" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.11, 0.36", \
            "0.21, 0.46" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.05, 0.28", \
            "0.09, 0.33" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.3", \
            "0.2, 0.4" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.05, 0.25", \
            "0.09, 0.29" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.32", \
            "0.22, 0.42" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.06, 0.26", \
            "0.1, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.35", \
            "0.2, 0.45" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.05, 0.27", \
            "0.09, 0.31" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.36", \
            "0.22, 0.46" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.06, 0.28", \
            "0.1, 0.33" \
          );
        }
      }
    }
  }
}
