/* ulvane_gdi__ss_100C_1v60: written by python -m ulvane.liberty from build/lib/ss_100C_1v60/results.json,
   which python -m ulvane.characterise measured with ngspice on build/extracted/ul_axs3_1.spice (sha256 3dbe31eaa44f) */
library (ulvane_gdi__ss_100C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ss_100C_1v60;
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 40;
  slew_upper_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 40;
  slew_upper_threshold_pct_fall : 50;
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
    cell_leakage_power : 0.00832819;
    leakage_power () {
      when : "!X&!Y&!BIN";
      value : 0.00809373;
    }
    leakage_power () {
      when : "!X&!Y&BIN";
      value : 0.0071881;
    }
    leakage_power () {
      when : "!X&Y&!BIN";
      value : 0.00870489;
    }
    leakage_power () {
      when : "!X&Y&BIN";
      value : 0.00718785;
    }
    leakage_power () {
      when : "X&!Y&!BIN";
      value : 0.00970248;
    }
    leakage_power () {
      when : "X&!Y&BIN";
      value : 0.00718794;
    }
    leakage_power () {
      when : "X&Y&!BIN";
      value : 0.0113728;
    }
    leakage_power () {
      when : "X&Y&BIN";
      value : 0.0071877;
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
      capacitance : 0.00170471;
      rise_capacitance : 0.00170471;
      fall_capacitance : 0.00170406;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : input;
      capacitance : 0.00270045;
      rise_capacitance : 0.00270045;
      fall_capacitance : 0.00266868;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BIN) {
      direction : input;
      capacitance : 0.00431657;
      rise_capacitance : 0.00431657;
      fall_capacitance : 0.00431516;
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
          values ("0.310292, 0.374568, 0.489229, 0.692751, 1.05562, 1.70201, 2.85075", \
                  "0.400355, 0.463551, 0.575935, 0.77623, 1.13421, 1.7752, 2.91969", \
                  "0.720849, 0.782809, 0.892018, 1.0858, 1.43371, 2.05797, 3.18273", \
                  "1.80363, 1.8655, 1.97235, 2.16008, 2.49405, 3.09568, 4.18038", \
                  "5.36181, 5.45238, 5.57556, 5.75251, 6.06961, 6.63993, 7.6748", \
                  "16.2278, 16.4938, 16.8503, 17.2972, 17.8288, 18.4422, 19.3976", \
                  "49.1296, 49.9425, 51.0232, 52.3605, 53.9251, 55.6847, 57.6238");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.237248, 0.292226, 0.390256, 0.563739, 0.872303, 1.42107, 2.39531", \
                  "0.236222, 0.291347, 0.389359, 0.5633, 0.871964, 1.42075, 2.39546", \
                  "0.251383, 0.300785, 0.392234, 0.56198, 0.871327, 1.41941, 2.39492", \
                  "0.432505, 0.461989, 0.524118, 0.653537, 0.914521, 1.42639, 2.39296", \
                  "1.32375, 1.32414, 1.32496, 1.34595, 1.47371, 1.82066, 2.59457", \
                  "4.31217, 4.31199, 4.31166, 4.31284, 4.31572, 4.32243, 4.59251", \
                  "14.065, 14.0579, 14.0546, 14.0511, 14.0515, 14.0546, 14.0638");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.15723, 0.185666, 0.235734, 0.324399, 0.481971, 0.762327, 1.26094", \
                  "0.238251, 0.265588, 0.313661, 0.399304, 0.553107, 0.829557, 1.32474", \
                  "0.534582, 0.560688, 0.605058, 0.683236, 0.824987, 1.08535, 1.56278", \
                  "1.52025, 1.56538, 1.62654, 1.70531, 1.82544, 2.0515, 2.47875", \
                  "4.30968, 4.45154, 4.63736, 4.86461, 5.12988, 5.43392, 5.80632", \
                  "11.9269, 12.4008, 13.0182, 13.7605, 14.5976, 15.505, 16.4771", \
                  "31.884, 33.4213, 35.4512, 37.9203, 40.7158, 43.7152, 46.8261");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.730748, 0.891122, 1.17665, 1.68308, 2.58417, 4.18349, 7.02444", \
                  "0.730527, 0.891194, 1.17659, 1.68302, 2.58321, 4.18385, 7.02293", \
                  "0.730141, 0.890673, 1.17614, 1.68253, 2.58393, 4.18327, 7.02092", \
                  "0.77083, 0.915503, 1.18291, 1.6809, 2.5832, 4.18166, 7.02188", \
                  "1.38974, 1.46296, 1.62542, 1.98163, 2.72516, 4.20338, 7.01375", \
                  "4.51314, 4.50823, 4.50054, 4.4903, 4.68972, 5.55681, 7.69526", \
                  "14.7839, 14.7808, 14.7665, 14.7401, 14.7031, 14.6573, 14.8576");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.049384, 0.0536804, 0.0612314, 0.0747128, 0.0987264, 0.141431, 0.217326", \
                  "0.0994817, 0.108537, 0.122077, 0.14134, 0.167649, 0.210009, 0.285699", \
                  "0.195596, 0.215466, 0.244982, 0.286587, 0.342719, 0.416052, 0.509924", \
                  "0.354041, 0.399465, 0.466203, 0.559213, 0.682997, 0.842486, 1.04399", \
                  "0.490933, 0.599183, 0.757962, 0.976615, 1.26243, 1.62333, 2.07052", \
                  "0.210711, 0.346558, 0.657356, 1.16447, 1.85441, 2.71775, 3.76195", \
                  "0.168924, 0.208616, 0.277046, 0.402917, 0.915794, 2.66924, 5.18416");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00439861, 0.00479565, 0.00634284, 0.00930649, 0.0145714, 0.0239266, 0.0405326", \
                  "0.00997889, 0.0106456, 0.0116871, 0.0131993, 0.0153666, 0.0239185, 0.0405322", \
                  "0.0239835, 0.0252048, 0.0271722, 0.0301093, 0.0342785, 0.0399253, 0.047418", \
                  "0.0632343, 0.0648487, 0.0678734, 0.0729737, 0.08079, 0.0917756, 0.106541", \
                  "0.197191, 0.192689, 0.19145, 0.195589, 0.206568, 0.225366, 0.252833", \
                  "1.04096, 0.851241, 0.711404, 0.63563, 0.608486, 0.6169, 0.65354", \
                  "8.28325, 7.32239, 6.00272, 4.35945, 2.77134, 2.13333, 1.97147");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.117243, 0.145851, 0.196008, 0.284689, 0.442248, 0.722566, 1.221", \
                  "0.116811, 0.139985, 0.183094, 0.268419, 0.420076, 0.693854, 1.1867", \
                  "0.130836, 0.159109, 0.209566, 0.296877, 0.440199, 0.681849, 1.13951", \
                  "0.143263, 0.171207, 0.220739, 0.309636, 0.473337, 0.766238, 1.25072", \
                  "0.15667, 0.188081, 0.242784, 0.336657, 0.498259, 0.780295, 1.29497", \
                  "0.164657, 0.199263, 0.259782, 0.3647, 0.544672, 0.851259, 1.37057", \
                  "0.168129, 0.204378, 0.268323, 0.380639, 0.576484, 0.91488, 1.4931");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.730089, 0.890632, 1.17602, 1.68232, 2.58325, 4.18205, 7.02231", \
                  "0.716427, 0.884174, 1.17588, 1.6829, 2.58278, 4.18271, 7.02284", \
                  "0.721095, 0.893597, 1.1838, 1.68614, 2.5786, 4.18275, 7.02137", \
                  "1.05017, 1.203, 1.44772, 1.94674, 2.81179, 4.3194, 7.04691", \
                  "1.88804, 2.08544, 2.44085, 3.04948, 4.02111, 5.48908, 8.08602", \
                  "4.44228, 4.61579, 4.92766, 5.51876, 6.66715, 8.74044, 12.0961", \
                  "12.8022, 12.9805, 13.3046, 13.8559, 14.8347, 16.5765, 20.1581");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00118735, 0.00111974, 0.00114584, 0.00117523, 0.00120283, 0.00122428, 0.001286", \
                  "0.00103004, 0.00104281, 0.00106283, 0.0010912, 0.00112646, 0.0011637, 0.0011954", \
                  "0.00101449, 0.00101672, 0.00102225, 0.00103329, 0.00105283, 0.00108189, 0.00111834", \
                  "0.00111233, 0.00110306, 0.00109157, 0.00107928, 0.00106939, 0.00106574, 0.00107225", \
                  "0.00156969, 0.00154043, 0.00149992, 0.00144788, 0.00138572, 0.00131878, 0.00125416", \
                  "0.00331269, 0.0032392, 0.00313282, 0.00299022, 0.00281241, 0.00260254, 0.00236943", \
                  "0.00948201, 0.0093334, 0.00910897, 0.0087825, 0.00834296, 0.00080899, 0.00711453");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00118735, 0.00111974, 0.00114584, 0.00117523, 0.00120283, 0.00122428, 0.001286", \
                  "0.00103004, 0.00104281, 0.00106283, 0.0010912, 0.00112646, 0.0011637, 0.0011954", \
                  "0.00101449, 0.00101672, 0.00102225, 0.00103329, 0.00105283, 0.00108189, 0.00111834", \
                  "0.00111233, 0.00110306, 0.00109157, 0.00107928, 0.00106939, 0.00106574, 0.00107225", \
                  "0.00156969, 0.00154043, 0.00149992, 0.00144788, 0.00138572, 0.00131878, 0.00125416", \
                  "0.00331269, 0.0032392, 0.00313282, 0.00299022, 0.00281241, 0.00260254, 0.00236943", \
                  "0.00948201, 0.0093334, 0.00910897, 0.0087825, 0.00834296, 0.00779125, 0.00711453");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("5.98622e-05, 2.57052e-05, 2.10136e-05, -0.000222343, 8.97141e-06, 2.12677e-06, -0.00019937", \
                  "-0.000214981, -0.000216575, -0.000218483, -0.000220545, -0.000222147, 2.7326e-06, -4.39206e-06", \
                  "3.47141e-05, -0.000210294, 2.51724e-05, 1.87978e-05, 1.16902e-05, 4.32553e-06, -0.000222285", \
                  "-0.000192537, 3.82251e-05, 3.17654e-05, 2.44308e-05, 1.65232e-05, -0.000214897, 6.09581e-07", \
                  "-0.000167508, 5.21023e-05, -0.000179298, -0.000187135, -0.000194418, -0.000201925, 7.18986e-06", \
                  "7.21645e-05, 6.63784e-05, -0.00015227, 4.96877e-05, -0.000170823, -0.000181099, -0.000190558", \
                  "8.80423e-05, 8.03752e-05, 7.33469e-05, -0.000134421, 5.38936e-05, -0.000155191, 3.00794e-05");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("5.98622e-05, 2.57052e-05, 2.10136e-05, 1.5279e-05, 8.97141e-06, -0.0002243, -0.00019937", \
                  "-0.000214981, -0.000216575, -0.000218483, 1.62769e-05, 9.68924e-06, -0.000223366, -4.39206e-06", \
                  "-0.00020766, -0.000210294, -0.000213177, -0.000216223, -0.000218777, 4.32553e-06, -0.000222285", \
                  "-0.000192537, 3.82251e-05, -0.00020139, -0.000206588, -0.00021131, -0.000214897, 6.09581e-07", \
                  "-0.000167508, 5.21023e-05, -0.000179298, -0.000187135, -0.000194418, -0.000201925, -0.000207687", \
                  "7.21645e-05, 6.63784e-05, 5.90065e-05, 4.96877e-05, 3.95397e-05, -0.000181099, -0.000190558", \
                  "8.80423e-05, 8.03752e-05, 7.33469e-05, 6.35952e-05, 5.38936e-05, 4.28694e-05, 3.00794e-05");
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
          values ("0.343903, 0.420322, 0.54984, 0.773201, 1.16462, 1.85587, 3.08209", \
                  "0.411487, 0.487928, 0.617455, 0.840875, 1.2327, 1.92453, 3.14975", \
                  "0.584231, 0.671938, 0.813967, 1.04942, 1.45175, 2.14964, 3.37735", \
                  "0.976183, 1.07633, 1.25174, 1.53212, 1.98844, 2.75242, 4.04881", \
                  "1.88122, 1.99356, 2.1983, 2.56715, 3.15509, 4.09156, 5.60576", \
                  "3.89496, 4.0814, 4.38585, 4.87284, 5.69295, 6.98337, 8.98382", \
                  "8.97528, 9.2685, 9.7553, 10.5362, 11.7347, 13.5895, 16.4599");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.206656, 0.269057, 0.373769, 0.553357, 0.867766, 1.42363, 2.41123", \
                  "0.206568, 0.269024, 0.373778, 0.553377, 0.867992, 1.42405, 2.41017", \
                  "0.192381, 0.260123, 0.369324, 0.551728, 0.86784, 1.42387, 2.41122", \
                  "0.193268, 0.255801, 0.370335, 0.555605, 0.869911, 1.42597, 2.41083", \
                  "0.289221, 0.328056, 0.413403, 0.596478, 0.90822, 1.45126, 2.42802", \
                  "0.485402, 0.538751, 0.62407, 0.76421, 1.05828, 1.58742, 2.53114", \
                  "0.88311, 0.953951, 1.07268, 1.26113, 1.54092, 2.02612, 2.93421");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0728135, 0.0789193, 0.089734, 0.10893, 0.143029, 0.203598, 0.311175", \
                  "0.119037, 0.126628, 0.13931, 0.160257, 0.194793, 0.255455, 0.363094", \
                  "0.205279, 0.219387, 0.241872, 0.276355, 0.327754, 0.404425, 0.521715", \
                  "0.327932, 0.359, 0.407641, 0.480135, 0.583298, 0.724985, 0.916619", \
                  "0.373442, 0.444349, 0.554271, 0.716137, 0.942566, 1.24558, 1.63965", \
                  "-0.192572, -0.0370979, 0.203854, 0.558746, 1.05565, 1.72051, 2.57836", \
                  "-3.30344, -2.97966, -2.48118, -1.74724, -0.71392, 0.684959, 2.51839");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00501588, 0.00631563, 0.00863881, 0.0127805, 0.0201291, 0.0331696, 0.0563306", \
                  "0.00619566, 0.00743563, 0.00955897, 0.0130668, 0.0201292, 0.0331702, 0.0563284", \
                  "0.0115646, 0.0132427, 0.0158297, 0.0198018, 0.0262547, 0.0373407, 0.0565306", \
                  "0.026602, 0.0297136, 0.0343164, 0.0408271, 0.0498263, 0.062396, 0.0815457", \
                  "0.065319, 0.0713051, 0.0801546, 0.0925899, 0.109276, 0.131279, 0.160454", \
                  "0.159564, 0.170266, 0.187004, 0.211878, 0.246388, 0.29151, 0.348869", \
                  "0.380988, 0.394481, 0.420681, 0.46626, 0.536671, 0.635589, 0.763695");
        }
      }
      timing () {
        related_pin : Y;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0887397, 0.100678, 0.121487, 0.157632, 0.22046, 0.330378, 0.524032", \
                  "0.156079, 0.168192, 0.188341, 0.223974, 0.2868, 0.397351, 0.591998", \
                  "0.316129, 0.342018, 0.380818, 0.436248, 0.512406, 0.623091, 0.817493", \
                  "0.646015, 0.701664, 0.784952, 0.903458, 1.06427, 1.27525, 1.54722", \
                  "1.34586, 1.45652, 1.62602, 1.87246, 2.21308, 2.66298, 3.23926", \
                  "3.01697, 3.21295, 3.51995, 3.98145, 4.64464, 5.55719, 6.76166", \
                  "7.59527, 7.9061, 8.40724, 9.18411, 10.3408, 11.9995, 14.296");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00891142, 0.0112444, 0.0153851, 0.0227429, 0.0358069, 0.0590124, 0.100226", \
                  "0.0109602, 0.0119359, 0.0153846, 0.0227439, 0.0358092, 0.0590142, 0.100232", \
                  "0.0241122, 0.0263298, 0.0296619, 0.0345246, 0.041489, 0.0590155, 0.100233", \
                  "0.0540941, 0.0588972, 0.065809, 0.0754543, 0.0885659, 0.106013, 0.129643", \
                  "0.11614, 0.127009, 0.143053, 0.165266, 0.194716, 0.231069, 0.277352", \
                  "0.249341, 0.270178, 0.302101, 0.349269, 0.415077, 0.500537, 0.604462", \
                  "0.60278, 0.631306, 0.680986, 0.76026, 0.879329, 1.05129, 1.28184");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0564374, 0.0628607, 0.074128, 0.0938105, 0.128321, 0.189189, 0.296962", \
                  "0.0955825, 0.106444, 0.123038, 0.147398, 0.182877, 0.243846, 0.351749", \
                  "0.154304, 0.175701, 0.208104, 0.255062, 0.320809, 0.410637, 0.532464", \
                  "0.204144, 0.247824, 0.313706, 0.4082, 0.538672, 0.713554, 0.944679", \
                  "0.0818895, 0.169389, 0.30238, 0.494569, 0.760114, 1.11427, 1.57575", \
                  "-0.833434, -0.669079, -0.415532, -0.0418231, 0.484566, 1.19781, 2.1361", \
                  "-4.66023, -4.37679, -3.92842, -3.25217, -2.27392, -0.912593, 0.925099");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00494249, 0.00629334, 0.00864356, 0.0127859, 0.0201345, 0.0331749, 0.0563295", \
                  "0.00865702, 0.00967247, 0.0112779, 0.0137953, 0.020138, 0.0331754, 0.0563374", \
                  "0.0184732, 0.0202267, 0.0229305, 0.0269762, 0.0328175, 0.0413566, 0.0563156", \
                  "0.0417171, 0.0451244, 0.0501497, 0.0574799, 0.0677289, 0.0820295, 0.10205", \
                  "0.0954037, 0.10278, 0.113599, 0.128803, 0.149108, 0.175946, 0.211557", \
                  "0.219503, 0.234812, 0.25806, 0.291348, 0.336147, 0.393613, 0.466041", \
                  "0.547455, 0.571188, 0.610638, 0.673007, 0.764155, 0.888702, 1.04868");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.984226, 1.18882, 1.55319, 2.20455, 3.36011, 5.41883, 9.06436", \
                  "0.949105, 1.15266, 1.51475, 2.16174, 3.31388, 5.36204, 9.01928", \
                  "0.88988, 1.09655, 1.45797, 2.0964, 3.23019, 5.25838, 8.87075", \
                  "0.984274, 1.15937, 1.46321, 2.045, 3.15731, 5.13454, 8.67746", \
                  "1.10092, 1.30319, 1.66004, 2.2897, 3.38005, 5.23048, 8.60879", \
                  "1.17762, 1.37641, 1.72812, 2.35653, 3.50261, 5.57477, 9.20343", \
                  "1.29354, 1.5125, 1.88938, 2.54915, 3.65623, 5.59907, 9.18257");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.878185, 1.05903, 1.38103, 1.9565, 2.97656, 4.79348, 8.00868", \
                  "0.869592, 1.05257, 1.37812, 1.95583, 2.97744, 4.78911, 8.02015", \
                  "0.88413, 1.0711, 1.3965, 1.96838, 2.98044, 4.79254, 8.00883", \
                  "1.21273, 1.36877, 1.63927, 2.16186, 3.16685, 4.93971, 8.095", \
                  "2.10472, 2.28654, 2.60743, 3.17483, 4.1575, 5.82147, 8.8668", \
                  "4.72952, 4.90589, 5.2191, 5.78049, 6.80909, 8.68015, 11.9628", \
                  "13.1626, 13.3616, 13.6961, 14.2857, 15.2724, 16.994, 20.2043");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0707861, 0.0769001, 0.0877138, 0.10691, 0.141009, 0.201578, 0.309159", \
                  "0.140314, 0.148425, 0.160995, 0.180548, 0.214595, 0.275125, 0.382681", \
                  "0.305346, 0.322826, 0.349609, 0.388706, 0.443299, 0.516935, 0.624682", \
                  "0.681218, 0.72083, 0.78063, 0.866397, 0.983827, 1.1392, 1.3403", \
                  "1.51415, 1.6103, 1.75281, 1.9529, 2.22017, 2.56495, 3.00029", \
                  "3.19778, 3.4502, 3.81761, 4.32122, 4.97586, 5.79397, 6.79528", \
                  "5.81381, 6.51489, 7.52556, 8.88735, 10.6142, 12.711, 15.1915");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0050238, 0.00631707, 0.00864246, 0.0127811, 0.0201299, 0.033168, 0.0563266", \
                  "0.00687428, 0.00768925, 0.00902468, 0.0127922, 0.0201284, 0.0331694, 0.0563251", \
                  "0.0158973, 0.0174613, 0.0197763, 0.0230481, 0.0275117, 0.0338782, 0.0563246", \
                  "0.0402841, 0.0430357, 0.0471969, 0.053218, 0.0615726, 0.0728329, 0.0877021", \
                  "0.120796, 0.12259, 0.12718, 0.135755, 0.149479, 0.169458, 0.197008", \
                  "0.657568, 0.537037, 0.458796, 0.423265, 0.419414, 0.439998, 0.481978", \
                  "6.31855, 5.64132, 4.67297, 3.38659, 1.98515, 1.47541, 1.38572");
        }
      }
      internal_power () {
        related_pin : X;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00296142, 0.00290753, 0.00291498, 0.00292464, 0.00293475, 0.00294305, 0.00297648", \
                  "0.00276321, 0.00276699, 0.00277402, 0.00278547, 0.00280151, 0.00282028, 0.0028374", \
                  "0.00271926, 0.00271875, 0.00271994, 0.00272343, 0.00273126, 0.00274514, 0.00276409", \
                  "0.00289026, 0.00288398, 0.00287549, 0.00286614, 0.00285717, 0.00285154, 0.0028506", \
                  "0.00375215, 0.00373209, 0.00370421, 0.0036666, 0.00362137, 0.00357102, 0.0035188", \
                  "0.00711203, 0.00705237, 0.00696231, 0.0068365, 0.00667694, 0.00649091, 0.0062895", \
                  "0.019355, 0.0191988, 0.0189536, 0.0185997, 0.0181098, 0.0174863, 0.0167681");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00296142, 0.00290753, 0.00291498, 0.00292464, 0.00293475, 0.00294305, 0.00297648", \
                  "0.00276321, 0.00276699, 0.00277402, 0.00278547, 0.00280151, 0.00282028, 0.0028374", \
                  "0.00271926, 0.00271875, 0.00271994, 0.00272343, 0.00273126, 0.00274514, 0.00276409", \
                  "0.00289026, 0.00288398, 0.00287549, 0.00286614, 0.00285717, 0.00285154, 0.0028506", \
                  "0.00375215, 0.00373209, 0.00370421, 0.0036666, 0.00362137, 0.00357102, 0.0035188", \
                  "0.00711203, 0.00705237, 0.00696231, 0.0068365, 0.00667694, 0.00649091, 0.0062895", \
                  "0.019355, 0.0191988, 0.0189536, 0.0185997, 0.0181098, 0.0174863, 0.0167681");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00118735, 0.00111974, 0.00114584, 0.00117523, 0.00120283, 0.00122428, 0.001286", \
                  "0.00103004, 0.00104281, 0.00106283, 0.0010912, 0.00112646, 0.0011637, 0.0011954", \
                  "0.00101449, 0.00101672, 0.00102225, 0.00103329, 0.00105283, 0.00108189, 0.00111834", \
                  "0.00111233, 0.00110306, 0.00109157, 0.00107928, 0.00106939, 0.00106574, 0.00107225", \
                  "0.00156969, 0.00154043, 0.00149992, 0.00144788, 0.00138572, 0.00131878, 0.00125416", \
                  "0.00331269, 0.0032392, 0.00313282, 0.00299022, 0.00281241, 0.00260254, 0.00236943", \
                  "0.00948201, 0.0093334, 0.00910897, 0.0087825, 0.00834296, 0.00779125, 0.00711453");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00118735, 0.00111974, 0.00114584, 0.00117523, 0.00120283, 0.00122428, 0.001286", \
                  "0.00103004, 0.00104281, 0.00106283, 0.0010912, 0.00112646, 0.0011637, 0.0011954", \
                  "0.00101449, 0.00101672, 0.00102225, 0.00103329, 0.00105283, 0.00108189, 0.00111834", \
                  "0.00111233, 0.00110306, 0.00109157, 0.00107928, 0.00106939, 0.00106574, 0.00107225", \
                  "0.00156969, 0.00154043, 0.00149992, 0.00144788, 0.00138572, 0.00131878, 0.00125416", \
                  "0.00331269, 0.0032392, 0.00313282, 0.00299022, 0.00281241, 0.00260254, 0.00236943", \
                  "0.00948201, 0.0093334, 0.00910897, 0.0087825, 0.00834296, 0.00779125, 0.00711453");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000354014, 0.000389465, 0.000389241, 0.00038909, 0.00038884, 0.000388593, 0.000377106", \
                  "0.000388451, 0.000388463, 0.000388503, 0.000388552, 0.000388501, 0.000388255, 0.00038822", \
                  "0.0003855, 0.000385959, 0.000386519, 0.000387104, 0.000387638, 0.000387823, 0.000388068", \
                  "0.00037993, 0.000381022, 0.000382549, 0.000384143, 0.00038574, 0.000387254, 0.000388451", \
                  "0.000370552, 0.000371987, 0.000374051, 0.00037706, 0.000380426, 0.000383899, 0.000386241", \
                  "0.000360339, 0.000360894, 0.000362541, 0.000365575, 0.000370197, 0.000374927, 0.000379124", \
                  "0.000353121, 0.000354073, 0.00035356, 0.000354682, 0.00035752, 0.000362026, 0.000370374");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000354014, 0.000389465, 0.000389241, 0.00038909, 0.00038884, 0.000388593, 0.000377106", \
                  "0.000388451, 0.000388463, 0.000388503, 0.000388552, 0.000388501, 0.000388255, 0.00038822", \
                  "0.0003855, 0.000385959, 0.000386519, 0.000387104, 0.000387638, 0.000387823, 0.000388068", \
                  "0.00037993, 0.000381022, 0.000382549, 0.000384143, 0.00038574, 0.000387254, 0.000388451", \
                  "0.000370552, 0.000371987, 0.000374051, 0.00037706, 0.000380426, 0.000383899, 0.000386241", \
                  "0.000360339, 0.000360894, 0.000362541, 0.000365575, 0.000370197, 0.000374927, 0.000379124", \
                  "0.000353121, 0.000354073, 0.00035356, 0.000354682, 0.00035752, 0.000362026, 0.000370374");
        }
      }
    }
  }
}
