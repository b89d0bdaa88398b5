library (fs_nblock_slow_1p08V_125C) {
  comment : "forge-slices: characterised with ngspice on the klayout-pex (2.5D, CC) netlist";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (fs_nblock_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_nblock_slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
    index_2 ("0.0186, 0.51636, 1.263");
  }
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  cell (fs_nblock) {
    area : 54.432;
    cell_footprint : "fs_nblock";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 485.87;
    leakage_power () {
      value : 138.52;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 205.99;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 986.53;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 612.45;
      when : "CLK&D";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0048344;
      rise_capacitance : 0.0050379;
      fall_capacitance : 0.0046309;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0021142;
      rise_capacitance : 0.0021152;
      fall_capacitance : 0.0021132;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.098006, 0.25706, 0.35153", \
            "0.23764, 0.34976, 0.41265", \
            "0.38282, 0.48079, 0.54647" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.097911, -0.25691, -0.35131", \
            "-0.2375, -0.34957, -0.41238", \
            "-0.3826, -0.48052, -0.54612" \
          );
        }
      }
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13933, 0.23656, 0.29943, 0.40305, 0.57661, 0.86245, 1.337", \
            "0.17088, 0.26882, 0.33186, 0.4356, 0.60945, 0.89553, 1.3705", \
            "0.19818, 0.29747, 0.36033, 0.46352, 0.63628, 0.92288, 1.3995", \
            "0.24354, 0.34575, 0.4088, 0.51215, 0.68417, 0.97043, 1.4484", \
            "0.31286, 0.42097, 0.48443, 0.588, 0.76034, 1.0465, 1.5232", \
            "0.41445, 0.53409, 0.59826, 0.70175, 0.87526, 1.1608, 1.6374", \
            "0.55663, 0.70227, 0.76919, 0.87392, 1.0472, 1.333, 1.8096" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041077, 0.16308, 0.25217, 0.3986, 0.64679, 1.0594, 1.7362", \
            "0.040794, 0.16362, 0.25183, 0.39844, 0.6466, 1.0601, 1.7351", \
            "0.042949, 0.16289, 0.25032, 0.39933, 0.64794, 1.0563, 1.7382", \
            "0.046719, 0.16407, 0.25091, 0.39681, 0.64304, 1.0581, 1.739", \
            "0.05515, 0.16752, 0.25289, 0.39735, 0.64345, 1.052, 1.7377", \
            "0.070683, 0.17353, 0.25671, 0.39931, 0.64395, 1.0539, 1.7353", \
            "0.095195, 0.19362, 0.26854, 0.40835, 0.64731, 1.0554, 1.7362" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053169, 0.21627, 0.32833, 0.5155, 0.82527, 1.3437, 2.208", \
            "0.088659, 0.26292, 0.37831, 0.57072, 0.89016, 1.4225, 2.3121", \
            "0.11309, 0.30501, 0.42225, 0.61543, 0.93972, 1.4782, 2.3765", \
            "0.14746, 0.37904, 0.50395, 0.70186, 1.0289, 1.5741, 2.4814", \
            "0.18901, 0.49683, 0.64262, 0.85868, 1.1979, 1.7497, 2.6663", \
            "0.22422, 0.66694, 0.85537, 1.1159, 1.4964, 2.0776, 3.0098", \
            "0.2062, 0.88689, 1.1511, 1.4981, 1.9717, 2.6425, 3.6436" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039757, 0.25998, 0.4143, 0.66963, 1.0963, 1.8072, 2.9879", \
            "0.050198, 0.27086, 0.42814, 0.69133, 1.1321, 1.8624, 3.0835", \
            "0.063413, 0.28051, 0.43702, 0.70022, 1.1453, 1.8866, 3.119", \
            "0.086034, 0.31, 0.46025, 0.7181, 1.1608, 1.9061, 3.1538", \
            "0.12752, 0.37646, 0.52365, 0.76981, 1.1966, 1.937, 3.1869", \
            "0.20549, 0.5049, 0.65742, 0.90439, 1.3134, 2.0179, 3.2442", \
            "0.34788, 0.7271, 0.90721, 1.169, 1.5841, 2.2649, 3.4312" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0050821, 0.0053776, 0.0054067, 0.0054377, 0.0054248, 0.0053611, 0.0054378", \
            "0.0046927, 0.0050156, 0.0050705, 0.005115, 0.0051149, 0.0050544, 0.0051376", \
            "0.0044979, 0.0048702, 0.004933, 0.004984, 0.0049993, 0.0049162, 0.005008", \
            "0.0043448, 0.0047385, 0.0048271, 0.0048948, 0.0048902, 0.0046559, 0.004887", \
            "0.004313, 0.004713, 0.0048231, 0.0049084, 0.0049442, 0.0047466, 0.0048254", \
            "0.0046801, 0.0050404, 0.0051608, 0.0052582, 0.0053492, 0.0054, 0.0053406", \
            "0.0060942, 0.0062153, 0.006327, 0.0064222, 0.0065146, 0.0065891, 0.0066182" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00039947, -0.00054956, -0.00056231, -0.00056934, -0.00057448, -0.00057709, -0.00057877", \
            "-0.00055985, -0.00070892, -0.00072048, -0.00072712, -0.0007318, -0.00073209, -0.00073065", \
            "-0.00060502, -0.00075945, -0.00077205, -0.00077862, -0.00078293, -0.00078309, -0.000781", \
            "-0.00062901, -0.00079824, -0.00081476, -0.00082134, -0.00082692, -0.00082746, -0.00082493", \
            "-0.00060497, -0.00082082, -0.00084442, -0.0008524, -0.00086231, -0.00086339, -0.00086206", \
            "-0.00049683, -0.00080887, -0.00084769, -0.00086214, -0.00088002, -0.00088627, -0.00088705", \
            "-0.00027725, -0.00074873, -0.00081226, -0.00084435, -0.00087639, -0.00089137, -0.00089812" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13094, 0.22901, 0.29191, 0.39566, 0.56867, 0.85413, 1.3296", \
            "0.16764, 0.26628, 0.32919, 0.43268, 0.6064, 0.89209, 1.3675", \
            "0.19793, 0.29763, 0.3604, 0.46331, 0.63576, 0.92337, 1.3983", \
            "0.2451, 0.34692, 0.40995, 0.51313, 0.68497, 0.97088, 1.4485", \
            "0.31005, 0.41718, 0.48029, 0.58352, 0.75577, 1.0417, 1.518", \
            "0.38559, 0.50479, 0.56839, 0.6713, 0.84394, 1.1294, 1.6057", \
            "0.43517, 0.58522, 0.65117, 0.75363, 0.92429, 1.2114, 1.6859" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041493, 0.1635, 0.25221, 0.39875, 0.64698, 1.0582, 1.7388", \
            "0.040982, 0.16321, 0.25194, 0.39856, 0.64651, 1.0601, 1.739", \
            "0.043492, 0.16324, 0.25061, 0.39892, 0.64506, 1.0599, 1.7378", \
            "0.049564, 0.16516, 0.25206, 0.39764, 0.64377, 1.0586, 1.739", \
            "0.060478, 0.16988, 0.25472, 0.39947, 0.64438, 1.0531, 1.7358", \
            "0.08383, 0.17983, 0.26057, 0.40326, 0.64746, 1.0558, 1.7372", \
            "0.12451, 0.21075, 0.28097, 0.41359, 0.65419, 1.0588, 1.7414" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0066383, 0.0068397, 0.0068542, 0.0068689, 0.0068504, 0.0067684, 0.0068569", \
            "0.0066002, 0.0068345, 0.0068604, 0.0068676, 0.0068515, 0.0067792, 0.006858", \
            "0.0065692, 0.0068248, 0.0068609, 0.0068625, 0.0068558, 0.00675, 0.0068256", \
            "0.0065501, 0.0067972, 0.0068595, 0.0068679, 0.0068796, 0.0066042, 0.0068278", \
            "0.0065617, 0.0067586, 0.0068359, 0.006855, 0.0069034, 0.0067057, 0.0067565", \
            "0.0066704, 0.0067321, 0.0068207, 0.0068011, 0.0069314, 0.0069833, 0.0069206", \
            "0.0068077, 0.0067222, 0.0067969, 0.006759, 0.0068774, 0.0069552, 0.0069995" \
          );
        }
      }
    }
  }
}
