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
    cell_leakage_power : 0.00832828;
    leakage_power () {
      when : "!X&!Y&!BIN";
      value : 0.00809378;
    }
    leakage_power () {
      when : "!X&!Y&BIN";
      value : 0.0071881;
    }
    leakage_power () {
      when : "!X&Y&!BIN";
      value : 0.00870514;
    }
    leakage_power () {
      when : "!X&Y&BIN";
      value : 0.00718799;
    }
    leakage_power () {
      when : "X&!Y&!BIN";
      value : 0.00970253;
    }
    leakage_power () {
      when : "X&!Y&BIN";
      value : 0.00718794;
    }
    leakage_power () {
      when : "X&Y&!BIN";
      value : 0.0113729;
    }
    leakage_power () {
      when : "X&Y&BIN";
      value : 0.0071878;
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
      capacitance : 0.00170137;
      rise_capacitance : 0.00170137;
      fall_capacitance : 0.00153578;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : input;
      capacitance : 0.00270357;
      rise_capacitance : 0.00270357;
      fall_capacitance : 0.00262541;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BIN) {
      direction : input;
      capacitance : 0.0042649;
      rise_capacitance : 0.0042649;
      fall_capacitance : 0.00393116;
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
          values ("0.308485, 0.372697, 0.486926, 0.690059, 1.05181, 1.69591, 2.84047", \
                  "0.398846, 0.461908, 0.573943, 0.774021, 1.13173, 1.77228, 2.90704", \
                  "0.71928, 0.780811, 0.889905, 1.08375, 1.43114, 2.05648, 3.16053", \
                  "1.80436, 1.86591, 1.97059, 2.15718, 2.48986, 3.07768, 4.10489", \
                  "5.36199, 5.45264, 5.57584, 5.75569, 6.07266, 6.63336, 7.61145", \
                  "16.2283, 16.494, 16.8507, 17.2983, 17.8312, 18.4526, 19.4684", \
                  "49.1354, 49.9505, 51.0347, 52.3774, 53.9486, 55.7183, 57.6712");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.23631, 0.291269, 0.389082, 0.56272, 0.871195, 1.41972, 2.39337", \
                  "0.234825, 0.289751, 0.387607, 0.561703, 0.870646, 1.4203, 2.38833", \
                  "0.249856, 0.29882, 0.390153, 0.559967, 0.868838, 1.4185, 2.37478", \
                  "0.433551, 0.462708, 0.522389, 0.650675, 0.910354, 1.40842, 2.3172", \
                  "1.32406, 1.3243, 1.32527, 1.34901, 1.47964, 1.81452, 2.53152", \
                  "4.31901, 4.31973, 4.32125, 4.32395, 4.32818, 4.33273, 4.66618", \
                  "14.0508, 14.0558, 14.0608, 14.0664, 14.0737, 14.0841, 14.0988");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0434992, 0.0654911, 0.122629, 0.195063, 0.304501, 0.481983, 0.775375", \
                  "0.141141, 0.164683, 0.220319, 0.291795, 0.400513, 0.577825, 0.871487", \
                  "0.447872, 0.496214, 0.540314, 0.609832, 0.716966, 0.894016, 1.18799", \
                  "1.34562, 1.45998, 1.5612, 1.65759, 1.76345, 1.93646, 2.22636", \
                  "3.91369, 4.20598, 4.48724, 4.76187, 5.04507, 5.34496, 5.66836", \
                  "11.0101, 11.7936, 12.6196, 13.473, 14.3723, 15.2761, 16.2616", \
                  "28.0989, 30.773, 33.4195, 36.2668, 39.4737, 42.3163, 45.0622");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.714768, 0.898354, 1.17738, 1.67706, 2.57593, 4.15207, 6.82875", \
                  "0.711745, 0.892699, 1.17447, 1.67675, 2.56827, 4.1372, 6.81872", \
                  "0.719751, 0.876643, 1.1687, 1.67153, 2.57126, 4.12918, 6.7957", \
                  "0.864035, 0.959788, 1.19055, 1.66289, 2.54881, 4.06406, 6.73867", \
                  "1.72228, 1.6646, 1.74545, 2.02673, 2.70239, 4.06371, 6.7116", \
                  "5.33029, 5.05705, 4.87123, 4.77344, 4.95506, 5.7673, 7.68859", \
                  "18.2142, 17.2861, 16.7465, 16.3873, 15.9819, 16.1765, 16.7464");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0482483, 0.0523844, 0.0594508, 0.0721094, 0.0946854, 0.134866, 0.206275", \
                  "0.097277, 0.106057, 0.119264, 0.138069, 0.163773, 0.203581, 0.274766", \
                  "0.191242, 0.210427, 0.239196, 0.279955, 0.334945, 0.406667, 0.498422", \
                  "0.345598, 0.388865, 0.454089, 0.545557, 0.66706, 0.823514, 1.02093", \
                  "0.47796, 0.577435, 0.733135, 0.947896, 1.22974, 1.58463, 2.02412", \
                  "0.197965, 0.320096, 0.618508, 1.11438, 1.79606, 2.64447, 3.67767", \
                  "0.172035, 0.210321, 0.278226, 0.378609, 0.785075, 2.46723, 4.98898");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00475236, 0.00504272, 0.00635303, 0.00932379, 0.0145877, 0.0239519, 0.0405746", \
                  "0.0108045, 0.0113026, 0.0123209, 0.0138524, 0.0161095, 0.0239391, 0.0405636", \
                  "0.0258169, 0.0268207, 0.0286552, 0.0317098, 0.0359907, 0.0418099, 0.0496548", \
                  "0.0694629, 0.069468, 0.0720335, 0.0773098, 0.0850707, 0.0963307, 0.111816", \
                  "0.223194, 0.211263, 0.208489, 0.210785, 0.221078, 0.239475, 0.267739", \
                  "1.16292, 0.956475, 0.803008, 0.712489, 0.676226, 0.674904, 0.712384", \
                  "8.98597, 8.11259, 6.79441, 5.05616, 3.26015, 2.4616, 2.24834");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.117005, 0.145218, 0.194518, 0.281611, 0.436274, 0.713097, 1.19939", \
                  "0.116745, 0.139919, 0.182954, 0.268737, 0.417674, 0.684684, 1.16742", \
                  "0.131517, 0.159857, 0.209874, 0.297126, 0.44166, 0.679918, 1.1312", \
                  "0.152883, 0.187441, 0.244409, 0.333767, 0.484546, 0.770123, 1.25329", \
                  "0.175215, 0.209789, 0.268569, 0.366041, 0.522253, 0.84282, 1.34274", \
                  "0.186869, 0.225556, 0.292557, 0.406933, 0.598024, 0.908823, 1.47466", \
                  "0.183594, 0.22267, 0.291333, 0.411056, 0.61721, 0.989631, 1.74686");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.718179, 0.874047, 1.15417, 1.63676, 2.4996, 3.98591, 6.64352", \
                  "0.706371, 0.870509, 1.1479, 1.64, 2.4957, 3.99968, 6.62433", \
                  "0.706102, 0.876149, 1.16315, 1.64441, 2.48568, 3.99449, 6.6431", \
                  "1.00566, 1.14988, 1.38203, 1.87404, 2.71897, 4.19277, 6.73814", \
                  "1.90943, 2.06279, 2.356, 2.88142, 3.79908, 5.20426, 7.87012", \
                  "4.57821, 4.76964, 5.08693, 5.58988, 6.62034, 8.50811, 11.6133", \
                  "12.9586, 13.2126, 13.6644, 14.4494, 15.754, 17.8139, 20.5826");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00101317, 0.00102599, 0.00104173, 0.00105526, 0.00105765, 0.00103771, 0.000969354", \
                  "0.00095775, 0.000963952, 0.000973659, 0.000986717, 0.000997405, 0.000992488, 0.000944403", \
                  "0.000950417, 0.000945876, 0.000941756, 0.000935722, 0.000930428, 0.000917167, 0.000871231", \
                  "0.000426358, 0.000410664, 0.000996309, 0.000970899, 0.000941618, 0.000904759, 0.000801494", \
                  "0.0014989, 0.00146252, 0.00141415, 0.00135101, 0.00029621, 0.00117045, 0.00103953", \
                  "0.00329346, 0.00321297, 0.00309927, 0.00294633, 0.00275279, 0.000241051, 0.000159754", \
                  "0.000400842, 0.000385427, 0.000363083, 0.000334639, 0.000300708, 0.000263419, 0.000225485");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00101317, 0.00102599, 0.00104173, 0.00105526, 0.00105765, 0.00103771, 0.000969354", \
                  "0.00095775, 0.000963952, 0.000973659, 0.000986717, 0.000997405, 0.000992488, 0.000944403", \
                  "0.000950417, 0.000945876, 0.000941756, 0.000935722, 0.000930428, 0.000917167, 0.000871231", \
                  "0.00103217, 0.00101642, 0.000996309, 0.000970899, 0.000941618, 0.000904759, 0.000801494", \
                  "0.0014989, 0.00146252, 0.00141415, 0.00135101, 0.00127064, 0.00117045, 0.00103953", \
                  "0.00329346, 0.00321297, 0.00309927, 0.00294633, 0.00275279, 0.0025175, 0.00223606", \
                  "0.00953151, 0.00938389, 0.00915685, 0.00882659, 0.0083821, 0.00782334, 0.00716966");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.000121761, -0.00012682, -0.000134855, -0.000145422, -0.000156814, -0.000170924, -0.000185193", \
                  "-0.000124087, -0.000128975, -0.000135836, -0.000144818, -0.000156914, -0.000170776, -0.000185226", \
                  "-0.000126196, -0.000131201, -0.000138826, -0.000147507, -0.000158931, -0.000170571, -0.000185451", \
                  "-0.000126899, -0.000131487, -0.000138571, -0.000147839, -0.000158797, -0.000170481, -0.000183243", \
                  "-0.000126174, -0.000130346, -0.000137353, -0.000147291, -0.000156966, -0.000169022, -0.000179926", \
                  "-0.000122461, -0.000118241, -0.00013355, -0.000134653, -0.000154261, -0.000157304, -0.000169236", \
                  "-4.74135e-05, -5.43312e-05, -6.31088e-05, -7.30198e-05, -8.57951e-05, -9.88703e-05, -0.000113506");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-0.000121127, -0.00012682, -0.000134855, -0.000144805, -0.000157422, -0.000170386, -0.000184467", \
                  "-0.000124087, -0.000128975, -0.000135836, -0.000144818, -0.000156914, -0.000170447, -0.000185226", \
                  "-0.000126339, -0.000131201, -0.000138826, -0.000148128, -0.000160003, -0.000172115, -0.000185451", \
                  "-0.000126899, -0.000131487, -0.000138571, -0.000147839, -0.000158797, -0.000175139, -0.000188155", \
                  "-0.000126174, -0.000130346, -0.000137353, -0.000146254, -0.000156966, -0.000169022, -0.000179926", \
                  "-0.000114049, -0.000118241, -0.000125053, -0.000134653, -0.000145605, -0.000157304, -0.000178099", \
                  "-6.74333e-05, -7.43575e-05, -8.31486e-05, -9.30854e-05, -0.000105906, -9.88703e-05, -0.000113506");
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
          values ("0.341257, 0.417742, 0.546965, 0.769591, 1.15669, 1.81462, 2.95488", \
                  "0.408753, 0.485275, 0.614544, 0.83731, 1.22398, 1.88489, 3.02367", \
                  "0.581924, 0.670095, 0.811941, 1.04602, 1.44402, 2.11025, 3.25012", \
                  "0.972922, 1.07278, 1.24892, 1.52898, 1.98428, 2.72823, 3.93032", \
                  "1.87707, 1.98874, 2.19353, 2.56135, 3.1491, 4.08568, 5.49395", \
                  "3.89647, 4.07306, 4.37575, 4.865, 5.6821, 6.96994, 8.90407", \
                  "9.05715, 9.31359, 9.77421, 10.5287, 11.7171, 13.5647, 16.4268");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.204213, 0.266693, 0.37109, 0.550125, 0.860373, 1.38323, 2.28499", \
                  "0.204018, 0.266628, 0.371086, 0.550217, 0.859873, 1.38532, 2.28517", \
                  "0.190287, 0.258428, 0.367548, 0.548693, 0.860634, 1.38562, 2.28515", \
                  "0.191083, 0.25329, 0.368371, 0.553852, 0.867078, 1.4029, 2.29326", \
                  "0.288424, 0.327055, 0.41259, 0.594631, 0.905738, 1.4485, 2.31888", \
                  "0.493216, 0.53764, 0.623047, 0.765827, 1.05705, 1.58209, 2.45769", \
                  "0.972143, 1.00209, 1.10808, 1.27166, 1.54501, 2.0256, 2.92697");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0704612, 0.0759397, 0.0856243, 0.102837, 0.133415, 0.187736, 0.284218", \
                  "0.116058, 0.123024, 0.134633, 0.153798, 0.185166, 0.239563, 0.336114", \
                  "0.199265, 0.21243, 0.233397, 0.265684, 0.31378, 0.385017, 0.493165", \
                  "0.314274, 0.343398, 0.389197, 0.457768, 0.55557, 0.69014, 0.871646", \
                  "0.340916, 0.407572, 0.511624, 0.665545, 0.881524, 1.17128, 1.54846", \
                  "-0.276888, -0.129237, 0.100706, 0.439927, 0.915505, 1.55342, 2.37793", \
                  "-3.80524, -3.48422, -2.96323, -2.21247, -1.17682, 0.2032, 1.99431");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00507469, 0.00634443, 0.00865502, 0.0127917, 0.0201583, 0.0331971, 0.0563626", \
                  "0.00643463, 0.00762438, 0.00976738, 0.01337, 0.0201339, 0.033196, 0.0563425", \
                  "0.012195, 0.0138414, 0.0165753, 0.0207002, 0.0272442, 0.0383753, 0.0574016", \
                  "0.0282975, 0.0314487, 0.0362837, 0.0432494, 0.0527755, 0.0658966, 0.0854072", \
                  "0.0697862, 0.0757837, 0.085524, 0.0987148, 0.116512, 0.139921, 0.170777", \
                  "0.171079, 0.182983, 0.201177, 0.227631, 0.26377, 0.311924, 0.373238", \
                  "0.468596, 0.485491, 0.497482, 0.535438, 0.600223, 0.696203, 0.828029");
        }
      }
      timing () {
        related_pin : Y;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0885475, 0.100446, 0.121175, 0.157234, 0.220042, 0.329973, 0.523624", \
                  "0.155797, 0.167998, 0.188076, 0.22365, 0.286426, 0.396949, 0.591684", \
                  "0.314982, 0.341155, 0.380258, 0.435622, 0.511879, 0.622639, 0.817049", \
                  "0.643761, 0.698811, 0.783402, 0.901835, 1.06284, 1.2741, 1.54608", \
                  "1.34039, 1.44811, 1.62202, 1.86893, 2.20975, 2.65988, 3.23617", \
                  "3.01165, 3.19608, 3.50495, 3.97477, 4.63652, 5.54927, 6.75446", \
                  "7.5859, 7.87845, 8.37532, 9.16874, 10.328, 11.9809, 14.2765");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00893931, 0.0112883, 0.0153962, 0.0227466, 0.0358375, 0.0590736, 0.100228", \
                  "0.0110063, 0.0121878, 0.0153976, 0.0227485, 0.0358124, 0.0590213, 0.100333", \
                  "0.0240191, 0.0269355, 0.0301322, 0.0346004, 0.0416068, 0.0590852, 0.100341", \
                  "0.0551614, 0.0590428, 0.0672578, 0.0757025, 0.088758, 0.10619, 0.129584", \
                  "0.119718, 0.12408, 0.1483, 0.166196, 0.19514, 0.231627, 0.277256", \
                  "0.263067, 0.268335, 0.308796, 0.351081, 0.415666, 0.501239, 0.606267", \
                  "0.617415, 0.619262, 0.683273, 0.790847, 0.892107, 1.05306, 1.2831");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0563641, 0.0627564, 0.0740127, 0.093689, 0.12818, 0.18904, 0.296811", \
                  "0.0951892, 0.106231, 0.122836, 0.147193, 0.182684, 0.243633, 0.351524", \
                  "0.153662, 0.175323, 0.207698, 0.25467, 0.320415, 0.410292, 0.532194", \
                  "0.202, 0.245139, 0.311956, 0.406581, 0.537041, 0.712094, 0.943494", \
                  "0.0760939, 0.165329, 0.298607, 0.490281, 0.755484, 1.10987, 1.57182", \
                  "-0.831477, -0.671943, -0.417333, -0.0465509, 0.476583, 1.18782, 2.12534", \
                  "-4.63216, -4.35782, -3.91911, -3.25062, -2.28205, -0.921285, 0.908255");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00501012, 0.00631807, 0.00865775, 0.012804, 0.0201526, 0.033204, 0.0563417", \
                  "0.00885532, 0.00971569, 0.0113041, 0.0138504, 0.0201522, 0.0332028, 0.0563357", \
                  "0.0187362, 0.0203475, 0.0229825, 0.0269967, 0.0328763, 0.0414074, 0.056341", \
                  "0.0419217, 0.0466603, 0.0506049, 0.0576774, 0.0679528, 0.0822324, 0.102172", \
                  "0.0994065, 0.104655, 0.11483, 0.129444, 0.149839, 0.176514, 0.211952", \
                  "0.224535, 0.244301, 0.262713, 0.294183, 0.337554, 0.395391, 0.467599", \
                  "0.559172, 0.586116, 0.628221, 0.689263, 0.778691, 0.890314, 1.05136");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.963691, 1.17122, 1.52914, 2.15277, 3.24088, 5.16697, 8.54462", \
                  "0.931558, 1.13315, 1.4803, 2.10839, 3.20116, 5.13151, 8.52282", \
                  "0.88222, 1.08423, 1.43012, 2.02172, 3.09505, 4.99822, 8.35869", \
                  "0.924263, 1.08074, 1.38095, 1.93326, 3.06038, 4.93665, 8.23264", \
                  "1.07859, 1.26241, 1.59981, 2.16188, 3.19729, 4.97532, 8.36291", \
                  "1.36068, 1.57199, 1.91432, 2.44775, 3.46388, 5.28048, 8.66456", \
                  "2.13014, 2.40492, 2.85288, 3.56023, 4.6397, 6.30317, 10.2047");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.858513, 1.04292, 1.35904, 1.90858, 2.86332, 4.55012, 7.50298", \
                  "0.85329, 1.03442, 1.345, 1.90393, 2.86708, 4.56499, 7.53309", \
                  "0.874635, 1.05688, 1.36769, 1.89487, 2.84724, 4.53551, 7.49408", \
                  "1.14668, 1.28578, 1.5464, 2.03355, 3.05981, 4.73613, 7.66764", \
                  "2.07246, 2.2354, 2.53711, 3.0376, 3.9474, 5.52305, 8.59724", \
                  "4.89999, 5.08684, 5.38603, 5.84367, 6.72784, 8.31913, 11.3306", \
                  "13.862, 14.0924, 14.4634, 15.0396, 15.9002, 17.2082, 20.5488");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0441482, 0.0459523, 0.0483709, 0.0516645, 0.0558054, 0.0610277, 0.0668398", \
                  "0.0942227, 0.0977675, 0.102777, 0.109412, 0.117675, 0.127313, 0.136727", \
                  "0.206704, 0.214789, 0.226055, 0.241042, 0.259887, 0.281222, 0.302262", \
                  "0.450794, 0.470757, 0.499461, 0.537819, 0.584176, 0.636019, 0.686979", \
                  "0.919742, 0.974876, 1.05953, 1.16534, 1.29171, 1.43309, 1.5748", \
                  "1.26962, 1.43751, 1.71592, 2.04457, 2.49011, 2.96491, 3.44218", \
                  "2.14037, 2.459, 2.94339, 3.71329, 4.76321, 6.03791, 7.40448");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00770505, 0.00851993, 0.0102908, 0.0137329, 0.0205909, 0.0333252, 0.0563649", \
                  "0.0162491, 0.0178906, 0.0206933, 0.0252102, 0.0321008, 0.0423982, 0.0619715", \
                  "0.0388765, 0.0422963, 0.0483165, 0.0578065, 0.071697, 0.0921967, 0.122993", \
                  "0.109843, 0.116365, 0.127689, 0.145155, 0.172629, 0.213821, 0.276218", \
                  "0.415652, 0.411388, 0.408155, 0.428308, 0.472135, 0.545499, 0.662949", \
                  "2.54577, 2.40215, 2.17167, 1.95936, 1.78211, 1.74529, 1.85627", \
                  "9.99469, 9.69955, 9.25636, 8.55695, 7.63015, 6.63797, 6.02583");
        }
      }
      internal_power () {
        related_pin : X;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00291424, 0.00291487, 0.00291524, 0.00291231, 0.00290005, 0.00286465, 0.00276595", \
                  "0.00278581, 0.00278477, 0.00278418, 0.00278302, 0.00277668, 0.00275136, 0.0026639", \
                  "0.0027435, 0.00273927, 0.00273411, 0.00272548, 0.00270836, 0.0026769, 0.00259154", \
                  "0.00290864, 0.00289951, 0.00288717, 0.00286833, 0.00284267, 0.00280021, 0.00270195", \
                  "0.0038451, 0.00382392, 0.00379332, 0.00375016, 0.0036946, 0.00361795, 0.00348563", \
                  "0.00744568, 0.00738458, 0.00729366, 0.00716492, 0.0069977, 0.00679434, 0.00651234", \
                  "0.0196135, 0.0194689, 0.019238, 0.018886, 0.0183883, 0.0177435, 0.0169325");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00291424, 0.00291487, 0.00291524, 0.00291231, 0.00290005, 0.00286465, 0.00276595", \
                  "0.00278581, 0.00278477, 0.00278418, 0.00278302, 0.00277668, 0.00275136, 0.0026639", \
                  "0.0027435, 0.00273927, 0.00273411, 0.00272548, 0.00270836, 0.0026769, 0.00259154", \
                  "0.00290864, 0.00289951, 0.00288717, 0.00286833, 0.00284267, 0.00280021, 0.00270195", \
                  "0.0038451, 0.00382392, 0.00379332, 0.00375016, 0.0036946, 0.00361795, 0.00348563", \
                  "0.00744568, 0.00738458, 0.00729366, 0.00716492, 0.0069977, 0.00679434, 0.00651234", \
                  "0.0196135, 0.0194689, 0.019238, 0.018886, 0.0183883, 0.0177435, 0.0169325");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00101317, 0.00102599, 0.00104173, 0.00105526, 0.00105765, 0.00103771, 0.000969354", \
                  "0.00095775, 0.000963952, 0.000973659, 0.000986717, 0.000997405, 0.000992488, 0.000944403", \
                  "0.000950417, 0.000945876, 0.000941756, 0.000935722, 0.000930428, 0.000917167, 0.000871231", \
                  "0.00103217, 0.00101642, 0.000996309, 0.000970899, 0.000941618, 0.000904759, 0.000801494", \
                  "0.0014989, 0.00146252, 0.00141415, 0.00135101, 0.00127064, 0.00117045, 0.00103953", \
                  "0.00329346, 0.00321297, 0.00309927, 0.00294633, 0.00275279, 0.0025175, 0.00223606", \
                  "0.00953151, 0.00938389, 0.00915685, 0.00882659, 0.0083821, 0.00782334, 0.00716966");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00101317, 0.00102599, 0.00104173, 0.00105526, 0.00105765, 0.00103771, 0.000969354", \
                  "0.00095775, 0.000963952, 0.000973659, 0.000986717, 0.000997405, 0.000992488, 0.000944403", \
                  "0.000950417, 0.000945876, 0.000941756, 0.000935722, 0.000930428, 0.000917167, 0.000871231", \
                  "0.00103217, 0.00101642, 0.000996309, 0.000970899, 0.000941618, 0.000904759, 0.000801494", \
                  "0.0014989, 0.00146252, 0.00141415, 0.00135101, 0.00127064, 0.00117045, 0.00103953", \
                  "0.00329346, 0.00321297, 0.00309927, 0.00294633, 0.00275279, 0.0025175, 0.00223606", \
                  "0.00953151, 0.00938389, 0.00915685, 0.00882659, 0.0083821, 0.00782334, 0.00716966");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-1.05659e-05, -9.64242e-06, -8.6301e-06, -7.59975e-06, -6.64205e-06, -5.74583e-06, -4.8576e-06", \
                  "-5.21032e-06, -4.9461e-06, -4.63222e-06, -4.11661e-06, -3.3113e-06, -2.28221e-06, -1.08247e-06", \
                  "-1.41715e-06, -1.08774e-06, -5.03435e-07, 3.56823e-07, 1.39142e-06, 1.88528e-06, 2.40504e-06", \
                  "-6.66049e-06, -6.15373e-06, -5.51533e-06, -4.86033e-06, -4.24406e-06, -3.36361e-06, -2.01825e-06", \
                  "-6.33803e-06, -6.16838e-06, -5.7062e-06, -4.9811e-06, -4.16189e-06, -3.22875e-06, -2.35466e-06", \
                  "-1.3733e-05, -1.20254e-05, -1.02372e-05, -8.21871e-06, -5.95503e-06, -3.88104e-06, -2.40595e-06", \
                  "-3.12497e-06, -2.18776e-06, -3.84831e-07, -2.54729e-06, -2.75903e-07, 7.81577e-07, 1.58621e-06");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-1.05659e-05, -9.64242e-06, -8.6301e-06, -7.59975e-06, -6.64205e-06, -5.74583e-06, -4.8576e-06", \
                  "-5.21032e-06, -4.9461e-06, -4.63222e-06, -4.11661e-06, -3.3113e-06, -2.28221e-06, -1.08247e-06", \
                  "-1.41715e-06, -1.08774e-06, -5.03435e-07, 3.56823e-07, 1.39142e-06, 1.88528e-06, 2.40504e-06", \
                  "-6.66049e-06, -6.15373e-06, -5.51533e-06, -4.86033e-06, -4.24406e-06, -3.36361e-06, -2.01825e-06", \
                  "-6.33803e-06, -6.16838e-06, -5.7062e-06, -4.9811e-06, -4.16189e-06, -3.22875e-06, -2.35466e-06", \
                  "-1.3733e-05, -1.20254e-05, -1.02372e-05, -8.21871e-06, -5.95503e-06, -3.88104e-06, -2.40595e-06", \
                  "-3.12497e-06, -2.18776e-06, -3.84831e-07, -2.54729e-06, -2.75903e-07, 7.81577e-07, 1.58621e-06");
        }
      }
    }
  }
}
