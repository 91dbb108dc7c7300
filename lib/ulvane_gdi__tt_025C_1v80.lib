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
    cell_leakage_power : 0.00212833;
    leakage_power () {
      when : "!X&!Y&!BIN";
      value : 8.54691e-05;
    }
    leakage_power () {
      when : "!X&!Y&BIN";
      value : 2.34063e-05;
    }
    leakage_power () {
      when : "!X&Y&!BIN";
      value : 0.0023348;
    }
    leakage_power () {
      when : "!X&Y&BIN";
      value : 2.30659e-05;
    }
    leakage_power () {
      when : "X&!Y&!BIN";
      value : 0.00413404;
    }
    leakage_power () {
      when : "X&!Y&BIN";
      value : 2.25538e-05;
    }
    leakage_power () {
      when : "X&Y&!BIN";
      value : 0.0103811;
    }
    leakage_power () {
      when : "X&Y&BIN";
      value : 2.22041e-05;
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
      capacitance : 0.00174845;
      rise_capacitance : 0.00174845;
      fall_capacitance : 0.00174527;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : input;
      capacitance : 0.00280451;
      rise_capacitance : 0.00275781;
      fall_capacitance : 0.00280451;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BIN) {
      direction : input;
      capacitance : 0.00414929;
      rise_capacitance : 0.00414929;
      fall_capacitance : 0.00355694;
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
          values ("0.0690027, 0.0806358, 0.101456, 0.13895, 0.206266, 0.326711, 0.541527", \
                  "0.12618, 0.136711, 0.155592, 0.190258, 0.253873, 0.370515, 0.582044", \
                  "0.330504, 0.339743, 0.356519, 0.386147, 0.441302, 0.545752, 0.742242", \
                  "0.99243, 1.01032, 1.03497, 1.06713, 1.11386, 1.20132, 1.36773", \
                  "3.01058, 3.05907, 3.12467, 3.20828, 3.31029, 3.4317, 3.58177", \
                  "9.17541, 9.31556, 9.50229, 9.7356, 10.0133, 10.3341, 10.7", \
                  "28.0276, 28.4531, 29.0138, 29.7038, 30.5091, 31.4149, 32.4154");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.227276, 0.282296, 0.380084, 0.55393, 0.863049, 1.41302, 2.31423", \
                  "0.228465, 0.282287, 0.379222, 0.553189, 0.862747, 1.41155, 2.32715", \
                  "0.266503, 0.315548, 0.405036, 0.56866, 0.8666, 1.41136, 2.29292", \
                  "0.464688, 0.502136, 0.574169, 0.713247, 0.977816, 1.435, 2.27845", \
                  "1.2929, 1.29785, 1.33022, 1.41216, 1.6051, 1.99335, 2.7421", \
                  "4.21076, 4.21082, 4.21171, 4.21395, 4.2528, 4.45387, 4.93532", \
                  "13.7401, 13.7338, 13.7273, 13.7227, 13.7289, 13.7407, 13.7826");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0304878, 0.0567554, 0.0898921, 0.135953, 0.209502, 0.333396, 0.545496", \
                  "0.0975083, 0.118861, 0.15061, 0.195652, 0.268524, 0.392132, 0.603712", \
                  "0.304017, 0.324879, 0.351255, 0.393758, 0.464572, 0.586694, 0.798085", \
                  "0.923452, 0.969551, 1.01165, 1.05758, 1.12032, 1.23447, 1.43905", \
                  "2.77028, 2.88726, 2.99838, 3.11586, 3.24905, 3.40471, 3.59725", \
                  "8.1744, 8.51497, 8.86776, 9.22634, 9.61281, 10.0409, 10.5126", \
                  "23.4584, 24.5995, 25.7765, 27.0312, 28.3455, 29.6554, 31.0242");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.693376, 0.865702, 1.15882, 1.66883, 2.55286, 4.079, 6.73438", \
                  "0.718958, 0.87669, 1.15763, 1.66669, 2.54485, 4.07909, 6.7355", \
                  "0.8027, 0.916299, 1.17112, 1.66461, 2.56185, 4.04826, 6.67063", \
                  "1.06677, 1.0927, 1.29033, 1.73702, 2.57595, 4.04466, 6.68028", \
                  "2.07663, 1.88671, 1.93962, 2.24973, 2.95945, 4.31647, 6.85303", \
                  "5.7211, 5.06286, 4.77739, 4.84088, 5.25336, 6.29701, 8.46525", \
                  "19.8417, 17.3608, 15.9318, 15.4562, 15.1535, 15.2302, 16.7427");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.031418, 0.034382, 0.0396846, 0.0491622, 0.0660657, 0.0961683, 0.149654", \
                  "0.0620575, 0.0680744, 0.0771135, 0.0900314, 0.107921, 0.137757, 0.191087", \
                  "0.120733, 0.133463, 0.152514, 0.179671, 0.216533, 0.26507, 0.327711", \
                  "0.220782, 0.248212, 0.289685, 0.348156, 0.426914, 0.529466, 0.660376", \
                  "0.337585, 0.399095, 0.492541, 0.621718, 0.794905, 1.01723, 1.29829", \
                  "0.260711, 0.380564, 0.581885, 0.879951, 1.27345, 1.77389, 2.39313", \
                  "0.128425, 0.153914, 0.186912, 0.411887, 1.18191, 2.29627, 3.7219");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00496667, 0.00567916, 0.00764089, 0.0113019, 0.0178182, 0.0293455, 0.0498501", \
                  "0.0113347, 0.0119417, 0.0130024, 0.0147515, 0.0181638, 0.0293362, 0.0498524", \
                  "0.0276174, 0.0284778, 0.030324, 0.033461, 0.0380785, 0.0445088, 0.0536571", \
                  "0.0759269, 0.0757164, 0.0777889, 0.082596, 0.0901878, 0.102077, 0.118486", \
                  "0.28486, 0.259205, 0.241175, 0.234242, 0.238759, 0.256411, 0.283223", \
                  "1.65048, 1.49677, 1.28406, 1.01577, 0.817112, 0.755252, 0.762861", \
                  "7.8428, 7.37359, 6.71364, 5.8829, 4.90458, 3.76933, 2.78515");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0715378, 0.0888805, 0.119782, 0.174351, 0.271813, 0.445209, 0.75328", \
                  "0.0750867, 0.0891584, 0.115661, 0.168379, 0.261311, 0.430278, 0.734741", \
                  "0.0913501, 0.110733, 0.144411, 0.199769, 0.286967, 0.433274, 0.711203", \
                  "0.106209, 0.126533, 0.165532, 0.22744, 0.342597, 0.534328, 0.83183", \
                  "0.126021, 0.151341, 0.193915, 0.263247, 0.375479, 0.60863, 0.953523", \
                  "0.146521, 0.176395, 0.22731, 0.312223, 0.450006, 0.677933, 1.09126", \
                  "0.16832, 0.205495, 0.27015, 0.38157, 0.560109, 0.84544, 1.29242");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.70483, 0.861814, 1.14262, 1.63862, 2.49774, 4.00274, 6.63996", \
                  "0.705091, 0.863493, 1.1441, 1.63208, 2.47994, 3.97329, 6.59528", \
                  "0.757201, 0.927644, 1.20675, 1.68667, 2.52847, 4.00947, 6.6214", \
                  "1.06758, 1.21433, 1.53196, 2.02889, 2.84949, 4.27928, 6.85266", \
                  "2.16485, 2.3981, 2.76775, 3.32422, 4.16663, 5.70083, 8.23291", \
                  "4.90236, 5.22632, 5.73383, 6.60966, 8.00429, 10.1233, 12.8769", \
                  "13.6796, 14.0165, 14.5629, 15.4133, 17.0727, 19.83, 24.6169");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00123269, 0.00125183, 0.00127672, 0.00130261, 0.00131828, 0.00130572, 0.00122944", \
                  "0.00115426, 0.00116026, 0.00117225, 0.00118951, 0.00120799, 0.00121185, 0.00115893", \
                  "0.00117679, 0.00116698, 0.00115638, 0.00114259, 0.00112685, 0.00111041, 0.00105024", \
                  "0.00150771, 0.00147392, 0.00142934, 0.00137344, 0.00130571, 0.00122252, 0.0010638", \
                  "0.00292903, 0.00284438, 0.00272542, 0.00256786, 0.00237302, 0.00214239, 0.00186573", \
                  "0.00828364, 0.00811467, 0.00785692, 0.00748896, 0.00699971, 0.00639208, 0.00567315", \
                  "0.0264969, 0.0262452, 0.0258297, 0.0251774, 0.0242159, 0.0228755, 0.0211497");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00123269, 0.00125183, 0.00127672, 0.00130261, 0.00131828, 0.00130572, 0.00122944", \
                  "0.00115426, 0.00116026, 0.00117225, 0.00118951, 0.00120799, 0.00121185, 0.00115893", \
                  "0.00117679, 0.00116698, 0.00115638, 0.00114259, 0.00112685, 0.00111041, 0.00105024", \
                  "0.00150771, 0.00147392, 0.00142934, 0.00137344, 0.00130571, 0.00122252, 0.0010638", \
                  "0.00292903, 0.00284438, 0.00272542, 0.00256786, 0.00237302, 0.00214239, 0.00186573", \
                  "0.00828364, 0.00811467, 0.00785692, 0.00748896, 0.00699971, 0.00639208, 0.00567315", \
                  "0.0264969, 0.0262452, 0.0258297, 0.0251774, 0.0242159, 0.0228755, 0.0211497");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.000223489, -0.000227114, -0.000232604, -0.000235692, -0.000248152, -0.000254222, -0.000265641", \
                  "-0.000170911, -0.000174892, -0.00017727, -0.000189233, -0.000199986, -0.00021237, -0.000225779", \
                  "-0.00017229, -0.000176524, -0.00018399, -0.000192706, -0.000203367, -0.000213082, -0.00022609", \
                  "-0.000172516, -0.000176653, -0.000183047, -0.000191412, -0.000201167, -0.00021198, -0.000223764", \
                  "-0.00017695, -0.000181145, -0.000187625, -0.000195886, -0.000199959, -0.000210448, -0.000219524", \
                  "-0.000160957, -0.000165307, -0.000171746, -0.000180501, -0.000190427, -0.00020074, -0.000210901", \
                  "-0.000134231, -0.000139433, -0.000143588, -0.000152645, -0.000163477, -0.00017445, -0.000184843");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.000219558, -0.000223496, -0.000228963, -0.000235692, -0.000248152, -0.000258547, -0.000270379", \
                  "-0.00016752, -0.000171613, -0.00017727, -0.000186087, -0.000196758, -0.000209013, -0.000222149", \
                  "-0.000173727, -0.000176524, -0.000183047, -0.000192082, -0.000202748, -0.000212329, -0.00022609", \
                  "-0.000172516, -0.000176653, -0.000183047, -0.000191412, -0.000201167, -0.000216995, -0.000223764", \
                  "-0.00017084, -0.00017539, -0.000182012, -0.000190287, -0.000199959, -0.000210448, -0.000225956", \
                  "-0.000166397, -0.000170678, -0.000177063, -0.000185821, -0.000195831, -0.00020074, -0.000216644", \
                  "-0.0001682, -0.000173425, -0.000180246, -0.000186619, -0.000197508, -0.000208554, -0.000219019");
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
          values ("0.107221, 0.123093, 0.151252, 0.200972, 0.28771, 0.440177, 0.70564", \
                  "0.146096, 0.161913, 0.189961, 0.239598, 0.326367, 0.479026, 0.744556", \
                  "0.251597, 0.270464, 0.303266, 0.35936, 0.452464, 0.608516, 0.876351", \
                  "0.473917, 0.502161, 0.54921, 0.626135, 0.751113, 0.950184, 1.26623", \
                  "0.96352, 1.00903, 1.08452, 1.2051, 1.39286, 1.68344, 2.12718", \
                  "2.22787, 2.2953, 2.41045, 2.59839, 2.8926, 3.33758, 4.00617", \
                  "5.90895, 6.00277, 6.16624, 6.44218, 6.88527, 7.57197, 8.59841");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.206401, 0.266468, 0.36836, 0.545977, 0.855616, 1.38238, 2.26453", \
                  "0.206393, 0.266428, 0.368398, 0.546029, 0.855665, 1.3813, 2.26196", \
                  "0.204014, 0.267431, 0.371281, 0.54858, 0.854174, 1.38192, 2.271", \
                  "0.206474, 0.277098, 0.386816, 0.566888, 0.87711, 1.39687, 2.27745", \
                  "0.247665, 0.307917, 0.424944, 0.611987, 0.926514, 1.46974, 2.36224", \
                  "0.415598, 0.459876, 0.553842, 0.743294, 1.06025, 1.60665, 2.48736", \
                  "0.875818, 0.932847, 1.02196, 1.18774, 1.49122, 2.03544, 2.92061");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0370467, 0.0397446, 0.0444322, 0.0526901, 0.0673523, 0.0933883, 0.139632", \
                  "0.0556031, 0.0595252, 0.0658941, 0.0761226, 0.0925417, 0.119218, 0.165544", \
                  "0.0773632, 0.0849029, 0.0969996, 0.115619, 0.143175, 0.182879, 0.240558", \
                  "0.069903, 0.0854205, 0.110086, 0.147472, 0.201658, 0.277467, 0.380844", \
                  "-0.102565, -0.070018, -0.0188877, 0.0574655, 0.166618, 0.317151, 0.519286", \
                  "-0.929188, -0.862154, -0.757589, -0.602697, -0.383539, -0.0835064, 0.316975", \
                  "-4.07085, -3.93673, -3.72799, -3.4224, -2.99203, -2.40343, -1.61764");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00441434, 0.00546565, 0.0074283, 0.0110334, 0.0174495, 0.0288472, 0.0490971", \
                  "0.00654797, 0.00761849, 0.0095093, 0.0127812, 0.0184421, 0.0288508, 0.049097", \
                  "0.0132639, 0.0151422, 0.0180938, 0.022448, 0.028742, 0.0383736, 0.0551619", \
                  "0.0295743, 0.0330798, 0.0383141, 0.0459888, 0.0567196, 0.071571, 0.0920198", \
                  "0.0686706, 0.0743573, 0.0834586, 0.0971007, 0.116493, 0.143396, 0.179783", \
                  "0.159767, 0.168205, 0.182735, 0.206244, 0.241545, 0.29169, 0.360247", \
                  "0.379681, 0.385183, 0.403375, 0.440235, 0.50275, 0.595715, 0.725736");
        }
      }
      timing () {
        related_pin : Y;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.052408, 0.0598266, 0.0728455, 0.0955325, 0.134973, 0.203789, 0.32479", \
                  "0.0899436, 0.0984114, 0.111154, 0.133246, 0.172377, 0.241421, 0.363035", \
                  "0.171992, 0.188696, 0.213561, 0.249566, 0.299979, 0.370885, 0.49199", \
                  "0.343349, 0.374036, 0.422274, 0.492557, 0.59125, 0.724655, 0.901184", \
                  "0.752323, 0.805761, 0.887991, 1.01247, 1.19425, 1.44954, 1.79436", \
                  "1.87865, 1.96003, 2.09451, 2.29842, 2.60154, 3.04107, 3.66309", \
                  "5.28423, 5.40018, 5.59042, 5.89568, 6.37523, 7.08639, 8.11354");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00883967, 0.0111894, 0.0154248, 0.02298, 0.0363627, 0.0601741, 0.102384", \
                  "0.0118113, 0.0130504, 0.015453, 0.022957, 0.0363665, 0.0601674, 0.102385", \
                  "0.0238735, 0.0265163, 0.0299908, 0.0353988, 0.0435458, 0.0601541, 0.102393", \
                  "0.0479063, 0.0528018, 0.0608209, 0.0718183, 0.0869005, 0.106912, 0.134252", \
                  "0.0952736, 0.104843, 0.119433, 0.141139, 0.172744, 0.215059, 0.2686", \
                  "0.217054, 0.228994, 0.254339, 0.288006, 0.339885, 0.418885, 0.529495", \
                  "0.591088, 0.604025, 0.630502, 0.67213, 0.755532, 0.865819, 1.04876");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0310411, 0.0345572, 0.0407465, 0.0516085, 0.0706531, 0.104242, 0.163704", \
                  "0.0462497, 0.053073, 0.063519, 0.0787727, 0.100552, 0.134134, 0.193623", \
                  "0.0583283, 0.071072, 0.090597, 0.119071, 0.159327, 0.214807, 0.290376", \
                  "0.0284, 0.0517245, 0.0881689, 0.141301, 0.216642, 0.32034, 0.460126", \
                  "-0.191835, -0.149516, -0.0835128, 0.0140469, 0.152836, 0.345522, 0.606916", \
                  "-1.10603, -1.0336, -0.919707, -0.748957, -0.500052, -0.150816, 0.328738", \
                  "-4.37082, -4.26116, -4.08491, -3.80348, -3.38212, -2.775, -1.92148");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00441571, 0.00531222, 0.00739593, 0.0110296, 0.0174519, 0.0288607, 0.0490967", \
                  "0.00863178, 0.00971793, 0.0113477, 0.0138996, 0.0178931, 0.028862, 0.0490981", \
                  "0.01799, 0.0198589, 0.0227342, 0.0269185, 0.0330922, 0.0418949, 0.0545652", \
                  "0.0381192, 0.0416159, 0.047131, 0.0547971, 0.0660691, 0.0815468, 0.102645", \
                  "0.0855337, 0.0915802, 0.102018, 0.116119, 0.13704, 0.165951, 0.204878", \
                  "0.205465, 0.216987, 0.234298, 0.261173, 0.298221, 0.352391, 0.425352", \
                  "0.569321, 0.580876, 0.600561, 0.643333, 0.706539, 0.799408, 0.929822");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.150622, 0.183392, 0.241449, 0.345473, 0.531346, 0.858373, 1.46507", \
                  "0.137333, 0.169342, 0.225628, 0.325525, 0.506954, 0.829511, 1.42976", \
                  "0.149954, 0.178224, 0.227215, 0.312375, 0.481993, 0.79413, 1.34832", \
                  "0.163231, 0.190494, 0.241059, 0.332491, 0.497899, 0.793619, 1.29802", \
                  "0.195295, 0.223227, 0.269347, 0.364075, 0.535253, 0.804078, 1.32891", \
                  "0.220517, 0.257168, 0.319715, 0.424125, 0.593322, 0.857774, 1.40546", \
                  "0.254879, 0.295546, 0.366175, 0.487207, 0.689284, 1.01511, 1.55502");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.928283, 1.14178, 1.51363, 2.14122, 3.24571, 5.20477, 8.61179", \
                  "0.931622, 1.14264, 1.50693, 2.14564, 3.22744, 5.18829, 8.61155", \
                  "0.971376, 1.18062, 1.53677, 2.15639, 3.2564, 5.21175, 8.61749", \
                  "1.15137, 1.31836, 1.72232, 2.38566, 3.45677, 5.36341, 8.7649", \
                  "2.1226, 2.28326, 2.62005, 3.19236, 4.15222, 6.25408, 9.71116", \
                  "4.91771, 5.12283, 5.44649, 6.06937, 7.10909, 9.03966, 12.4063", \
                  "13.4973, 13.792, 14.2709, 15.0177, 16.1285, 17.8746, 21.3761");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0253394, 0.0267466, 0.0287874, 0.0316596, 0.0356337, 0.0415248, 0.0504239", \
                  "0.0495903, 0.0523399, 0.0564312, 0.0622059, 0.0699541, 0.0799186, 0.0921092", \
                  "0.0978189, 0.103886, 0.112835, 0.125415, 0.142011, 0.16294, 0.188337", \
                  "0.186219, 0.200566, 0.221616, 0.250678, 0.288351, 0.334844, 0.390206", \
                  "0.303523, 0.338989, 0.391209, 0.463279, 0.555304, 0.666697, 0.796024", \
                  "0.319969, 0.394754, 0.508216, 0.685891, 0.916452, 1.1961, 1.52121", \
                  "0.2019, 0.257761, 0.374055, 0.59327, 1.06841, 1.70408, 2.50794");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00810629, 0.00889715, 0.0103442, 0.0133094, 0.0188758, 0.0296385, 0.049543", \
                  "0.0171348, 0.0187123, 0.0216696, 0.0262169, 0.0331864, 0.0436838, 0.0617517", \
                  "0.0420862, 0.0454117, 0.0508708, 0.0598448, 0.0734774, 0.0935941, 0.12408", \
                  "0.127201, 0.129755, 0.137597, 0.152314, 0.177171, 0.215812, 0.275593", \
                  "0.573119, 0.551466, 0.520935, 0.501492, 0.512053, 0.564989, 0.671145", \
                  "2.59832, 2.51473, 2.38578, 2.24013, 2.07949, 1.94785, 1.95515", \
                  "10.0312, 9.76443, 9.42219, 9.00675, 8.46301, 7.88265, 7.34918");
        }
      }
      internal_power () {
        related_pin : X;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00354178, 0.00354603, 0.0035515, 0.00355513, 0.00354946, 0.00351738, 0.00340861", \
                  "0.00338671, 0.00338658, 0.0033876, 0.00338875, 0.00338727, 0.00336739, 0.00327519", \
                  "0.00343285, 0.00342671, 0.00341798, 0.00340563, 0.00338438, 0.00334477, 0.00324624", \
                  "0.00408891, 0.00407044, 0.00404385, 0.00400632, 0.00395575, 0.0038837, 0.00374213", \
                  "0.00700619, 0.0069482, 0.0068632, 0.00674414, 0.00659515, 0.00641259, 0.00615882", \
                  "0.0179454, 0.0177849, 0.0175347, 0.0171655, 0.0166647, 0.0160455, 0.0152984", \
                  "0.0552795, 0.0549846, 0.0544952, 0.0537152, 0.0525342, 0.0508672, 0.0486576");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00354178, 0.00354603, 0.0035515, 0.00355513, 0.00354946, 0.00351738, 0.00340861", \
                  "0.00338671, 0.00338658, 0.0033876, 0.00338875, 0.00338727, 0.00336739, 0.00327519", \
                  "0.00343285, 0.00342671, 0.00341798, 0.00340563, 0.00338438, 0.00334477, 0.00324624", \
                  "0.00408891, 0.00407044, 0.00404385, 0.00400632, 0.00395575, 0.0038837, 0.00374213", \
                  "0.00700619, 0.0069482, 0.0068632, 0.00674414, 0.00659515, 0.00641259, 0.00615882", \
                  "0.0179454, 0.0177849, 0.0175347, 0.0171655, 0.0166647, 0.0160455, 0.0152984", \
                  "0.0552795, 0.0549846, 0.0544952, 0.0537152, 0.0525342, 0.0508672, 0.0486576");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00123269, 0.00125183, 0.00127672, 0.00130261, 0.00131828, 0.00130572, 0.00122944", \
                  "0.00115426, 0.00116026, 0.00117225, 0.00118951, 0.00120799, 0.00121185, 0.00115893", \
                  "0.00117679, 0.00116698, 0.00115638, 0.00114259, 0.00112685, 0.00111041, 0.00105024", \
                  "0.00150771, 0.00147392, 0.00142934, 0.00137344, 0.00130571, 0.00122252, 0.0010638", \
                  "0.00292903, 0.00284438, 0.00272542, 0.00256786, 0.00237302, 0.00214239, 0.00186573", \
                  "0.00828364, 0.00811467, 0.00785692, 0.00748896, 0.00699971, 0.00639208, 0.00567315", \
                  "0.0264969, 0.0262452, 0.0258297, 0.0251774, 0.0242159, 0.0228755, 0.0211497");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00123269, 0.00125183, 0.00127672, 0.00130261, 0.00131828, 0.00130572, 0.00122944", \
                  "0.00115426, 0.00116026, 0.00117225, 0.00118951, 0.00120799, 0.00121185, 0.00115893", \
                  "0.00117679, 0.00116698, 0.00115638, 0.00114259, 0.00112685, 0.00111041, 0.00105024", \
                  "0.00150771, 0.00147392, 0.00142934, 0.00137344, 0.00130571, 0.00122252, 0.0010638", \
                  "0.00292903, 0.00284438, 0.00272542, 0.00256786, 0.00237302, 0.00214239, 0.00186573", \
                  "0.00828364, 0.00811467, 0.00785692, 0.00748896, 0.00699971, 0.00639208, 0.00567315", \
                  "0.0264969, 0.0262452, 0.0258297, 0.0251774, 0.0242159, 0.0228755, 0.0211497");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-1.24229e-05, -1.18999e-05, -1.10796e-05, -1.0211e-05, -9.30095e-06, -8.36569e-06, -7.29531e-06", \
                  "-2.79679e-06, -2.57369e-06, -2.28704e-06, -2.14847e-06, -1.83671e-06, -8.70631e-07, 5.24581e-07", \
                  "-7.72109e-07, -7.45433e-07, -6.05717e-07, -2.33873e-07, 6.85609e-07, 1.67488e-06, 2.178e-06", \
                  "-1.24402e-06, -1.07954e-06, -8.42106e-07, -5.81844e-07, -3.82951e-07, -2.6147e-07, 5.75384e-07", \
                  "-6.56904e-06, -6.54083e-06, -6.29634e-06, -5.91735e-06, -5.56821e-06, -5.31291e-06, -4.95816e-06", \
                  "-8.14063e-06, -7.64796e-06, -6.89019e-06, -5.98848e-06, -5.25481e-06, -4.6648e-06, -4.21847e-06", \
                  "1.69529e-06, 2.43563e-06, 2.71092e-06, 2.79652e-06, 3.05637e-06, 3.24785e-06, 3.17885e-06");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-1.24229e-05, -1.18999e-05, -1.10796e-05, -1.0211e-05, -9.30095e-06, -8.36569e-06, -7.29531e-06", \
                  "-2.79679e-06, -2.57369e-06, -2.28704e-06, -2.14847e-06, -1.83671e-06, -8.70631e-07, 5.24581e-07", \
                  "-7.72109e-07, -7.45433e-07, -6.05717e-07, -2.33873e-07, 6.85609e-07, 1.67488e-06, 2.178e-06", \
                  "-1.24402e-06, -1.07954e-06, -8.42106e-07, -5.81844e-07, -3.82951e-07, -2.6147e-07, 5.75384e-07", \
                  "-6.56904e-06, -6.54083e-06, -6.29634e-06, -5.91735e-06, -5.56821e-06, -5.31291e-06, -4.95816e-06", \
                  "-8.14063e-06, -7.64796e-06, -6.89019e-06, -5.98848e-06, -5.25481e-06, -4.6648e-06, -4.21847e-06", \
                  "1.69529e-06, 2.43563e-06, 2.71092e-06, 2.79652e-06, 3.05637e-06, 3.24785e-06, 3.17885e-06");
        }
      }
    }
  }
}
