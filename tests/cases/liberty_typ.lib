library (amvel_sg13g2_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ;

  lu_table_template (amvel_delay_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (amvel_energy_7x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (case_delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.01, 0.0234");
  }
  lu_table_template (case_load_slew_3x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.0234");
    index_2 ("0.0186, 0.0966");
  }

  cell (amvel_lsconv_1) {
    area : 87.0912;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.0, 3.6);
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 12.3;
    }
    leakage_power () {
      when : "A";
      value : 23.4;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      capacitance : 0.0021;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (amvel_delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106, 0.107", \
                  "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116, 0.117", \
                  "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126, 0.127", \
                  "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136, 0.137", \
                  "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146, 0.147", \
                  "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156, 0.157", \
                  "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166, 0.167");
        }
        rise_transition (amvel_delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206, 0.207", \
                  "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216, 0.217", \
                  "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226, 0.227", \
                  "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236, 0.237", \
                  "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246, 0.247", \
                  "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256, 0.257", \
                  "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266, 0.267");
        }
        cell_fall (amvel_delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306, 0.307", \
                  "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316, 0.317", \
                  "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326, 0.327", \
                  "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336, 0.337", \
                  "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346, 0.347", \
                  "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356, 0.357", \
                  "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366, 0.367");
        }
        fall_transition (amvel_delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406, 0.407", \
                  "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416, 0.417", \
                  "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426, 0.427", \
                  "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436, 0.437", \
                  "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446, 0.447", \
                  "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456, 0.457", \
                  "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466, 0.467");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (amvel_energy_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0050, 0.0050, 0.0050, 0.0050, 0.0050, 0.0050, 0.0050, 0.0050", \
                  "0.0051, 0.0051, 0.0051, 0.0051, 0.0051, 0.0051, 0.0051, 0.0051", \
                  "0.0052, 0.0052, 0.0052, 0.0052, 0.0052, 0.0052, 0.0052, 0.0052", \
                  "0.0053, 0.0053, 0.0053, 0.0053, 0.0053, 0.0053, 0.0053, 0.0053", \
                  "0.0054, 0.0054, 0.0054, 0.0054, 0.0054, 0.0054, 0.0054, 0.0054", \
                  "0.0055, 0.0055, 0.0055, 0.0055, 0.0055, 0.0055, 0.0055, 0.0055", \
                  "0.0056, 0.0056, 0.0056, 0.0056, 0.0056, 0.0056, 0.0056, 0.0056");
        }
        fall_power (amvel_energy_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0060, 0.0060, 0.0060, 0.0060, 0.0060, 0.0060, 0.0060, 0.0060", \
                  "0.0061, 0.0061, 0.0061, 0.0061, 0.0061, 0.0061, 0.0061, 0.0061", \
                  "0.0062, 0.0062, 0.0062, 0.0062, 0.0062, 0.0062, 0.0062, 0.0062", \
                  "0.0063, 0.0063, 0.0063, 0.0063, 0.0063, 0.0063, 0.0063, 0.0063", \
                  "0.0064, 0.0064, 0.0064, 0.0064, 0.0064, 0.0064, 0.0064, 0.0064", \
                  "0.0065, 0.0065, 0.0065, 0.0065, 0.0065, 0.0065, 0.0065, 0.0065", \
                  "0.0066, 0.0066, 0.0066, 0.0066, 0.0066, 0.0066, 0.0066, 0.0066");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (amvel_energy_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0700, 0.0710, 0.0720, 0.0730, 0.0740, 0.0750, 0.0760, 0.0770", \
                  "0.0701, 0.0711, 0.0721, 0.0731, 0.0741, 0.0751, 0.0761, 0.0771", \
                  "0.0702, 0.0712, 0.0722, 0.0732, 0.0742, 0.0752, 0.0762, 0.0772", \
                  "0.0703, 0.0713, 0.0723, 0.0733, 0.0743, 0.0753, 0.0763, 0.0773", \
                  "0.0704, 0.0714, 0.0724, 0.0734, 0.0744, 0.0754, 0.0764, 0.0774", \
                  "0.0705, 0.0715, 0.0725, 0.0735, 0.0745, 0.0755, 0.0765, 0.0775", \
                  "0.0706, 0.0716, 0.0726, 0.0736, 0.0746, 0.0756, 0.0766, 0.0776");
        }
        fall_power (amvel_energy_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0800, 0.0810, 0.0820, 0.0830, 0.0840, 0.0850, 0.0860, 0.0870", \
                  "0.0801, 0.0811, 0.0821, 0.0831, 0.0841, 0.0851, 0.0861, 0.0871", \
                  "0.0802, 0.0812, 0.0822, 0.0832, 0.0842, 0.0852, 0.0862, 0.0872", \
                  "0.0803, 0.0813, 0.0823, 0.0833, 0.0843, 0.0853, 0.0863, 0.0873", \
                  "0.0804, 0.0814, 0.0824, 0.0834, 0.0844, 0.0854, 0.0864, 0.0874", \
                  "0.0805, 0.0815, 0.0825, 0.0835, 0.0845, 0.0855, 0.0865, 0.0875", \
                  "0.0806, 0.0816, 0.0826, 0.0836, 0.0846, 0.0856, 0.0866, 0.0876");
        }
      }
    }
  }

  cell (case_gate) {
    area : 10;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (ENB, S) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "(A & !ENB) ^ S";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!ENB & !S";
        sdf_cond : "ENB == 1'b0 && S == 1'b0";
        cell_rise (case_delay_2x3) {
          values ("1.000, 1.001, 1.002", \
                  "1.010, 1.011, 1.012");
        }
        rise_transition (case_delay_2x3) {
          values ("1.100, 1.101, 1.102", \
                  "1.110, 1.111, 1.112");
        }
        cell_fall (case_delay_2x3) {
          values ("1.200, 1.201, 1.202", \
                  "1.210, 1.211, 1.212");
        }
        fall_transition (case_delay_2x3) {
          values ("1.300, 1.301, 1.302", \
                  "1.310, 1.311, 1.312");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!ENB & S";
        sdf_cond : "ENB == 1'b0 && S == 1'b1";
        cell_rise (case_delay_2x3) {
          values ("2.000, 2.001, 2.002", \
                  "2.010, 2.011, 2.012");
        }
        rise_transition (case_delay_2x3) {
          values ("2.100, 2.101, 2.102", \
                  "2.110, 2.111, 2.112");
        }
        cell_fall (case_delay_2x3) {
          values ("2.200, 2.201, 2.202", \
                  "2.210, 2.211, 2.212");
        }
        fall_transition (case_delay_2x3) {
          values ("2.300, 2.301, 2.302", \
                  "2.310, 2.311, 2.312");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (case_delay_2x3) {
          values ("3.000, 3.001, 3.002", \
                  "3.010, 3.011, 3.012");
        }
        rise_transition (case_delay_2x3) {
          values ("3.100, 3.101, 3.102", \
                  "3.110, 3.111, 3.112");
        }
        cell_fall (case_delay_2x3) {
          values ("3.200, 3.201, 3.202", \
                  "3.210, 3.211, 3.212");
        }
        fall_transition (case_delay_2x3) {
          values ("3.300, 3.301, 3.302", \
                  "3.310, 3.311, 3.312");
        }
      }
      timing () {
        related_pin : "ENB";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (case_delay_2x3) {
          values ("4.000, 4.001, 4.002", \
                  "4.010, 4.011, 4.012");
        }
        rise_transition (case_delay_2x3) {
          values ("4.100, 4.101, 4.102", \
                  "4.110, 4.111, 4.112");
        }
        cell_fall (case_delay_2x3) {
          values ("4.200, 4.201, 4.202", \
                  "4.210, 4.211, 4.212");
        }
        fall_transition (case_delay_2x3) {
          values ("4.300, 4.301, 4.302", \
                  "4.310, 4.311, 4.312");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (case_load_slew_3x2) {
          values ("5.000, 5.010", \
                  "5.001, 5.011", \
                  "5.002, 5.012");
        }
        rise_transition (case_load_slew_3x2) {
          values ("5.100, 5.110", \
                  "5.101, 5.111", \
                  "5.102, 5.112");
        }
        cell_fall (case_load_slew_3x2) {
          values ("5.200, 5.210", \
                  "5.201, 5.211", \
                  "5.202, 5.212");
        }
        fall_transition (case_load_slew_3x2) {
          values ("5.300, 5.310", \
                  "5.301, 5.311", \
                  "5.302, 5.312");
        }
      }
    }
  }
}
