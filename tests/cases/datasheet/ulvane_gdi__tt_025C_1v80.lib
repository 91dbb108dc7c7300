/* ulvane_gdi__tt_025C_1v80: a fictitious cell, a test case for python -m ulvane.datasheet */
library (ulvane_gdi__tt_025C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 40;
  slew_upper_threshold_pct_rise : 56;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 40;
  slew_upper_threshold_pct_fall : 56;
  lu_table_template (ul_case_1_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.004, 0.016");
  }
  power_lut_template (ul_case_1_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (ul_case_1) {
    area : 4.416;
    cell_leakage_power : 0.006;
    leakage_power () {
      when : "!A&!B";
      value : 0.004;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.012;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.002;
    }
    leakage_power () {
      when : "A&B";
      value : 0.006;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0019;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0028;
    }
    pin (BOUT) {
      direction : output;
      function : "A | B";
      max_capacitance : 0.016;
      timing () {
        related_pin : A;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.05, 0.1, 0.2", \
                  "0.08, 0.13, 0.23", \
                  "0.15, 0.2, 0.3");
        }
        rise_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.02, 0.05, 0.12", \
                  "0.04, 0.07, 0.14", \
                  "0.09, 0.12, 0.19");
        }
        cell_fall (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.04, 0.08, 0.16", \
                  "0.07, 0.11, 0.19", \
                  "0.12, 0.16, 0.24");
        }
        fall_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.03, 0.06, 0.13", \
                  "0.05, 0.09, 0.16", \
                  "0.1, 0.14, 0.21");
        }
      }
      timing () {
        related_pin : B;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.15, 0.2, 0.3", \
                  "0.18, 0.23, 0.33", \
                  "0.25, 0.3, 0.4");
        }
        rise_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.02, 0.05, 0.12", \
                  "0.04, 0.07, 0.14", \
                  "0.09, 0.12, 0.19");
        }
        cell_fall (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.14, 0.18, 0.26", \
                  "0.17, 0.21, 0.29", \
                  "0.22, 0.26, 0.34");
        }
        fall_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.03, 0.06, 0.13", \
                  "0.05, 0.09, 0.16", \
                  "0.1, 0.14, 0.21");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.001, 0.0012, 0.0014", \
                  "0.0011, 0.0013, 0.0015", \
                  "0.0012, 0.0014, 0.0016");
        }
        fall_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("-0.0007, -0.0005, -0.0003", \
                  "-0.0006, -0.0004, -0.0002", \
                  "-0.0005, -0.0003, -0.0001");
        }
      }
      internal_power () {
        related_pin : B;
        rise_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.002, 0.0022, 0.0024", \
                  "0.0021, 0.0023, 0.0025", \
                  "0.0022, 0.0024, 0.0026");
        }
        fall_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0003, 0.0005, 0.0007", \
                  "0.0004, 0.0006, 0.0008", \
                  "0.0005, 0.0007, 0.0009");
        }
      }
    }
    pin (D) {
      direction : output;
      function : "!A";
      max_capacitance : 0.012;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.04, 0.08, 0.16", \
                  "0.07, 0.11, 0.19", \
                  "0.12, 0.16, 0.24");
        }
        rise_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.03, 0.06, 0.13", \
                  "0.05, 0.09, 0.16", \
                  "0.1, 0.14, 0.21");
        }
        cell_fall (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.25, 0.3, 0.4", \
                  "0.28, 0.33, 0.43", \
                  "0.35, 0.4, 0.5");
        }
        fall_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.02, 0.05, 0.12", \
                  "0.04, 0.07, 0.14", \
                  "0.09, 0.12, 0.19");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.003, 0.0032, 0.0034", \
                  "0.0031, 0.0033, 0.0035", \
                  "0.0032, 0.0034, 0.0036");
        }
        fall_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0013, 0.0015, 0.0017", \
                  "0.0014, 0.0016, 0.0018", \
                  "0.0015, 0.0017, 0.0019");
        }
      }
    }
  }
}
