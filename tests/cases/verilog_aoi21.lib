/* Test library for arh/verilog.py. Entry [i][j] of every table is PIN + BASE + i/100 + j/1000,
   with PIN 0 for A1, 1 for A2, 2 for B1 and BASE 0.1 cell_rise, 0.2 rise_transition, 0.3 cell_fall, 0.4 fall_transition. */
library (arh_case_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (arh_aoi21_1) {
    area : 36.288;
    cell_leakage_power : 100;
    pin (A1) {
      direction : input;
      capacitance : 0.005;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
            "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
            "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
            "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.100, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.110, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116", \
            "1.120, 1.121, 1.122, 1.123, 1.124, 1.125, 1.126", \
            "1.130, 1.131, 1.132, 1.133, 1.134, 1.135, 1.136", \
            "1.140, 1.141, 1.142, 1.143, 1.144, 1.145, 1.146", \
            "1.150, 1.151, 1.152, 1.153, 1.154, 1.155, 1.156", \
            "1.160, 1.161, 1.162, 1.163, 1.164, 1.165, 1.166" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.200, 1.201, 1.202, 1.203, 1.204, 1.205, 1.206", \
            "1.210, 1.211, 1.212, 1.213, 1.214, 1.215, 1.216", \
            "1.220, 1.221, 1.222, 1.223, 1.224, 1.225, 1.226", \
            "1.230, 1.231, 1.232, 1.233, 1.234, 1.235, 1.236", \
            "1.240, 1.241, 1.242, 1.243, 1.244, 1.245, 1.246", \
            "1.250, 1.251, 1.252, 1.253, 1.254, 1.255, 1.256", \
            "1.260, 1.261, 1.262, 1.263, 1.264, 1.265, 1.266" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.300, 1.301, 1.302, 1.303, 1.304, 1.305, 1.306", \
            "1.310, 1.311, 1.312, 1.313, 1.314, 1.315, 1.316", \
            "1.320, 1.321, 1.322, 1.323, 1.324, 1.325, 1.326", \
            "1.330, 1.331, 1.332, 1.333, 1.334, 1.335, 1.336", \
            "1.340, 1.341, 1.342, 1.343, 1.344, 1.345, 1.346", \
            "1.350, 1.351, 1.352, 1.353, 1.354, 1.355, 1.356", \
            "1.360, 1.361, 1.362, 1.363, 1.364, 1.365, 1.366" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.400, 1.401, 1.402, 1.403, 1.404, 1.405, 1.406", \
            "1.410, 1.411, 1.412, 1.413, 1.414, 1.415, 1.416", \
            "1.420, 1.421, 1.422, 1.423, 1.424, 1.425, 1.426", \
            "1.430, 1.431, 1.432, 1.433, 1.434, 1.435, 1.436", \
            "1.440, 1.441, 1.442, 1.443, 1.444, 1.445, 1.446", \
            "1.450, 1.451, 1.452, 1.453, 1.454, 1.455, 1.456", \
            "1.460, 1.461, 1.462, 1.463, 1.464, 1.465, 1.466" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.100, 2.101, 2.102, 2.103, 2.104, 2.105, 2.106", \
            "2.110, 2.111, 2.112, 2.113, 2.114, 2.115, 2.116", \
            "2.120, 2.121, 2.122, 2.123, 2.124, 2.125, 2.126", \
            "2.130, 2.131, 2.132, 2.133, 2.134, 2.135, 2.136", \
            "2.140, 2.141, 2.142, 2.143, 2.144, 2.145, 2.146", \
            "2.150, 2.151, 2.152, 2.153, 2.154, 2.155, 2.156", \
            "2.160, 2.161, 2.162, 2.163, 2.164, 2.165, 2.166" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.200, 2.201, 2.202, 2.203, 2.204, 2.205, 2.206", \
            "2.210, 2.211, 2.212, 2.213, 2.214, 2.215, 2.216", \
            "2.220, 2.221, 2.222, 2.223, 2.224, 2.225, 2.226", \
            "2.230, 2.231, 2.232, 2.233, 2.234, 2.235, 2.236", \
            "2.240, 2.241, 2.242, 2.243, 2.244, 2.245, 2.246", \
            "2.250, 2.251, 2.252, 2.253, 2.254, 2.255, 2.256", \
            "2.260, 2.261, 2.262, 2.263, 2.264, 2.265, 2.266" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.300, 2.301, 2.302, 2.303, 2.304, 2.305, 2.306", \
            "2.310, 2.311, 2.312, 2.313, 2.314, 2.315, 2.316", \
            "2.320, 2.321, 2.322, 2.323, 2.324, 2.325, 2.326", \
            "2.330, 2.331, 2.332, 2.333, 2.334, 2.335, 2.336", \
            "2.340, 2.341, 2.342, 2.343, 2.344, 2.345, 2.346", \
            "2.350, 2.351, 2.352, 2.353, 2.354, 2.355, 2.356", \
            "2.360, 2.361, 2.362, 2.363, 2.364, 2.365, 2.366" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.400, 2.401, 2.402, 2.403, 2.404, 2.405, 2.406", \
            "2.410, 2.411, 2.412, 2.413, 2.414, 2.415, 2.416", \
            "2.420, 2.421, 2.422, 2.423, 2.424, 2.425, 2.426", \
            "2.430, 2.431, 2.432, 2.433, 2.434, 2.435, 2.436", \
            "2.440, 2.441, 2.442, 2.443, 2.444, 2.445, 2.446", \
            "2.450, 2.451, 2.452, 2.453, 2.454, 2.455, 2.456", \
            "2.460, 2.461, 2.462, 2.463, 2.464, 2.465, 2.466" \
          );
        }
      }
    }
  }
}
