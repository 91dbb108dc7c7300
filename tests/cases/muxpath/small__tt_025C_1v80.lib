/* a made-up library for tests/test_muxpath.py: two by two tables whose lookups are worked by hand there; the S
   negative_unate arc and the hold check hold 0.9 everywhere, so a sum that reads them shows */
library (small__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.002, 0.006");
  }
  lu_table_template (setup_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  cell (ul_tgmux2_1) {
    pin (A0) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0025;
    }
    pin (S) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "(!S&A0) | (S&A1)";
      timing () {
        related_pin : A0;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.05, 0.09", "0.07, 0.13");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.12", "0.08, 0.16");
        }
        cell_fall (delay_2x2) {
          values ("0.04, 0.08", "0.06, 0.10");
        }
        fall_transition (delay_2x2) {
          values ("0.03, 0.09", "0.05, 0.11");
        }
      }
      timing () {
        related_pin : S;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.10, 0.14", "0.12, 0.18");
        }
        rise_transition (delay_2x2) {
          values ("0.06, 0.14", "0.10, 0.18");
        }
        cell_fall (delay_2x2) {
          values ("0.10, 0.14", "0.12, 0.18");
        }
        fall_transition (delay_2x2) {
          values ("0.06, 0.14", "0.10, 0.18");
        }
      }
      timing () {
        related_pin : S;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        rise_transition (delay_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        cell_fall (delay_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_transition (delay_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
    }
  }
  cell (ul_dfrsbq_1) {
    pin (D) {
      direction : input;
      capacitance : 0.006;
      rise_capacitance : 0.004;
      fall_capacitance : 0.006;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (setup_2x2) {
          values ("0.20, 0.30", "0.25, 0.40");
        }
        fall_constraint (setup_2x2) {
          values ("0.22, 0.26", "0.30, 0.34");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (setup_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_constraint (setup_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
    }
  }
}
