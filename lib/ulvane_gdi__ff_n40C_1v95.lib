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
      capacitance : 0.00178908;
      rise_capacitance : 0.00178908;
      fall_capacitance : 0.00178851;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : input;
      capacitance : 0.00280694;
      rise_capacitance : 0.00280694;
      fall_capacitance : 0.00280533;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BIN) {
      direction : input;
      capacitance : 0.00405741;
      rise_capacitance : 0.00405741;
      fall_capacitance : 0.00380277;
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
          values ("0.0326319, 0.036568, 0.0438189, 0.0572784, 0.0821095, 0.127255, 0.208363", \
                  "0.0803247, 0.082975, 0.0884006, 0.0988752, 0.119577, 0.160204, 0.237398", \
                  "0.238857, 0.243697, 0.250492, 0.259752, 0.273815, 0.303148, 0.364555", \
                  "0.723407, 0.735623, 0.752269, 0.773783, 0.800685, 0.8342, 0.878327", \
                  "2.2125, 2.24531, 2.28942, 2.34533, 2.41323, 2.49355, 2.588", \
                  "6.80783, 6.90068, 7.02368, 7.17692, 7.35943, 7.57054, 7.81145", \
                  "21.0107, 21.2867, 21.6477, 22.0901, 22.6064, 23.1907, 23.8425");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.134597, 0.168337, 0.228574, 0.334983, 0.524355, 0.860401, 1.45743", \
                  "0.143795, 0.175642, 0.232999, 0.336654, 0.524091, 0.860306, 1.45806", \
                  "0.197607, 0.226308, 0.278444, 0.374473, 0.550219, 0.872038, 1.45824", \
                  "0.419126, 0.440573, 0.482303, 0.563444, 0.718542, 1.01232, 1.55769", \
                  "1.25966, 1.26067, 1.27286, 1.31696, 1.42531, 1.66089, 2.13204", \
                  "4.0958, 4.09676, 4.09901, 4.10316, 4.10968, 4.19562, 4.49482", \
                  "13.3462, 13.3433, 13.3423, 13.3445, 13.3525, 13.3672, 13.3894");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.057974, 0.0688942, 0.088039, 0.121954, 0.182375, 0.29005, 0.481646", \
                  "0.0986164, 0.108702, 0.126473, 0.15843, 0.216492, 0.32179, 0.511451", \
                  "0.253499, 0.260871, 0.274181, 0.30079, 0.350986, 0.44638, 0.625446", \
                  "0.750908, 0.766601, 0.788713, 0.818949, 0.859863, 0.931795, 1.07921", \
                  "2.26615, 2.30742, 2.36232, 2.43207, 2.51918, 2.62832, 2.76815", \
                  "6.85322, 6.98223, 7.14697, 7.34479, 7.57319, 7.83508, 8.1403", \
                  "20.5808, 21.0161, 21.5639, 22.2068, 22.9187, 23.6845, 24.5054");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.717122, 0.882723, 1.17681, 1.69938, 2.62848, 4.27674, 7.20713", \
                  "0.715276, 0.880953, 1.17621, 1.6986, 2.62835, 4.27805, 7.20458", \
                  "0.741734, 0.902267, 1.18968, 1.70456, 2.62771, 4.27545, 7.20326", \
                  "0.909743, 1.06043, 1.33173, 1.82259, 2.71093, 4.31857, 7.21436", \
                  "1.61831, 1.7469, 1.98475, 2.42724, 3.24659, 4.76626, 7.52769", \
                  "4.3423, 4.40863, 4.55444, 4.87266, 5.53687, 6.85742, 9.38467", \
                  "14.208, 14.1885, 14.1651, 14.1379, 14.3341, 15.1273, 17.0591");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0244181, 0.0269502, 0.0313424, 0.039213, 0.0532533, 0.0782382, 0.122648", \
                  "0.0468091, 0.0518979, 0.0595, 0.0703533, 0.0853558, 0.110062, 0.154305", \
                  "0.0878949, 0.0984637, 0.114182, 0.136435, 0.166715, 0.206805, 0.259077", \
                  "0.153547, 0.175749, 0.208773, 0.255427, 0.318544, 0.401318, 0.507832", \
                  "0.221619, 0.268109, 0.337688, 0.436347, 0.569814, 0.744149, 0.966966", \
                  "0.15839, 0.239684, 0.376823, 0.582083, 0.864945, 1.23567, 1.70855", \
                  "0.0905309, 0.112053, 0.152555, 0.28736, 0.738715, 1.49434, 2.49887");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00481858, 0.00553706, 0.00746457, 0.0111423, 0.0176713, 0.0292689, 0.0498671", \
                  "0.0109561, 0.0116703, 0.0128268, 0.0145907, 0.0181246, 0.0292691, 0.0498724", \
                  "0.0279777, 0.0288379, 0.0305238, 0.0334016, 0.0378383, 0.0442296, 0.0537637", \
                  "0.0873183, 0.0844599, 0.0835573, 0.0858041, 0.0919719, 0.102489, 0.117986", \
                  "0.422433, 0.382513, 0.330104, 0.283852, 0.264778, 0.268819, 0.289652", \
                  "1.92698, 1.82002, 1.67239, 1.47697, 1.23325, 0.977949, 0.859466", \
                  "7.80473, 7.50316, 7.09162, 6.56351, 5.91826, 5.15343, 4.26378");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0416226, 0.0524908, 0.0715708, 0.105427, 0.165812, 0.273474, 0.465107", \
                  "0.049445, 0.0588713, 0.0741874, 0.103175, 0.159159, 0.262588, 0.4509", \
                  "0.0615896, 0.0746516, 0.0970031, 0.133731, 0.191115, 0.277486, 0.441968", \
                  "0.0706159, 0.0850005, 0.110303, 0.155238, 0.233397, 0.361438, 0.557255", \
                  "0.0793494, 0.0956963, 0.124051, 0.172745, 0.256101, 0.401581, 0.656821", \
                  "0.0851377, 0.103677, 0.135874, 0.191175, 0.285479, 0.444072, 0.713529", \
                  "0.0876456, 0.107414, 0.142447, 0.203022, 0.308142, 0.487959, 0.792234");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.713938, 0.879953, 1.17548, 1.69823, 2.62697, 4.27655, 7.20655", \
                  "0.725417, 0.891001, 1.18295, 1.70112, 2.62672, 4.27625, 7.20514", \
                  "0.812845, 0.982673, 1.27451, 1.78631, 2.69379, 4.31347, 7.2146", \
                  "1.17101, 1.36691, 1.6776, 2.19175, 3.08115, 4.65748, 7.48879", \
                  "2.61125, 2.83611, 3.15194, 3.68004, 4.58504, 6.1295, 8.86652", \
                  "6.09169, 6.58346, 7.33482, 8.38153, 9.70425, 11.3227, 14.0125", \
                  "14.8912, 15.6513, 16.9517, 19.0252, 22.0523, 26.0345, 30.7776");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0015176, 0.00148766, 0.00153057, 0.00158404, 0.0016406, 0.00169016, 0.00175352", \
                  "0.00139794, 0.00140948, 0.00143016, 0.00146376, 0.00151162, 0.00157063, 0.00163019", \
                  "0.00156289, 0.0015476, 0.00153024, 0.00151488, 0.00150817, 0.00151698, 0.0015437", \
                  "0.00249814, 0.00243143, 0.00234039, 0.00222698, 0.00209948, 0.00196932, 0.00116365", \
                  "0.00622083, 0.00605361, 0.00580606, 0.00546888, 0.00504855, 0.00456351, 0.00107503", \
                  "0.0192679, 0.0189891, 0.018538, 0.0178489, 0.016866, 0.0155762, 0.0140271", \
                  "0.0625075, 0.0621498, 0.0615581, 0.0605727, 0.0589906, 0.0565844, 0.000998346");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0015176, 0.00148766, 0.00153057, 0.00158404, 0.0016406, 0.00169016, 0.00175352", \
                  "0.00139794, 0.00140948, 0.00143016, 0.00146376, 0.00151162, 0.00157063, 0.00163019", \
                  "0.00156289, 0.0015476, 0.00153024, 0.00151488, 0.00150817, 0.00151698, 0.0015437", \
                  "0.000951072, 0.000974323, 0.00234039, 0.00222698, 0.00209948, 0.00196932, 0.0018499", \
                  "0.000954181, 0.000970625, 0.00098922, 0.00100805, 0.00504855, 0.00456351, 0.00404254", \
                  "0.000968071, 0.00098116, 0.000994056, 0.0178489, 0.016866, 0.00102439, 0.0140271", \
                  "0.000989869, 0.000995697, 0.00100566, 0.00101395, 0.00101864, 0.0565844, 0.0531836");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.000106016, -0.000284008, -0.000284924, -0.00013896, -0.000144358, -0.000149965, -0.00026095", \
                  "-0.00028121, -0.000282321, -0.000283871, -0.000138502, -0.000286358, -0.000287108, -0.000287703", \
                  "-0.000277388, -0.000279182, -0.000281054, -0.00028274, -0.000284252, -0.000285548, -0.000286572", \
                  "-0.000120994, -0.000271976, -0.000274755, -0.000277466, -0.000279815, -0.000282204, -0.000283774", \
                  "-0.000253383, -0.000116428, -0.000260354, -0.000265054, -0.000134342, -0.000141784, -0.000276374", \
                  "-9.9032e-05, -0.000232051, -0.000237793, -0.000116214, -0.000249532, -0.000130484, -0.000139057", \
                  "-8.28405e-05, -9.1498e-05, -9.78693e-05, -0.000105102, -0.000229498, -0.000121503, -0.000250753");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.000106016, -0.000130375, -0.000134159, -0.00013896, -0.000144358, -0.000149965, -0.00026095", \
                  "-0.000126162, -0.0001294, -0.000133663, -0.000138502, -0.000286358, -0.000149712, -0.000155649", \
                  "-0.000124595, -0.000128038, -0.00013231, -0.000137393, -0.000284252, -0.000285548, -0.000154872", \
                  "-0.000269529, -0.000271976, -0.000274755, -0.000277466, -0.000279815, -0.000282204, -0.000283774", \
                  "-0.000253383, -0.000116428, -0.000260354, -0.000265054, -0.000269403, -0.000273683, -0.000147683", \
                  "-9.9032e-05, -0.000103285, -0.000109041, -0.000116214, -0.000123556, -0.000130484, -0.000139057", \
                  "-8.28405e-05, -9.1498e-05, -9.78693e-05, -0.000105102, -0.000229498, -0.00023721, -0.000250753");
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
          values ("0.0654868, 0.0730556, 0.0863518, 0.10963, 0.150422, 0.222181, 0.348962", \
                  "0.0945436, 0.102099, 0.115285, 0.138415, 0.179119, 0.25094, 0.377918", \
                  "0.167198, 0.178152, 0.196213, 0.225471, 0.272223, 0.347392, 0.474674", \
                  "0.319421, 0.336968, 0.366064, 0.41267, 0.48448, 0.593101, 0.757542", \
                  "0.700353, 0.726078, 0.769052, 0.839135, 0.950298, 1.12055, 1.37429", \
                  "1.79995, 1.83594, 1.89688, 1.99741, 2.15877, 2.41051, 2.79295", \
                  "5.24484, 5.28785, 5.36274, 5.49136, 5.70752, 6.05943, 6.61231");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.127404, 0.164947, 0.22875, 0.339586, 0.534826, 0.880979, 1.49582", \
                  "0.127671, 0.165031, 0.228761, 0.339605, 0.534705, 0.880802, 1.49528", \
                  "0.132245, 0.170766, 0.235327, 0.344876, 0.537435, 0.881208, 1.49575", \
                  "0.145208, 0.188089, 0.256346, 0.368793, 0.560792, 0.900425, 1.50625", \
                  "0.196117, 0.234091, 0.303499, 0.418609, 0.614772, 0.958993, 1.56789", \
                  "0.386219, 0.419614, 0.481408, 0.594677, 0.785995, 1.11908, 1.71957", \
                  "0.958111, 1.01058, 1.09236, 1.21494, 1.40483, 1.72998, 2.30179");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0258872, 0.0281931, 0.0321324, 0.0390367, 0.0512673, 0.0729748, 0.11152", \
                  "0.0349422, 0.0386321, 0.0445358, 0.0537316, 0.0679514, 0.0905905, 0.129324", \
                  "0.0372143, 0.0440941, 0.0549875, 0.0715818, 0.0959525, 0.130785, 0.180418", \
                  "-0.00509868, 0.00821826, 0.0289943, 0.0601015, 0.105034, 0.168233, 0.255586", \
                  "-0.233614, -0.207224, -0.166579, -0.106604, -0.0213702, 0.0964397, 0.256524", \
                  "-1.13986, -1.08819, -1.00905, -0.893059, -0.729443, -0.505265, -0.203909", \
                  "-4.38066, -4.28246, -4.13158, -3.91019, -3.59802, -3.17077, -2.59776");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00362212, 0.00440702, 0.00597174, 0.00889681, 0.014136, 0.023442, 0.0399676", \
                  "0.0059736, 0.00689569, 0.00839892, 0.0108727, 0.0152654, 0.0235228, 0.0399652", \
                  "0.0122252, 0.013734, 0.0161026, 0.0196708, 0.0249022, 0.032662, 0.0455887", \
                  "0.0266536, 0.0289526, 0.0326691, 0.0384427, 0.0470824, 0.0596173, 0.077354", \
                  "0.0599025, 0.0630907, 0.0687139, 0.0780016, 0.0923539, 0.113442, 0.143532", \
                  "0.137969, 0.140965, 0.148307, 0.162746, 0.186979, 0.223781, 0.27643", \
                  "0.35044, 0.342105, 0.341824, 0.356887, 0.393508, 0.456426, 0.550565");
        }
      }
      timing () {
        related_pin : Y;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0377931, 0.0432657, 0.0528901, 0.0697123, 0.0989997, 0.150088, 0.239787", \
                  "0.0643194, 0.071149, 0.0816705, 0.0978824, 0.126702, 0.177728, 0.267782", \
                  "0.11931, 0.131763, 0.150886, 0.178994, 0.218841, 0.274343, 0.363567", \
                  "0.24357, 0.26387, 0.29607, 0.345336, 0.417481, 0.518589, 0.655955", \
                  "0.578911, 0.609925, 0.659562, 0.736414, 0.8524, 1.02341, 1.26851", \
                  "1.58067, 1.62361, 1.69513, 1.81003, 1.98704, 2.25185, 2.64021", \
                  "4.77703, 4.82546, 4.91021, 5.05557, 5.29903, 5.68546, 6.2756");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00792901, 0.0101649, 0.0141374, 0.0211941, 0.0337255, 0.0559798, 0.0955142", \
                  "0.0113983, 0.0129195, 0.0151657, 0.0211967, 0.0337272, 0.0559818, 0.0955132", \
                  "0.0219261, 0.0246573, 0.0287304, 0.0346367, 0.0432371, 0.0574668, 0.095515", \
                  "0.0410261, 0.0459439, 0.0537989, 0.0656051, 0.0819214, 0.103498, 0.132556", \
                  "0.0882493, 0.0948381, 0.105839, 0.123633, 0.151517, 0.193363, 0.25066", \
                  "0.234125, 0.240843, 0.253337, 0.275351, 0.312471, 0.371909, 0.464044", \
                  "0.71744, 0.722703, 0.732465, 0.751981, 0.789115, 0.859485, 0.978998");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0200996, 0.0228992, 0.0271042, 0.0341229, 0.046483, 0.0682876, 0.106901", \
                  "0.0256943, 0.0307457, 0.0384951, 0.0499124, 0.0662374, 0.089317, 0.127825", \
                  "0.0199581, 0.0287932, 0.0424523, 0.0627815, 0.0920104, 0.132859, 0.188983", \
                  "-0.0386607, -0.0232393, 0.000587279, 0.0360402, 0.0871772, 0.159224, 0.259067", \
                  "-0.297506, -0.271312, -0.230423, -0.168984, -0.0798393, 0.0460194, 0.220526", \
                  "-1.24188, -1.20145, -1.13609, -1.03475, -0.88396, -0.667317, -0.363619", \
                  "-4.42027, -4.37054, -4.28454, -4.14041, -3.90981, -3.55951, -3.05033");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00424322, 0.00486971, 0.00594771, 0.00889754, 0.0141436, 0.0234481, 0.0399721", \
                  "0.00817225, 0.0092148, 0.0108278, 0.01326, 0.0168857, 0.0235252, 0.0399757", \
                  "0.0163051, 0.0181614, 0.021058, 0.0253621, 0.0314981, 0.0400695, 0.052103", \
                  "0.0350323, 0.0381919, 0.043063, 0.0503441, 0.0609848, 0.0762084, 0.097367", \
                  "0.082582, 0.087867, 0.0962346, 0.108858, 0.127049, 0.152677, 0.188728", \
                  "0.222258, 0.228515, 0.24001, 0.259517, 0.289954, 0.334447, 0.39646", \
                  "0.693777, 0.694802, 0.699554, 0.714487, 0.748796, 0.812598, 0.91424");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0462231, 0.0567791, 0.0758705, 0.110447, 0.172868, 0.284821, 0.484425", \
                  "0.0457073, 0.0545655, 0.0702715, 0.100346, 0.158044, 0.265026, 0.460683", \
                  "0.0467826, 0.0558195, 0.0722204, 0.10192, 0.154943, 0.247916, 0.422259", \
                  "0.0482018, 0.0566891, 0.0717758, 0.0988998, 0.149292, 0.243947, 0.415788", \
                  "0.0508739, 0.0598732, 0.0756335, 0.103019, 0.150625, 0.234751, 0.390368", \
                  "0.0526255, 0.0621047, 0.0789839, 0.108306, 0.159334, 0.247281, 0.398725", \
                  "0.0526681, 0.0611874, 0.0802275, 0.111329, 0.164665, 0.259829, 0.422346");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.740355, 0.920292, 1.23965, 1.80766, 2.8186, 4.61193, 7.79213", \
                  "0.749956, 0.929706, 1.24863, 1.81484, 2.82081, 4.61334, 7.799", \
                  "0.796393, 0.97891, 1.29932, 1.86269, 2.86552, 4.64656, 7.81506", \
                  "0.995539, 1.17194, 1.50807, 2.07858, 3.07389, 4.8406, 7.98115", \
                  "2.02162, 2.18733, 2.4748, 2.96885, 3.89369, 5.63729, 8.73528", \
                  "4.73009, 4.93127, 5.28365, 5.89191, 6.92804, 8.67089, 11.6136", \
                  "13.1247, 13.3283, 13.6952, 14.3515, 15.5201, 17.5817, 21.0569");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0257986, 0.0281064, 0.0320351, 0.0389242, 0.0511424, 0.0728423, 0.111382", \
                  "0.0472042, 0.0515703, 0.0582666, 0.0681005, 0.0820098, 0.103639, 0.142107", \
                  "0.0865831, 0.0954954, 0.109018, 0.128626, 0.15598, 0.193087, 0.24255", \
                  "0.150049, 0.169028, 0.197471, 0.238094, 0.293821, 0.368144, 0.465636", \
                  "0.210229, 0.252566, 0.315395, 0.403782, 0.522753, 0.678136, 0.87782", \
                  "0.0968276, 0.172496, 0.305926, 0.503851, 0.770715, 1.11321, 1.54289", \
                  "0.0539012, 0.0643744, 0.082872, 0.121928, 0.454126, 1.19387, 2.16117");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00368755, 0.00443286, 0.00597767, 0.00889756, 0.0141364, 0.0234431, 0.0399656", \
                  "0.00796633, 0.00873864, 0.00994921, 0.0117629, 0.0147361, 0.0234435, 0.0399633", \
                  "0.0205259, 0.0214317, 0.0231223, 0.0259335, 0.0302451, 0.0365061, 0.0452376", \
                  "0.0788163, 0.0711368, 0.0665254, 0.0666369, 0.0714554, 0.0808602, 0.0953476", \
                  "0.47946, 0.441299, 0.386344, 0.312414, 0.238238, 0.216162, 0.227649", \
                  "2.16864, 2.06653, 1.92158, 1.72818, 1.48316, 1.18454, 0.851479", \
                  "8.71934, 8.42909, 8.02368, 7.49352, 6.8382, 6.05821, 5.14927");
        }
      }
      internal_power () {
        related_pin : X;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00405155, 0.00401405, 0.00402948, 0.00405095, 0.00407583, 0.00409958, 0.00414817", \
                  "0.00388661, 0.00388884, 0.00389459, 0.0039067, 0.00392814, 0.0039595, 0.00399509", \
                  "0.0042255, 0.00421557, 0.00420296, 0.00418932, 0.00417817, 0.0041744, 0.00418335", \
                  "0.00607342, 0.00603082, 0.0059698, 0.00589124, 0.00579948, 0.00570206, 0.00560705", \
                  "0.0134861, 0.013334, 0.0131036, 0.0127843, 0.0123891, 0.0119523, 0.0115134", \
                  "0.0404254, 0.0400897, 0.0395502, 0.0387158, 0.03751, 0.0359329, 0.0341108", \
                  "0.131102, 0.130629, 0.129835, 0.128508, 0.12638, 0.12312, 0.118474");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00405155, 0.00401405, 0.00402948, 0.00405095, 0.00407583, 0.00409958, 0.00414817", \
                  "0.00388661, 0.00388884, 0.00389459, 0.0039067, 0.00392814, 0.0039595, 0.00399509", \
                  "0.0042255, 0.00421557, 0.00420296, 0.00418932, 0.00417817, 0.0041744, 0.00418335", \
                  "0.00607342, 0.00603082, 0.0059698, 0.00589124, 0.00579948, 0.00570206, 0.00560705", \
                  "0.0134861, 0.013334, 0.0131036, 0.0127843, 0.0123891, 0.0119523, 0.0115134", \
                  "0.0404254, 0.0400897, 0.0395502, 0.0387158, 0.03751, 0.0359329, 0.0341108", \
                  "0.131102, 0.130629, 0.129835, 0.128508, 0.12638, 0.12312, 0.118474");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0015176, 0.00148766, 0.00153057, 0.00158404, 0.0016406, 0.00169016, 0.00175352", \
                  "0.00139794, 0.00140948, 0.00143016, 0.00146376, 0.00151162, 0.00157063, 0.00163019", \
                  "0.00156289, 0.0015476, 0.00153024, 0.00151488, 0.00150817, 0.00151698, 0.0015437", \
                  "0.00249814, 0.00243143, 0.00234039, 0.00222698, 0.00209948, 0.00196932, 0.0018499", \
                  "0.00622083, 0.00605361, 0.00580606, 0.00546888, 0.00504855, 0.00456351, 0.00404254", \
                  "0.0192679, 0.0189891, 0.018538, 0.0178489, 0.016866, 0.0155762, 0.0140271", \
                  "0.0625075, 0.0621498, 0.0615581, 0.0605727, 0.0589906, 0.0565844, 0.0531836");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0015176, 0.00148766, 0.00153057, 0.00158404, 0.0016406, 0.00169016, 0.00175352", \
                  "0.00139794, 0.00140948, 0.00143016, 0.00146376, 0.00151162, 0.00157063, 0.00163019", \
                  "0.00156289, 0.0015476, 0.00153024, 0.00151488, 0.00150817, 0.00151698, 0.0015437", \
                  "0.00249814, 0.00243143, 0.00234039, 0.00222698, 0.00209948, 0.00196932, 0.0018499", \
                  "0.00622083, 0.00605361, 0.00580606, 0.00546888, 0.00504855, 0.00456351, 0.00404254", \
                  "0.0192679, 0.0189891, 0.018538, 0.0178489, 0.016866, 0.0155762, 0.0140271", \
                  "0.0625075, 0.0621498, 0.0615581, 0.0605727, 0.0589906, 0.0565844, 0.0531836");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000302527, 0.000347421, 0.000347717, 0.000347932, 0.000348148, 0.00034841, 0.000330919", \
                  "0.000345462, 0.000346171, 0.000346848, 0.000347374, 0.000347815, 0.000348096, 0.000348264", \
                  "0.000342395, 0.000343464, 0.000344707, 0.00034575, 0.000346707, 0.000347505, 0.000347859", \
                  "0.000336194, 0.000338239, 0.000340466, 0.000342815, 0.00034467, 0.000346208, 0.000347293", \
                  "0.000325485, 0.000328192, 0.000331872, 0.000335791, 0.000339537, 0.000343142, 0.000346177", \
                  "0.000311747, 0.000314864, 0.000318992, 0.000323516, 0.000328918, 0.000334014, 0.000339028", \
                  "0.000292479, 0.000298725, 0.000302697, 0.000307609, 0.00031342, 0.000319577, 0.000327142");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000302527, 0.000347421, 0.000347717, 0.000347932, 0.000348148, 0.00034841, 0.000330919", \
                  "0.000345462, 0.000346171, 0.000346848, 0.000347374, 0.000347815, 0.000348096, 0.000348264", \
                  "0.000342395, 0.000343464, 0.000344707, 0.00034575, 0.000346707, 0.000347505, 0.000347859", \
                  "0.000336194, 0.000338239, 0.000340466, 0.000342815, 0.00034467, 0.000346208, 0.000347293", \
                  "0.000325485, 0.000328192, 0.000331872, 0.000335791, 0.000339537, 0.000343142, 0.000346177", \
                  "0.000311747, 0.000314864, 0.000318992, 0.000323516, 0.000328918, 0.000334014, 0.000339028", \
                  "0.000292479, 0.000298725, 0.000302697, 0.000307609, 0.00031342, 0.000319577, 0.000327142");
        }
      }
    }
  }
}
