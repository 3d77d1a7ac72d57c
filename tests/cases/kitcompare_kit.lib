/* Hand-written kit Liberty for tests/test_kitcompare.py, B1 has two when groups */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (sg13g2_o21ai_1) {
    area : 9.072;
    cell_leakage_power : 100.0;
    leakage_power () {
      value : 125.0;
      when : "!A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 80.0;
      when : "A1&A2&B1&!Y";
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0031;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0031;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.0032;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0032;
    }
    pin (Y) {
      direction : "output";
      function : "!((A1+A2)*B1)";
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
            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216" \
          );
        }
        fall_transition (delay_7x7) {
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
      }
      timing () {
        related_pin : "A2";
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
            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216" \
          );
        }
        fall_transition (delay_7x7) {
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
      }
      timing () {
        related_pin : "B1";
        when : "(!A1 * A2)";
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
            "0.500, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.510, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.520, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.530, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.540, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.550, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.560, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.600, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.610, 0.611, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.620, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.630, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.640, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.650, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.660, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        when : "(A1 * !A2)";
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
            "0.700, 0.701, 0.702, 0.703, 0.704, 0.705, 0.706", \
            "0.710, 0.711, 0.712, 0.713, 0.714, 0.715, 0.716", \
            "0.720, 0.721, 0.722, 0.723, 0.724, 0.725, 0.726", \
            "0.730, 0.731, 0.732, 0.733, 0.734, 0.735, 0.736", \
            "0.740, 0.741, 0.742, 0.743, 0.744, 0.745, 0.746", \
            "0.750, 0.751, 0.752, 0.753, 0.754, 0.755, 0.756", \
            "0.760, 0.761, 0.762, 0.763, 0.764, 0.765, 0.766" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.550, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.560, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566", \
            "0.570, 0.571, 0.572, 0.573, 0.574, 0.575, 0.576", \
            "0.580, 0.581, 0.582, 0.583, 0.584, 0.585, 0.586", \
            "0.590, 0.591, 0.592, 0.593, 0.594, 0.595, 0.596", \
            "0.600, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.610, 0.611, 0.612, 0.613, 0.614, 0.615, 0.616" \
          );
        }
      }
    }
  }
}
