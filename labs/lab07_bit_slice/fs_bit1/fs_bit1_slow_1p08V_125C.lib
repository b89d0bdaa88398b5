library (fs_bit1_slow_1p08V_125C) {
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
  operating_conditions (fs_bit1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_bit1_slow_1p08V_125C;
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
  cell (fs_bit1) {
    area : 217.73;
    cell_footprint : "fs_bit1";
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
      value : 2668.4;
      when : "!CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 2962.9;
      when : "!CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2959.9;
      when : "!CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2337.7;
      when : "!CLK&A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5842e+07;
      when : "CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.339e+06;
      when : "CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7779e+07;
      when : "CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5842e+07;
      when : "CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3386e+06;
      when : "CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&A0&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&!IQ)|(!(A0)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.01277;
      rise_capacitance : 0.012717;
      fall_capacitance : 0.012823;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0041106;
      rise_capacitance : 0.0041752;
      fall_capacitance : 0.004046;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0055281;
      rise_capacitance : 0.0055281;
      fall_capacitance : 0.005528;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0054538;
      rise_capacitance : 0.0054532;
      fall_capacitance : 0.0054543;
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
            "0.24388, 0.33545, 0.39782, 0.50093, 0.67297, 0.95966, 1.4365", \
            "0.28994, 0.38269, 0.44529, 0.54864, 0.72082, 1.0076, 1.4847", \
            "0.32309, 0.41638, 0.47931, 0.58272, 0.75507, 1.0418, 1.5187", \
            "0.37337, 0.46834, 0.53153, 0.63505, 0.8074, 1.0941, 1.5713", \
            "0.44658, 0.54316, 0.60692, 0.71099, 0.8837, 1.1704, 1.6474", \
            "0.55237, 0.65174, 0.71585, 0.82033, 0.9934, 1.2804, 1.7572", \
            "0.71816, 0.82232, 0.88807, 0.99297, 1.1657, 1.4524, 1.9285" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14925, 0.27978, 0.36484, 0.50324, 0.73758, 1.1375, 1.7983", \
            "0.15074, 0.28045, 0.365, 0.50307, 0.73836, 1.1339, 1.7963", \
            "0.15209, 0.28117, 0.36522, 0.50339, 0.73864, 1.1362, 1.7975", \
            "0.15469, 0.28219, 0.36604, 0.50418, 0.73894, 1.1372, 1.7978", \
            "0.15807, 0.28377, 0.36707, 0.50509, 0.73918, 1.1335, 1.7984", \
            "0.16618, 0.28711, 0.36869, 0.50564, 0.73964, 1.135, 1.7973", \
            "0.19155, 0.30012, 0.37733, 0.50915, 0.73936, 1.1359, 1.8009" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23253, 0.49124, 0.66548, 0.94975, 1.4242, 2.2044, 3.4861", \
            "0.28794, 0.56279, 0.74889, 1.0472, 1.5509, 2.3769, 3.7323", \
            "0.33531, 0.61595, 0.80543, 1.1129, 1.6232, 2.4668, 3.8498", \
            "0.42142, 0.7086, 0.90107, 1.2153, 1.7302, 2.5841, 3.9877", \
            "0.56801, 0.87559, 1.0722, 1.3873, 1.905, 2.7601, 4.1651", \
            "0.80799, 1.1611, 1.3747, 1.705, 2.2294, 3.0766, 4.4692", \
            "1.2051, 1.6349, 1.8868, 2.2675, 2.8423, 3.7279, 5.1316" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35442, 0.67421, 0.89632, 1.2602, 1.8735, 2.8856, 4.5621", \
            "0.38294, 0.71997, 0.95617, 1.3403, 1.9892, 3.0604, 4.8305", \
            "0.39992, 0.74021, 0.97802, 1.3729, 2.0332, 3.126, 4.9334", \
            "0.43898, 0.76601, 1.0033, 1.4016, 2.0687, 3.1776, 5.0125", \
            "0.51911, 0.82588, 1.0509, 1.4381, 2.0905, 3.1975, 5.0381", \
            "0.66685, 0.96332, 1.175, 1.5326, 2.1506, 3.2146, 5.0213", \
            "0.9157, 1.235, 1.4481, 1.7989, 2.3906, 3.3916, 5.1202" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017657, 0.017442, 0.017448, 0.017658, 0.018182, 0.018881, 0.020791", \
            "0.016499, 0.016393, 0.016428, 0.016719, 0.017124, 0.017918, 0.019935", \
            "0.016123, 0.016031, 0.016072, 0.016368, 0.016802, 0.017593, 0.019573", \
            "0.015814, 0.015794, 0.015826, 0.016211, 0.016538, 0.017301, 0.019451", \
            "0.015772, 0.015728, 0.015752, 0.016333, 0.016461, 0.017409, 0.019375", \
            "0.016164, 0.016103, 0.016042, 0.016891, 0.016906, 0.018219, 0.020037", \
            "0.017546, 0.01755, 0.017512, 0.018317, 0.018331, 0.01966, 0.021516" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015111, 0.017632, 0.019177, 0.021628, 0.025821, 0.032449, 0.042745", \
            "0.014844, 0.01743, 0.019098, 0.021541, 0.025998, 0.032951, 0.043845", \
            "0.014903, 0.017527, 0.019169, 0.021881, 0.026121, 0.033334, 0.044365", \
            "0.015484, 0.017935, 0.019452, 0.022316, 0.026426, 0.033565, 0.044849", \
            "0.0169, 0.019161, 0.020412, 0.023154, 0.027104, 0.034087, 0.045159", \
            "0.019692, 0.021839, 0.022728, 0.025416, 0.028774, 0.035494, 0.04615", \
            "0.024454, 0.026641, 0.027538, 0.030162, 0.033328, 0.039535, 0.049306" \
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
            "0.3084, 0.63533, 0.85874, 1.2259, 1.8405, 2.8617, 4.5564", \
            "0.36145, 0.68419, 0.90715, 1.2746, 1.8873, 2.9077, 4.6032", \
            "0.42065, 0.73825, 0.95878, 1.3238, 1.936, 2.9567, 4.6501", \
            "0.54553, 0.85595, 1.073, 1.4325, 2.0389, 3.0559, 4.7467", \
            "0.78997, 1.1045, 1.3174, 1.6695, 2.263, 3.2664, 4.9477", \
            "1.2476, 1.59, 1.8108, 2.1639, 2.748, 3.7259, 5.3778", \
            "2.1076, 2.5031, 2.7476, 3.1283, 3.7342, 4.707, 6.3215" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.49777, 0.88894, 1.1525, 1.5865, 2.3105, 3.5028, 5.4741", \
            "0.50361, 0.8886, 1.1545, 1.5876, 2.3076, 3.4976, 5.4762", \
            "0.51853, 0.89414, 1.1564, 1.5891, 2.3087, 3.5021, 5.4738", \
            "0.5627, 0.91962, 1.1716, 1.596, 2.3097, 3.5041, 5.4728", \
            "0.6684, 1.0015, 1.239, 1.6434, 2.3349, 3.5091, 5.4761", \
            "0.87225, 1.2013, 1.4275, 1.8044, 2.4544, 3.5756, 5.4967", \
            "1.2308, 1.5922, 1.8228, 2.1953, 2.8132, 3.8603, 5.6758" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03976, 0.052964, 0.061693, 0.075787, 0.099341, 0.13815, 0.20212", \
            "0.040366, 0.053107, 0.061969, 0.076034, 0.099436, 0.13809, 0.20223", \
            "0.041542, 0.053834, 0.062452, 0.076374, 0.099671, 0.13841, 0.20226", \
            "0.044305, 0.056002, 0.064067, 0.077601, 0.10048, 0.13893, 0.20235", \
            "0.050438, 0.061364, 0.06902, 0.081773, 0.10349, 0.1409, 0.20374", \
            "0.062327, 0.073264, 0.080572, 0.09252, 0.11291, 0.14809, 0.20848", \
            "0.084525, 0.09661, 0.1041, 0.11603, 0.13541, 0.16807, 0.22437" \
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
            "0.16963, 0.34468, 0.46371, 0.65588, 0.97241, 1.4928, 2.3461", \
            "0.21757, 0.39379, 0.51216, 0.70619, 1.0193, 1.5398, 2.3931", \
            "0.26616, 0.44307, 0.56218, 0.75502, 1.0708, 1.5871, 2.4397", \
            "0.35647, 0.54192, 0.66187, 0.85495, 1.1714, 1.6854, 2.5352", \
            "0.51526, 0.72491, 0.85325, 1.0526, 1.3709, 1.8861, 2.7308", \
            "0.78797, 1.0403, 1.1901, 1.413, 1.7537, 2.2822, 3.1272", \
            "1.2645, 1.5767, 1.7635, 2.0311, 2.4276, 3.0152, 3.9043" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2447, 0.45906, 0.59762, 0.81155, 1.1585, 1.7261, 2.6534", \
            "0.25096, 0.4632, 0.59989, 0.81721, 1.1597, 1.7274, 2.6553", \
            "0.26664, 0.46941, 0.60511, 0.81934, 1.1651, 1.7273, 2.6534", \
            "0.30923, 0.49598, 0.62345, 0.8306, 1.1728, 1.7305, 2.6549", \
            "0.39777, 0.57024, 0.68789, 0.8804, 1.2035, 1.7482, 2.6592", \
            "0.54983, 0.7229, 0.8344, 1.0151, 1.3173, 1.8284, 2.7038", \
            "0.7947, 0.98341, 1.1037, 1.285, 1.5818, 2.0698, 2.8875" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026261, 0.029449, 0.03147, 0.034569, 0.039519, 0.047713, 0.060611", \
            "0.026418, 0.029613, 0.031622, 0.034863, 0.039502, 0.047666, 0.06056", \
            "0.026786, 0.0299, 0.031949, 0.035069, 0.039946, 0.047794, 0.060654", \
            "0.027751, 0.030684, 0.032575, 0.035627, 0.04059, 0.048145, 0.06076", \
            "0.029759, 0.032559, 0.034359, 0.037238, 0.041842, 0.049368, 0.06159", \
            "0.033543, 0.036259, 0.038053, 0.040808, 0.045204, 0.052263, 0.063818", \
            "0.040317, 0.043103, 0.044996, 0.047739, 0.052086, 0.058951, 0.069839" \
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
            "0.3227, 0.39507, 0.43314, 0.49181, 0.58658, 0.74388, 1.0034", \
            "0.3695, 0.44181, 0.47991, 0.53862, 0.63368, 0.79038, 1.0509", \
            "0.40266, 0.47494, 0.51307, 0.57186, 0.66711, 0.82417, 1.0828", \
            "0.45314, 0.52553, 0.56365, 0.62243, 0.7174, 0.87389, 1.1335", \
            "0.52657, 0.59893, 0.63712, 0.69585, 0.79117, 0.94749, 1.2071", \
            "0.6337, 0.70613, 0.74429, 0.80282, 0.89789, 1.0543, 1.3144", \
            "0.80343, 0.87695, 0.91522, 0.97391, 1.0689, 1.2257, 1.4839" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051996, 0.11105, 0.15176, 0.22149, 0.3429, 0.54988, 0.89765", \
            "0.051223, 0.11093, 0.15148, 0.22156, 0.3434, 0.54982, 0.89764", \
            "0.050187, 0.111, 0.15159, 0.2216, 0.34312, 0.55047, 0.89834", \
            "0.050747, 0.11131, 0.15168, 0.22149, 0.34282, 0.54968, 0.89816", \
            "0.052169, 0.11129, 0.15191, 0.22156, 0.3434, 0.54992, 0.89701", \
            "0.053375, 0.11134, 0.1519, 0.22149, 0.34353, 0.55087, 0.89767", \
            "0.056269, 0.11253, 0.1525, 0.22197, 0.34338, 0.55058, 0.89745" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3386, 0.44397, 0.49054, 0.55512, 0.65118, 0.8001, 1.0415", \
            "0.39806, 0.50535, 0.55287, 0.61886, 0.7158, 0.8652, 1.1068", \
            "0.44669, 0.55474, 0.60261, 0.66904, 0.76655, 0.91654, 1.1583", \
            "0.53489, 0.64458, 0.69291, 0.7597, 0.8574, 1.0074, 1.2497", \
            "0.68532, 0.80026, 0.84928, 0.91705, 1.0156, 1.1659, 1.407", \
            "0.93394, 1.0564, 1.1079, 1.1778, 1.2776, 1.4285, 1.6696", \
            "1.3401, 1.4761, 1.5309, 1.6047, 1.7072, 1.8591, 2.101" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.097495, 0.15818, 0.19575, 0.25901, 0.37148, 0.56385, 0.90307", \
            "0.10007, 0.16276, 0.2009, 0.26373, 0.37546, 0.56858, 0.89906", \
            "0.099705, 0.16507, 0.20216, 0.26551, 0.37601, 0.56931, 0.90639", \
            "0.1046, 0.16764, 0.20483, 0.26718, 0.37657, 0.57216, 0.9055", \
            "0.1148, 0.17505, 0.21113, 0.27175, 0.38094, 0.57043, 0.90012", \
            "0.13074, 0.18847, 0.22359, 0.28231, 0.39047, 0.57496, 0.90455", \
            "0.15374, 0.21216, 0.24479, 0.2998, 0.40256, 0.58825, 0.91584" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018824, 0.019365, 0.019556, 0.01976, 0.019943, 0.020109, 0.020265", \
            "0.017666, 0.018237, 0.018416, 0.018635, 0.018815, 0.019013, 0.019176", \
            "0.01729, 0.017862, 0.018017, 0.018266, 0.018431, 0.018624, 0.01877", \
            "0.01698, 0.017579, 0.017689, 0.017956, 0.018091, 0.018293, 0.018421", \
            "0.016938, 0.017573, 0.017578, 0.017904, 0.017979, 0.018202, 0.018294", \
            "0.01733, 0.018045, 0.017917, 0.018328, 0.018316, 0.018575, 0.018615", \
            "0.018712, 0.019337, 0.019191, 0.019589, 0.019562, 0.019816, 0.019847" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013945, 0.013971, 0.014054, 0.014167, 0.014287, 0.014343, 0.013605", \
            "0.013678, 0.013558, 0.013605, 0.013729, 0.013849, 0.013888, 0.01314", \
            "0.013737, 0.013611, 0.013626, 0.013751, 0.01389, 0.013917, 0.013204", \
            "0.014318, 0.01412, 0.014074, 0.0142, 0.014339, 0.014345, 0.013611", \
            "0.015734, 0.015423, 0.015249, 0.015399, 0.015591, 0.015488, 0.014942", \
            "0.018525, 0.017985, 0.017635, 0.017799, 0.018001, 0.017824, 0.018004", \
            "0.023287, 0.022442, 0.021993, 0.02207, 0.022162, 0.021873, 0.02195" \
          );
        }
      }
    }
  }
}
