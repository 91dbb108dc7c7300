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
      capacitance : 0.00175085;
      rise_capacitance : 0.00175085;
      fall_capacitance : 0.00175027;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : input;
      capacitance : 0.00275174;
      rise_capacitance : 0.00275174;
      fall_capacitance : 0.00273927;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (BIN) {
      direction : input;
      capacitance : 0.00419859;
      rise_capacitance : 0.00419859;
      fall_capacitance : 0.00399891;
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
          values ("0.0694268, 0.0811504, 0.102155, 0.139952, 0.207907, 0.329577, 0.546579", \
                  "0.126409, 0.137013, 0.156068, 0.190819, 0.254763, 0.372169, 0.585501", \
                  "0.330505, 0.339742, 0.356487, 0.386576, 0.44223, 0.546805, 0.743643", \
                  "0.992433, 1.01033, 1.03497, 1.06713, 1.11362, 1.20167, 1.37004", \
                  "3.01063, 3.05918, 3.12485, 3.20852, 3.3105, 3.43178, 3.58029", \
                  "9.18005, 9.32025, 9.50695, 9.74007, 10.0174, 10.3376, 10.7024", \
                  "28.0376, 28.4618, 29.0209, 29.7088, 30.5101, 31.4132, 32.4139");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.228077, 0.283254, 0.381024, 0.555115, 0.864123, 1.41281, 2.3879", \
                  "0.229439, 0.283346, 0.380318, 0.554621, 0.863775, 1.41196, 2.38781", \
                  "0.268174, 0.317361, 0.406713, 0.570403, 0.868503, 1.41221, 2.38744", \
                  "0.465679, 0.504045, 0.577442, 0.718334, 0.984869, 1.48678, 2.41517", \
                  "1.29294, 1.29695, 1.32874, 1.41309, 1.60895, 2.01934, 2.83607", \
                  "4.21038, 4.20996, 4.21014, 4.21183, 4.22822, 4.41222, 4.96254", \
                  "13.7342, 13.7285, 13.7231, 13.7192, 13.719, 13.7243, 13.7385");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0943615, 0.112235, 0.143652, 0.199278, 0.298131, 0.47406, 0.786887", \
                  "0.144676, 0.161651, 0.191583, 0.24508, 0.341407, 0.514795, 0.825499", \
                  "0.332123, 0.347403, 0.373846, 0.421278, 0.508701, 0.670933, 0.969883", \
                  "0.969992, 0.993103, 1.02517, 1.06795, 1.13693, 1.27223, 1.53419", \
                  "2.86527, 2.93148, 3.01877, 3.12761, 3.25929, 3.4181, 3.62676", \
                  "8.41281, 8.62928, 8.90759, 9.24004, 9.61788, 10.0386, 10.5095", \
                  "24.3102, 25.0424, 25.9822, 27.0948, 28.3309, 29.6493, 31.0307");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.718215, 0.879895, 1.1671, 1.6771, 2.58276, 4.19305, 7.04992", \
                  "0.717602, 0.879125, 1.16635, 1.67692, 2.58306, 4.19184, 7.04754", \
                  "0.72343, 0.881812, 1.16549, 1.67547, 2.58242, 4.19023, 7.04765", \
                  "0.85161, 0.996567, 1.25882, 1.73604, 2.60819, 4.19302, 7.05067", \
                  "1.51524, 1.62564, 1.83631, 2.24156, 3.01572, 4.47832, 7.18574", \
                  "4.39611, 4.39045, 4.42373, 4.62581, 5.14948, 6.3108, 8.6532", \
                  "14.4243, 14.408, 14.3825, 14.349, 14.3119, 14.583, 15.9613");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0320746, 0.0352212, 0.0408498, 0.050902, 0.0688033, 0.100645, 0.157219", \
                  "0.0633056, 0.0695107, 0.0787879, 0.0920209, 0.110532, 0.142129, 0.198558", \
                  "0.122946, 0.136141, 0.155763, 0.183522, 0.221174, 0.270741, 0.334858", \
                  "0.224553, 0.253274, 0.29576, 0.355493, 0.435806, 0.54046, 0.674124", \
                  "0.344518, 0.408666, 0.503379, 0.635515, 0.811486, 1.03819, 1.32455", \
                  "0.263444, 0.393332, 0.601538, 0.901053, 1.29962, 1.80723, 2.43855", \
                  "0.127661, 0.157151, 0.214033, 0.443235, 1.18503, 2.32512, 3.76763");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00471883, 0.00557405, 0.00762439, 0.0112816, 0.017781, 0.0293239, 0.0498193", \
                  "0.0105742, 0.0113, 0.0124369, 0.0141295, 0.0178937, 0.0293219, 0.0498119", \
                  "0.0258394, 0.027008, 0.0289715, 0.0320412, 0.0365212, 0.0427453, 0.0521277", \
                  "0.0715557, 0.0720235, 0.0741345, 0.0786949, 0.0864125, 0.0978558, 0.113644", \
                  "0.27102, 0.246425, 0.228688, 0.222076, 0.227186, 0.243462, 0.270786", \
                  "1.60759, 1.45276, 1.23991, 0.978237, 0.776781, 0.712121, 0.721676", \
                  "7.6898, 7.2069, 6.55424, 5.73256, 4.7581, 3.65223, 2.653");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0718117, 0.0896681, 0.121043, 0.176637, 0.275474, 0.451408, 0.764299", \
                  "0.0751457, 0.0893178, 0.115885, 0.168482, 0.262987, 0.434559, 0.743926", \
                  "0.0911415, 0.110677, 0.144394, 0.200201, 0.287704, 0.434413, 0.718497", \
                  "0.101315, 0.121753, 0.158189, 0.2239, 0.340529, 0.534945, 0.834996", \
                  "0.112769, 0.135613, 0.175139, 0.243402, 0.360921, 0.570664, 0.948113", \
                  "0.12038, 0.146018, 0.190633, 0.267498, 0.39853, 0.620514, 1.00035", \
                  "0.12371, 0.150925, 0.199074, 0.282778, 0.42783, 0.677318, 1.10062");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.716484, 0.878088, 1.16535, 1.67488, 2.58119, 4.19036, 7.0498", \
                  "0.715644, 0.878247, 1.16496, 1.67362, 2.58108, 4.1914, 7.04988", \
                  "0.771499, 0.941824, 1.23151, 1.7334, 2.61989, 4.20333, 7.04902", \
                  "1.08771, 1.24383, 1.55963, 2.07379, 2.9498, 4.49277, 7.24038", \
                  "2.24702, 2.4868, 2.86804, 3.42923, 4.28397, 5.80226, 8.47652", \
                  "4.92342, 5.24749, 5.81799, 6.78407, 8.2836, 10.4037, 13.1739", \
                  "13.2549, 13.5626, 14.0932, 15.0941, 16.9865, 20.2885, 25.4897");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00139429, 0.00134683, 0.00138338, 0.00142643, 0.00146884, 0.00150315, 0.00156236", \
                  "0.00124019, 0.00125464, 0.00127823, 0.00131329, 0.00135937, 0.00141089, 0.00145819", \
                  "0.00126867, 0.00126645, 0.00126621, 0.00127172, 0.00128738, 0.00131674, 0.00135811", \
                  "0.00160112, 0.00157475, 0.00153968, 0.00149752, 0.000964556, 0.00141408, 0.00138757", \
                  "0.0030258, 0.0029475, 0.00283612, 0.00269159, 0.00251645, 0.000950509, 0.00097012", \
                  "0.00826696, 0.00810107, 0.00784707, 0.00748549, 0.00700978, 0.00642991, 0.00577058", \
                  "0.0261044, 0.0258459, 0.025424, 0.0247698, 0.0238019, 0.0224687, 0.0207492");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00139429, 0.00134683, 0.00138338, 0.00142643, 0.00146884, 0.00150315, 0.00156236", \
                  "0.00124019, 0.00125464, 0.00127823, 0.00131329, 0.00135937, 0.00141089, 0.00145819", \
                  "0.00126867, 0.00126645, 0.00126621, 0.00127172, 0.00128738, 0.00131674, 0.00135811", \
                  "0.00160112, 0.00157475, 0.00153968, 0.00149752, 0.00145341, 0.00141408, 0.00138757", \
                  "0.0030258, 0.000891636, 0.00283612, 0.00269159, 0.00251645, 0.00232123, 0.00211802", \
                  "0.00826696, 0.00810107, 0.00784707, 0.000925167, 0.000931247, 0.000935773, 0.00577058", \
                  "0.0261044, 0.0258459, 0.025424, 0.000940941, 0.0238019, 0.00094156, 0.00090626");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-4.81959e-05, -0.000262053, -0.000263304, -0.000264564, -9.34915e-05, -0.000266409, -9.24846e-05", \
                  "-0.000258732, -0.000259992, -8.13106e-05, -0.000263511, -9.31408e-05, -9.97787e-05, -0.000266545", \
                  "-0.000253692, -0.000255879, -0.000258291, -0.000260577, -0.000262512, -0.000264186, -0.000265321", \
                  "-0.000243009, -0.00024615, -0.000250029, -0.000254016, -0.0002574, -0.000259902, -0.000261874", \
                  "-0.000222886, -5.93131e-05, -0.000232336, -0.000238492, -0.000244702, -0.000249976, -9.76371e-05", \
                  "-3.9256e-05, -4.46746e-05, -5.15427e-05, -6.00766e-05, -0.000222689, -0.000231014, -8.81051e-05", \
                  "-0.000160269, -0.0001733, -3.84631e-05, -4.6539e-05, -0.000198158, -0.00020742, -7.95698e-05");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("-4.81959e-05, -7.75744e-05, -8.18862e-05, -8.74318e-05, -0.000265626, -0.000100003, -9.24846e-05", \
                  "-0.000258732, -7.64047e-05, -8.13106e-05, -8.68741e-05, -9.31408e-05, -0.000265815, -0.000106501", \
                  "-0.000253692, -0.000255879, -7.95118e-05, -8.53543e-05, -0.000262512, -0.000264186, -0.000105666", \
                  "-0.000243009, -0.00024615, -0.000250029, -8.17671e-05, -8.89249e-05, -9.61479e-05, -0.000103078", \
                  "-0.000222886, -0.000227296, -0.000232336, -0.000238492, -0.000244702, -0.000249976, -0.000253225", \
                  "-3.9256e-05, -4.46746e-05, -5.15427e-05, -6.00766e-05, -6.90262e-05, -0.000231014, -0.000237665", \
                  "-2.17383e-05, -3.10995e-05, -0.00018068, -0.000188897, -5.65251e-05, -6.63892e-05, -7.95698e-05");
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
          values ("0.107738, 0.123648, 0.152065, 0.201998, 0.289119, 0.442111, 0.712576", \
                  "0.146563, 0.162421, 0.190747, 0.240613, 0.327794, 0.480991, 0.751727", \
                  "0.251811, 0.270662, 0.303664, 0.359751, 0.453525, 0.6105, 0.881671", \
                  "0.474096, 0.502537, 0.549392, 0.626525, 0.752006, 0.951212, 1.26706", \
                  "0.962642, 1.00857, 1.08452, 1.20571, 1.3934, 1.68429, 2.12811", \
                  "2.2222, 2.29194, 2.40856, 2.59779, 2.89327, 3.33865, 4.00687", \
                  "5.8837, 5.98316, 6.15172, 6.43011, 6.87673, 7.56852, 8.59878");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.208841, 0.268787, 0.371298, 0.549883, 0.864657, 1.42247, 2.41297", \
                  "0.208799, 0.268755, 0.371228, 0.549888, 0.864423, 1.42206, 2.41327", \
                  "0.205488, 0.2687, 0.373024, 0.551266, 0.865049, 1.42245, 2.41327", \
                  "0.208971, 0.278685, 0.388159, 0.568288, 0.879173, 1.43076, 2.41526", \
                  "0.249443, 0.310783, 0.426754, 0.613906, 0.928249, 1.47883, 2.45466", \
                  "0.41496, 0.461595, 0.556602, 0.745579, 1.06248, 1.61049, 2.58559", \
                  "0.858308, 0.923292, 1.02785, 1.19322, 1.498, 2.04132, 2.99809");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0397626, 0.0431606, 0.049144, 0.0597419, 0.0785582, 0.111974, 0.171322", \
                  "0.0595791, 0.0642667, 0.0719307, 0.0843202, 0.104414, 0.138006, 0.197444", \
                  "0.0850619, 0.0940032, 0.10821, 0.12989, 0.161798, 0.20799, 0.276723", \
                  "0.0856346, 0.103896, 0.132556, 0.175587, 0.237514, 0.323682, 0.441108", \
                  "-0.0697064, -0.0318684, 0.0269069, 0.11405, 0.237846, 0.407688, 0.635249", \
                  "-0.862037, -0.784556, -0.665268, -0.489838, -0.242391, 0.0951279, 0.544228", \
                  "-3.93813, -3.78435, -3.54893, -3.20421, -2.71901, -2.05729, -1.17533");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00427852, 0.00538619, 0.0074008, 0.0110139, 0.0174349, 0.0288328, 0.0490738", \
                  "0.00598818, 0.00705608, 0.00890271, 0.0121207, 0.017675, 0.0288327, 0.0490697", \
                  "0.0120105, 0.0136873, 0.016263, 0.0200883, 0.0257873, 0.0351214, 0.0521142", \
                  "0.0266661, 0.0296025, 0.0340933, 0.0406656, 0.0499665, 0.0629217, 0.0812284", \
                  "0.0611848, 0.0659805, 0.0736084, 0.0851566, 0.101833, 0.125075, 0.156753", \
                  "0.140824, 0.147656, 0.159776, 0.179738, 0.210131, 0.253479, 0.312784", \
                  "0.327512, 0.33291, 0.348403, 0.380033, 0.433975, 0.515499, 0.629713");
        }
      }
      timing () {
        related_pin : Y;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0524237, 0.0598864, 0.0729357, 0.0956298, 0.135045, 0.203844, 0.32482", \
                  "0.0899944, 0.098434, 0.111232, 0.133361, 0.172517, 0.241562, 0.363165", \
                  "0.172365, 0.18883, 0.213758, 0.249829, 0.300229, 0.371063, 0.492125", \
                  "0.34347, 0.374539, 0.422433, 0.492872, 0.591637, 0.725066, 0.901528", \
                  "0.753355, 0.805578, 0.887788, 1.01256, 1.19461, 1.4502, 1.79517", \
                  "1.8787, 1.96142, 2.09375, 2.29764, 2.60142, 3.04182, 3.66443", \
                  "5.28436, 5.39768, 5.58785, 5.89626, 6.37366, 7.08473, 8.11397");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00878522, 0.011172, 0.015414, 0.0229469, 0.0363221, 0.0600876, 0.102282", \
                  "0.011509, 0.0128566, 0.015428, 0.0229476, 0.0363263, 0.0600833, 0.102285", \
                  "0.0235392, 0.0260603, 0.0298234, 0.0353467, 0.0434325, 0.0600872, 0.102291", \
                  "0.0472317, 0.0526043, 0.060594, 0.0717944, 0.0867857, 0.106725, 0.134055", \
                  "0.0943003, 0.103689, 0.118539, 0.140903, 0.172731, 0.2151, 0.268441", \
                  "0.214639, 0.22801, 0.250221, 0.285632, 0.339568, 0.418767, 0.528981", \
                  "0.590216, 0.602815, 0.626609, 0.671091, 0.746533, 0.866303, 1.04799");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0310818, 0.0345989, 0.0407965, 0.0516609, 0.0707136, 0.104302, 0.163765", \
                  "0.0464427, 0.0532363, 0.0636249, 0.0788782, 0.100646, 0.134232, 0.193728", \
                  "0.0585286, 0.0712615, 0.0907189, 0.119225, 0.15948, 0.214958, 0.290507", \
                  "0.0285968, 0.0521899, 0.0883856, 0.141607, 0.217042, 0.32072, 0.460484", \
                  "-0.190566, -0.148015, -0.0823401, 0.0151224, 0.154137, 0.346935, 0.608171", \
                  "-1.10706, -1.0342, -0.919816, -0.7476, -0.498135, -0.147981, 0.331841", \
                  "-4.3796, -4.27038, -4.09104, -3.80883, -3.3849, -2.77303, -1.91773");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00433538, 0.0053035, 0.00738898, 0.0110192, 0.0174418, 0.0288398, 0.0490791", \
                  "0.00860306, 0.00966964, 0.0113332, 0.0138699, 0.0178624, 0.0288413, 0.0490779", \
                  "0.017749, 0.0196653, 0.022589, 0.0268777, 0.0330621, 0.0418506, 0.0545141", \
                  "0.0376475, 0.0412485, 0.0467381, 0.054723, 0.0659762, 0.0814683, 0.102626", \
                  "0.0837639, 0.0904489, 0.100648, 0.115613, 0.136682, 0.165598, 0.204626", \
                  "0.202151, 0.213188, 0.231027, 0.258171, 0.297385, 0.351621, 0.424488", \
                  "0.564889, 0.575169, 0.595992, 0.634286, 0.697743, 0.793918, 0.928686");
        }
      }
      timing () {
        related_pin : BIN;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.153762, 0.186917, 0.246192, 0.352345, 0.541913, 0.879657, 1.48103", \
                  "0.139041, 0.171563, 0.228768, 0.331318, 0.516228, 0.849736, 1.44716", \
                  "0.152491, 0.180781, 0.230365, 0.316714, 0.487385, 0.801243, 1.37611", \
                  "0.160251, 0.189891, 0.24342, 0.339611, 0.51046, 0.806019, 1.32309", \
                  "0.169016, 0.197873, 0.248624, 0.338348, 0.502809, 0.809499, 1.36583", \
                  "0.180455, 0.21183, 0.266171, 0.360417, 0.5223, 0.808202, 1.31487", \
                  "0.184404, 0.219866, 0.279984, 0.383029, 0.559832, 0.865365, 1.38598");
        }
        rise_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.947809, 1.1588, 1.53445, 2.2034, 3.39549, 5.51018, 9.26654", \
                  "0.948502, 1.16051, 1.53432, 2.20184, 3.39346, 5.51166, 9.2734", \
                  "0.984238, 1.19768, 1.57275, 2.23959, 3.42406, 5.52445, 9.26992", \
                  "1.18027, 1.3732, 1.7651, 2.43127, 3.60758, 5.68709, 9.40682", \
                  "2.20751, 2.40734, 2.75539, 3.35461, 4.40779, 6.45496, 10.0966", \
                  "4.86399, 5.08709, 5.48461, 6.19343, 7.42503, 9.51489, 13.0086", \
                  "13.2724, 13.4954, 13.8917, 14.5886, 15.8346, 18.1133, 22.1683");
        }
        cell_fall (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.0383006, 0.0417073, 0.0476918, 0.0582869, 0.0771009, 0.110515, 0.169862", \
                  "0.0734907, 0.0789944, 0.087474, 0.0999706, 0.118948, 0.152299, 0.211611", \
                  "0.146969, 0.158481, 0.176015, 0.201498, 0.237039, 0.285119, 0.349361", \
                  "0.293254, 0.318473, 0.356351, 0.410493, 0.484652, 0.583166, 0.71159", \
                  "0.55206, 0.610838, 0.697697, 0.819344, 0.982232, 1.19361, 1.46312", \
                  "0.845376, 0.9919, 1.20538, 1.49856, 1.88109, 2.36339, 2.96044", \
                  "0.457349, 0.77785, 1.29613, 2.03342, 2.99111, 4.17192, 5.58912");
        }
        fall_transition (ul_axs3_1_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00430422, 0.00539687, 0.00740368, 0.0110138, 0.017435, 0.0288327, 0.0490712", \
                  "0.00760607, 0.00846393, 0.00976138, 0.0117415, 0.0174408, 0.0288328, 0.0490697", \
                  "0.0180784, 0.0195369, 0.0217863, 0.0251058, 0.0298183, 0.0363185, 0.0491351", \
                  "0.0495807, 0.0509967, 0.0539605, 0.0591077, 0.0670912, 0.0785575, 0.0943749", \
                  "0.23374, 0.198652, 0.173828, 0.165644, 0.17068, 0.186658, 0.212991", \
                  "1.61197, 1.47341, 1.27518, 1.01006, 0.700158, 0.557311, 0.552187", \
                  "7.64908, 7.25488, 6.69588, 5.95621, 5.03277, 3.93453, 2.67874");
        }
      }
      internal_power () {
        related_pin : X;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00360818, 0.00356451, 0.00357619, 0.00359177, 0.00360877, 0.00362385, 0.00366232", \
                  "0.00339752, 0.00340135, 0.00340936, 0.00342338, 0.00344457, 0.00347193, 0.00349883", \
                  "0.00344602, 0.00344295, 0.00344006, 0.00343923, 0.00344301, 0.00345449, 0.00347506", \
                  "0.00409268, 0.00407614, 0.00405372, 0.00402555, 0.00399267, 0.00396031, 0.00393289", \
                  "0.00686126, 0.0068043, 0.00672174, 0.00661023, 0.00647305, 0.00631951, 0.0061583", \
                  "0.0173251, 0.0171622, 0.0169104, 0.0165418, 0.0160475, 0.0154516, 0.0148086", \
                  "0.0538868, 0.053575, 0.0530649, 0.0522675, 0.0510726, 0.0494144, 0.0473123");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00360818, 0.00356451, 0.00357619, 0.00359177, 0.00360877, 0.00362385, 0.00366232", \
                  "0.00339752, 0.00340135, 0.00340936, 0.00342338, 0.00344457, 0.00347193, 0.00349883", \
                  "0.00344602, 0.00344295, 0.00344006, 0.00343923, 0.00344301, 0.00345449, 0.00347506", \
                  "0.00409268, 0.00407614, 0.00405372, 0.00402555, 0.00399267, 0.00396031, 0.00393289", \
                  "0.00686126, 0.0068043, 0.00672174, 0.00661023, 0.00647305, 0.00631951, 0.0061583", \
                  "0.0173251, 0.0171622, 0.0169104, 0.0165418, 0.0160475, 0.0154516, 0.0148086", \
                  "0.0538868, 0.053575, 0.0530649, 0.0522675, 0.0510726, 0.0494144, 0.0473123");
        }
      }
      internal_power () {
        related_pin : Y;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00139429, 0.00134683, 0.00138338, 0.00142643, 0.00146884, 0.00150315, 0.00156236", \
                  "0.00124019, 0.00125464, 0.00127823, 0.00131329, 0.00135937, 0.00141089, 0.00145819", \
                  "0.00126867, 0.00126645, 0.00126621, 0.00127172, 0.00128738, 0.00131674, 0.00135811", \
                  "0.00160112, 0.00157475, 0.00153968, 0.00149752, 0.00145341, 0.00141408, 0.00138757", \
                  "0.0030258, 0.0029475, 0.00283612, 0.00269159, 0.00251645, 0.00232123, 0.00211802", \
                  "0.00826696, 0.00810107, 0.00784707, 0.00748549, 0.00700978, 0.00642991, 0.00577058", \
                  "0.0261044, 0.0258459, 0.025424, 0.0247698, 0.0238019, 0.0224687, 0.0207492");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.00139429, 0.00134683, 0.00138338, 0.00142643, 0.00146884, 0.00150315, 0.00156236", \
                  "0.00124019, 0.00125464, 0.00127823, 0.00131329, 0.00135937, 0.00141089, 0.00145819", \
                  "0.00126867, 0.00126645, 0.00126621, 0.00127172, 0.00128738, 0.00131674, 0.00135811", \
                  "0.00160112, 0.00157475, 0.00153968, 0.00149752, 0.00145341, 0.00141408, 0.00138757", \
                  "0.0030258, 0.0029475, 0.00283612, 0.00269159, 0.00251645, 0.00232123, 0.00211802", \
                  "0.00826696, 0.00810107, 0.00784707, 0.00748549, 0.00700978, 0.00642991, 0.00577058", \
                  "0.0261044, 0.0258459, 0.025424, 0.0247698, 0.0238019, 0.0224687, 0.0207492");
        }
      }
      internal_power () {
        related_pin : BIN;
        rise_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000321, 0.000366199, 0.000366259, 0.00036638, 0.000366352, 0.000366264, 0.000350362", \
                  "0.000364472, 0.000364866, 0.000365376, 0.000365641, 0.000365875, 0.000366038, 0.00036609", \
                  "0.000361175, 0.000362109, 0.000363042, 0.000364063, 0.000364792, 0.000365351, 0.000365736", \
                  "0.000354838, 0.000356529, 0.000358668, 0.000360616, 0.000362532, 0.000364082, 0.000365456", \
                  "0.000343197, 0.000345761, 0.00034925, 0.000353322, 0.000357056, 0.00036055, 0.000363913", \
                  "0.000328193, 0.00033081, 0.000334974, 0.000339775, 0.000345381, 0.00035081, 0.000355991", \
                  "0.000307915, 0.000313994, 0.000317708, 0.000322724, 0.00032905, 0.000335846, 0.000344306");
        }
        fall_power (ul_axs3_1_power_7x7) {
          index_1 ("0.01, 0.0325984, 0.106266, 0.34641, 1.12924, 3.68116, 12");
          index_2 ("0.0005, 0.000888093, 0.00157742, 0.00280179, 0.00497649, 0.00883917, 0.0157");
          values ("0.000321, 0.000366199, 0.000366259, 0.00036638, 0.000366352, 0.000366264, 0.000350362", \
                  "0.000364472, 0.000364866, 0.000365376, 0.000365641, 0.000365875, 0.000366038, 0.00036609", \
                  "0.000361175, 0.000362109, 0.000363042, 0.000364063, 0.000364792, 0.000365351, 0.000365736", \
                  "0.000354838, 0.000356529, 0.000358668, 0.000360616, 0.000362532, 0.000364082, 0.000365456", \
                  "0.000343197, 0.000345761, 0.00034925, 0.000353322, 0.000357056, 0.00036055, 0.000363913", \
                  "0.000328193, 0.00033081, 0.000334974, 0.000339775, 0.000345381, 0.00035081, 0.000355991", \
                  "0.000307915, 0.000313994, 0.000317708, 0.000322724, 0.00032905, 0.000335846, 0.000344306");
        }
      }
    }
  }
}
