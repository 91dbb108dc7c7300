/* ulvane_gdi__ff_n40C_1v95: written by python -m ulvane.liberty from build/lib/ff_n40C_1v95/results.json,
   which python -m ulvane.characterise measured with ngspice on build/extracted/ul_axs3_1.spice (sha256 3dbe31eaa44f) */
library (ulvane_gdi__ff_n40C_1v95) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.95;
  operating_conditions (ff_n40C_1v95) {
    process : 1;
    temperature : -40;
    voltage : 1.95;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ff_n40C_1v95;
  voltage_map (VPWR, 1.95);
  voltage_map (VPB, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 39;
  slew_upper_threshold_pct_rise : 59;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 39;
  slew_upper_threshold_pct_fall : 59;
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
    cell_leakage_power : 0.00516021;
    leakage_power () {
      when : "!X&!Y&!BIN";
      value : 2.48934e-05;
    }
    leakage_power () {
      when : "!X&!Y&BIN";
      value : 2.26439e-05;
    }
    leakage_power () {
      when : "!X&Y&!BIN";
      value : 0.00665266;
    }
    leakage_power () {
      when : "!X&Y&BIN";
      value : 2.14802e-05;
    }
    leakage_power () {
      when : "X&!Y&!BIN";
      value : 0.00930443;
    }
    leakage_power () {
      when : "X&!Y&BIN";
      value : 2.13652e-05;
    }
    leakage_power () {
      when : "X&Y&!BIN";
      value : 0.0252142;
    }
    leakage_power () {
      when : "X&Y&BIN";
      value : 2.00087e-05;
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
      capacitance : 0.00178976;
      rise_capacitance : 0.00178976;
      fall_capacitance : 0.00178722;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : input;
      capacitance : 0.00280918;
      rise_capacitance : 0.00280823;
      fall_capacitance : 0.00280918;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BIN) {
      direction : input;
      capacitance : 0.00403922;
      rise_capacitance : 0.00403922;
      fall_capacitance : 0.00378893;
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
          values ("0.0325717, 0.0364661, 0.0435749, 0.056848, 0.0809266, 0.125293, 0.204448", \
                  "0.0803244, 0.0830013, 0.0884122, 0.0988586, 0.118871, 0.158781, 0.234562", \
                  "0.238856, 0.243697, 0.250493, 0.259751, 0.273951, 0.30296, 0.363079", \
                  "0.723405, 0.735621, 0.752267, 0.773782, 0.800684, 0.8342, 0.878568", \
                  "2.21251, 2.24532, 2.28942, 2.34534, 2.41323, 2.49355, 2.58801", \
                  "6.80787, 6.90067, 7.02367, 7.17698, 7.35944, 7.57054, 7.81146", \
                  "21.0109, 21.2868, 21.6478, 22.0901, 22.6064, 23.1907, 23.8425");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.128665, 0.163233, 0.221338, 0.323555, 0.512833, 0.844054, 1.43389", \
                  "0.13504, 0.165291, 0.220146, 0.303682, 0.503901, 0.845153, 1.41124", \
                  "0.193182, 0.218766, 0.266227, 0.354237, 0.514308, 0.782061, 1.30404", \
                  "0.41843, 0.439567, 0.478005, 0.553677, 0.690786, 0.965888, 1.41291", \
                  "1.25966, 1.2607, 1.27459, 1.31695, 1.42456, 1.64312, 2.04909", \
                  "4.09568, 4.09664, 4.09888, 4.10314, 4.10976, 4.19701, 4.49282", \
                  "13.3462, 13.3435, 13.3423, 13.3446, 13.3525, 13.3671, 13.3893");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0574429, 0.0681323, 0.0869335, 0.12011, 0.179509, 0.284726, 0.472818", \
                  "0.0984484, 0.108497, 0.125999, 0.157173, 0.21404, 0.317278, 0.502172", \
                  "0.2535, 0.260867, 0.274272, 0.301013, 0.349785, 0.444144, 0.619404", \
                  "0.750918, 0.766585, 0.788727, 0.818947, 0.859853, 0.932572, 1.07599", \
                  "2.2662, 2.30745, 2.36232, 2.43211, 2.51918, 2.62832, 2.76815", \
                  "6.85334, 6.98224, 7.14709, 7.3449, 7.57324, 7.8351, 8.14046", \
                  "20.5808, 21.0161, 21.5642, 22.2068, 22.9185, 23.6848, 24.5051");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.663929, 0.848939, 1.1369, 1.64789, 2.55074, 4.16061, 6.57346", \
                  "0.68015, 0.839607, 1.12761, 1.63815, 2.53884, 4.14399, 6.9979", \
                  "0.695646, 0.847934, 1.12257, 1.61924, 2.51429, 4.11052, 6.97101", \
                  "0.866815, 1.00175, 1.24634, 1.70535, 2.53851, 4.06139, 6.84984", \
                  "1.60536, 1.71099, 1.91599, 2.29934, 3.04013, 4.37545, 6.95472", \
                  "4.34325, 4.41407, 4.56667, 4.84063, 5.38016, 6.53921, 8.70784", \
                  "14.2081, 14.1885, 14.1648, 14.1377, 14.3683, 15.0852, 16.6946");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0244047, 0.0269309, 0.0313474, 0.0393001, 0.0536349, 0.0785047, 0.12342", \
                  "0.0467611, 0.0518578, 0.0594541, 0.0702914, 0.0852932, 0.110223, 0.154678", \
                  "0.0879357, 0.0986663, 0.114141, 0.13635, 0.166587, 0.206642, 0.258911", \
                  "0.15498, 0.17651, 0.209458, 0.256053, 0.31896, 0.401225, 0.507447", \
                  "0.225785, 0.271921, 0.340492, 0.441, 0.57196, 0.745473, 0.966916", \
                  "0.173385, 0.248658, 0.393164, 0.605122, 0.879462, 1.24604, 1.72249", \
                  "0.0823738, 0.100023, 0.129157, 0.314351, 0.780804, 1.58076, 2.55525");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00492754, 0.00561279, 0.00752841, 0.0112369, 0.0178066, 0.0295602, 0.0501426", \
                  "0.0110812, 0.0117485, 0.012878, 0.0146258, 0.0182532, 0.0295068, 0.0503102", \
                  "0.0283661, 0.0292151, 0.0309197, 0.0337701, 0.0380178, 0.0442765, 0.0538639", \
                  "0.0888945, 0.0852519, 0.0846902, 0.0873583, 0.093094, 0.103131, 0.118549", \
                  "0.422895, 0.381995, 0.327631, 0.287618, 0.268087, 0.274918, 0.29463", \
                  "1.9245, 1.81872, 1.67035, 1.47722, 1.22585, 0.968589, 0.877444", \
                  "7.80916, 7.50324, 7.08946, 6.55899, 5.90928, 5.15165, 4.24909");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0416411, 0.0525286, 0.0709584, 0.104092, 0.163224, 0.269167, 0.457075", \
                  "0.049491, 0.0589173, 0.0742292, 0.103453, 0.15833, 0.259263, 0.444075", \
                  "0.0617093, 0.0748097, 0.0971224, 0.133827, 0.191243, 0.277672, 0.441723", \
                  "0.0717601, 0.085237, 0.110801, 0.156028, 0.23425, 0.361774, 0.557633", \
                  "0.0797068, 0.0969475, 0.125562, 0.175841, 0.258121, 0.404134, 0.65831", \
                  "0.0851792, 0.104269, 0.136734, 0.191993, 0.288204, 0.450716, 0.724682", \
                  "0.0860776, 0.105347, 0.142709, 0.203471, 0.309902, 0.491814, 0.799968");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.659462, 0.841016, 1.12707, 1.63102, 2.53244, 4.11991, 6.42523", \
                  "0.694312, 0.850968, 1.13194, 1.63328, 2.5228, 4.10459, 6.8965", \
                  "0.794724, 0.95212, 1.22579, 1.71467, 2.58475, 4.12725, 6.88965", \
                  "1.17257, 1.36525, 1.65944, 2.14639, 2.97736, 4.44737, 7.12885", \
                  "2.61121, 2.83672, 3.15219, 3.6872, 4.56571, 6.003, 8.57959", \
                  "6.0997, 6.59128, 7.33895, 8.38455, 9.70536, 11.3294, 13.961", \
                  "14.8904, 15.6721, 16.9701, 19.0357, 22.0707, 26.0415, 30.7809");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00148636, 0.00146514, 0.00149854, 0.0015363, 0.00155493, 0.00154337, 0.00139024", \
                  "0.00137503, 0.00138119, 0.00139404, 0.00112098, 0.00144019, 0.00144196, 0.00137344", \
                  "0.00155358, 0.00153737, 0.00151132, 0.00147653, 0.0014225, 0.00101633, 0.000875934", \
                  "0.00249521, 0.00242654, 0.00233277, 0.00221031, 0.00206885, 0.00189633, 0.000860846", \
                  "0.00623486, 0.0060659, 0.00581389, 0.00547265, 0.00503864, 0.0045332, 0.00396249", \
                  "0.0193238, 0.0190463, 0.0185969, 0.0179152, 0.0169299, 0.0156002, 0.0140273", \
                  "0.0626564, 0.062334, 0.0617206, 0.0607469, 0.0591772, 0.0567453, 0.000852352");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00148636, 0.00146514, 0.00149854, 0.0015363, 0.00155493, 0.00154337, 0.00139024", \
                  "0.00137503, 0.00138119, 0.00139404, 0.00141508, 0.00144019, 0.00144196, 0.00137344", \
                  "0.00155358, 0.00153737, 0.00151132, 0.00147653, 0.0014225, 0.00138535, 0.00128928", \
                  "0.000934318, 0.000949143, 0.00233277, 0.00221031, 0.00206885, 0.000954431, 0.00160043", \
                  "0.000939646, 0.000951868, 0.00095914, 0.000964772, 0.000958217, 0.0045332, 0.00396249", \
                  "0.000948322, 0.000958925, 0.0185969, 0.0179152, 0.000951546, 0.000920501, 0.0140273", \
                  "0.000976966, 0.000977145, 0.000979016, 0.000974849, 0.0591772, 0.00092727, 0.053445");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.00023166, -0.000281785, -0.000137406, -0.000287723, -0.000289136, -0.000291408, -0.00026679", \
                  "-0.000278762, -0.000278987, -0.000280508, -0.000141515, -0.000286065, -0.000154849, -0.000290189", \
                  "-0.00027457, -0.000277154, -0.000278762, -0.000138631, -0.00014555, -0.000149324, -0.000160883", \
                  "-0.000121043, -0.000269295, -0.000129041, -0.00013586, -0.000141706, -0.00014981, -0.000285227", \
                  "-0.000110868, -0.000112001, -0.000119569, -0.000264225, -0.000132909, -0.000271509, -0.000274219", \
                  "-0.000223246, -0.000226366, -0.000234439, -0.000243624, -0.000243673, -0.000134295, -0.000257693", \
                  "-7.02436e-05, -0.0002099, -0.000217992, -0.000219611, -0.000225871, -0.000236625, -0.000246736");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.00023166, -0.000132149, -0.000137406, -0.000144146, -0.000289136, -0.000156319, -0.00026679", \
                  "-0.00012584, -0.000278987, -0.000280508, -0.000282994, -0.000286065, -0.000154849, -0.000161397", \
                  "-0.00027457, -0.000277154, -0.000278762, -0.000280547, -0.000283618, -0.000282448, -0.000160883", \
                  "-0.00026714, -0.000269295, -0.000272269, -0.00013586, -0.000278372, -0.000280517, -0.000285227", \
                  "-0.000252252, -0.000254495, -0.000258317, -0.000264225, -0.000266322, -0.000271509, -0.000274219", \
                  "-0.000223246, -0.000226366, -0.000234439, -0.000243624, -0.000243673, -0.00025628, -0.000138537", \
                  "-7.02436e-05, -8.16603e-05, -0.000217992, -0.000219611, -0.000225871, -0.000110729, -0.000246736");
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
          values ("0.065518, 0.0729699, 0.0863616, 0.109485, 0.150287, 0.221587, 0.34787", \
                  "0.0944189, 0.101965, 0.115291, 0.138478, 0.178846, 0.250369, 0.376876", \
                  "0.167296, 0.178028, 0.196245, 0.225479, 0.272228, 0.346637, 0.47352", \
                  "0.319647, 0.337276, 0.36608, 0.412767, 0.484472, 0.593061, 0.757397", \
                  "0.700868, 0.726865, 0.770242, 0.840525, 0.950852, 1.12069, 1.37434", \
                  "1.80696, 1.84209, 1.90174, 2.00077, 2.16435, 2.41635, 2.79997", \
                  "5.26387, 5.29753, 5.37285, 5.50234, 5.73581, 6.07424, 6.63029");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.123411, 0.159528, 0.220314, 0.325865, 0.513628, 0.846769, 1.36823", \
                  "0.123752, 0.159063, 0.220148, 0.325351, 0.511634, 0.843494, 1.43468", \
                  "0.131233, 0.169781, 0.233951, 0.335151, 0.512035, 0.83862, 1.42491", \
                  "0.142567, 0.186716, 0.254789, 0.366659, 0.559633, 0.88719, 1.42136", \
                  "0.1947, 0.232567, 0.301187, 0.415923, 0.602701, 0.953714, 1.56066", \
                  "0.386328, 0.417524, 0.477406, 0.588496, 0.781384, 1.11325, 1.70374", \
                  "1.00539, 1.0326, 1.09212, 1.23333, 1.41797, 1.70442, 2.28073");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0259105, 0.0282254, 0.0321791, 0.0390836, 0.0513212, 0.0730623, 0.111958", \
                  "0.0349297, 0.0386061, 0.0445056, 0.053704, 0.0679334, 0.090583, 0.12942", \
                  "0.0372122, 0.0440799, 0.0549477, 0.0714897, 0.0958274, 0.130685, 0.180288", \
                  "-0.00475643, 0.008225, 0.0288804, 0.0600569, 0.104901, 0.168028, 0.255166", \
                  "-0.233551, -0.207117, -0.166466, -0.106504, -0.0212769, 0.0959568, 0.255485", \
                  "-1.14011, -1.0877, -1.00884, -0.894367, -0.731472, -0.506256, -0.205324", \
                  "-4.38194, -4.28549, -4.13638, -3.91756, -3.605, -3.18066, -2.61504");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00363348, 0.00443201, 0.0060043, 0.00891662, 0.014155, 0.0235168, 0.0400914", \
                  "0.00604725, 0.00693109, 0.00844834, 0.0109243, 0.0153082, 0.0235879, 0.0401239", \
                  "0.0123212, 0.0138395, 0.0161509, 0.0197789, 0.0249399, 0.0327497, 0.0456942", \
                  "0.0267699, 0.0290593, 0.0328627, 0.0386021, 0.0473539, 0.0601535, 0.077631", \
                  "0.0601597, 0.0633159, 0.0692309, 0.0785163, 0.0932608, 0.114013, 0.145266", \
                  "0.140006, 0.144045, 0.152274, 0.165388, 0.189238, 0.231238, 0.281859", \
                  "0.356772, 0.348593, 0.35007, 0.372957, 0.420784, 0.476012, 0.560775");
        }
      }
      timing () {
        related_pin : Y;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0377962, 0.0432619, 0.052907, 0.0697009, 0.0990493, 0.150151, 0.239926", \
                  "0.0642664, 0.0711012, 0.0816245, 0.0978715, 0.126679, 0.177799, 0.267964", \
                  "0.119108, 0.131684, 0.150674, 0.178773, 0.218712, 0.274222, 0.36355", \
                  "0.243128, 0.263948, 0.295791, 0.345102, 0.416965, 0.518188, 0.655339", \
                  "0.579512, 0.610132, 0.658916, 0.735775, 0.852498, 1.02226, 1.2667", \
                  "1.57943, 1.62245, 1.69296, 1.81202, 1.98801, 2.24833, 2.63965", \
                  "4.76665, 4.82343, 4.90812, 5.04972, 5.29259, 5.68829, 6.28024");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00797934, 0.0101949, 0.0141966, 0.0212444, 0.0339343, 0.0561144, 0.0957612", \
                  "0.0114577, 0.0129606, 0.0152236, 0.0212893, 0.0338959, 0.0560913, 0.0958202", \
                  "0.0219195, 0.0247156, 0.0287917, 0.0346834, 0.043321, 0.0577394, 0.0958611", \
                  "0.0414545, 0.0466476, 0.0537257, 0.0658071, 0.0820672, 0.103733, 0.133004", \
                  "0.0895369, 0.0946623, 0.106232, 0.124674, 0.152888, 0.193782, 0.250397", \
                  "0.235405, 0.24296, 0.254737, 0.280116, 0.312383, 0.374745, 0.473817", \
                  "0.715814, 0.729845, 0.737558, 0.755847, 0.794942, 0.8763, 0.978348");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0200419, 0.022859, 0.0270778, 0.0340982, 0.0465184, 0.0683132, 0.106921", \
                  "0.0256534, 0.0306612, 0.0384339, 0.0498352, 0.0661704, 0.0892664, 0.12785", \
                  "0.0197952, 0.028728, 0.0422468, 0.0626116, 0.0918344, 0.132699, 0.188799", \
                  "-0.0391036, -0.0236762, 0.000580368, 0.0356643, 0.0869692, 0.158633, 0.258668", \
                  "-0.297138, -0.270961, -0.23069, -0.169955, -0.0820596, 0.0453188, 0.218867", \
                  "-1.23829, -1.19818, -1.13201, -1.03191, -0.881554, -0.670489, -0.370702", \
                  "-4.40976, -4.36172, -4.27498, -4.12759, -3.89873, -3.55206, -3.03765");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00428931, 0.0049373, 0.00599164, 0.00893636, 0.0141989, 0.0234754, 0.0400987", \
                  "0.00822134, 0.00923243, 0.0108314, 0.013264, 0.0169159, 0.0236364, 0.0400024", \
                  "0.0164833, 0.0183773, 0.0211325, 0.0253379, 0.0314861, 0.0400921, 0.0521393", \
                  "0.0356349, 0.0387791, 0.0436247, 0.050385, 0.0611825, 0.0763369, 0.0974588", \
                  "0.0832388, 0.088709, 0.0965044, 0.109612, 0.129642, 0.154691, 0.190506", \
                  "0.225729, 0.232884, 0.243617, 0.264746, 0.298504, 0.335888, 0.40412", \
                  "0.699807, 0.696947, 0.701064, 0.720708, 0.759948, 0.824027, 0.944627");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0458658, 0.0560243, 0.074326, 0.108136, 0.168775, 0.27729, 0.471872", \
                  "0.0457668, 0.0546122, 0.07036, 0.100582, 0.156535, 0.259175, 0.44824", \
                  "0.0469765, 0.0559357, 0.0724726, 0.102147, 0.155191, 0.248141, 0.421166", \
                  "0.0491554, 0.0578714, 0.0730206, 0.0995037, 0.150591, 0.244797, 0.416226", \
                  "0.0512262, 0.0605378, 0.0764529, 0.104771, 0.15362, 0.239195, 0.39259", \
                  "0.052843, 0.0624499, 0.079455, 0.109011, 0.160548, 0.250118, 0.407233", \
                  "0.048991, 0.0582507, 0.0787401, 0.111723, 0.165704, 0.261071, 0.425788");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.693103, 0.886714, 1.19679, 1.74681, 2.72042, 4.43672, 6.9184", \
                  "0.723487, 0.897079, 1.20462, 1.74892, 2.71332, 4.41285, 7.44439", \
                  "0.784733, 0.960482, 1.26743, 1.80713, 2.75468, 4.43329, 7.45022", \
                  "0.99539, 1.17229, 1.50657, 2.05952, 3.02807, 4.72479, 7.7264", \
                  "2.02249, 2.18912, 2.47592, 2.96961, 3.90122, 5.62213, 8.651", \
                  "4.73196, 4.92585, 5.28612, 5.89323, 6.92944, 8.67822, 11.6232", \
                  "13.1419, 13.3508, 13.7164, 14.3928, 15.5156, 17.6104, 21.0762");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0257846, 0.0280883, 0.0320307, 0.0389099, 0.0511503, 0.0728689, 0.11159", \
                  "0.0471673, 0.0515356, 0.0582087, 0.0680313, 0.08195, 0.103616, 0.142126", \
                  "0.0866857, 0.0955228, 0.108985, 0.128522, 0.155886, 0.192938, 0.242404", \
                  "0.150708, 0.169598, 0.197729, 0.238614, 0.293824, 0.367866, 0.465155", \
                  "0.212725, 0.255852, 0.317159, 0.405678, 0.525941, 0.678813, 0.877363", \
                  "0.101695, 0.178055, 0.316146, 0.513327, 0.778707, 1.11862, 1.54952", \
                  "0.0537424, 0.065046, 0.0796768, 0.105528, 0.466114, 1.21852, 2.19474");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00371167, 0.0044662, 0.0060153, 0.00892736, 0.0141654, 0.0235358, 0.0400508", \
                  "0.00807081, 0.00878937, 0.00998524, 0.0117796, 0.0147894, 0.0235113, 0.0400245", \
                  "0.0207224, 0.021753, 0.0234632, 0.0261261, 0.0304022, 0.0366768, 0.0452829", \
                  "0.0784156, 0.0710018, 0.0672952, 0.0680733, 0.0723421, 0.0820292, 0.0963875", \
                  "0.479254, 0.441031, 0.385565, 0.312816, 0.239526, 0.219686, 0.232065", \
                  "2.16884, 2.06451, 1.92393, 1.73298, 1.48637, 1.18279, 0.851452", \
                  "8.7489, 8.43103, 8.03523, 7.51025, 6.84256, 6.09382, 5.18209");
        }
      }
      internal_power () {
        related_pin : X;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00402051, 0.00398991, 0.00400137, 0.00401505, 0.00402833, 0.00402077, 0.00391248", \
                  "0.00386292, 0.00386363, 0.00386436, 0.00386955, 0.00387974, 0.00388276, 0.0038677", \
                  "0.00422055, 0.00420892, 0.00419188, 0.00416829, 0.00413881, 0.00407646, 0.0040367", \
                  "0.00607568, 0.00603422, 0.00597014, 0.00588956, 0.00579658, 0.00567071, 0.00549872", \
                  "0.0135283, 0.0133754, 0.0131374, 0.0128211, 0.0124174, 0.0119634, 0.0115022", \
                  "0.0405773, 0.0402529, 0.0397132, 0.0388794, 0.0376719, 0.0360723, 0.0342422", \
                  "0.131564, 0.131104, 0.130325, 0.12899, 0.126867, 0.123589, 0.118971");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00402051, 0.00398991, 0.00400137, 0.00401505, 0.00402833, 0.00402077, 0.00391248", \
                  "0.00386292, 0.00386363, 0.00386436, 0.00386955, 0.00387974, 0.00388276, 0.0038677", \
                  "0.00422055, 0.00420892, 0.00419188, 0.00416829, 0.00413881, 0.00407646, 0.0040367", \
                  "0.00607568, 0.00603422, 0.00597014, 0.00588956, 0.00579658, 0.00567071, 0.00549872", \
                  "0.0135283, 0.0133754, 0.0131374, 0.0128211, 0.0124174, 0.0119634, 0.0115022", \
                  "0.0405773, 0.0402529, 0.0397132, 0.0388794, 0.0376719, 0.0360723, 0.0342422", \
                  "0.131564, 0.131104, 0.130325, 0.12899, 0.126867, 0.123589, 0.118971");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00148636, 0.00146514, 0.00149854, 0.0015363, 0.00155493, 0.00154337, 0.00139024", \
                  "0.00137503, 0.00138119, 0.00139404, 0.00141508, 0.00144019, 0.00144196, 0.00137344", \
                  "0.00155358, 0.00153737, 0.00151132, 0.00147653, 0.0014225, 0.00138535, 0.00128928", \
                  "0.00249521, 0.00242654, 0.00233277, 0.00221031, 0.00206885, 0.00189633, 0.00160043", \
                  "0.00623486, 0.0060659, 0.00581389, 0.00547265, 0.00503864, 0.0045332, 0.00396249", \
                  "0.0193238, 0.0190463, 0.0185969, 0.0179152, 0.0169299, 0.0156002, 0.0140273", \
                  "0.0626564, 0.062334, 0.0617206, 0.0607469, 0.0591772, 0.0567453, 0.053445");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00148636, 0.00146514, 0.00149854, 0.0015363, 0.00155493, 0.00154337, 0.00139024", \
                  "0.00137503, 0.00138119, 0.00139404, 0.00141508, 0.00144019, 0.00144196, 0.00137344", \
                  "0.00155358, 0.00153737, 0.00151132, 0.00147653, 0.0014225, 0.00138535, 0.00128928", \
                  "0.00249521, 0.00242654, 0.00233277, 0.00221031, 0.00206885, 0.00189633, 0.00160043", \
                  "0.00623486, 0.0060659, 0.00581389, 0.00547265, 0.00503864, 0.0045332, 0.00396249", \
                  "0.0193238, 0.0190463, 0.0185969, 0.0179152, 0.0169299, 0.0156002, 0.0140273", \
                  "0.0626564, 0.062334, 0.0617206, 0.0607469, 0.0591772, 0.0567453, 0.053445");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000304993, 0.000348377, 0.000348216, 0.000348744, 0.000350698, 0.000352064, 0.000336154", \
                  "0.00034364, 0.000343919, 0.00034718, 0.000347034, 0.000349201, 0.000351862, 0.000354821", \
                  "0.000339637, 0.000341242, 0.00034424, 0.00034499, 0.000348308, 0.000349828, 0.000352368", \
                  "0.000333416, 0.000335304, 0.000336576, 0.000338985, 0.000340996, 0.00034429, 0.000347005", \
                  "0.000325554, 0.000328514, 0.000331502, 0.000335558, 0.000338222, 0.000342111, 0.000346434", \
                  "0.000312606, 0.000313382, 0.000315648, 0.000320357, 0.000326014, 0.000329619, 0.000335537", \
                  "0.000287496, 0.000293118, 0.000297704, 0.000309559, 0.000312816, 0.000318768, 0.000329618");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000304993, 0.000348377, 0.000348216, 0.000348744, 0.000350698, 0.000352064, 0.000336154", \
                  "0.00034364, 0.000343919, 0.00034718, 0.000347034, 0.000349201, 0.000351862, 0.000354821", \
                  "0.000339637, 0.000341242, 0.00034424, 0.00034499, 0.000348308, 0.000349828, 0.000352368", \
                  "0.000333416, 0.000335304, 0.000336576, 0.000338985, 0.000340996, 0.00034429, 0.000347005", \
                  "0.000325554, 0.000328514, 0.000331502, 0.000335558, 0.000338222, 0.000342111, 0.000346434", \
                  "0.000312606, 0.000313382, 0.000315648, 0.000320357, 0.000326014, 0.000329619, 0.000335537", \
                  "0.000287496, 0.000293118, 0.000297704, 0.000309559, 0.000312816, 0.000318768, 0.000329618");
        }
      }
    }
  }
}
