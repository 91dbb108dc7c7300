/* written for tests/test_driven_crosscheck.py: a Liberty case of ul_tgmux2_1, not from a run */
library (ulvane__tt_025C_1v80) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (ul_tgmux2_1_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
    index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
  }
  cell (ul_tgmux2_1) {
    area : 7.5072;
    /* driven: A0 A1 by sky130_fd_sc_hd__inv_1, 10000 ohm rising, 6000 ohm falling */
    pin (A0) {
      direction : input;
      rise_capacitance : 0.003;
      fall_capacitance : x;
    }
    pin (A1) {
      direction : input;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.003;
    }
    pin (S) {
      direction : input;
      rise_capacitance : 0.0035;
      fall_capacitance : 0.0034;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : A0;
        timing_sense : positive_unate;
        cell_rise (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.049, 0.05, 0.051, 0.052, 0.053, 0.054, 0.055", \
            "0.056, 0.057, 0.058, 0.059, 0.06, 0.061, 0.062", \
            "0.063, 0.064, 0.065, 0.066, 0.067, 0.068, 0.069", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.077, 0.078, 0.079, 0.08, 0.081, 0.082, 0.083", \
            "0.084, 0.085, 0.086, 0.087, 0.088, 0.089, 0.09", \
            "0.091, 0.092, 0.093, 0.094, 0.095, 0.096, 0.097");
        }
        rise_transition (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.236, 0.237, 0.238, 0.239, 0.24, 0.241, 0.242", \
            "0.243, 0.244, 0.245, 0.246, 0.247, 0.248, 0.249", \
            "0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.257, 0.258, 0.259, 0.26, 0.261, 0.262, 0.263", \
            "0.264, 0.265, 0.266, 0.267, 0.268, 0.269, 0.27", \
            "0.271, 0.272, 0.273, 0.274, 0.275, 0.276, 0.277", \
            "0.278, 0.279, 0.28, 0.281, 0.282, 0.283, 0.284");
        }
        cell_fall (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.0417, 0.0427, 0.0437, 0.0447, 0.0457, 0.0467, 0.0477", \
            "0.0487, 0.0497, 0.0507, 0.0517, 0.0527, 0.0537, 0.0547", \
            "0.0557, 0.0567, 0.0577, 0.0587, 0.0597, 0.0607, 0.0617", \
            "0.0627, 0.0637, 0.0647, 0.0657, 0.0667, 0.0677, 0.0687", \
            "0.0697, 0.0707, 0.0717, 0.0727, 0.0737, 0.0747, 0.0757", \
            "0.0767, 0.0777, 0.0787, 0.0797, 0.0807, 0.0817, 0.0827", \
            "0.0837, 0.0847, 0.0857, 0.0867, 0.0877, 0.0887, 0.0897");
        }
        fall_transition (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.116, 0.117, 0.118, 0.119, 0.12, 0.121, 0.122", \
            "0.123, 0.124, 0.125, 0.126, 0.127, 0.128, 0.129", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.137, 0.138, 0.139, 0.14, 0.141, 0.142, 0.143", \
            "0.144, 0.145, 0.146, 0.147, 0.148, 0.149, 0.15", \
            "0.151, 0.152, 0.153, 0.154, 0.155, 0.156, 0.157", \
            "0.158, 0.159, 0.16, 0.161, 0.162, 0.163, 0.164");
        }
      }
      timing () {
        related_pin : A1;
        timing_sense : positive_unate;
        cell_rise (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.054, 0.055, 0.056, 0.057, 0.058, 0.059, 0.06", \
            "0.061, 0.062, 0.063, 0.064, 0.065, 0.066, 0.067", \
            "0.068, 0.069, 0.07, 0.071, 0.072, 0.073, 0.074", \
            "0.075, 0.076, 0.077, 0.078, 0.079, 0.08, 0.081", \
            "0.082, 0.083, 0.084, 0.085, 0.086, 0.087, 0.088", \
            "0.089, 0.09, 0.091, 0.092, 0.093, 0.094, 0.095", \
            "0.096, 0.097, 0.098, 0.099, 0.1, 0.101, 0.102");
        }
        rise_transition (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.236, 0.237, 0.238, 0.239, 0.24, 0.241, 0.242", \
            "0.243, 0.244, 0.245, 0.246, 0.247, 0.248, 0.249", \
            "0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.257, 0.258, 0.259, 0.26, 0.261, 0.262, 0.263", \
            "0.264, 0.265, 0.266, 0.267, 0.268, 0.269, 0.27", \
            "0.271, 0.272, 0.273, 0.274, 0.275, 0.276, 0.277", \
            "0.278, 0.279, 0.28, 0.281, 0.282, 0.283, 0.284");
        }
        cell_fall (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.0462, 0.0472, 0.0482, 0.0492, 0.0502, 0.0512, 0.0522", \
            "0.0532, 0.0542, 0.0552, 0.0562, 0.0572, 0.0582, 0.0592", \
            "0.0602, 0.0612, 0.0622, 0.0632, 0.0642, 0.0652, 0.0662", \
            "0.0672, 0.0682, 0.0692, 0.0702, 0.0712, 0.0722, 0.0732", \
            "0.0742, 0.0752, 0.0762, 0.0772, 0.0782, 0.0792, 0.0802", \
            "0.0812, 0.0822, 0.0832, 0.0842, 0.0852, 0.0862, 0.0872", \
            "0.0882, 0.0892, 0.0902, 0.0912, 0.0922, 0.0932, 0.0942");
        }
        fall_transition (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.116, 0.117, 0.118, 0.119, 0.12, 0.121, 0.122", \
            "0.123, 0.124, 0.125, 0.126, 0.127, 0.128, 0.129", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.137, 0.138, 0.139, 0.14, 0.141, 0.142, 0.143", \
            "0.144, 0.145, 0.146, 0.147, 0.148, 0.149, 0.15", \
            "0.151, 0.152, 0.153, 0.154, 0.155, 0.156, 0.157", \
            "0.158, 0.159, 0.16, 0.161, 0.162, 0.163, 0.164");
        }
      }
      timing () {
        related_pin : S;
        timing_sense : positive_unate;
        cell_rise (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.135, 0.136, 0.137, 0.138, 0.139, 0.14, 0.141", \
            "0.142, 0.143, 0.144, 0.145, 0.146, 0.147, 0.148", \
            "0.149, 0.15, 0.151, 0.152, 0.153, 0.154, 0.155", \
            "0.156, 0.157, 0.158, 0.159, 0.16, 0.161, 0.162", \
            "0.163, 0.164, 0.165, 0.166, 0.167, 0.168, 0.169", \
            "0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
            "0.177, 0.178, 0.179, 0.18, 0.181, 0.182, 0.183");
        }
        rise_transition (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.236, 0.237, 0.238, 0.239, 0.24, 0.241, 0.242", \
            "0.243, 0.244, 0.245, 0.246, 0.247, 0.248, 0.249", \
            "0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.257, 0.258, 0.259, 0.26, 0.261, 0.262, 0.263", \
            "0.264, 0.265, 0.266, 0.267, 0.268, 0.269, 0.27", \
            "0.271, 0.272, 0.273, 0.274, 0.275, 0.276, 0.277", \
            "0.278, 0.279, 0.28, 0.281, 0.282, 0.283, 0.284");
        }
        cell_fall (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.1191, 0.1201, 0.1211, 0.1221, 0.1231, 0.1241, 0.1251", \
            "0.1261, 0.1271, 0.1281, 0.1291, 0.1301, 0.1311, 0.1321", \
            "0.1331, 0.1341, 0.1351, 0.1361, 0.1371, 0.1381, 0.1391", \
            "0.1401, 0.1411, 0.1421, 0.1431, 0.1441, 0.1451, 0.1461", \
            "0.1471, 0.1481, 0.1491, 0.1501, 0.1511, 0.1521, 0.1531", \
            "0.1541, 0.1551, 0.1561, 0.1571, 0.1581, 0.1591, 0.1601", \
            "0.1611, 0.1621, 0.1631, 0.1641, 0.1651, 0.1661, 0.1671");
        }
        fall_transition (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.116, 0.117, 0.118, 0.119, 0.12, 0.121, 0.122", \
            "0.123, 0.124, 0.125, 0.126, 0.127, 0.128, 0.129", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.137, 0.138, 0.139, 0.14, 0.141, 0.142, 0.143", \
            "0.144, 0.145, 0.146, 0.147, 0.148, 0.149, 0.15", \
            "0.151, 0.152, 0.153, 0.154, 0.155, 0.156, 0.157", \
            "0.158, 0.159, 0.16, 0.161, 0.162, 0.163, 0.164");
        }
      }
      timing () {
        related_pin : S;
        timing_sense : negative_unate;
        cell_rise (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.187, 0.188, 0.189, 0.19, 0.191, 0.192, 0.193", \
            "0.194, 0.195, 0.196, 0.197, 0.198, 0.199, 0.2", \
            "0.201, 0.202, 0.203, 0.204, 0.205, 0.206, 0.207", \
            "0.208, 0.209, 0.21, 0.211, 0.212, 0.213, 0.214", \
            "0.215, 0.216, 0.217, 0.218, 0.219, 0.22, 0.221", \
            "0.222, 0.223, 0.224, 0.225, 0.226, 0.227, 0.228", \
            "0.229, 0.23, 0.231, 0.232, 0.233, 0.234, 0.235");
        }
        rise_transition (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.236, 0.237, 0.238, 0.239, 0.24, 0.241, 0.242", \
            "0.243, 0.244, 0.245, 0.246, 0.247, 0.248, 0.249", \
            "0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.257, 0.258, 0.259, 0.26, 0.261, 0.262, 0.263", \
            "0.264, 0.265, 0.266, 0.267, 0.268, 0.269, 0.27", \
            "0.271, 0.272, 0.273, 0.274, 0.275, 0.276, 0.277", \
            "0.278, 0.279, 0.28, 0.281, 0.282, 0.283, 0.284");
        }
        cell_fall (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.1659, 0.1669, 0.1679, 0.1689, 0.1699, 0.1709, 0.1719", \
            "0.1729, 0.1739, 0.1749, 0.1759, 0.1769, 0.1779, 0.1789", \
            "0.1799, 0.1809, 0.1819, 0.1829, 0.1839, 0.1849, 0.1859", \
            "0.1869, 0.1879, 0.1889, 0.1899, 0.1909, 0.1919, 0.1929", \
            "0.1939, 0.1949, 0.1959, 0.1969, 0.1979, 0.1989, 0.1999", \
            "0.2009, 0.2019, 0.2029, 0.2039, 0.2049, 0.2059, 0.2069", \
            "0.2079, 0.2089, 0.2099, 0.2109, 0.2119, 0.2129, 0.2139");
        }
        fall_transition (ul_tgmux2_1_7x7) {
          index_1 ("0.01, 0.0258734, 0.0669433, 0.173205, 0.44814, 1.15949, 3");
          index_2 ("0.0005, 0.00089, 0.0016, 0.0028, 0.005, 0.0088, 0.0157");
          values ("0.116, 0.117, 0.118, 0.119, 0.12, 0.121, 0.122", \
            "0.123, 0.124, 0.125, 0.126, 0.127, 0.128, 0.129", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.137, 0.138, 0.139, 0.14, 0.141, 0.142, 0.143", \
            "0.144, 0.145, 0.146, 0.147, 0.148, 0.149, 0.15", \
            "0.151, 0.152, 0.153, 0.154, 0.155, 0.156, 0.157", \
            "0.158, 0.159, 0.16, 0.161, 0.162, 0.163, 0.164");
        }
      }
    }
  }
}
