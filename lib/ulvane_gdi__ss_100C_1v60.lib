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
      capacitance : 0.00170273;
      rise_capacitance : 0.00170273;
      fall_capacitance : 0.00170231;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : input;
      capacitance : 0.00270828;
      rise_capacitance : 0.00270828;
      fall_capacitance : 0.00267833;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BIN) {
      direction : input;
      capacitance : 0.00429233;
      rise_capacitance : 0.00429233;
      fall_capacitance : 0.00428573;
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
          values ("0.305361, 0.368009, 0.483745, 0.685367, 1.03545, 1.67049, 2.8055", \
                  "0.392375, 0.454771, 0.566944, 0.770047, 1.12212, 1.75584, 2.86459", \
                  "0.71628, 0.776877, 0.880034, 1.06401, 1.40224, 2.02377, 3.12882", \
                  "1.80448, 1.86614, 1.97197, 2.15599, 2.45807, 3.02337, 4.09008", \
                  "5.36181, 5.45244, 5.57554, 5.75436, 6.07418, 6.62198, 7.59488", \
                  "16.2278, 16.4937, 16.8503, 17.2972, 17.829, 18.4441, 19.4194", \
                  "49.1296, 49.9427, 51.0233, 52.361, 53.9254, 55.6844, 57.624");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.232699, 0.286523, 0.386419, 0.559828, 0.85782, 1.39935, 2.36774", \
                  "0.228216, 0.282434, 0.380442, 0.557499, 0.862302, 1.40946, 2.35791", \
                  "0.246819, 0.294858, 0.380252, 0.540191, 0.839808, 1.38637, 2.34651", \
                  "0.433554, 0.462756, 0.523789, 0.649459, 0.878502, 1.35409, 2.3022", \
                  "1.32376, 1.32422, 1.32491, 1.34788, 1.47829, 1.8027, 2.51453", \
                  "4.31212, 4.31177, 4.31152, 4.31247, 4.31587, 4.32383, 4.61429", \
                  "14.0649, 14.0592, 14.0543, 14.0523, 14.0521, 14.0535, 14.0638");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.155181, 0.18296, 0.231973, 0.318561, 0.471708, 0.745393, 1.22358", \
                  "0.237381, 0.264206, 0.310803, 0.394165, 0.544939, 0.814412, 1.28831", \
                  "0.534642, 0.561052, 0.604596, 0.681104, 0.820124, 1.07432, 1.53036", \
                  "1.52019, 1.56533, 1.62655, 1.70533, 1.82657, 2.04797, 2.46161", \
                  "4.3096, 4.45153, 4.63742, 4.86458, 5.12988, 5.43397, 5.80803", \
                  "11.927, 12.4007, 13.0181, 13.7604, 14.5977, 15.505, 16.4771", \
                  "31.8839, 33.4205, 35.4517, 37.9202, 40.7159, 43.7149, 46.827");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.701262, 0.874986, 1.15629, 1.6579, 2.54859, 4.12713, 6.65597", \
                  "0.707673, 0.86661, 1.15014, 1.65014, 2.54106, 4.11813, 6.91424", \
                  "0.692627, 0.84409, 1.12195, 1.61545, 2.51159, 4.09577, 6.89169", \
                  "0.755332, 0.883148, 1.12882, 1.57432, 2.40229, 3.96802, 6.79751", \
                  "1.39062, 1.46811, 1.62982, 1.94236, 2.60101, 3.90512, 6.48317", \
                  "4.51298, 4.50838, 4.50063, 4.49055, 4.70953, 5.53067, 7.34156", \
                  "14.7835, 14.7815, 14.766, 14.7406, 14.7027, 14.6576, 14.897");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0492898, 0.0536011, 0.0612199, 0.0749592, 0.099318, 0.142074, 0.218", \
                  "0.0993974, 0.108422, 0.121955, 0.141222, 0.167538, 0.209984, 0.287224", \
                  "0.195579, 0.215349, 0.244908, 0.286312, 0.342431, 0.415621, 0.509487", \
                  "0.355095, 0.400284, 0.467366, 0.559424, 0.682982, 0.842165, 1.04351", \
                  "0.500334, 0.609494, 0.761291, 0.982389, 1.26278, 1.62605, 2.07167", \
                  "0.232904, 0.394313, 0.67202, 1.19532, 1.88152, 2.7464, 3.78472", \
                  "0.160954, 0.199804, 0.268242, 0.328498, 1.00497, 2.74322, 5.32866");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00443684, 0.0048436, 0.00641769, 0.00959686, 0.0151454, 0.0244896, 0.0410317", \
                  "0.0100614, 0.0106748, 0.0117715, 0.0132252, 0.0154127, 0.0240081, 0.0418841", \
                  "0.024479, 0.0256935, 0.0275414, 0.0305118, 0.0346387, 0.039944, 0.0474486", \
                  "0.0659022, 0.0670503, 0.0705565, 0.0751879, 0.0826548, 0.0931573, 0.107511", \
                  "0.211399, 0.206672, 0.197467, 0.205114, 0.209976, 0.232968, 0.257726", \
                  "1.0504, 0.899051, 0.738552, 0.682591, 0.647327, 0.6579, 0.683936", \
                  "8.13444, 7.08131, 5.99966, 4.29605, 2.86677, 2.25105, 2.15724");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.116861, 0.144901, 0.19387, 0.279165, 0.432994, 0.706425, 1.18741", \
                  "0.116905, 0.140083, 0.183211, 0.269475, 0.416714, 0.679805, 1.15446", \
                  "0.131287, 0.159297, 0.209818, 0.297148, 0.440525, 0.682459, 1.13318", \
                  "0.144434, 0.171588, 0.221503, 0.310973, 0.474263, 0.767347, 1.25192", \
                  "0.157272, 0.189195, 0.243249, 0.339426, 0.501839, 0.782796, 1.29769", \
                  "0.164962, 0.199709, 0.260447, 0.365311, 0.547117, 0.852671, 1.3842", \
                  "0.168324, 0.204623, 0.268654, 0.381072, 0.577853, 0.917157, 1.50021");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.692394, 0.859454, 1.13845, 1.63366, 2.51099, 4.05683, 6.42697", \
                  "0.697744, 0.856285, 1.13701, 1.6252, 2.50048, 4.04064, 6.77531", \
                  "0.719471, 0.887752, 1.16592, 1.65309, 2.50058, 4.03121, 6.7455", \
                  "1.05058, 1.20392, 1.44794, 1.94895, 2.79521, 4.25633, 6.89093", \
                  "1.89174, 2.08562, 2.44358, 3.04963, 4.02177, 5.49359, 8.06527", \
                  "4.44815, 4.62446, 4.92664, 5.52546, 6.67328, 8.7451, 12.092", \
                  "12.7963, 12.9749, 13.2906, 13.8385, 14.8194, 16.6458, 20.1746");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00115749, 0.00110326, 0.00112566, 0.00114299, 0.00114705, 0.00112409, 0.00103719", \
                  "0.00101523, 0.00102767, 0.00104549, 0.00106717, 0.00108284, 0.0010835, 0.00102241", \
                  "0.00100607, 0.00100554, 0.00100508, 0.000999833, 0.00100437, 0.00100978, 0.000981154", \
                  "0.000720648, 0.000728472, 0.000736347, 0.00106243, 0.00104171, 0.000988238, 0.000888497", \
                  "0.00156591, 0.00153689, 0.00149746, 0.000747294, 0.000735354, 0.00128266, 0.0011836", \
                  "0.00331339, 0.00324103, 0.0031364, 0.00298829, 0.00279524, 0.000722667, 0.000666687", \
                  "0.00952474, 0.00938163, 0.00915777, 0.00880588, 0.00833185, 0.00782424, 0.00703683");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00115749, 0.00110326, 0.00112566, 0.00114299, 0.00114705, 0.00112409, 0.00103719", \
                  "0.00101523, 0.00102767, 0.00104549, 0.00106717, 0.00108284, 0.0010835, 0.00102241", \
                  "0.00100607, 0.00100554, 0.00100508, 0.000999833, 0.00100437, 0.00100978, 0.000981154", \
                  "0.00110557, 0.00109443, 0.00108023, 0.00106243, 0.00104171, 0.000988238, 0.000888497", \
                  "0.00156591, 0.00153689, 0.00149746, 0.00143513, 0.0013663, 0.00128266, 0.0011836", \
                  "0.00331339, 0.00324103, 0.0031364, 0.00298829, 0.00279524, 0.00257118, 0.00232528", \
                  "0.00952474, 0.00938163, 0.00915777, 0.00880588, 0.00833185, 0.000732921, 0.00703683");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.000156748, -0.000219013, -0.00022076, -0.000222725, -0.000225439, -0.000227184, 1.83066e-06", \
                  "-0.000213941, 2.84714e-05, -0.000215978, 1.29415e-05, -0.00022237, -0.000224532, -1.12412e-05", \
                  "3.54105e-05, 3.10324e-05, 2.48528e-05, 1.73264e-05, -0.000217505, -0.000218459, -0.000223784", \
                  "4.44276e-05, 3.92014e-05, 3.26538e-05, 2.51114e-05, 1.64921e-05, 8.33597e-06, -9.99716e-07", \
                  "6.03768e-05, -0.000170134, 4.62189e-05, 3.97965e-05, 2.8561e-05, -0.000198884, -0.00020453", \
                  "7.34368e-05, -0.000143579, -0.000147374, -0.000160444, 4.72924e-05, -0.000179714, -0.00018849", \
                  "6.93541e-05, 6.90153e-05, 6.56749e-05, 5.06592e-05, -0.000142754, -0.0001538, -0.0001643");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("5.71583e-05, 2.09538e-05, 1.62304e-05, 9.98442e-06, 2.87773e-06, -4.97325e-06, 1.83066e-06", \
                  "-0.000213941, -0.000213783, -0.000215978, -0.000218736, 4.61813e-06, -0.000224532, -1.12412e-05", \
                  "-0.000205867, -0.000208341, -0.000212033, -0.000214534, -0.000217505, 9.19069e-07, -1.12403e-05", \
                  "-0.000190144, -0.00019537, -0.000199157, -0.000204803, -0.000209861, -0.000212848, -0.000216237", \
                  "6.03768e-05, 5.76946e-05, 4.62189e-05, 3.97965e-05, -0.000192385, -0.000198884, -0.00020453", \
                  "7.34368e-05, 7.23546e-05, 6.81429e-05, -0.000160444, 4.72924e-05, 2.97593e-05, 2.05877e-05", \
                  "6.93541e-05, 6.90153e-05, 6.56749e-05, 5.06592e-05, 4.25095e-05, 3.04932e-05, 2.07674e-05");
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
          values ("0.33881, 0.415805, 0.539814, 0.753281, 1.12688, 1.78086, 2.87738", \
                  "0.407365, 0.48293, 0.608058, 0.820624, 1.19001, 1.84067, 2.99293", \
                  "0.5816, 0.670475, 0.810729, 1.03427, 1.40822, 2.0536, 3.20289", \
                  "0.973755, 1.07366, 1.24763, 1.53035, 1.9864, 2.71825, 3.86985", \
                  "1.87915, 1.98694, 2.18936, 2.56189, 3.15898, 4.07977, 5.58464", \
                  "3.90718, 4.07028, 4.36424, 4.85951, 5.68423, 6.9901, 8.91651", \
                  "9.13239, 9.36333, 9.79009, 10.5761, 11.7933, 13.6022, 16.4147");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.201484, 0.264525, 0.363774, 0.533544, 0.830557, 1.34905, 2.20693", \
                  "0.202467, 0.264171, 0.364446, 0.533323, 0.825602, 1.34096, 2.25429", \
                  "0.189802, 0.258779, 0.365944, 0.536825, 0.824521, 1.32941, 2.23796", \
                  "0.191914, 0.253439, 0.366504, 0.554424, 0.868463, 1.39203, 2.23157", \
                  "0.287135, 0.320967, 0.408166, 0.590537, 0.910419, 1.44105, 2.41046", \
                  "0.513192, 0.531432, 0.617952, 0.760131, 1.0517, 1.56967, 2.46783", \
                  "1.05844, 1.09607, 1.12733, 1.3357, 1.60551, 2.00324, 2.91404");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0728444, 0.0789361, 0.0897826, 0.109158, 0.143729, 0.20464, 0.313414", \
                  "0.118999, 0.126588, 0.139264, 0.160208, 0.194771, 0.255748, 0.364809", \
                  "0.205124, 0.219142, 0.241518, 0.276101, 0.32756, 0.404213, 0.521503", \
                  "0.327377, 0.358196, 0.40689, 0.478965, 0.581852, 0.724278, 0.915366", \
                  "0.372184, 0.442087, 0.552258, 0.713457, 0.939152, 1.24082, 1.63053", \
                  "-0.201089, -0.0496007, 0.190396, 0.54413, 1.03677, 1.69975, 2.55099", \
                  "-3.34496, -3.01865, -2.52744, -1.8027, -0.758451, 0.621898, 2.44803");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00503473, 0.00637335, 0.00871196, 0.0127534, 0.0201213, 0.0329336, 0.0564773", \
                  "0.00629223, 0.0074584, 0.00958891, 0.0131135, 0.0202185, 0.0337913, 0.056194", \
                  "0.0116164, 0.013419, 0.0162219, 0.0199635, 0.0265095, 0.0374435, 0.0566436", \
                  "0.026798, 0.0301273, 0.0347988, 0.041624, 0.050444, 0.0625063, 0.0821494", \
                  "0.0667608, 0.0741936, 0.080905, 0.0938324, 0.110989, 0.132462, 0.165015", \
                  "0.162181, 0.17101, 0.191132, 0.219956, 0.258183, 0.299215, 0.360045", \
                  "0.40999, 0.415202, 0.452176, 0.504278, 0.566079, 0.650912, 0.799353");
        }
      }
      timing () {
        related_pin : Y;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0887241, 0.10068, 0.121469, 0.157664, 0.220462, 0.33048, 0.52411", \
                  "0.155944, 0.168074, 0.188312, 0.223982, 0.286777, 0.397366, 0.59203", \
                  "0.315706, 0.341409, 0.380369, 0.435832, 0.511905, 0.622963, 0.817636", \
                  "0.642982, 0.700353, 0.782845, 0.902034, 1.06302, 1.27349, 1.54589", \
                  "1.33962, 1.44776, 1.62134, 1.86674, 2.20746, 2.65694, 3.23105", \
                  "2.97446, 3.17998, 3.50659, 3.96856, 4.62287, 5.54581, 6.73285", \
                  "7.56281, 7.84953, 8.34293, 9.09831, 10.295, 11.9822, 14.2383");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00895194, 0.0113067, 0.0154449, 0.0228713, 0.0358373, 0.0591061, 0.100193", \
                  "0.0109963, 0.011984, 0.0154841, 0.022857, 0.0358351, 0.0590305, 0.100183", \
                  "0.0243905, 0.0261523, 0.0297001, 0.03468, 0.0415348, 0.0592976, 0.100779", \
                  "0.052799, 0.060995, 0.0653217, 0.0763862, 0.0899217, 0.105919, 0.129855", \
                  "0.115443, 0.122804, 0.147971, 0.163283, 0.197689, 0.230392, 0.274622", \
                  "0.236525, 0.28219, 0.312277, 0.349644, 0.412855, 0.509742, 0.597492", \
                  "0.631568, 0.618515, 0.659566, 0.741627, 0.912349, 1.10657, 1.2713");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0563722, 0.0627676, 0.0741138, 0.0937527, 0.128357, 0.189217, 0.297223", \
                  "0.0954836, 0.106277, 0.122898, 0.147264, 0.182776, 0.243883, 0.351973", \
                  "0.153769, 0.175294, 0.207568, 0.254551, 0.320398, 0.410095, 0.532065", \
                  "0.203104, 0.246379, 0.311434, 0.406288, 0.537104, 0.712067, 0.943059", \
                  "0.0796016, 0.166249, 0.294932, 0.489935, 0.753077, 1.10992, 1.56849", \
                  "-0.838517, -0.674269, -0.424146, -0.045898, 0.46583, 1.18278, 2.11535", \
                  "-4.70249, -4.41765, -3.95858, -3.26693, -2.31416, -0.95073, 0.881364");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00501674, 0.00642633, 0.00863819, 0.0130713, 0.020643, 0.0333024, 0.0572165", \
                  "0.00863909, 0.00971011, 0.0113095, 0.013828, 0.0202356, 0.0335391, 0.057107", \
                  "0.0187223, 0.0201469, 0.0230066, 0.0270302, 0.0328169, 0.0414606, 0.0565481", \
                  "0.0417117, 0.0443563, 0.0513659, 0.0575375, 0.0677804, 0.082031, 0.102239", \
                  "0.0953002, 0.101781, 0.119063, 0.130658, 0.149112, 0.175044, 0.214148", \
                  "0.225668, 0.241974, 0.271557, 0.294092, 0.341597, 0.394393, 0.4654", \
                  "0.591384, 0.600936, 0.636573, 0.689255, 0.800865, 0.934223, 1.04833");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.936933, 1.13293, 1.47286, 2.08243, 3.15538, 5.06803, 8.29536", \
                  "0.904708, 1.0988, 1.43647, 2.03668, 3.10398, 5.00939, 8.42358", \
                  "0.889387, 1.09165, 1.43012, 2.02964, 3.0651, 4.91752, 8.27383", \
                  "0.985669, 1.16059, 1.46395, 2.04805, 3.15418, 5.02463, 8.33794", \
                  "1.10195, 1.30693, 1.66464, 2.29361, 3.38497, 5.23732, 8.65124", \
                  "1.19672, 1.40498, 1.73754, 2.36652, 3.51467, 5.58567, 9.21982", \
                  "1.29597, 1.51794, 1.89716, 2.57964, 3.70916, 5.62159, 9.24108");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.831299, 1.00421, 1.30365, 1.84021, 2.78001, 4.45719, 7.27283", \
                  "0.825083, 0.998579, 1.2997, 1.83013, 2.77052, 4.44719, 7.45384", \
                  "0.883357, 1.06563, 1.36836, 1.90132, 2.81504, 4.45111, 7.41112", \
                  "1.2135, 1.36916, 1.63948, 2.16393, 3.16318, 4.82879, 7.7541", \
                  "2.10523, 2.2895, 2.61085, 3.17601, 4.15834, 5.82667, 8.90542", \
                  "4.74791, 4.93417, 5.22781, 5.78917, 6.82009, 8.68744, 11.971", \
                  "13.1658, 13.3655, 13.7052, 14.3238, 15.3274, 17.0169, 20.2609");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0707958, 0.0768977, 0.0877035, 0.107042, 0.141465, 0.20276, 0.310463", \
                  "0.140193, 0.148309, 0.160892, 0.180465, 0.214529, 0.275855, 0.384531", \
                  "0.305254, 0.322634, 0.349359, 0.388387, 0.442912, 0.51639, 0.624359", \
                  "0.681125, 0.720306, 0.779915, 0.866043, 0.982585, 1.1379, 1.33844", \
                  "1.51386, 1.6117, 1.75038, 1.94913, 2.21623, 2.56021, 2.99481", \
                  "3.2087, 3.45549, 3.81088, 4.30781, 4.96406, 5.77588, 6.77724", \
                  "5.91784, 6.54309, 7.4986, 8.86627, 10.616, 12.6517, 15.1272");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0051164, 0.00648604, 0.00882404, 0.0127943, 0.0200335, 0.0336691, 0.056514", \
                  "0.00696864, 0.00775963, 0.0090599, 0.0129747, 0.020468, 0.0331853, 0.0558468", \
                  "0.01618, 0.0177386, 0.0200969, 0.023436, 0.0276825, 0.0341675, 0.0571554", \
                  "0.0408358, 0.044742, 0.0488535, 0.0539798, 0.0632697, 0.0743601, 0.0886477", \
                  "0.127202, 0.126679, 0.132292, 0.144294, 0.155166, 0.180156, 0.202307", \
                  "0.664425, 0.552717, 0.474449, 0.45509, 0.448102, 0.466733, 0.513691", \
                  "6.21343, 5.61476, 4.7013, 3.38245, 2.02895, 1.56846, 1.5054");
        }
      }
      internal_power () {
        related_pin : X;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00293755, 0.00289068, 0.00289602, 0.002901, 0.00289967, 0.0028849, 0.002786", \
                  "0.00274631, 0.00274968, 0.00275271, 0.00275926, 0.00276386, 0.00275712, 0.00271863", \
                  "0.00270978, 0.00270777, 0.00270569, 0.0027009, 0.00268662, 0.00266457, 0.00262412", \
                  "0.00288258, 0.00287745, 0.00286824, 0.00285398, 0.00284064, 0.00280739, 0.00272605", \
                  "0.00375491, 0.00373386, 0.00370582, 0.00366655, 0.00361773, 0.00355701, 0.00347573", \
                  "0.00711383, 0.00705298, 0.00695997, 0.00684191, 0.00668882, 0.00649596, 0.00626714", \
                  "0.0194346, 0.0192728, 0.019019, 0.018668, 0.0181693, 0.0175202, 0.0167848");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00293755, 0.00289068, 0.00289602, 0.002901, 0.00289967, 0.0028849, 0.002786", \
                  "0.00274631, 0.00274968, 0.00275271, 0.00275926, 0.00276386, 0.00275712, 0.00271863", \
                  "0.00270978, 0.00270777, 0.00270569, 0.0027009, 0.00268662, 0.00266457, 0.00262412", \
                  "0.00288258, 0.00287745, 0.00286824, 0.00285398, 0.00284064, 0.00280739, 0.00272605", \
                  "0.00375491, 0.00373386, 0.00370582, 0.00366655, 0.00361773, 0.00355701, 0.00347573", \
                  "0.00711383, 0.00705298, 0.00695997, 0.00684191, 0.00668882, 0.00649596, 0.00626714", \
                  "0.0194346, 0.0192728, 0.019019, 0.018668, 0.0181693, 0.0175202, 0.0167848");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00115749, 0.00110326, 0.00112566, 0.00114299, 0.00114705, 0.00112409, 0.00103719", \
                  "0.00101523, 0.00102767, 0.00104549, 0.00106717, 0.00108284, 0.0010835, 0.00102241", \
                  "0.00100607, 0.00100554, 0.00100508, 0.000999833, 0.00100437, 0.00100978, 0.000981154", \
                  "0.00110557, 0.00109443, 0.00108023, 0.00106243, 0.00104171, 0.000988238, 0.000888497", \
                  "0.00156591, 0.00153689, 0.00149746, 0.00143513, 0.0013663, 0.00128266, 0.0011836", \
                  "0.00331339, 0.00324103, 0.0031364, 0.00298829, 0.00279524, 0.00257118, 0.00232528", \
                  "0.00952474, 0.00938163, 0.00915777, 0.00880588, 0.00833185, 0.00782424, 0.00703683");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00115749, 0.00110326, 0.00112566, 0.00114299, 0.00114705, 0.00112409, 0.00103719", \
                  "0.00101523, 0.00102767, 0.00104549, 0.00106717, 0.00108284, 0.0010835, 0.00102241", \
                  "0.00100607, 0.00100554, 0.00100508, 0.000999833, 0.00100437, 0.00100978, 0.000981154", \
                  "0.00110557, 0.00109443, 0.00108023, 0.00106243, 0.00104171, 0.000988238, 0.000888497", \
                  "0.00156591, 0.00153689, 0.00149746, 0.00143513, 0.0013663, 0.00128266, 0.0011836", \
                  "0.00331339, 0.00324103, 0.0031364, 0.00298829, 0.00279524, 0.00257118, 0.00232528", \
                  "0.00952474, 0.00938163, 0.00915777, 0.00880588, 0.00833185, 0.00782424, 0.00703683");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000358006, 0.000389739, 0.000390283, 0.00039091, 0.000392702, 0.000393396, 0.000382128", \
                  "0.000386085, 0.0003878, 0.000388896, 0.000390307, 0.000390874, 0.000392535, 0.000394438", \
                  "0.000383013, 0.00038416, 0.000385425, 0.000386987, 0.000387146, 0.000390199, 0.00039203", \
                  "0.000377571, 0.000379015, 0.000380799, 0.000382737, 0.000385009, 0.000387094, 0.000389149", \
                  "0.000368961, 0.00037098, 0.00037318, 0.000376654, 0.000379454, 0.000382299, 0.000386753", \
                  "0.000366387, 0.000360719, 0.000360887, 0.000366048, 0.000370464, 0.000376292, 0.000380576", \
                  "0.000344376, 0.000344016, 0.00034444, 0.000345618, 0.000346512, 0.000346482, 0.000356958");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000358006, 0.000389739, 0.000390283, 0.00039091, 0.000392702, 0.000393396, 0.000382128", \
                  "0.000386085, 0.0003878, 0.000388896, 0.000390307, 0.000390874, 0.000392535, 0.000394438", \
                  "0.000383013, 0.00038416, 0.000385425, 0.000386987, 0.000387146, 0.000390199, 0.00039203", \
                  "0.000377571, 0.000379015, 0.000380799, 0.000382737, 0.000385009, 0.000387094, 0.000389149", \
                  "0.000368961, 0.00037098, 0.00037318, 0.000376654, 0.000379454, 0.000382299, 0.000386753", \
                  "0.000366387, 0.000360719, 0.000360887, 0.000366048, 0.000370464, 0.000376292, 0.000380576", \
                  "0.000344376, 0.000344016, 0.00034444, 0.000345618, 0.000346512, 0.000346482, 0.000356958");
        }
      }
    }
  }
}
