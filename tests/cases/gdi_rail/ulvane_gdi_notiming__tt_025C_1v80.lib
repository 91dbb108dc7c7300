/* ulvane_gdi_notiming__tt_025C_1v80: ulvane_gdi_case__tt_025C_1v80 without D's timing from BIN */
library (ulvane_gdi_notiming__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 40;
  slew_upper_threshold_pct_fall : 56;
  cell (ul_axs3_1) {
    area : 10.0096;
    pin (BIN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (D) {
      direction : output;
      function : "!X | !Y | BIN";
      timing () {
        related_pin : X;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (case_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3, 3.01, 3.02, 3.03, 3.04, 3.05, 3.06", \
                  "3.1, 3.11, 3.12, 3.13, 3.14, 3.15, 3.16", \
                  "3.2, 3.21, 3.22, 3.23, 3.24, 3.25, 3.26", \
                  "3.3, 3.31, 3.32, 3.33, 3.34, 3.35, 3.36", \
                  "3.4, 3.41, 3.42, 3.43, 3.44, 3.45, 3.46", \
                  "3.5, 3.51, 3.52, 3.53, 3.54, 3.55, 3.56", \
                  "3.6, 3.61, 3.62, 3.63, 3.64, 3.65, 3.66");
        }
        fall_transition (case_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4, 4.01, 4.02, 4.03, 4.04, 4.05, 4.06", \
                  "4.1, 4.11, 4.12, 4.13, 4.14, 4.15, 4.16", \
                  "4.2, 4.21, 4.22, 4.23, 4.24, 4.25, 4.26", \
                  "4.3, 4.31, 4.32, 4.33, 4.34, 4.35, 4.36", \
                  "4.4, 4.41, 4.42, 4.43, 4.44, 4.45, 4.46", \
                  "4.5, 4.51, 4.52, 4.53, 4.54, 4.55, 4.56", \
                  "4.6, 4.61, 4.62, 4.63, 4.64, 4.65, 4.66");
        }
      }
    }
  }
}
