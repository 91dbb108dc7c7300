/* ulvane_gdi__ss_100C_1v60: a fictitious cell, a test case for python -m ulvane.datasheet */
library (ulvane_gdi__ss_100C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 40;
  slew_upper_threshold_pct_rise : 60;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 40;
  slew_upper_threshold_pct_fall : 60;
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
    cell_leakage_power : 0.05;
    leakage_power () {
      when : "!A&!B";
      value : 0.04;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.05;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.02;
    }
    leakage_power () {
      when : "A&B";
      value : 0.09;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0031;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (BOUT) {
      direction : output;
      function : "A | B";
      max_capacitance : 0.014;
      timing () {
        related_pin : A;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.1, 0.2, 0.4", \
                  "0.16, 0.26, 0.46", \
                  "0.3, 0.4, 0.6");
        }
        rise_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.04, 0.1, 0.24", \
                  "0.08, 0.14, 0.28", \
                  "0.18, 0.24, 0.38");
        }
        cell_fall (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.08, 0.16, 0.32", \
                  "0.14, 0.22, 0.38", \
                  "0.24, 0.32, 0.48");
        }
        fall_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.06, 0.12, 0.26", \
                  "0.1, 0.18, 0.32", \
                  "0.2, 0.28, 0.42");
        }
      }
      timing () {
        related_pin : B;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.3, 0.4, 0.6", \
                  "0.36, 0.46, 0.66", \
                  "0.5, 0.6, 0.8");
        }
        rise_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.04, 0.1, 0.24", \
                  "0.08, 0.14, 0.28", \
                  "0.18, 0.24, 0.38");
        }
        cell_fall (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.28, 0.36, 0.52", \
                  "0.34, 0.42, 0.58", \
                  "0.44, 0.52, 0.68");
        }
        fall_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.06, 0.12, 0.26", \
                  "0.1, 0.18, 0.32", \
                  "0.2, 0.28, 0.42");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.002, 0.0024, 0.0028", \
                  "0.0022, 0.0026, 0.003", \
                  "0.0024, 0.0028, 0.0032");
        }
        fall_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("-0.0014, -0.001, -0.0006", \
                  "-0.0012, -0.0008, -0.0004", \
                  "-0.001, -0.0006, -0.0002");
        }
      }
      internal_power () {
        related_pin : B;
        rise_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.004, 0.0044, 0.0048", \
                  "0.0042, 0.0046, 0.005", \
                  "0.0044, 0.0048, 0.0052");
        }
        fall_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0006, 0.001, 0.0014", \
                  "0.0008, 0.0012, 0.0016", \
                  "0.001, 0.0014, 0.0018");
        }
      }
    }
    pin (D) {
      direction : output;
      function : "!A";
      max_capacitance : 0.01;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.08, 0.16, 0.32", \
                  "0.14, 0.22, 0.38", \
                  "0.24, 0.32, 0.48");
        }
        rise_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.06, 0.12, 0.26", \
                  "0.1, 0.18, 0.32", \
                  "0.2, 0.28, 0.42");
        }
        cell_fall (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.6, 0.8", \
                  "0.56, 0.66, 0.86", \
                  "0.7, 0.8, 1");
        }
        fall_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.04, 0.1, 0.24", \
                  "0.08, 0.14, 0.28", \
                  "0.18, 0.24, 0.38");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.006, 0.0064, 0.0068", \
                  "0.0062, 0.0066, 0.007", \
                  "0.0064, 0.0068, 0.0072");
        }
        fall_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0026, 0.003, 0.0034", \
                  "0.0028, 0.0032, 0.0036", \
                  "0.003, 0.0034, 0.0038");
        }
      }
    }
  }
}
