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
      value : 4.778e+07;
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
            "0.24425, 0.33578, 0.39817, 0.50137, 0.67364, 0.96012, 1.4368", \
            "0.29028, 0.383, 0.4456, 0.54904, 0.72108, 1.008, 1.4852", \
            "0.32339, 0.41668, 0.4796, 0.58302, 0.75564, 1.0422, 1.5199", \
            "0.3738, 0.46863, 0.53181, 0.63534, 0.80775, 1.0947, 1.5716", \
            "0.44685, 0.54347, 0.6072, 0.71126, 0.88402, 1.1707, 1.6477", \
            "0.55242, 0.65204, 0.71614, 0.8208, 0.99369, 1.2807, 1.7579", \
            "0.71853, 0.82264, 0.88837, 0.99326, 1.1662, 1.4526, 1.9288" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14962, 0.28026, 0.3652, 0.50387, 0.73781, 1.1372, 1.7975", \
            "0.15113, 0.28082, 0.36542, 0.50377, 0.738, 1.1341, 1.8001", \
            "0.15239, 0.28156, 0.36578, 0.50405, 0.73933, 1.1348, 1.8001", \
            "0.15494, 0.28257, 0.3665, 0.50465, 0.74002, 1.1347, 1.7999", \
            "0.15794, 0.28415, 0.36751, 0.50543, 0.73954, 1.1338, 1.7982", \
            "0.16658, 0.28736, 0.36917, 0.5061, 0.74015, 1.1356, 1.7977", \
            "0.19335, 0.3005, 0.37778, 0.50979, 0.73973, 1.1359, 1.8014" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23329, 0.49285, 0.66737, 0.95119, 1.4258, 2.2059, 3.4883", \
            "0.28899, 0.56344, 0.74794, 1.0486, 1.5517, 2.3792, 3.7339", \
            "0.33644, 0.61701, 0.80647, 1.1142, 1.6251, 2.4683, 3.8513", \
            "0.42253, 0.70967, 0.90211, 1.2167, 1.7314, 2.5852, 3.9893", \
            "0.56926, 0.87676, 1.0732, 1.3883, 1.9061, 2.7614, 4.1666", \
            "0.80951, 1.1621, 1.3758, 1.706, 2.2305, 3.0777, 4.4705", \
            "1.2066, 1.6363, 1.8881, 2.2688, 2.8433, 3.7289, 5.1326" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35623, 0.67637, 0.89815, 1.2591, 1.8746, 2.8888, 4.564", \
            "0.38418, 0.7212, 0.95705, 1.3387, 1.9895, 3.0628, 4.8332", \
            "0.40145, 0.74084, 0.97964, 1.376, 2.0353, 3.1282, 4.9361", \
            "0.44032, 0.76744, 1.0072, 1.4059, 2.0703, 3.1773, 5.0148", \
            "0.52049, 0.82736, 1.0526, 1.4392, 2.095, 3.2001, 5.0394", \
            "0.66839, 0.96433, 1.1766, 1.5334, 2.1522, 3.2158, 5.0237", \
            "0.91714, 1.2365, 1.4506, 1.8027, 2.3904, 3.3929, 5.1218" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017921, 0.017709, 0.017715, 0.017921, 0.018476, 0.019168, 0.021104", \
            "0.016718, 0.016692, 0.016691, 0.016935, 0.01747, 0.018194, 0.020209", \
            "0.016322, 0.016349, 0.016351, 0.016564, 0.017148, 0.017892, 0.01985", \
            "0.01599, 0.016187, 0.016138, 0.016377, 0.017008, 0.017609, 0.019767", \
            "0.015886, 0.016269, 0.016136, 0.01643, 0.017162, 0.017741, 0.019774", \
            "0.016211, 0.016874, 0.016542, 0.0169, 0.017952, 0.018626, 0.020539", \
            "0.017612, 0.018322, 0.018014, 0.018319, 0.019367, 0.02006, 0.022038" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015346, 0.017883, 0.019445, 0.021896, 0.026066, 0.032715, 0.043088", \
            "0.015016, 0.017615, 0.019244, 0.021773, 0.026231, 0.033185, 0.044095", \
            "0.015052, 0.017726, 0.019392, 0.022045, 0.026405, 0.033462, 0.044588", \
            "0.015584, 0.018128, 0.019708, 0.022457, 0.026695, 0.033812, 0.045058", \
            "0.01692, 0.019352, 0.020696, 0.023234, 0.027389, 0.034355, 0.045402", \
            "0.01957, 0.02202, 0.023073, 0.025479, 0.029222, 0.035775, 0.046431", \
            "0.024343, 0.026834, 0.027888, 0.030224, 0.033779, 0.039817, 0.049591" \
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
            "0.31024, 0.63627, 0.8599, 1.2271, 1.8419, 2.8634, 4.5575", \
            "0.36283, 0.68548, 0.90836, 1.2751, 1.8874, 2.9083, 4.6046", \
            "0.42181, 0.73963, 0.95971, 1.3246, 1.9367, 2.9573, 4.6512", \
            "0.54664, 0.85706, 1.074, 1.4333, 2.0391, 3.0569, 4.7479", \
            "0.79109, 1.1056, 1.3184, 1.6706, 2.2641, 3.2675, 4.9489", \
            "1.2489, 1.5915, 1.8119, 2.165, 2.7491, 3.7271, 5.379", \
            "2.1066, 2.5036, 2.7488, 3.1295, 3.7354, 4.708, 6.3226" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.49956, 0.88859, 1.154, 1.5878, 2.3083, 3.5021, 5.4767", \
            "0.50487, 0.88982, 1.1554, 1.5892, 2.3105, 3.5031, 5.4766", \
            "0.52007, 0.89468, 1.1566, 1.5879, 2.3123, 3.5027, 5.4763", \
            "0.56407, 0.92134, 1.1725, 1.5968, 2.3135, 3.5043, 5.4746", \
            "0.6697, 1.0027, 1.2403, 1.6453, 2.3354, 3.5092, 5.4776", \
            "0.87364, 1.2029, 1.4284, 1.8054, 2.4555, 3.5798, 5.4968", \
            "1.2277, 1.5926, 1.8236, 2.1963, 2.8135, 3.8618, 5.6774" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039989, 0.053026, 0.061877, 0.075924, 0.099514, 0.13839, 0.20233", \
            "0.040566, 0.053299, 0.062131, 0.076203, 0.099534, 0.13833, 0.20242", \
            "0.041743, 0.053979, 0.062559, 0.076405, 0.09981, 0.13859, 0.20245", \
            "0.044497, 0.056227, 0.064255, 0.077704, 0.10057, 0.13913, 0.20252", \
            "0.050624, 0.061557, 0.069214, 0.081973, 0.10369, 0.14118, 0.20393", \
            "0.062504, 0.073486, 0.080748, 0.092714, 0.1131, 0.14833, 0.20867", \
            "0.084419, 0.09671, 0.10427, 0.1162, 0.13559, 0.16828, 0.22457" \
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
            "0.17089, 0.34588, 0.46489, 0.65711, 0.97348, 1.4942, 2.3476", \
            "0.2187, 0.39492, 0.51355, 0.70748, 1.0217, 1.541, 2.3942", \
            "0.26725, 0.44421, 0.56332, 0.75608, 1.0713, 1.5884, 2.4411", \
            "0.35762, 0.54304, 0.66296, 0.85604, 1.1726, 1.6866, 2.5367", \
            "0.51648, 0.72602, 0.85423, 1.0537, 1.3719, 1.8872, 2.7322", \
            "0.78951, 1.0415, 1.1912, 1.4145, 1.7547, 2.2835, 3.1283", \
            "1.2651, 1.5781, 1.765, 2.032, 2.4288, 3.0164, 3.9055" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2457, 0.45967, 0.59849, 0.81162, 1.1595, 1.7282, 2.6546", \
            "0.25168, 0.46374, 0.60085, 0.81835, 1.1619, 1.7282, 2.6534", \
            "0.26721, 0.47005, 0.60568, 0.81986, 1.1652, 1.729, 2.6562", \
            "0.30966, 0.49654, 0.62407, 0.83136, 1.1741, 1.7327, 2.6565", \
            "0.39827, 0.57075, 0.68837, 0.88107, 1.2044, 1.7498, 2.6606", \
            "0.55015, 0.72351, 0.835, 1.0171, 1.3177, 1.8297, 2.7042", \
            "0.79419, 0.98399, 1.1041, 1.2857, 1.5825, 2.0698, 2.8879" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026357, 0.02951, 0.03159, 0.034609, 0.039576, 0.047798, 0.060663", \
            "0.026487, 0.029702, 0.031718, 0.03498, 0.039683, 0.047758, 0.060617", \
            "0.026846, 0.029969, 0.032032, 0.035116, 0.039959, 0.047877, 0.060736", \
            "0.027802, 0.030735, 0.032646, 0.035691, 0.040674, 0.048223, 0.060807", \
            "0.029809, 0.032615, 0.034421, 0.037292, 0.041911, 0.049432, 0.061633", \
            "0.033593, 0.036324, 0.03811, 0.040869, 0.045256, 0.052353, 0.063874", \
            "0.040331, 0.043151, 0.04503, 0.047784, 0.052143, 0.059009, 0.069887" \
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
            "0.32367, 0.39568, 0.43387, 0.49247, 0.58719, 0.74435, 1.0043", \
            "0.37028, 0.44252, 0.48067, 0.53937, 0.63431, 0.79161, 1.0517", \
            "0.40334, 0.47564, 0.51381, 0.57261, 0.66786, 0.82503, 1.0849", \
            "0.45409, 0.52634, 0.56449, 0.62327, 0.71814, 0.8747, 1.1343", \
            "0.5273, 0.59961, 0.63797, 0.69662, 0.7919, 0.94824, 1.2079", \
            "0.63414, 0.70644, 0.74466, 0.80338, 0.89832, 1.0549, 1.3149", \
            "0.8044, 0.87783, 0.91601, 0.97481, 1.0696, 1.2259, 1.4848" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051904, 0.11134, 0.15193, 0.2218, 0.34319, 0.54995, 0.89791", \
            "0.051647, 0.11125, 0.15183, 0.22187, 0.34323, 0.55004, 0.89794", \
            "0.050708, 0.11132, 0.15182, 0.22187, 0.34332, 0.5504, 0.8975", \
            "0.051407, 0.11157, 0.15195, 0.22183, 0.34308, 0.54988, 0.89841", \
            "0.052219, 0.11158, 0.15215, 0.22184, 0.34363, 0.5501, 0.89711", \
            "0.053644, 0.1116, 0.1522, 0.22185, 0.34386, 0.55116, 0.89796", \
            "0.056091, 0.11303, 0.15287, 0.22232, 0.34374, 0.55036, 0.89766" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34048, 0.44558, 0.49223, 0.55688, 0.65304, 0.80203, 1.0431", \
            "0.40084, 0.50704, 0.55456, 0.62068, 0.71768, 0.86744, 1.1088", \
            "0.44851, 0.55649, 0.6044, 0.67092, 0.76844, 0.91846, 1.1602", \
            "0.53674, 0.6463, 0.69473, 0.76158, 0.85938, 1.0095, 1.2515", \
            "0.68764, 0.80215, 0.85118, 0.9191, 1.0176, 1.168, 1.4092", \
            "0.93606, 1.0584, 1.1101, 1.18, 1.2799, 1.4309, 1.6721", \
            "1.3434, 1.4786, 1.5335, 1.6073, 1.7099, 1.862, 2.1038" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09852, 0.15852, 0.19623, 0.25947, 0.37189, 0.56441, 0.90334", \
            "0.099826, 0.16303, 0.20075, 0.26445, 0.37614, 0.5701, 0.89905", \
            "0.10002, 0.16556, 0.20243, 0.26583, 0.3762, 0.56902, 0.90668", \
            "0.10494, 0.16819, 0.20518, 0.26761, 0.37721, 0.56991, 0.90546", \
            "0.11459, 0.17561, 0.2117, 0.27241, 0.38152, 0.57075, 0.90051", \
            "0.13064, 0.18879, 0.22398, 0.28284, 0.39085, 0.57564, 0.90497", \
            "0.15422, 0.21245, 0.24513, 0.30021, 0.40357, 0.58845, 0.91611" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019087, 0.01963, 0.019824, 0.020028, 0.020219, 0.020384, 0.020507", \
            "0.017885, 0.018478, 0.018654, 0.018894, 0.019094, 0.019256, 0.019395", \
            "0.017488, 0.018099, 0.01825, 0.018513, 0.018733, 0.018862, 0.019005", \
            "0.017157, 0.017815, 0.017899, 0.018211, 0.018446, 0.018516, 0.01864", \
            "0.017053, 0.017809, 0.01779, 0.018189, 0.018458, 0.018417, 0.0185", \
            "0.017378, 0.018314, 0.018129, 0.018666, 0.018986, 0.018785, 0.018809", \
            "0.018779, 0.019633, 0.019412, 0.019929, 0.020238, 0.020032, 0.020059" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014179, 0.014198, 0.01429, 0.014407, 0.014539, 0.014615, 0.013878", \
            "0.013849, 0.013766, 0.013814, 0.013928, 0.014038, 0.014154, 0.013396", \
            "0.013886, 0.013818, 0.013827, 0.013927, 0.014036, 0.014156, 0.013457", \
            "0.014417, 0.014318, 0.014267, 0.014365, 0.014428, 0.014572, 0.013873", \
            "0.015754, 0.015637, 0.015431, 0.015549, 0.015562, 0.015752, 0.015284", \
            "0.018403, 0.018215, 0.017806, 0.017934, 0.017801, 0.018135, 0.018364", \
            "0.023176, 0.022678, 0.022167, 0.022206, 0.021965, 0.022188, 0.022327" \
          );
        }
      }
    }
  }
}
