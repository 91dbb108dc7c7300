/* ulvane_gdi__tt_025C_1v80: written by python -m ulvane.liberty from build/lib/tt_025C_1v80/results.json,
   which python -m ulvane.characterise measured with ngspice on build/extracted/ul_axs3_1.spice (sha256 3dbe31eaa44f) */
library (ulvane_gdi__tt_025C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 40;
  slew_upper_threshold_pct_rise : 56;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 40;
  slew_upper_threshold_pct_fall : 56;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  lu_table_template (ul_axs3_1_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
    index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
  }
  power_lut_template (ul_axs3_1_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
    index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
  }
  cell (ul_axs3_1) {
    area : 10.0096;
    cell_leakage_power : 0.00212787;
    leakage_power () {
      when : "!X&!Y&!BIN";
      value : 8.44387e-05;
    }
    leakage_power () {
      when : "!X&!Y&BIN";
      value : 2.34094e-05;
    }
    leakage_power () {
      when : "!X&Y&!BIN";
      value : 0.00233423;
    }
    leakage_power () {
      when : "!X&Y&BIN";
      value : 2.27443e-05;
    }
    leakage_power () {
      when : "X&!Y&!BIN";
      value : 0.00413301;
    }
    leakage_power () {
      when : "X&!Y&BIN";
      value : 2.25538e-05;
    }
    leakage_power () {
      when : "X&Y&!BIN";
      value : 0.0103808;
    }
    leakage_power () {
      when : "X&Y&BIN";
      value : 2.17295e-05;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin (X) {
      direction : input;
      capacitance : 0.00175028;
      rise_capacitance : 0.00174933;
      fall_capacitance : 0.00175028;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : input;
      capacitance : 0.00276024;
      rise_capacitance : 0.00276024;
      fall_capacitance : 0.00274467;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BIN) {
      direction : input;
      capacitance : 0.00417469;
      rise_capacitance : 0.00417469;
      fall_capacitance : 0.00397453;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BOUT) {
      direction : output;
      function : "Y | BIN";
      max_capacitance : 0.0157;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : Y;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0689095, 0.0804404, 0.101036, 0.137941, 0.204613, 0.323723, 0.535395", \
                  "0.125817, 0.136316, 0.155462, 0.189688, 0.252636, 0.368385, 0.575997", \
                  "0.330505, 0.339918, 0.356606, 0.385732, 0.440771, 0.545182, 0.738458", \
                  "0.992433, 1.01032, 1.03496, 1.06713, 1.11457, 1.20198, 1.36698", \
                  "3.01062, 3.05919, 3.12488, 3.20852, 3.31049, 3.43178, 3.58205", \
                  "9.1801, 9.32032, 9.50697, 9.74011, 10.0174, 10.3377, 10.7024", \
                  "28.0375, 28.4618, 29.0208, 29.7086, 30.5101, 31.4133, 32.4139");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.215487, 0.270015, 0.36792, 0.534418, 0.837094, 1.37137, 2.30287", \
                  "0.21305, 0.265462, 0.358278, 0.529722, 0.825311, 1.36609, 2.30676", \
                  "0.255001, 0.301506, 0.385198, 0.532165, 0.814546, 1.34364, 2.29609", \
                  "0.464595, 0.501059, 0.572866, 0.693745, 0.905095, 1.3413, 2.20778", \
                  "1.29292, 1.29711, 1.33205, 1.41376, 1.6035, 1.97965, 2.63744", \
                  "4.21029, 4.20979, 4.21004, 4.21188, 4.23197, 4.41664, 4.92", \
                  "13.7341, 13.7285, 13.7231, 13.7195, 13.7191, 13.7241, 13.7441");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0932011, 0.110584, 0.141757, 0.196261, 0.293653, 0.465564, 0.772455", \
                  "0.14421, 0.161106, 0.190084, 0.242549, 0.337394, 0.508354, 0.811717", \
                  "0.332125, 0.347494, 0.373839, 0.420108, 0.505762, 0.665675, 0.959087", \
                  "0.969969, 0.99312, 1.02516, 1.06796, 1.13771, 1.27023, 1.5264", \
                  "2.86528, 2.9315, 3.01878, 3.12762, 3.25929, 3.41812, 3.62767", \
                  "8.41274, 8.62932, 8.90756, 9.24007, 9.61785, 10.0386, 10.5095", \
                  "24.3105, 25.0426, 25.9825, 27.0949, 28.331, 29.6493, 31.0309");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.681286, 0.854817, 1.13744, 1.63621, 2.52545, 4.10163, 6.54467", \
                  "0.686904, 0.845053, 1.12691, 1.62593, 2.51531, 4.08831, 6.89342", \
                  "0.67992, 0.832258, 1.10478, 1.60149, 2.48603, 4.06332, 6.87662", \
                  "0.822356, 0.945679, 1.1934, 1.63353, 2.44337, 3.95202, 6.76971", \
                  "1.5116, 1.61634, 1.79013, 2.14385, 2.82955, 4.11333, 6.62561", \
                  "4.39632, 4.39059, 4.42865, 4.64311, 5.11987, 6.07945, 8.16907", \
                  "14.4248, 14.4084, 14.3837, 14.3493, 14.3109, 14.6069, 15.8549");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0320327, 0.0351741, 0.040876, 0.0510642, 0.0692425, 0.100974, 0.157762", \
                  "0.0632445, 0.0694475, 0.0787153, 0.0919632, 0.110478, 0.142513, 0.199336", \
                  "0.123066, 0.136089, 0.155799, 0.183387, 0.220983, 0.270551, 0.334673", \
                  "0.225196, 0.254014, 0.296887, 0.355652, 0.435821, 0.540324, 0.67352", \
                  "0.349017, 0.41305, 0.509293, 0.641268, 0.813534, 1.04124, 1.32649", \
                  "0.294285, 0.409955, 0.618411, 0.921074, 1.30843, 1.8195, 2.44541", \
                  "0.114345, 0.136908, 0.18648, 0.498714, 1.25482, 2.40312, 3.82872");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00479211, 0.00560098, 0.0076886, 0.0114189, 0.0181519, 0.02952, 0.0499546", \
                  "0.0106719, 0.0113487, 0.0124801, 0.0141487, 0.018045, 0.0295359, 0.0510618", \
                  "0.0262612, 0.0275562, 0.0293374, 0.0323576, 0.0366315, 0.0428609, 0.0522263", \
                  "0.0733017, 0.0736165, 0.0761152, 0.0810139, 0.0879367, 0.098802, 0.11437", \
                  "0.273255, 0.249692, 0.23394, 0.230367, 0.235572, 0.250312, 0.27606", \
                  "1.59838, 1.45485, 1.24365, 0.980938, 0.789237, 0.741657, 0.744598", \
                  "7.70739, 7.18264, 6.56445, 5.73872, 4.75921, 3.66062, 2.68152");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0717359, 0.0888504, 0.119417, 0.173093, 0.269869, 0.441942, 0.747496", \
                  "0.0752055, 0.0893886, 0.116052, 0.168634, 0.260676, 0.427181, 0.729138", \
                  "0.0914255, 0.110828, 0.144509, 0.200296, 0.287892, 0.435687, 0.712664", \
                  "0.101723, 0.122333, 0.158926, 0.224155, 0.340999, 0.535515, 0.835678", \
                  "0.113676, 0.136204, 0.176728, 0.244081, 0.361971, 0.574903, 0.951827", \
                  "0.120591, 0.146568, 0.191018, 0.268742, 0.400784, 0.62954, 1.00696", \
                  "0.12233, 0.149423, 0.197087, 0.283488, 0.42917, 0.682253, 1.10377");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.670818, 0.842685, 1.12214, 1.61721, 2.49623, 4.04711, 6.40581", \
                  "0.686864, 0.843154, 1.12014, 1.6116, 2.48907, 4.03131, 6.77114", \
                  "0.761424, 0.924718, 1.19899, 1.67661, 2.52527, 4.03027, 6.75463", \
                  "1.08741, 1.24458, 1.56273, 2.05274, 2.89748, 4.36169, 6.95954", \
                  "2.24896, 2.48936, 2.86874, 3.43098, 4.29, 5.77761, 8.34485", \
                  "4.92549, 5.25139, 5.82332, 6.79026, 8.29007, 10.4091, 13.1831", \
                  "13.2605, 13.5583, 14.139, 15.1256, 16.9956, 20.304, 25.5093");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00136128, 0.0013265, 0.00135585, 0.00138463, 0.00139654, 0.00137456, 0.00126398", \
                  "0.00122061, 0.0012325, 0.00125184, 0.00127524, 0.0013024, 0.00130324, 0.00124246", \
                  "0.00125842, 0.00125325, 0.00124658, 0.001231, 0.00121828, 0.00120984, 0.0011763", \
                  "0.00159688, 0.00156816, 0.00152912, 0.00148081, 0.000887261, 0.000860039, 0.00116951", \
                  "0.00303277, 0.00295378, 0.00283674, 0.00268739, 0.00250033, 0.00228393, 0.000775374", \
                  "0.00829286, 0.00812527, 0.00787642, 0.00753006, 0.00703326, 0.000845683, 0.00572307", \
                  "0.0261989, 0.0259635, 0.0255362, 0.0248574, 0.0238715, 0.0225484, 0.0208753");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00136128, 0.0013265, 0.00135585, 0.00138463, 0.00139654, 0.00137456, 0.00126398", \
                  "0.00122061, 0.0012325, 0.00125184, 0.00127524, 0.0013024, 0.00130324, 0.00124246", \
                  "0.00125842, 0.00125325, 0.00124658, 0.001231, 0.00121828, 0.00120984, 0.0011763", \
                  "0.00159688, 0.00156816, 0.00152912, 0.00148081, 0.00142263, 0.00132679, 0.00116951", \
                  "0.00303277, 0.00295378, 0.000878726, 0.00268739, 0.00250033, 0.00228393, 0.00204081", \
                  "0.00829286, 0.00812527, 0.00787642, 0.000891617, 0.000878048, 0.000845683, 0.00572307", \
                  "0.0261989, 0.0259635, 0.000913704, 0.000907755, 0.000891772, 0.0225484, 0.0208753");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-4.97529e-05, -8.02202e-05, -0.000262188, -9.21294e-05, -0.000266211, -0.000105204, -9.79836e-05", \
                  "-0.00025785, -0.000257598, -0.000258849, -0.000262503, -0.000265014, -0.000265797, -0.000268831", \
                  "-6.91243e-05, -0.000254961, -0.000255915, -0.000259317, -9.34838e-05, -0.000101975, -0.000267247", \
                  "-0.00024111, -7.17926e-05, -0.000247824, -0.000250785, -0.00025596, -9.90995e-05, -0.000261091", \
                  "-5.19685e-05, -0.000223732, -6.68739e-05, -7.31575e-05, -8.33034e-05, -9.07516e-05, -9.75724e-05", \
                  "-0.000187769, -3.58185e-05, -0.000206192, -0.000212078, -6.0773e-05, -0.000228071, -0.000234155", \
                  "-0.000153033, -0.000172517, -0.000178178, -0.00018545, -0.000190697, -0.000208221, -8.31968e-05");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-4.97529e-05, -8.02202e-05, -8.8096e-05, -0.000264843, -0.000266211, -0.000267687, -0.000241796", \
                  "-0.00025785, -0.000257598, -0.000258849, -0.000262503, -9.75326e-05, -0.000265797, -0.000268831", \
                  "-0.000250605, -0.000254961, -0.000255915, -0.000259317, -0.000260352, -0.000101975, -0.000267247", \
                  "-6.55101e-05, -0.000245511, -0.000247824, -0.000250785, -0.00025596, -0.0002574, -0.000261091", \
                  "-0.000219313, -0.000223732, -0.000232561, -0.000235549, -0.00024463, -0.000247366, -0.000250804", \
                  "-3.05619e-05, -0.000195122, -0.000206192, -0.000212078, -0.000216497, -0.000228071, -0.000234155", \
                  "-2.63283e-05, -4.03515e-05, -4.69501e-05, -0.00018545, -0.000190697, -0.000208221, -0.000215069");
        }
      }
    }
    pin (D) {
      direction : output;
      function : "!X | !Y | BIN";
      max_capacitance : 0.0157;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : X;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.106753, 0.12274, 0.150386, 0.199943, 0.286852, 0.437259, 0.704035", \
                  "0.14577, 0.161263, 0.188965, 0.2385, 0.325335, 0.476211, 0.74485", \
                  "0.251861, 0.270352, 0.303157, 0.359321, 0.451622, 0.606419, 0.874086", \
                  "0.473711, 0.501968, 0.548786, 0.625849, 0.750866, 0.950369, 1.26548", \
                  "0.96298, 1.00886, 1.08551, 1.20463, 1.3929, 1.68272, 2.1248", \
                  "2.24391, 2.30382, 2.4126, 2.60267, 2.89997, 3.35291, 4.00736", \
                  "5.9278, 6.00907, 6.18188, 6.46815, 6.92021, 7.62038, 8.61825");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.203389, 0.260341, 0.357534, 0.529082, 0.831254, 1.36845, 2.21052", \
                  "0.203326, 0.259827, 0.356693, 0.526042, 0.828859, 1.36023, 2.30628", \
                  "0.204999, 0.267685, 0.362703, 0.528452, 0.822201, 1.35059, 2.28898", \
                  "0.204016, 0.27595, 0.385211, 0.566292, 0.872949, 1.3808, 2.25492", \
                  "0.246896, 0.308017, 0.424168, 0.609002, 0.920792, 1.46541, 2.45197", \
                  "0.430812, 0.463047, 0.547767, 0.738424, 1.06254, 1.57908, 2.54177", \
                  "0.919227, 0.960615, 1.03397, 1.17544, 1.49489, 2.07034, 2.9617");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0397953, 0.043228, 0.0492025, 0.0598321, 0.0788465, 0.112618, 0.172041", \
                  "0.0595361, 0.0642208, 0.0718917, 0.0842815, 0.104374, 0.137995, 0.197477", \
                  "0.084984, 0.0939825, 0.108078, 0.12969, 0.161663, 0.207836, 0.276598", \
                  "0.0856111, 0.103804, 0.132324, 0.175362, 0.23712, 0.323328, 0.440656", \
                  "-0.0696187, -0.0318239, 0.0260633, 0.113126, 0.236714, 0.406222, 0.632702", \
                  "-0.863775, -0.788655, -0.668427, -0.492517, -0.245448, 0.089511, 0.536231", \
                  "-3.96508, -3.80145, -3.57112, -3.24174, -2.76538, -2.09857, -1.21653");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00430176, 0.00544086, 0.00743443, 0.0111036, 0.0174839, 0.0287456, 0.0493088", \
                  "0.00603024, 0.00711503, 0.0089903, 0.0121474, 0.017718, 0.0289494, 0.0494089", \
                  "0.0122484, 0.0138183, 0.0163308, 0.0203101, 0.0259799, 0.0352802, 0.0521878", \
                  "0.0269142, 0.0297405, 0.0343106, 0.041382, 0.0499649, 0.0639005, 0.0819413", \
                  "0.0618341, 0.0665305, 0.0737742, 0.0858512, 0.102655, 0.125212, 0.160155", \
                  "0.143338, 0.149255, 0.162059, 0.182045, 0.215284, 0.255611, 0.31521", \
                  "0.34332, 0.34232, 0.357007, 0.395564, 0.46272, 0.542481, 0.652326");
        }
      }
      timing () {
        related_pin : Y;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0524084, 0.0598636, 0.0729519, 0.0956665, 0.135104, 0.203991, 0.325062", \
                  "0.0899161, 0.0983637, 0.111199, 0.133375, 0.172553, 0.241619, 0.363395", \
                  "0.172151, 0.188447, 0.213508, 0.24957, 0.300028, 0.370991, 0.49214", \
                  "0.343034, 0.373997, 0.421525, 0.492039, 0.590992, 0.72414, 0.900786", \
                  "0.75316, 0.805366, 0.887079, 1.01042, 1.1922, 1.44881, 1.793", \
                  "1.87706, 1.96376, 2.08977, 2.30144, 2.6007, 3.03986, 3.66256", \
                  "5.28179, 5.3954, 5.58443, 5.89078, 6.36808, 7.0741, 8.11342");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00889391, 0.0112815, 0.0154937, 0.0230754, 0.0365258, 0.0604261, 0.10281", \
                  "0.0115342, 0.0128929, 0.0155182, 0.0230234, 0.0364034, 0.0603329, 0.102365", \
                  "0.0237281, 0.0261496, 0.0300049, 0.0354332, 0.0434877, 0.060361, 0.10256", \
                  "0.0472816, 0.0522353, 0.060773, 0.071658, 0.0867306, 0.106928, 0.134387", \
                  "0.0938653, 0.102764, 0.118233, 0.142042, 0.172783, 0.217147, 0.26897", \
                  "0.22299, 0.234383, 0.252474, 0.291699, 0.337147, 0.423193, 0.534181", \
                  "0.591036, 0.607549, 0.631497, 0.675378, 0.748938, 0.883428, 1.04488");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0310382, 0.0345585, 0.0407934, 0.0516916, 0.0706877, 0.104313, 0.163876", \
                  "0.0463532, 0.0531659, 0.063562, 0.078792, 0.10056, 0.134195, 0.193833", \
                  "0.0583162, 0.071108, 0.0903398, 0.118824, 0.1592, 0.214666, 0.290191", \
                  "0.0280834, 0.0512554, 0.087204, 0.140724, 0.216405, 0.319945, 0.459568", \
                  "-0.192817, -0.151295, -0.0862743, 0.0139313, 0.151135, 0.344857, 0.603673", \
                  "-1.10686, -1.03799, -0.926089, -0.755378, -0.506895, -0.158968, 0.322276", \
                  "-4.36171, -4.258, -4.07938, -3.79713, -3.39372, -2.78939, -1.9439");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00441351, 0.00532141, 0.0074622, 0.0111252, 0.0174717, 0.0289067, 0.0493858", \
                  "0.00861572, 0.00967042, 0.0113742, 0.0138865, 0.0179111, 0.0289248, 0.0494204", \
                  "0.0179662, 0.0195603, 0.0226255, 0.0269718, 0.0331174, 0.0418483, 0.0545704", \
                  "0.0374423, 0.0414801, 0.0475282, 0.0545722, 0.066884, 0.0821248, 0.102849", \
                  "0.0848668, 0.0933131, 0.10531, 0.118468, 0.136511, 0.166143, 0.206611", \
                  "0.204691, 0.214144, 0.233547, 0.26359, 0.306198, 0.360936, 0.422409", \
                  "0.587667, 0.589061, 0.604623, 0.646336, 0.698592, 0.805717, 0.957956");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.149111, 0.181562, 0.238015, 0.339494, 0.524404, 0.843851, 1.3954", \
                  "0.13904, 0.171472, 0.225297, 0.322492, 0.500735, 0.818473, 1.37597", \
                  "0.152663, 0.180889, 0.230479, 0.317024, 0.489709, 0.788786, 1.3025", \
                  "0.161101, 0.191203, 0.243526, 0.339895, 0.511175, 0.806795, 1.32474", \
                  "0.171263, 0.199857, 0.254146, 0.34026, 0.504374, 0.811783, 1.36777", \
                  "0.181783, 0.214045, 0.268258, 0.365873, 0.527405, 0.813441, 1.31855", \
                  "0.188329, 0.221401, 0.280765, 0.383469, 0.563093, 0.873164, 1.40984");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.886108, 1.11704, 1.48047, 2.12602, 3.26424, 5.27089, 8.33584", \
                  "0.915551, 1.11908, 1.47949, 2.11654, 3.24919, 5.25028, 8.83283", \
                  "0.970322, 1.17526, 1.5365, 2.16426, 3.27981, 5.25764, 8.82471", \
                  "1.18013, 1.37405, 1.76283, 2.41908, 3.55912, 5.55384, 9.08239", \
                  "2.21005, 2.40912, 2.75741, 3.35719, 4.41113, 6.46615, 9.99632", \
                  "4.86931, 5.09028, 5.49156, 6.19698, 7.43085, 9.52486, 13.0194", \
                  "13.2804, 13.5372, 13.9466, 14.6229, 15.8526, 18.1561, 22.1793");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0382875, 0.0417022, 0.0476889, 0.0583206, 0.0771524, 0.110629, 0.170065", \
                  "0.0734331, 0.0789271, 0.0873921, 0.0999069, 0.118897, 0.15241, 0.211663", \
                  "0.146932, 0.158445, 0.175906, 0.201376, 0.23685, 0.284832, 0.349162", \
                  "0.293443, 0.318877, 0.3564, 0.410583, 0.484166, 0.582422, 0.710683", \
                  "0.552867, 0.611603, 0.700194, 0.820033, 0.982993, 1.19218, 1.46109", \
                  "0.855413, 1.00409, 1.20648, 1.49882, 1.87949, 2.36489, 2.95717", \
                  "0.532728, 0.806874, 1.35218, 2.04005, 3.00167, 4.18807, 5.57436");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00437225, 0.00542756, 0.00743076, 0.0111192, 0.017485, 0.0290163, 0.0494462", \
                  "0.00767887, 0.00852605, 0.00979272, 0.0117683, 0.0175241, 0.0290503, 0.0493571", \
                  "0.0184323, 0.0197697, 0.022044, 0.0253078, 0.030046, 0.0363629, 0.0492958", \
                  "0.05033, 0.0520487, 0.055117, 0.06067, 0.0684976, 0.0794471, 0.0949422", \
                  "0.233973, 0.200619, 0.175507, 0.170797, 0.179611, 0.193153, 0.216824", \
                  "1.61705, 1.47511, 1.27814, 1.01528, 0.709347, 0.571764, 0.583182", \
                  "7.60342, 7.26142, 6.71554, 5.98045, 5.05394, 3.94823, 2.6765");
        }
      }
      internal_power () {
        related_pin : X;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00358433, 0.00354554, 0.00355447, 0.00356518, 0.00357117, 0.00355984, 0.00345082", \
                  "0.00337596, 0.00337927, 0.00338256, 0.00338984, 0.00339917, 0.00339962, 0.00337869", \
                  "0.00343951, 0.00343465, 0.00342519, 0.00341381, 0.00339413, 0.00336222, 0.0033267", \
                  "0.00409186, 0.0040752, 0.0040479, 0.00401949, 0.00397586, 0.00391809, 0.00380572", \
                  "0.00687314, 0.006817, 0.00673758, 0.00662133, 0.00647964, 0.00631666, 0.00613027", \
                  "0.0174102, 0.0172463, 0.0169843, 0.0166129, 0.0161296, 0.015564, 0.0148517", \
                  "0.0540938, 0.0537865, 0.0533064, 0.0524915, 0.0512858, 0.0496346, 0.0474813");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00358433, 0.00354554, 0.00355447, 0.00356518, 0.00357117, 0.00355984, 0.00345082", \
                  "0.00337596, 0.00337927, 0.00338256, 0.00338984, 0.00339917, 0.00339962, 0.00337869", \
                  "0.00343951, 0.00343465, 0.00342519, 0.00341381, 0.00339413, 0.00336222, 0.0033267", \
                  "0.00409186, 0.0040752, 0.0040479, 0.00401949, 0.00397586, 0.00391809, 0.00380572", \
                  "0.00687314, 0.006817, 0.00673758, 0.00662133, 0.00647964, 0.00631666, 0.00613027", \
                  "0.0174102, 0.0172463, 0.0169843, 0.0166129, 0.0161296, 0.015564, 0.0148517", \
                  "0.0540938, 0.0537865, 0.0533064, 0.0524915, 0.0512858, 0.0496346, 0.0474813");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00136128, 0.0013265, 0.00135585, 0.00138463, 0.00139654, 0.00137456, 0.00126398", \
                  "0.00122061, 0.0012325, 0.00125184, 0.00127524, 0.0013024, 0.00130324, 0.00124246", \
                  "0.00125842, 0.00125325, 0.00124658, 0.001231, 0.00121828, 0.00120984, 0.0011763", \
                  "0.00159688, 0.00156816, 0.00152912, 0.00148081, 0.00142263, 0.00132679, 0.00116951", \
                  "0.00303277, 0.00295378, 0.00283674, 0.00268739, 0.00250033, 0.00228393, 0.00204081", \
                  "0.00829286, 0.00812527, 0.00787642, 0.00753006, 0.00703326, 0.00645179, 0.00572307", \
                  "0.0261989, 0.0259635, 0.0255362, 0.0248574, 0.0238715, 0.0225484, 0.0208753");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00136128, 0.0013265, 0.00135585, 0.00138463, 0.00139654, 0.00137456, 0.00126398", \
                  "0.00122061, 0.0012325, 0.00125184, 0.00127524, 0.0013024, 0.00130324, 0.00124246", \
                  "0.00125842, 0.00125325, 0.00124658, 0.001231, 0.00121828, 0.00120984, 0.0011763", \
                  "0.00159688, 0.00156816, 0.00152912, 0.00148081, 0.00142263, 0.00132679, 0.00116951", \
                  "0.00303277, 0.00295378, 0.00283674, 0.00268739, 0.00250033, 0.00228393, 0.00204081", \
                  "0.00829286, 0.00812527, 0.00787642, 0.00753006, 0.00703326, 0.00645179, 0.00572307", \
                  "0.0261989, 0.0259635, 0.0255362, 0.0248574, 0.0238715, 0.0225484, 0.0208753");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000324006, 0.000365894, 0.000366863, 0.000368613, 0.00036982, 0.000370399, 0.000355762", \
                  "0.000363482, 0.000363633, 0.000364981, 0.000366497, 0.000366947, 0.000368821, 0.000371892", \
                  "0.000359357, 0.000361552, 0.000363592, 0.00036401, 0.000366503, 0.000367369, 0.00037089", \
                  "0.000351509, 0.000354621, 0.000355896, 0.000357925, 0.000360796, 0.000363912, 0.000366453", \
                  "0.000343846, 0.000344366, 0.000347441, 0.000352341, 0.000356085, 0.000358859, 0.000363154", \
                  "0.000331811, 0.000333492, 0.000335307, 0.000341566, 0.000349441, 0.000352989, 0.00035946", \
                  "0.00030166, 0.000305588, 0.00030832, 0.000311114, 0.000318808, 0.000323102, 0.000333038");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000324006, 0.000365894, 0.000366863, 0.000368613, 0.00036982, 0.000370399, 0.000355762", \
                  "0.000363482, 0.000363633, 0.000364981, 0.000366497, 0.000366947, 0.000368821, 0.000371892", \
                  "0.000359357, 0.000361552, 0.000363592, 0.00036401, 0.000366503, 0.000367369, 0.00037089", \
                  "0.000351509, 0.000354621, 0.000355896, 0.000357925, 0.000360796, 0.000363912, 0.000366453", \
                  "0.000343846, 0.000344366, 0.000347441, 0.000352341, 0.000356085, 0.000358859, 0.000363154", \
                  "0.000331811, 0.000333492, 0.000335307, 0.000341566, 0.000349441, 0.000352989, 0.00035946", \
                  "0.00030166, 0.000305588, 0.00030832, 0.000311114, 0.000318808, 0.000323102, 0.000333038");
        }
      }
    }
  }
}
