library (fs_bit2_slow_1p08V_125C) {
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
  operating_conditions (fs_bit2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_bit2_slow_1p08V_125C;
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
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  cell (fs_bit2) {
    area : 217.73;
    cell_footprint : "fs_bit2";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 3.0888e+07;
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&!A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&!A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&!A0&A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 2760.4;
      when : "!CLK&A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2135.2;
      when : "!CLK&A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2135.2;
      when : "!CLK&A0&A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3393e+06;
      when : "CLK&!A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&!A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3392e+06;
      when : "CLK&!A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&!A0&A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3392e+06;
      when : "CLK&A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7779e+07;
      when : "CLK&A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5842e+07;
      when : "CLK&A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3388e+06;
      when : "CLK&A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&A0&A1&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&A1&!IQ)|(!(A0&A1)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.013988;
      rise_capacitance : 0.014065;
      fall_capacitance : 0.013911;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0042353;
      rise_capacitance : 0.0042773;
      fall_capacitance : 0.0041933;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0041247;
      rise_capacitance : 0.0041665;
      fall_capacitance : 0.0040829;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0056487;
      rise_capacitance : 0.0056488;
      fall_capacitance : 0.0056486;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0055695;
      rise_capacitance : 0.005569;
      fall_capacitance : 0.0055701;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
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
            "0.24412, 0.33578, 0.39815, 0.50125, 0.67332, 0.95998, 1.4368", \
            "0.29028, 0.383, 0.44559, 0.54893, 0.72114, 1.0079, 1.485", \
            "0.3234, 0.41668, 0.4796, 0.58302, 0.75554, 1.0421, 1.519", \
            "0.37371, 0.46863, 0.53181, 0.63534, 0.80775, 1.0947, 1.5716", \
            "0.44692, 0.54347, 0.6072, 0.71126, 0.88402, 1.1707, 1.6477", \
            "0.55273, 0.65204, 0.71614, 0.82062, 0.99369, 1.2807, 1.7579", \
            "0.71858, 0.82264, 0.88837, 0.99327, 1.166, 1.4526, 1.9288" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14969, 0.28019, 0.36529, 0.50375, 0.73797, 1.1329, 1.7956", \
            "0.15106, 0.28086, 0.36549, 0.50371, 0.73875, 1.1329, 1.7964", \
            "0.15239, 0.28156, 0.36568, 0.50394, 0.73993, 1.1367, 1.7969", \
            "0.15496, 0.28257, 0.36649, 0.50464, 0.73946, 1.1369, 1.7985", \
            "0.15831, 0.28419, 0.36751, 0.50549, 0.73963, 1.1338, 1.7962", \
            "0.16643, 0.28748, 0.36914, 0.5061, 0.74013, 1.1355, 1.7977", \
            "0.19155, 0.30047, 0.37775, 0.50957, 0.73997, 1.1359, 1.8015" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2335, 0.49282, 0.66748, 0.95096, 1.4254, 2.206, 3.4883", \
            "0.28899, 0.56355, 0.74826, 1.0483, 1.5517, 2.3791, 3.7339", \
            "0.33644, 0.61697, 0.80651, 1.1139, 1.6249, 2.4681, 3.8513", \
            "0.42253, 0.70967, 0.90212, 1.2164, 1.7313, 2.5853, 3.9894", \
            "0.56926, 0.87676, 1.0732, 1.3882, 1.9061, 2.7613, 4.1666", \
            "0.8095, 1.1622, 1.3758, 1.7061, 2.2305, 3.0777, 4.4705", \
            "1.2069, 1.6363, 1.8881, 2.2687, 2.8433, 3.7289, 5.1326" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35603, 0.67625, 0.89882, 1.2619, 1.8753, 2.8881, 4.5639", \
            "0.38427, 0.72104, 0.95605, 1.3417, 1.9907, 3.0628, 4.8335", \
            "0.40131, 0.74147, 0.97959, 1.376, 2.0344, 3.1284, 4.9351", \
            "0.44026, 0.76724, 1.0047, 1.4036, 2.0705, 3.1794, 5.0138", \
            "0.52032, 0.82736, 1.0527, 1.4398, 2.0925, 3.1993, 5.0404", \
            "0.66818, 0.9645, 1.1767, 1.5336, 2.1522, 3.2163, 5.0233", \
            "0.91703, 1.2364, 1.4498, 1.8009, 2.3916, 3.3929, 5.1218" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017885, 0.01771, 0.017716, 0.017922, 0.018471, 0.019131, 0.021096", \
            "0.016733, 0.01668, 0.016691, 0.016937, 0.017468, 0.018186, 0.020217", \
            "0.016346, 0.016349, 0.016349, 0.016564, 0.017167, 0.017863, 0.019869", \
            "0.016033, 0.016185, 0.016138, 0.016376, 0.017014, 0.017587, 0.019775", \
            "0.015981, 0.016267, 0.016136, 0.016434, 0.017197, 0.017774, 0.019772", \
            "0.016363, 0.016873, 0.016542, 0.016895, 0.017943, 0.01862, 0.020537", \
            "0.017747, 0.018322, 0.018014, 0.018322, 0.019371, 0.020062, 0.022036" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015335, 0.017882, 0.019459, 0.0219, 0.026067, 0.032701, 0.043093", \
            "0.015022, 0.017622, 0.019242, 0.021738, 0.026238, 0.033186, 0.0441", \
            "0.015052, 0.017735, 0.019395, 0.022051, 0.026366, 0.033463, 0.044591", \
            "0.015589, 0.018128, 0.019695, 0.022478, 0.026649, 0.033798, 0.045068", \
            "0.016919, 0.019353, 0.020706, 0.023279, 0.027396, 0.03434, 0.045398", \
            "0.019578, 0.022027, 0.023091, 0.025501, 0.029149, 0.035774, 0.046447", \
            "0.024342, 0.026833, 0.027906, 0.03025, 0.033706, 0.039816, 0.049591" \
          );
        }
      }
      timing () {
        related_pin : "PRE_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.30928, 0.63639, 0.8599, 1.2271, 1.8419, 2.8634, 4.5575", \
            "0.36283, 0.68557, 0.90839, 1.2756, 1.8883, 2.9083, 4.6046", \
            "0.42181, 0.73954, 0.95979, 1.3246, 1.9371, 2.9573, 4.6512", \
            "0.54664, 0.85706, 1.0741, 1.4337, 2.0391, 3.0569, 4.7479", \
            "0.79109, 1.1056, 1.3184, 1.6706, 2.2641, 3.2675, 4.9489", \
            "1.2489, 1.5915, 1.8119, 2.165, 2.7491, 3.7271, 5.379", \
            "2.109, 2.5044, 2.7488, 3.1295, 3.7354, 4.708, 6.3226" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.49935, 0.89042, 1.1542, 1.5877, 2.3125, 3.5033, 5.4767", \
            "0.50493, 0.89135, 1.156, 1.5892, 2.3087, 3.5029, 5.4771", \
            "0.51989, 0.89531, 1.1572, 1.5891, 2.3098, 3.5038, 5.4762", \
            "0.56406, 0.92098, 1.1728, 1.5994, 2.3107, 3.5055, 5.4738", \
            "0.66988, 1.0027, 1.2403, 1.6446, 2.3361, 3.5111, 5.4776", \
            "0.87348, 1.203, 1.4285, 1.8057, 2.4556, 3.5779, 5.498", \
            "1.2322, 1.5935, 1.8238, 2.1965, 2.8144, 3.8614, 5.6771" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039962, 0.053175, 0.061888, 0.075954, 0.099532, 0.13838, 0.20233", \
            "0.040564, 0.053413, 0.062179, 0.076239, 0.099586, 0.13824, 0.20242", \
            "0.04174, 0.054022, 0.062607, 0.076399, 0.099863, 0.13858, 0.20246", \
            "0.044502, 0.056204, 0.064256, 0.077855, 0.10055, 0.13912, 0.20252", \
            "0.050637, 0.061555, 0.069214, 0.081966, 0.10368, 0.14117, 0.20393", \
            "0.062516, 0.073496, 0.080761, 0.092709, 0.1131, 0.14833, 0.20866", \
            "0.084722, 0.096798, 0.10429, 0.11621, 0.1356, 0.16826, 0.22455" \
          );
        }
      }
      timing () {
        related_pin : "CLR";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17071, 0.34589, 0.46495, 0.65708, 0.97344, 1.494, 2.3474", \
            "0.2187, 0.39493, 0.51356, 0.70759, 1.0218, 1.5409, 2.3942", \
            "0.26725, 0.44421, 0.56332, 0.75611, 1.0713, 1.5882, 2.4409", \
            "0.35762, 0.54304, 0.66296, 0.85604, 1.1726, 1.6865, 2.5365", \
            "0.51648, 0.72602, 0.85423, 1.0537, 1.3719, 1.8872, 2.732", \
            "0.78939, 1.0415, 1.1912, 1.4145, 1.7548, 2.2833, 3.1283", \
            "1.2662, 1.5781, 1.7648, 2.0324, 2.4288, 3.0163, 3.9054" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24543, 0.45993, 0.59808, 0.8116, 1.1594, 1.7282, 2.6538", \
            "0.2517, 0.46391, 0.60097, 0.81806, 1.162, 1.7267, 2.6551", \
            "0.26719, 0.47014, 0.60572, 0.81987, 1.1651, 1.7291, 2.6533", \
            "0.30969, 0.49656, 0.62413, 0.83124, 1.1734, 1.7318, 2.6548", \
            "0.39833, 0.57079, 0.6883, 0.88093, 1.2041, 1.7496, 2.6617", \
            "0.55041, 0.72327, 0.83483, 1.0169, 1.3177, 1.8288, 2.7043", \
            "0.795, 0.98394, 1.1042, 1.2855, 1.5822, 2.069, 2.8881" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026334, 0.029526, 0.031549, 0.034605, 0.039571, 0.047784, 0.060666", \
            "0.026488, 0.029737, 0.031727, 0.034947, 0.039678, 0.047743, 0.060614", \
            "0.026846, 0.029969, 0.032018, 0.035138, 0.039946, 0.047877, 0.060725", \
            "0.0278, 0.030735, 0.032646, 0.035691, 0.040663, 0.048209, 0.060808", \
            "0.029814, 0.032616, 0.034411, 0.037292, 0.041911, 0.049432, 0.061635", \
            "0.033588, 0.036308, 0.038104, 0.04086, 0.045257, 0.05232, 0.063875", \
            "0.040362, 0.043152, 0.045041, 0.047774, 0.052134, 0.059001, 0.069891" \
          );
        }
      }
    }
    pin (BN) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.32366, 0.39584, 0.43391, 0.49259, 0.58736, 0.74466, 1.0041", \
            "0.37028, 0.44252, 0.48066, 0.53938, 0.6344, 0.79134, 1.0516", \
            "0.40334, 0.47565, 0.5138, 0.57261, 0.66786, 0.82489, 1.0835", \
            "0.45395, 0.52623, 0.56438, 0.62319, 0.71811, 0.87465, 1.1342", \
            "0.5274, 0.59965, 0.63789, 0.69663, 0.79193, 0.94827, 1.2079", \
            "0.63453, 0.70688, 0.74506, 0.80363, 0.89865, 1.0551, 1.3152", \
            "0.80427, 0.87774, 0.91602, 0.97472, 1.0697, 1.2265, 1.4846" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051392, 0.11138, 0.152, 0.22177, 0.34314, 0.5501, 0.89791", \
            "0.051651, 0.11125, 0.15183, 0.22185, 0.3436, 0.5501, 0.8974", \
            "0.050727, 0.11132, 0.15182, 0.22187, 0.34332, 0.55074, 0.89856", \
            "0.051079, 0.1116, 0.15194, 0.22185, 0.34307, 0.54988, 0.8984", \
            "0.052519, 0.11156, 0.15219, 0.22183, 0.34364, 0.55012, 0.8972", \
            "0.053592, 0.11161, 0.15218, 0.22177, 0.34375, 0.55105, 0.89803", \
            "0.056529, 0.11284, 0.15276, 0.22222, 0.34363, 0.55072, 0.89783" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34043, 0.44558, 0.49223, 0.55688, 0.65304, 0.80203, 1.0431", \
            "0.40033, 0.50704, 0.55456, 0.62068, 0.71768, 0.86744, 1.1088", \
            "0.44851, 0.55649, 0.6044, 0.67092, 0.76844, 0.91846, 1.1602", \
            "0.53674, 0.6463, 0.69473, 0.76158, 0.85938, 1.0095, 1.2515", \
            "0.68754, 0.80215, 0.85118, 0.9191, 1.0176, 1.168, 1.4092", \
            "0.93623, 1.0584, 1.1101, 1.18, 1.2799, 1.4309, 1.6721", \
            "1.343, 1.4786, 1.5335, 1.6073, 1.7099, 1.862, 2.1038" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099141, 0.15852, 0.19623, 0.25947, 0.37189, 0.56441, 0.90334", \
            "0.10032, 0.16303, 0.20075, 0.26445, 0.37614, 0.5701, 0.89905", \
            "0.10002, 0.16556, 0.20243, 0.26583, 0.3762, 0.56902, 0.90668", \
            "0.10494, 0.16819, 0.20518, 0.26761, 0.37721, 0.56991, 0.90546", \
            "0.1151, 0.17561, 0.2117, 0.27241, 0.38152, 0.57075, 0.90051", \
            "0.13191, 0.18879, 0.22398, 0.28284, 0.39085, 0.57564, 0.90497", \
            "0.1547, 0.21245, 0.24513, 0.30021, 0.40357, 0.58845, 0.91611" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019051, 0.019624, 0.019825, 0.020026, 0.020211, 0.020385, 0.02055", \
            "0.0179, 0.018484, 0.018696, 0.018894, 0.019052, 0.019256, 0.019434", \
            "0.017512, 0.018111, 0.018327, 0.018513, 0.018656, 0.018862, 0.019004", \
            "0.0172, 0.017841, 0.018051, 0.018215, 0.018304, 0.018519, 0.018644", \
            "0.017147, 0.017868, 0.018078, 0.01819, 0.018178, 0.018421, 0.018505", \
            "0.017529, 0.018391, 0.018619, 0.018661, 0.018497, 0.018789, 0.018813", \
            "0.018914, 0.019688, 0.019897, 0.019925, 0.019746, 0.020033, 0.020047" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014169, 0.014202, 0.01429, 0.014407, 0.014539, 0.014615, 0.013878", \
            "0.013855, 0.013769, 0.013814, 0.013928, 0.014038, 0.014154, 0.013396", \
            "0.013886, 0.013818, 0.013827, 0.013927, 0.014036, 0.014156, 0.013458", \
            "0.014422, 0.014326, 0.014267, 0.014365, 0.014428, 0.014572, 0.013873", \
            "0.015753, 0.015637, 0.015431, 0.015549, 0.015562, 0.015752, 0.015284", \
            "0.018411, 0.018215, 0.017806, 0.017934, 0.017801, 0.018135, 0.018364", \
            "0.023175, 0.022678, 0.022167, 0.022206, 0.021965, 0.022188, 0.022327" \
          );
        }
      }
    }
  }
}
