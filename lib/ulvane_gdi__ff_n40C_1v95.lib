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
    cell_leakage_power : 0.00516057;
    leakage_power () {
      when : "!X&!Y&!BIN";
      value : 2.49103e-05;
    }
    leakage_power () {
      when : "!X&!Y&BIN";
      value : 2.26439e-05;
    }
    leakage_power () {
      when : "!X&Y&!BIN";
      value : 0.00665375;
    }
    leakage_power () {
      when : "!X&Y&BIN";
      value : 2.20451e-05;
    }
    leakage_power () {
      when : "X&!Y&!BIN";
      value : 0.00930443;
    }
    leakage_power () {
      when : "X&!Y&BIN";
      value : 2.13551e-05;
    }
    leakage_power () {
      when : "X&Y&!BIN";
      value : 0.0252147;
    }
    leakage_power () {
      when : "X&Y&BIN";
      value : 2.06751e-05;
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
      capacitance : 0.00178741;
      rise_capacitance : 0.00178741;
      fall_capacitance : 0.00166801;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : input;
      capacitance : 0.00281917;
      rise_capacitance : 0.00281917;
      fall_capacitance : 0.00278624;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BIN) {
      direction : input;
      capacitance : 0.00395685;
      rise_capacitance : 0.00395685;
      fall_capacitance : 0.00358973;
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
          values ("0.0324502, 0.0363154, 0.0433568, 0.0564316, 0.0803942, 0.123781, 0.201628", \
                  "0.0803202, 0.082981, 0.0884058, 0.0987294, 0.119186, 0.158913, 0.233757", \
                  "0.238856, 0.243697, 0.250493, 0.259759, 0.27393, 0.303081, 0.363967", \
                  "0.723405, 0.73562, 0.752267, 0.773801, 0.800705, 0.834232, 0.878613", \
                  "2.21249, 2.24537, 2.28951, 2.34545, 2.41334, 2.49367, 2.58814", \
                  "6.80728, 6.90029, 7.02337, 7.17663, 7.35908, 7.57027, 7.81126", \
                  "21.0109, 21.2884, 21.6508, 22.0935, 22.6101, 23.1949, 23.8472");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.134027, 0.167654, 0.227836, 0.334268, 0.523676, 0.858007, 1.45661", \
                  "0.142973, 0.165677, 0.232037, 0.335585, 0.523209, 0.859157, 1.44384", \
                  "0.196415, 0.224927, 0.277078, 0.353869, 0.52376, 0.83447, 1.41873", \
                  "0.41842, 0.439733, 0.48036, 0.549386, 0.687839, 0.955869, 1.45887", \
                  "1.25979, 1.26115, 1.27375, 1.31781, 1.41655, 1.62408, 2.04866", \
                  "4.09532, 4.09696, 4.10005, 4.10514, 4.11323, 4.22451, 4.49512", \
                  "13.3577, 13.3545, 13.3576, 13.3643, 13.3761, 13.3943, 13.4197");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0246036, 0.0396732, 0.0588149, 0.0864974, 0.131633, 0.208595, 0.341614", \
                  "0.0778548, 0.0889555, 0.10684, 0.133494, 0.17785, 0.254415, 0.387498", \
                  "0.240358, 0.253145, 0.266299, 0.290475, 0.33196, 0.406129, 0.53778", \
                  "0.734242, 0.759425, 0.784904, 0.816496, 0.856236, 0.920778, 1.04259", \
                  "2.23973, 2.29881, 2.36142, 2.43528, 2.52198, 2.62989, 2.76741", \
                  "6.79732, 6.97207, 7.15305, 7.36107, 7.59144, 7.85141, 8.15397", \
                  "20.3599, 20.9694, 21.5863, 22.2498, 22.9673, 23.7366, 24.5631");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.70555, 0.872311, 1.16652, 1.67948, 2.58461, 4.12139, 6.79385", \
                  "0.737551, 0.89081, 1.17304, 1.67834, 2.57998, 4.11268, 6.78037", \
                  "0.845991, 0.954321, 1.2035, 1.69949, 2.5633, 4.07682, 6.75944", \
                  "1.19099, 1.1706, 1.35395, 1.79241, 2.62047, 4.10172, 6.78184", \
                  "2.34142, 2.02303, 2.12565, 2.42415, 3.18474, 4.58831, 7.14866", \
                  "6.2341, 5.10908, 5.06235, 5.07459, 5.59835, 6.79232, 9.11782", \
                  "21.6807, 17.0995, 15.2277, 14.6771, 14.6481, 15.6005, 17.2028");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0232552, 0.0256276, 0.0294549, 0.036331, 0.0486273, 0.0705277, 0.109463", \
                  "0.0447306, 0.0495155, 0.0566772, 0.0669144, 0.0810217, 0.102643, 0.14139", \
                  "0.0844007, 0.0942622, 0.10904, 0.130138, 0.158849, 0.196823, 0.246206", \
                  "0.148181, 0.168839, 0.200167, 0.244544, 0.304631, 0.383314, 0.484368", \
                  "0.215079, 0.258691, 0.325189, 0.419245, 0.546635, 0.712779, 0.925056", \
                  "0.156965, 0.233444, 0.364697, 0.559167, 0.833626, 1.19009, 1.64272", \
                  "0.0900463, 0.105659, 0.128723, 0.268842, 0.714008, 1.45521, 2.41126");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00531035, 0.00591156, 0.00749279, 0.0111624, 0.0176876, 0.029307, 0.0499186", \
                  "0.0122177, 0.012937, 0.0140311, 0.0159233, 0.0190532, 0.0293216, 0.0499599", \
                  "0.030878, 0.0316036, 0.03334, 0.0364733, 0.041256, 0.0481498, 0.0577808", \
                  "0.0948911, 0.0916336, 0.0907807, 0.0933433, 0.100157, 0.111635, 0.128366", \
                  "0.439551, 0.401246, 0.350757, 0.305545, 0.287222, 0.292216, 0.315863", \
                  "1.96149, 1.85788, 1.71496, 1.52755, 1.29371, 1.04397, 0.934226", \
                  "7.97834, 7.66806, 7.24289, 6.71117, 6.071, 5.32386, 4.45571");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0416317, 0.0523516, 0.0711654, 0.104524, 0.164243, 0.270621, 0.460205", \
                  "0.0494377, 0.058858, 0.0740547, 0.103039, 0.158441, 0.260374, 0.446783", \
                  "0.0619155, 0.0747259, 0.0969893, 0.133677, 0.190353, 0.275896, 0.44039", \
                  "0.0726207, 0.0888709, 0.114838, 0.158193, 0.23463, 0.361404, 0.556153", \
                  "0.0907536, 0.108904, 0.139227, 0.18821, 0.267649, 0.42612, 0.66694", \
                  "0.0908387, 0.111679, 0.148467, 0.212183, 0.329515, 0.520745, 0.810465", \
                  "0.0975953, 0.120925, 0.162939, 0.237382, 0.368555, 0.594109, 0.968095");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.702067, 0.864245, 1.15334, 1.65537, 2.51865, 4.03387, 6.68805", \
                  "0.712688, 0.873714, 1.15831, 1.66171, 2.5334, 4.04585, 6.7054", \
                  "0.796231, 0.9621, 1.24572, 1.73448, 2.58944, 4.07319, 6.71313", \
                  "1.15298, 1.34897, 1.64165, 2.12996, 2.93113, 4.39931, 7.01177", \
                  "2.55438, 2.78082, 3.10358, 3.6251, 4.52278, 5.97148, 8.43063", \
                  "5.89325, 6.3668, 7.1175, 8.16738, 9.55774, 11.1759, 13.9007", \
                  "14.8522, 15.5402, 16.7386, 18.4429, 21.3499, 25.3821, 30.2255");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00131797, 0.00134009, 0.00137155, 0.00140836, 0.00143883, 0.00144044, 0.00136769", \
                  "0.00126636, 0.000418822, 0.00127785, 0.00129379, 0.00131351, 0.00132308, 0.00127161", \
                  "0.00143539, 0.00141268, 0.00138506, 0.000379061, 0.000319644, 0.000221258, 0.00117821", \
                  "0.00237277, 0.00229955, 0.00219947, 0.000390473, 0.000330381, 0.000235502, 7.91472e-05", \
                  "0.00611127, 0.000472453, 0.000451181, 0.000418463, 0.000368161, 0.000289827, 0.00016508", \
                  "0.000483475, 0.000469182, 0.000447899, 0.000417201, 0.000373897, 0.000312086, 0.000220509", \
                  "0.0633755, 0.000478148, 0.000454453, 0.000419765, 0.000371123, 0.000304907, 0.000215118");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00131797, 0.00134009, 0.00137155, 0.00140836, 0.00143883, 0.00144044, 0.00136769", \
                  "0.00126636, 0.00126885, 0.00127785, 0.00129379, 0.00131351, 0.00132308, 0.00127161", \
                  "0.00143539, 0.00141268, 0.00138506, 0.00135112, 0.00130859, 0.00126576, 0.00117821", \
                  "0.00237277, 0.00229955, 0.00219947, 0.000390473, 0.000330381, 0.000235502, 0.00148392", \
                  "0.00611127, 0.00593994, 0.000451181, 0.000418463, 0.000368161, 0.000289827, 0.00016508", \
                  "0.0193801, 0.019103, 0.000447899, 0.000417201, 0.000373897, 0.000312086, 0.000220509", \
                  "0.0633755, 0.0630363, 0.0624533, 0.0614752, 0.0599, 0.000304907, 0.000215118");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.000182694, -0.000185408, -0.000191607, -0.00020129, -0.000207952, -0.000221022, -0.00022896", \
                  "-0.00017105, -0.00017449, -0.000179233, -0.000185428, -0.000194878, -0.000205319, -0.00021998", \
                  "-0.000182965, -0.000189476, -0.000194101, -0.000200374, -0.000208521, -0.000212883, -0.000225995", \
                  "-0.000172322, -0.000175971, -0.000181411, -0.000188551, -0.000196769, -0.000205196, -0.000214906", \
                  "-0.000181574, -0.000185357, -0.000190936, -0.000197843, -0.000206276, -0.000215126, -0.000223279", \
                  "-0.00017355, -0.000176812, -0.000181814, -0.000188278, -0.000195959, -0.0002039, -0.000211239", \
                  "-0.000155063, -0.000146327, -0.000152805, -0.000161169, -0.000170036, -0.000179926, -0.000188525");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.000180821, -0.000185408, -0.000191607, -0.000199003, -0.000207952, -0.000217979, -0.000232168", \
                  "-0.00017105, -0.00017449, -0.000179233, -0.000185428, -0.000194878, -0.000208121, -0.000216934", \
                  "-0.000186503, -0.000186314, -0.000191486, -0.000198292, -0.000208521, -0.000212883, -0.000225995", \
                  "-0.000172322, -0.000175971, -0.000181411, -0.000188551, -0.000196769, -0.000205196, -0.000214906", \
                  "-0.000172634, -0.000176344, -0.000181808, -0.000188507, -0.000196564, -0.000204885, -0.00021262", \
                  "-0.00017355, -0.000176812, -0.000181814, -0.000188278, -0.000198668, -0.000206927, -0.000214728", \
                  "-0.000140836, -0.000146327, -0.000152805, -0.000161169, -0.000170036, -0.000179926, -0.000188525");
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
          values ("0.0654178, 0.0729697, 0.0862557, 0.109487, 0.150182, 0.221611, 0.348077", \
                  "0.0945672, 0.102118, 0.115171, 0.138332, 0.178885, 0.250419, 0.377138", \
                  "0.167267, 0.178198, 0.196242, 0.2255, 0.272192, 0.346968, 0.474048", \
                  "0.319823, 0.337278, 0.366253, 0.412681, 0.484552, 0.593242, 0.757583", \
                  "0.701236, 0.72692, 0.76959, 0.839548, 0.950512, 1.12053, 1.3747", \
                  "1.80219, 1.83755, 1.89835, 1.99847, 2.15994, 2.41108, 2.79312", \
                  "5.24793, 5.29394, 5.36865, 5.49858, 5.71283, 6.06395, 6.61625");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.125759, 0.16317, 0.22661, 0.336751, 0.528895, 0.860492, 1.41091", \
                  "0.126037, 0.163192, 0.226526, 0.336608, 0.529185, 0.861911, 1.40842", \
                  "0.131333, 0.169864, 0.234234, 0.343015, 0.533341, 0.865658, 1.42267", \
                  "0.143623, 0.18685, 0.255372, 0.367545, 0.559181, 0.888871, 1.44014", \
                  "0.195282, 0.232687, 0.301992, 0.417158, 0.613178, 0.955888, 1.4894", \
                  "0.385473, 0.418806, 0.480094, 0.592119, 0.783863, 1.1175, 1.66327", \
                  "0.963749, 1.01418, 1.09359, 1.21529, 1.4003, 1.72412, 2.28507");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0233784, 0.0251581, 0.028057, 0.0329524, 0.0415431, 0.0567829, 0.083842", \
                  "0.0308117, 0.0336962, 0.0383286, 0.0455585, 0.0566077, 0.073651, 0.101207", \
                  "0.0295245, 0.0349084, 0.0435571, 0.0568806, 0.0766456, 0.105017, 0.145052", \
                  "-0.0200355, -0.00943724, 0.00736154, 0.0327787, 0.0696876, 0.121797, 0.193936", \
                  "-0.263162, -0.241739, -0.208232, -0.158518, -0.0875384, 0.0108528, 0.144609", \
                  "-1.19654, -1.15397, -1.08815, -0.991031, -0.853812, -0.665243, -0.411595", \
                  "-4.48022, -4.40047, -4.27512, -4.08917, -3.82641, -3.46638, -2.98268");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00404359, 0.00477091, 0.00615949, 0.00894432, 0.0141469, 0.0234527, 0.0399713", \
                  "0.00685229, 0.00786111, 0.00956305, 0.0122841, 0.0167271, 0.0246231, 0.0399926", \
                  "0.014036, 0.0158486, 0.0187366, 0.023082, 0.0293646, 0.0383556, 0.0518378", \
                  "0.0310901, 0.0340008, 0.0386795, 0.0457851, 0.0562371, 0.0712891, 0.0924604", \
                  "0.0710701, 0.0753025, 0.0825829, 0.0942513, 0.111846, 0.137377, 0.173423", \
                  "0.167065, 0.171135, 0.180668, 0.198875, 0.228601, 0.273473, 0.337175", \
                  "0.432394, 0.423843, 0.423871, 0.442408, 0.486626, 0.56271, 0.678246");
        }
      }
      timing () {
        related_pin : Y;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0377808, 0.0432259, 0.0528276, 0.0696525, 0.0989387, 0.150086, 0.239803", \
                  "0.0642567, 0.0711142, 0.0816327, 0.0978268, 0.12664, 0.17767, 0.267752", \
                  "0.119259, 0.131669, 0.150819, 0.178863, 0.218713, 0.274246, 0.363468", \
                  "0.243351, 0.263904, 0.296186, 0.345275, 0.417348, 0.518437, 0.655803", \
                  "0.578962, 0.60949, 0.659397, 0.736601, 0.852357, 1.02325, 1.26824", \
                  "1.58025, 1.62215, 1.69382, 1.81016, 1.988, 2.25222, 2.64003", \
                  "4.77229, 4.82146, 4.90871, 5.05509, 5.2951, 5.68735, 6.27721");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00804415, 0.0102009, 0.0141423, 0.0212218, 0.0337458, 0.0560621, 0.0955827", \
                  "0.011623, 0.0130867, 0.0152022, 0.0212378, 0.0337661, 0.0560611, 0.09561", \
                  "0.0221931, 0.0248012, 0.0287885, 0.0346839, 0.0433225, 0.0575947, 0.0956709", \
                  "0.0417565, 0.046518, 0.0540572, 0.0655903, 0.0819466, 0.103562, 0.132678", \
                  "0.0889408, 0.0957267, 0.107114, 0.124286, 0.151562, 0.193443, 0.250822", \
                  "0.234992, 0.242738, 0.253579, 0.279555, 0.313814, 0.371835, 0.464032", \
                  "0.721423, 0.724535, 0.732702, 0.75591, 0.795295, 0.867705, 0.98081");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0200482, 0.0228723, 0.0270804, 0.0340956, 0.0464569, 0.0682654, 0.10688", \
                  "0.0256036, 0.0306492, 0.0384345, 0.0498487, 0.0661758, 0.0892657, 0.12777", \
                  "0.0198143, 0.0286666, 0.0423966, 0.0626947, 0.0919118, 0.132751, 0.188878", \
                  "-0.0387754, -0.0234354, 0.000502376, 0.0358776, 0.086912, 0.158928, 0.258767", \
                  "-0.297567, -0.271328, -0.230359, -0.169209, -0.0802634, 0.0453471, 0.21972", \
                  "-1.23883, -1.19908, -1.13409, -1.03392, -0.883601, -0.668004, -0.365312", \
                  "-4.41452, -4.36422, -4.27831, -4.13407, -3.90543, -3.5575, -3.04924");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00428112, 0.00490554, 0.00596737, 0.00890897, 0.0141495, 0.0234623, 0.0399844", \
                  "0.00820822, 0.00928396, 0.0108448, 0.01328, 0.0169093, 0.0235456, 0.0399874", \
                  "0.0164128, 0.0182921, 0.0211155, 0.025381, 0.0315228, 0.0400965, 0.0521402", \
                  "0.035449, 0.0384432, 0.0432403, 0.0504455, 0.0610628, 0.0763041, 0.0974335", \
                  "0.0838516, 0.0889874, 0.0970692, 0.109582, 0.127263, 0.152959, 0.188957", \
                  "0.22537, 0.232362, 0.242142, 0.262431, 0.291983, 0.335937, 0.39721", \
                  "0.69505, 0.696901, 0.701724, 0.719305, 0.754845, 0.820764, 0.919466");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0458072, 0.0561857, 0.0748618, 0.10892, 0.169706, 0.279536, 0.476454", \
                  "0.0452984, 0.0541683, 0.069503, 0.0994808, 0.156322, 0.26142, 0.453121", \
                  "0.0473349, 0.0558614, 0.0720012, 0.101634, 0.154283, 0.245303, 0.419102", \
                  "0.0502031, 0.0587963, 0.0741669, 0.101952, 0.151725, 0.24459, 0.416837", \
                  "0.0530304, 0.0629048, 0.0818406, 0.114192, 0.167639, 0.252194, 0.415552", \
                  "0.059895, 0.0702316, 0.0882483, 0.119249, 0.171465, 0.260744, 0.44108", \
                  "0.0727249, 0.0859084, 0.109071, 0.149452, 0.218969, 0.336333, 0.529107");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.726231, 0.900529, 1.22099, 1.77393, 2.71879, 4.35665, 7.14134", \
                  "0.734925, 0.911471, 1.22636, 1.78045, 2.71114, 4.3579, 7.17597", \
                  "0.781513, 0.967585, 1.28369, 1.8048, 2.74057, 4.32733, 7.19576", \
                  "0.975969, 1.13596, 1.475, 2.01628, 2.96089, 4.53155, 7.36801", \
                  "1.93919, 2.09428, 2.37312, 2.83434, 3.69351, 5.4759, 8.28285", \
                  "4.75521, 4.90749, 5.14529, 5.71095, 6.59814, 8.24982, 10.98", \
                  "13.5253, 13.7136, 14.0135, 14.4719, 15.6789, 17.3341, 20.2799");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0174732, 0.0186859, 0.0204651, 0.0229809, 0.0265074, 0.0316767, 0.0399011", \
                  "0.0316965, 0.0340484, 0.0376127, 0.042694, 0.0496226, 0.0587465, 0.0704474", \
                  "0.0563377, 0.0613445, 0.068849, 0.0795048, 0.093892, 0.112528, 0.135909", \
                  "0.08916, 0.100328, 0.116919, 0.140379, 0.171538, 0.211156, 0.260022", \
                  "0.0925399, 0.115499, 0.151762, 0.204456, 0.274535, 0.363183, 0.471152", \
                  "0.0531671, 0.0651877, 0.0960334, 0.165545, 0.297749, 0.492634, 0.73548", \
                  "0.0548705, 0.0650598, 0.082359, 0.11011, 0.166233, 0.334213, 0.753648");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00770389, 0.00850187, 0.00975826, 0.0121162, 0.0165415, 0.0250901, 0.0410921", \
                  "0.0168535, 0.0183385, 0.0208066, 0.0248901, 0.0311727, 0.0405191, 0.0552879", \
                  "0.0446329, 0.0466968, 0.050829, 0.0580639, 0.0693652, 0.0865889, 0.112292", \
                  "0.166919, 0.16276, 0.159755, 0.162821, 0.176472, 0.204747, 0.251719", \
                  "0.712451, 0.693564, 0.668758, 0.640393, 0.612668, 0.60508, 0.653615", \
                  "2.77806, 2.72486, 2.64782, 2.54002, 2.4279, 2.31989, 2.23714", \
                  "10.4042, 10.2331, 9.95896, 9.64541, 9.24248, 8.82916, 8.44768");
        }
      }
      internal_power () {
        related_pin : X;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00393526, 0.00394235, 0.00395256, 0.00396337, 0.00396697, 0.00394266, 0.00383191", \
                  "0.00383256, 0.00383181, 0.00383191, 0.00383267, 0.00383301, 0.0038158, 0.00372205", \
                  "0.00418069, 0.00416826, 0.00415074, 0.00412736, 0.00409445, 0.00403357, 0.00391437", \
                  "0.00604859, 0.00600482, 0.00594106, 0.00585452, 0.00574422, 0.00560596, 0.00539111", \
                  "0.0135481, 0.0133983, 0.0131715, 0.0128523, 0.0124483, 0.0119852, 0.011443", \
                  "0.0432549, 0.042936, 0.0424139, 0.0415979, 0.0404083, 0.0388256, 0.0369059", \
                  "0.144435, 0.144001, 0.143255, 0.141995, 0.139936, 0.136728, 0.132052");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00393526, 0.00394235, 0.00395256, 0.00396337, 0.00396697, 0.00394266, 0.00383191", \
                  "0.00383256, 0.00383181, 0.00383191, 0.00383267, 0.00383301, 0.0038158, 0.00372205", \
                  "0.00418069, 0.00416826, 0.00415074, 0.00412736, 0.00409445, 0.00403357, 0.00391437", \
                  "0.00604859, 0.00600482, 0.00594106, 0.00585452, 0.00574422, 0.00560596, 0.00539111", \
                  "0.0135481, 0.0133983, 0.0131715, 0.0128523, 0.0124483, 0.0119852, 0.011443", \
                  "0.0432549, 0.042936, 0.0424139, 0.0415979, 0.0404083, 0.0388256, 0.0369059", \
                  "0.144435, 0.144001, 0.143255, 0.141995, 0.139936, 0.136728, 0.132052");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00131797, 0.00134009, 0.00137155, 0.00140836, 0.00143883, 0.00144044, 0.00136769", \
                  "0.00126636, 0.00126885, 0.00127785, 0.00129379, 0.00131351, 0.00132308, 0.00127161", \
                  "0.00143539, 0.00141268, 0.00138506, 0.00135112, 0.00130859, 0.00126576, 0.00117821", \
                  "0.00237277, 0.00229955, 0.00219947, 0.00207133, 0.00191825, 0.00174351, 0.00148392", \
                  "0.00611127, 0.00593994, 0.00568657, 0.00533938, 0.00489857, 0.0043781, 0.00376633", \
                  "0.0193801, 0.019103, 0.0186538, 0.0179615, 0.0169707, 0.0156631, 0.0140484", \
                  "0.0633755, 0.0630363, 0.0624533, 0.0614752, 0.0599, 0.0575036, 0.0540843");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00131797, 0.00134009, 0.00137155, 0.00140836, 0.00143883, 0.00144044, 0.00136769", \
                  "0.00126636, 0.00126885, 0.00127785, 0.00129379, 0.00131351, 0.00132308, 0.00127161", \
                  "0.00143539, 0.00141268, 0.00138506, 0.00135112, 0.00130859, 0.00126576, 0.00117821", \
                  "0.00237277, 0.00229955, 0.00219947, 0.00207133, 0.00191825, 0.00174351, 0.00148392", \
                  "0.00611127, 0.00593994, 0.00568657, 0.00533938, 0.00489857, 0.0043781, 0.00376633", \
                  "0.0193801, 0.019103, 0.0186538, 0.0179615, 0.0169707, 0.0156631, 0.0140484", \
                  "0.0633755, 0.0630363, 0.0624533, 0.0614752, 0.0599, 0.0575036, 0.0540843");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-1.4081e-05, -1.35963e-05, -1.27782e-05, -1.18908e-05, -1.08587e-05, -9.79944e-06, -8.61292e-06", \
                  "-3.88059e-06, -3.54557e-06, -2.84913e-06, -2.18816e-06, -2.19511e-06, -1.62665e-06, -1.13871e-07", \
                  "2.27213e-06, 2.2434e-06, 2.27225e-06, 2.34238e-06, 2.81e-06, 4.15402e-06, 5.08721e-06", \
                  "3.44287e-07, 2.38515e-07, 2.08707e-07, 2.26106e-07, 2.24492e-07, 6.66717e-08, 4.646e-07", \
                  "-7.17121e-06, -6.92203e-06, -6.44235e-06, -5.96995e-06, -5.66859e-06, -5.56606e-06, -5.65069e-06", \
                  "-4.87543e-06, -5.09154e-06, -5.19849e-06, -5.06886e-06, -4.79164e-06, -4.51458e-06, -4.34835e-06", \
                  "-5.72064e-06, -5.30047e-06, -4.94552e-06, -4.55348e-06, -4.21437e-06, -4.43745e-06, -5.08621e-06");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-1.4081e-05, -1.35963e-05, -1.27782e-05, -1.18908e-05, -1.08587e-05, -9.79944e-06, -8.61292e-06", \
                  "-3.88059e-06, -3.54557e-06, -2.84913e-06, -2.18816e-06, -2.19511e-06, -1.62665e-06, -1.13871e-07", \
                  "2.27213e-06, 2.2434e-06, 2.27225e-06, 2.34238e-06, 2.81e-06, 4.15402e-06, 5.08721e-06", \
                  "3.44287e-07, 2.38515e-07, 2.08707e-07, 2.26106e-07, 2.24492e-07, 6.66717e-08, 4.646e-07", \
                  "-7.17121e-06, -6.92203e-06, -6.44235e-06, -5.96995e-06, -5.66859e-06, -5.56606e-06, -5.65069e-06", \
                  "-4.87543e-06, -5.09154e-06, -5.19849e-06, -5.06886e-06, -4.79164e-06, -4.51458e-06, -4.34835e-06", \
                  "-5.72064e-06, -5.30047e-06, -4.94552e-06, -4.55348e-06, -4.21437e-06, -4.43745e-06, -5.08621e-06");
        }
      }
    }
  }
}
