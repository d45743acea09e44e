/* Plain library cut to what the extracted checks read: sg13g2_inv_1 pin A capacitance and sg13g2_nand4_1 A to Y cell_fall on 3x3 points around 100 ps and 20 fF */
library (utsens_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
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
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0576, 0.0966, 0.174");
    index_2 ("0.0106393, 0.0234, 0.039");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0037489;
      rise_capacitance : 0.00374878;
      fall_capacitance : 0.00374903;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (sg13g2_nand4_1) {
    area : 10.8864;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B | !C | !D";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template_3x3) {
          index_1 ("0.0576, 0.0966, 0.174");
          index_2 ("0.0106393, 0.0234, 0.039");
          values ( \
            "0.148317, 0.249494, 0.372201", \
            "0.160499, 0.261764, 0.384659", \
            "0.186308, 0.287088, 0.409956" \
          );
        }
      }
    }
  }
}
