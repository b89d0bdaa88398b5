library (fs_toggle_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fs_toggle_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_toggle_fast_1p32V_m40C;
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
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  cell (fs_toggle) {
    area : 101.61;
    cell_footprint : "fs_toggle";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 9.5264e+07;
    leakage_power () {
      value : 624.49;
      when : "!CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.275e+08;
      when : "!CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 592.76;
      when : "!CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 627.37;
      when : "!CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 594.24;
      when : "!CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 595.39;
      when : "!CLK&CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 434.26;
      when : "CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7304e+08;
      when : "CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 401.13;
      when : "CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.1251e+06;
      when : "CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 1.3342e+08;
      when : "CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8126e+08;
      when : "CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.868e+07;
      when : "CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1298e+08;
      when : "CLK&CI&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(CI&!IQ)|(!CI&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0095293;
      rise_capacitance : 0.0097232;
      fall_capacitance : 0.0093355;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.0057865;
      rise_capacitance : 0.0058378;
      fall_capacitance : 0.0057351;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0047189;
      rise_capacitance : 0.0047189;
      fall_capacitance : 0.0047188;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0037492;
      rise_capacitance : 0.0037483;
      fall_capacitance : 0.0037501;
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
            "0.11159, 0.14934, 0.17485, 0.21656, 0.2861, 0.40162, 0.59408", \
            "0.13538, 0.17382, 0.19942, 0.24125, 0.31094, 0.42659, 0.61899", \
            "0.14994, 0.18904, 0.21474, 0.25669, 0.32636, 0.44196, 0.63442", \
            "0.17146, 0.21128, 0.23713, 0.27935, 0.3491, 0.46484, 0.65723", \
            "0.20848, 0.24968, 0.27603, 0.31825, 0.38818, 0.50386, 0.69638", \
            "0.27194, 0.31707, 0.34461, 0.38814, 0.4588, 0.57489, 0.7675", \
            "0.37255, 0.42484, 0.45505, 0.50162, 0.57613, 0.69615, 0.89119" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070028, 0.11863, 0.15245, 0.20949, 0.30763, 0.47225, 0.74951", \
            "0.070853, 0.119, 0.15276, 0.21003, 0.30769, 0.47121, 0.75131", \
            "0.071673, 0.11934, 0.153, 0.20987, 0.307, 0.47172, 0.75034", \
            "0.072323, 0.11971, 0.15315, 0.21011, 0.30717, 0.47099, 0.74773", \
            "0.077244, 0.12192, 0.15431, 0.21003, 0.30691, 0.47142, 0.7477", \
            "0.088407, 0.1309, 0.16169, 0.21533, 0.30975, 0.47222, 0.74743", \
            "0.11042, 0.1501, 0.18047, 0.23426, 0.32913, 0.49078, 0.7599" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1213, 0.24867, 0.33333, 0.47343, 0.70251, 1.0751, 1.6977", \
            "0.16071, 0.28861, 0.37534, 0.51584, 0.74623, 1.1276, 1.7554", \
            "0.19768, 0.32725, 0.41359, 0.55484, 0.78806, 1.1696, 1.7956", \
            "0.26213, 0.40083, 0.48957, 0.63131, 0.8639, 1.2467, 1.8765", \
            "0.37054, 0.52903, 0.62562, 0.77624, 1.0144, 1.3971, 2.0272", \
            "0.5467, 0.73823, 0.85116, 1.0244, 1.285, 1.6877, 2.3258", \
            "0.84945, 1.0789, 1.2171, 1.4285, 1.7323, 2.1895, 2.8819" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17239, 0.32628, 0.43116, 0.60763, 0.89568, 1.3762, 2.1756", \
            "0.18435, 0.33547, 0.44263, 0.61924, 0.91313, 1.4026, 2.2094", \
            "0.20265, 0.34534, 0.45, 0.62553, 0.91983, 1.4111, 2.2191", \
            "0.24053, 0.37664, 0.47486, 0.64256, 0.93211, 1.4201, 2.234", \
            "0.30928, 0.44462, 0.5394, 0.69917, 0.97352, 1.4488, 2.2501", \
            "0.41611, 0.56798, 0.6639, 0.82408, 1.0892, 1.5374, 2.3081", \
            "0.58485, 0.7633, 0.87563, 1.051, 1.3217, 1.7689, 2.5083" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030004, 0.030167, 0.030592, 0.031543, 0.033413, 0.036796, 0.042517", \
            "0.028846, 0.029246, 0.029694, 0.030648, 0.032435, 0.035904, 0.041752", \
            "0.028808, 0.029299, 0.029777, 0.030734, 0.032567, 0.035901, 0.041674", \
            "0.029461, 0.029925, 0.030486, 0.03145, 0.033318, 0.036622, 0.042323", \
            "0.031946, 0.032371, 0.032858, 0.03381, 0.035664, 0.039089, 0.044897", \
            "0.03726, 0.03821, 0.038801, 0.03983, 0.041663, 0.044898, 0.05096", \
            "0.17052, 0.063921, 0.053544, 0.051649, 0.053717, 0.057363, 0.06307" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030583, 0.037394, 0.04165, 0.048802, 0.060061, 0.077765, 0.10806", \
            "0.031591, 0.038094, 0.042489, 0.049433, 0.060544, 0.079111, 0.109", \
            "0.033309, 0.039272, 0.043441, 0.050301, 0.061741, 0.080067, 0.10959", \
            "0.036827, 0.04233, 0.046171, 0.052556, 0.063411, 0.08169, 0.11133", \
            "0.043259, 0.048653, 0.052236, 0.058255, 0.068335, 0.08536, 0.11421", \
            "0.053991, 0.060013, 0.06366, 0.069793, 0.079411, 0.095677, 0.12266", \
            "0.07293, 0.079747, 0.08393, 0.090983, 0.10069, 0.11683, 0.14326" \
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
            "0.12474, 0.25257, 0.34027, 0.48424, 0.72503, 1.1238, 1.7871", \
            "0.17778, 0.30074, 0.38676, 0.52905, 0.7675, 1.1661, 1.8286", \
            "0.23295, 0.35441, 0.43862, 0.57892, 0.81536, 1.2108, 1.8724", \
            "0.33833, 0.46432, 0.54824, 0.68588, 0.91749, 1.3066, 1.9632", \
            "0.53474, 0.6739, 0.76296, 0.90459, 1.1349, 1.5171, 2.1608", \
            "0.9017, 1.0638, 1.1635, 1.3204, 1.5643, 1.9529, 2.5873", \
            "1.5965, 1.7905, 1.9103, 2.0913, 2.3679, 2.7921, 3.4552" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1998, 0.35279, 0.45746, 0.62917, 0.91609, 1.3888, 2.167", \
            "0.21537, 0.35846, 0.46053, 0.6306, 0.91538, 1.3904, 2.1656", \
            "0.24173, 0.37576, 0.47324, 0.63799, 0.92054, 1.3918, 2.1672", \
            "0.29803, 0.42433, 0.51488, 0.66933, 0.94038, 1.3999, 2.1722", \
            "0.40339, 0.53072, 0.61821, 0.76346, 1.0126, 1.4504, 2.1965", \
            "0.58747, 0.73105, 0.82187, 0.96954, 1.2103, 1.6154, 2.3159", \
            "0.91119, 1.0844, 1.1919, 1.3551, 1.6068, 2.0179, 2.6862" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.059628, 0.080733, 0.095015, 0.1182, 0.15659, 0.21878, 0.32164", \
            "0.06366, 0.083015, 0.096723, 0.11944, 0.15716, 0.21925, 0.32194", \
            "0.069274, 0.087363, 0.10045, 0.12217, 0.15927, 0.22055, 0.323", \
            "0.081036, 0.09799, 0.11002, 0.13043, 0.16567, 0.22463, 0.32587", \
            "0.10359, 0.12067, 0.13222, 0.15129, 0.1837, 0.23929, 0.33638", \
            "0.14455, 0.16405, 0.17593, 0.1954, 0.22668, 0.27877, 0.36822", \
            "0.21925, 0.24311, 0.25753, 0.27915, 0.31224, 0.36443, 0.45024" \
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
            "0.06896, 0.13766, 0.18373, 0.25808, 0.38184, 0.58342, 0.91456", \
            "0.11272, 0.18286, 0.22906, 0.30376, 0.42619, 0.62634, 0.9573", \
            "0.15024, 0.22567, 0.27314, 0.34832, 0.47047, 0.6714, 1.0011", \
            "0.21443, 0.30131, 0.35377, 0.43356, 0.55898, 0.75999, 1.0897", \
            "0.32209, 0.42761, 0.49008, 0.582, 0.72118, 0.93286, 1.2675", \
            "0.50345, 0.63751, 0.71475, 0.82802, 0.99408, 1.2372, 1.6009", \
            "0.81951, 0.98523, 1.0817, 1.2266, 1.4395, 1.7396, 2.1707" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10102, 0.18154, 0.23332, 0.31568, 0.45235, 0.67516, 1.0413", \
            "0.11709, 0.18939, 0.23903, 0.32016, 0.45485, 0.67701, 1.0444", \
            "0.13841, 0.20563, 0.25191, 0.3289, 0.45971, 0.68089, 1.0463", \
            "0.17802, 0.24225, 0.2858, 0.35805, 0.4809, 0.69224, 1.0517", \
            "0.24271, 0.30951, 0.35387, 0.42428, 0.5418, 0.74091, 1.0809", \
            "0.3435, 0.4241, 0.4712, 0.54598, 0.66649, 0.86147, 1.1863", \
            "0.49475, 0.59705, 0.65502, 0.74457, 0.88385, 1.0904, 1.4205" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041672, 0.047183, 0.050942, 0.056728, 0.066651, 0.08247, 0.10818", \
            "0.043659, 0.048749, 0.052278, 0.058092, 0.067609, 0.083036, 0.1084", \
            "0.04599, 0.050827, 0.054111, 0.059594, 0.06879, 0.08432, 0.10911", \
            "0.050372, 0.055079, 0.058277, 0.063443, 0.07212, 0.086698, 0.11118", \
            "0.058124, 0.062979, 0.066293, 0.071414, 0.079988, 0.093665, 0.11687", \
            "0.071367, 0.077234, 0.080775, 0.086339, 0.094922, 0.10871, 0.13094", \
            "0.094084, 0.10137, 0.10549, 0.11195, 0.12214, 0.13672, 0.15942" \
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
            "0.14077, 0.17042, 0.18591, 0.20943, 0.24717, 0.30945, 0.41186", \
            "0.16457, 0.1943, 0.20976, 0.23327, 0.27103, 0.33312, 0.43638", \
            "0.17921, 0.20889, 0.22436, 0.24793, 0.2857, 0.34771, 0.45046", \
            "0.20059, 0.23024, 0.24569, 0.26932, 0.30709, 0.36916, 0.47205", \
            "0.23846, 0.26811, 0.28358, 0.30714, 0.34487, 0.40733, 0.50994", \
            "0.30366, 0.33411, 0.34976, 0.37337, 0.41125, 0.47308, 0.57649", \
            "0.40717, 0.4393, 0.45545, 0.47949, 0.51768, 0.57989, 0.68297" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020883, 0.045619, 0.062448, 0.091095, 0.14068, 0.22583, 0.36827", \
            "0.020356, 0.045646, 0.062372, 0.090837, 0.14065, 0.22571, 0.36882", \
            "0.020496, 0.045728, 0.062404, 0.091027, 0.14063, 0.22525, 0.36827", \
            "0.020563, 0.045577, 0.06242, 0.091187, 0.14115, 0.22565, 0.36777", \
            "0.021257, 0.045844, 0.06256, 0.090997, 0.14094, 0.22582, 0.36804", \
            "0.022328, 0.046859, 0.063421, 0.091693, 0.14117, 0.22604, 0.36884", \
            "0.025266, 0.049826, 0.065907, 0.09376, 0.14294, 0.2269, 0.37159" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15687, 0.19974, 0.21962, 0.24721, 0.28755, 0.34912, 0.44756", \
            "0.19647, 0.23942, 0.25929, 0.28694, 0.32742, 0.38917, 0.48763", \
            "0.23382, 0.27714, 0.29709, 0.32485, 0.36537, 0.42694, 0.5252", \
            "0.29935, 0.34398, 0.36433, 0.39238, 0.4332, 0.49502, 0.59331", \
            "0.40941, 0.45648, 0.47764, 0.50652, 0.54789, 0.61002, 0.70846", \
            "0.58732, 0.64016, 0.66332, 0.69428, 0.73648, 0.79957, 0.8984", \
            "0.89221, 0.94793, 0.97221, 1.0041, 1.048, 1.1116, 1.2106" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040793, 0.068999, 0.085257, 0.11191, 0.15791, 0.23798, 0.37662", \
            "0.040851, 0.069591, 0.085741, 0.11244, 0.15885, 0.23829, 0.37717", \
            "0.042753, 0.070707, 0.086799, 0.11306, 0.15839, 0.23849, 0.37558", \
            "0.046124, 0.073546, 0.089387, 0.11568, 0.16043, 0.23882, 0.37442", \
            "0.051476, 0.078529, 0.094004, 0.11954, 0.16427, 0.24098, 0.3759", \
            "0.058055, 0.086369, 0.1016, 0.12639, 0.16922, 0.24441, 0.37936", \
            "0.066574, 0.095354, 0.11066, 0.13523, 0.17687, 0.25088, 0.3821" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031746, 0.032383, 0.032746, 0.032994, 0.033271, 0.033581, 0.033731", \
            "0.030589, 0.031211, 0.03152, 0.031846, 0.032146, 0.032402, 0.032616", \
            "0.03055, 0.031137, 0.031449, 0.031769, 0.032067, 0.032318, 0.032526", \
            "0.031203, 0.031742, 0.032042, 0.032358, 0.032655, 0.032905, 0.03311", \
            "0.033688, 0.034091, 0.034371, 0.034671, 0.034978, 0.035243, 0.035412", \
            "0.039002, 0.039231, 0.039461, 0.039743, 0.040041, 0.040301, 0.040542", \
            "0.17227, 0.19203, 0.20271, 0.22061, 0.24889, 0.29711, 0.37986" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02884, 0.027518, 0.027395, 0.027386, 0.027439, 0.027546, 0.027617", \
            "0.029849, 0.02839, 0.02821, 0.028137, 0.028169, 0.028255, 0.028313", \
            "0.031567, 0.029941, 0.029707, 0.029597, 0.029586, 0.02961, 0.029651", \
            "0.035084, 0.033158, 0.032802, 0.032554, 0.032468, 0.03251, 0.032518", \
            "0.041517, 0.039145, 0.038649, 0.038232, 0.037928, 0.037772, 0.037924", \
            "0.052249, 0.049528, 0.048916, 0.048374, 0.047835, 0.047521, 0.047403", \
            "0.071188, 0.067796, 0.066962, 0.066145, 0.065424, 0.064813, 0.064432" \
          );
        }
      }
    }
  }
}
