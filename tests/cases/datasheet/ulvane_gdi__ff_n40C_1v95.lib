/* ulvane_gdi__ff_n40C_1v95: a fictitious cell, a test case for python -m ulvane.datasheet */
library (ulvane_gdi__ff_n40C_1v95) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.95;
  operating_conditions (ff_n40C_1v95) {
    process : 1;
    temperature : -40;
    voltage : 1.95;
  }
  default_operating_conditions : ff_n40C_1v95;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 39;
  slew_upper_threshold_pct_rise : 59;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 39;
  slew_upper_threshold_pct_fall : 59;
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
    cell_leakage_power : 0.003;
    leakage_power () {
      when : "!A&!B";
      value : 0.001;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.006;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.001;
    }
    leakage_power () {
      when : "A&B";
      value : 0.004;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0019;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0018;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0029;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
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
          values ("0.025, 0.05, 0.1", \
                  "0.04, 0.065, 0.115", \
                  "0.075, 0.1, 0.15");
        }
        rise_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.01, 0.025, 0.06", \
                  "0.02, 0.035, 0.07", \
                  "0.045, 0.06, 0.095");
        }
        cell_fall (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.02, 0.04, 0.08", \
                  "0.035, 0.055, 0.095", \
                  "0.06, 0.08, 0.12");
        }
        fall_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.015, 0.03, 0.065", \
                  "0.025, 0.045, 0.08", \
                  "0.05, 0.07, 0.105");
        }
      }
      timing () {
        related_pin : B;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.075, 0.1, 0.15", \
                  "0.09, 0.115, 0.165", \
                  "0.125, 0.15, 0.2");
        }
        rise_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.01, 0.025, 0.06", \
                  "0.02, 0.035, 0.07", \
                  "0.045, 0.06, 0.095");
        }
        cell_fall (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.07, 0.09, 0.13", \
                  "0.085, 0.105, 0.145", \
                  "0.11, 0.13, 0.17");
        }
        fall_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.015, 0.03, 0.065", \
                  "0.025, 0.045, 0.08", \
                  "0.05, 0.07, 0.105");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0005, 0.0006, 0.0007", \
                  "0.00055, 0.00065, 0.00075", \
                  "0.0006, 0.0007, 0.0008");
        }
        fall_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("-0.00035, -0.00025, -0.00015", \
                  "-0.0003, -0.0002, -0.0001", \
                  "-0.00025, -0.00015, -5e-05");
        }
      }
      internal_power () {
        related_pin : B;
        rise_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.001, 0.0011, 0.0012", \
                  "0.00105, 0.00115, 0.00125", \
                  "0.0011, 0.0012, 0.0013");
        }
        fall_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.00015, 0.00025, 0.00035", \
                  "0.0002, 0.0003, 0.0004", \
                  "0.00025, 0.00035, 0.00045");
        }
      }
    }
    pin (D) {
      direction : output;
      function : "!A";
      max_capacitance : 0.016;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.02, 0.04, 0.08", \
                  "0.035, 0.055, 0.095", \
                  "0.06, 0.08, 0.12");
        }
        rise_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.015, 0.03, 0.065", \
                  "0.025, 0.045, 0.08", \
                  "0.05, 0.07, 0.105");
        }
        cell_fall (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.125, 0.15, 0.2", \
                  "0.14, 0.165, 0.215", \
                  "0.175, 0.2, 0.25");
        }
        fall_transition (ul_case_1_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.01, 0.025, 0.06", \
                  "0.02, 0.035, 0.07", \
                  "0.045, 0.06, 0.095");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0015, 0.0016, 0.0017", \
                  "0.00155, 0.00165, 0.00175", \
                  "0.0016, 0.0017, 0.0018");
        }
        fall_power (ul_case_1_power_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.00065, 0.00075, 0.00085", \
                  "0.0007, 0.0008, 0.0009", \
                  "0.00075, 0.00085, 0.00095");
        }
      }
    }
  }
}
