library (fs_cla3_slow_1p08V_125C) {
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
  operating_conditions (fs_cla3_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_cla3_slow_1p08V_125C;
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
  cell (fs_cla3) {
    area : 112.49;
    cell_footprint : "fs_cla3";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1005.5;
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&!A2";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&!A1&A2";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&!A2";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&!A0&A1&A2";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&!A2";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&!A1&A2";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&!A2";
    }
    leakage_power () {
      value : 851.09;
      when : "!CLK&A0&A1&A2";
    }
    leakage_power () {
      value : 1290;
      when : "CLK&!A0&!A1&!A2";
    }
    leakage_power () {
      value : 1279.8;
      when : "CLK&!A0&!A1&A2";
    }
    leakage_power () {
      value : 1279.8;
      when : "CLK&!A0&A1&!A2";
    }
    leakage_power () {
      value : 1262.1;
      when : "CLK&!A0&A1&A2";
    }
    leakage_power () {
      value : 1279.8;
      when : "CLK&A0&!A1&!A2";
    }
    leakage_power () {
      value : 1262.1;
      when : "CLK&A0&!A1&A2";
    }
    leakage_power () {
      value : 1262.1;
      when : "CLK&A0&A1&!A2";
    }
    leakage_power () {
      value : 696.06;
      when : "CLK&A0&A1&A2";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0067936;
      rise_capacitance : 0.0067039;
      fall_capacitance : 0.0068833;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0043256;
      rise_capacitance : 0.0043727;
      fall_capacitance : 0.0042786;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0052764;
      rise_capacitance : 0.0053236;
      fall_capacitance : 0.0052292;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0047381;
      rise_capacitance : 0.0047856;
      fall_capacitance : 0.0046907;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CO) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06431, 0.23407, 0.35274, 0.54985, 0.87994, 1.4328, 2.3552", \
            "0.098221, 0.2757, 0.39594, 0.59704, 0.93384, 1.4956, 2.4338", \
            "0.1215, 0.31469, 0.43616, 0.63792, 0.97708, 1.5423, 2.4872", \
            "0.15274, 0.38343, 0.51197, 0.71725, 1.0582, 1.6282, 2.5778", \
            "0.18642, 0.49077, 0.63993, 0.86262, 1.2141, 1.7875, 2.7417", \
            "0.20292, 0.63822, 0.83023, 1.0979, 1.4896, 2.0891, 3.0523", \
            "0.14983, 0.81112, 1.0795, 1.4353, 1.9213, 2.6096, 3.6366" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051096, 0.29375, 0.46295, 0.74111, 1.2094, 1.9834, 3.2786", \
            "0.060179, 0.2993, 0.46978, 0.75637, 1.2284, 2.0184, 3.3345", \
            "0.07299, 0.3073, 0.47598, 0.76114, 1.239, 2.0309, 3.3533", \
            "0.097421, 0.33613, 0.49674, 0.77544, 1.2465, 2.0427, 3.3726", \
            "0.14065, 0.40285, 0.55924, 0.82108, 1.2749, 2.0606, 3.387", \
            "0.22123, 0.53276, 0.69471, 0.95429, 1.3852, 2.13, 3.4211", \
            "0.37042, 0.76384, 0.95056, 1.2273, 1.6549, 2.3697, 3.5904" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19159, 0.30321, 0.37218, 0.48461, 0.67247, 0.98122, 1.498", \
            "0.2236, 0.33584, 0.40514, 0.5181, 0.70595, 1.0152, 1.5321", \
            "0.24989, 0.36342, 0.43289, 0.54553, 0.73369, 1.0445, 1.5602", \
            "0.2926, 0.40986, 0.47984, 0.59283, 0.78007, 1.091, 1.6084", \
            "0.35722, 0.48067, 0.55187, 0.66556, 0.85324, 1.1642, 1.6813", \
            "0.44231, 0.57833, 0.65109, 0.76579, 0.95425, 1.2659, 1.783", \
            "0.54341, 0.7037, 0.7808, 0.89707, 1.0866, 1.3973, 1.914" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053694, 0.17665, 0.26397, 0.41222, 0.6623, 1.08, 1.7758", \
            "0.052985, 0.17681, 0.26406, 0.41208, 0.66186, 1.0801, 1.7754", \
            "0.054962, 0.17698, 0.26473, 0.41173, 0.66142, 1.0793, 1.7737", \
            "0.057597, 0.1783, 0.26505, 0.412, 0.6622, 1.08, 1.7752", \
            "0.063816, 0.18114, 0.26664, 0.41272, 0.66131, 1.0773, 1.7738", \
            "0.076801, 0.18884, 0.27159, 0.41511, 0.66281, 1.0775, 1.7718", \
            "0.097878, 0.20844, 0.28824, 0.42388, 0.66523, 1.0791, 1.7727" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0099602, 0.0098157, 0.0096801, 0.0095385, 0.009464, 0.0094338, 0.0093668", \
            "0.0098492, 0.0097104, 0.0095727, 0.0094403, 0.0093463, 0.0093161, 0.0092599", \
            "0.009813, 0.0096731, 0.0095329, 0.0093902, 0.0093074, 0.0092923, 0.0092275", \
            "0.0097798, 0.0096482, 0.0095126, 0.0093619, 0.0092416, 0.009248, 0.0092059", \
            "0.0097735, 0.0096304, 0.009504, 0.0093556, 0.0091562, 0.0092059, 0.0091994", \
            "0.0098132, 0.0096234, 0.0095079, 0.0094057, 0.0093215, 0.0092124, 0.0091919", \
            "0.0099314, 0.0096576, 0.0095282, 0.0094168, 0.0093398, 0.0092988, 0.0092448" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015398, 0.014825, 0.014833, 0.014864, 0.014913, 0.014971, 0.015019", \
            "0.015023, 0.014463, 0.014518, 0.014578, 0.014649, 0.014726, 0.014794", \
            "0.014775, 0.014249, 0.014329, 0.014409, 0.014495, 0.014586, 0.014662", \
            "0.01449, 0.014003, 0.014113, 0.014215, 0.014322, 0.01442, 0.014511", \
            "0.014286, 0.013791, 0.01393, 0.014043, 0.014178, 0.014296, 0.014396", \
            "0.014378, 0.013811, 0.013969, 0.014079, 0.014235, 0.014364, 0.014476", \
            "0.015272, 0.014579, 0.01472, 0.014838, 0.015005, 0.015156, 0.015274" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17626, 0.28871, 0.35772, 0.47001, 0.65672, 0.96625, 1.4819", \
            "0.2118, 0.32435, 0.39337, 0.50532, 0.69224, 1.0024, 1.5176", \
            "0.24219, 0.35563, 0.42464, 0.53658, 0.72345, 1.034, 1.5488", \
            "0.29039, 0.40578, 0.47515, 0.58741, 0.77377, 1.0839, 1.6", \
            "0.35792, 0.47619, 0.54636, 0.65892, 0.84577, 1.1559, 1.6717", \
            "0.43344, 0.56013, 0.63076, 0.74365, 0.93099, 1.241, 1.7571", \
            "0.47895, 0.62581, 0.69854, 0.81145, 0.9969, 1.307, 1.8223" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053453, 0.17626, 0.26392, 0.41199, 0.66217, 1.0798, 1.7758", \
            "0.052401, 0.17622, 0.26438, 0.41183, 0.66152, 1.0796, 1.7727", \
            "0.054574, 0.17671, 0.26435, 0.41215, 0.66182, 1.0788, 1.7751", \
            "0.057786, 0.17886, 0.26577, 0.41248, 0.66223, 1.0801, 1.773", \
            "0.065727, 0.1828, 0.26892, 0.4148, 0.66318, 1.0785, 1.7761", \
            "0.080508, 0.19072, 0.27459, 0.41881, 0.66626, 1.0812, 1.7748", \
            "0.11341, 0.21294, 0.29005, 0.42705, 0.66965, 1.0845, 1.7779" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010383, 0.010618, 0.01064, 0.010685, 0.010709, 0.010736, 0.010713", \
            "0.010366, 0.010599, 0.010642, 0.010682, 0.010713, 0.01074, 0.01076", \
            "0.010346, 0.010572, 0.010619, 0.010671, 0.010707, 0.010737, 0.010764", \
            "0.010326, 0.01052, 0.010573, 0.010645, 0.010695, 0.010727, 0.010766", \
            "0.010354, 0.010462, 0.010504, 0.010609, 0.010682, 0.010722, 0.010782", \
            "0.010425, 0.010411, 0.010411, 0.010555, 0.010658, 0.010712, 0.010806", \
            "0.010597, 0.010413, 0.010395, 0.010536, 0.010654, 0.010705, 0.010799" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17639, 0.28876, 0.35769, 0.47012, 0.65692, 0.96597, 1.4821", \
            "0.21183, 0.32435, 0.39347, 0.50532, 0.69187, 1.0025, 1.5173", \
            "0.24215, 0.35567, 0.42466, 0.53659, 0.72398, 1.0336, 1.5492", \
            "0.29036, 0.4058, 0.47519, 0.58744, 0.77383, 1.0837, 1.6", \
            "0.35795, 0.47628, 0.54643, 0.65889, 0.8458, 1.1563, 1.6722", \
            "0.43348, 0.56018, 0.63081, 0.7437, 0.93104, 1.2411, 1.7572", \
            "0.47901, 0.62587, 0.69859, 0.81151, 0.99696, 1.3071, 1.8224" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053701, 0.17607, 0.2641, 0.41176, 0.66234, 1.08, 1.7758", \
            "0.052219, 0.17633, 0.26436, 0.41186, 0.66173, 1.0788, 1.7752", \
            "0.054516, 0.17665, 0.26411, 0.41214, 0.66226, 1.0799, 1.7759", \
            "0.057445, 0.17887, 0.26576, 0.41252, 0.6625, 1.0793, 1.7758", \
            "0.066127, 0.18278, 0.26894, 0.41479, 0.66302, 1.0785, 1.7753", \
            "0.080488, 0.19072, 0.27459, 0.41882, 0.66627, 1.0813, 1.7748", \
            "0.11338, 0.21293, 0.29005, 0.42706, 0.66966, 1.0845, 1.7779" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010391, 0.010626, 0.010649, 0.010693, 0.010717, 0.010745, 0.010677", \
            "0.010373, 0.010607, 0.01065, 0.01069, 0.010721, 0.010747, 0.010768", \
            "0.010353, 0.010579, 0.010627, 0.010678, 0.010715, 0.010744, 0.010771", \
            "0.010336, 0.010528, 0.010584, 0.010655, 0.010706, 0.010737, 0.010778", \
            "0.010365, 0.010467, 0.010513, 0.010617, 0.01069, 0.010732, 0.010792", \
            "0.010432, 0.010419, 0.010419, 0.010563, 0.010666, 0.01072, 0.010815", \
            "0.010604, 0.010421, 0.010403, 0.010544, 0.010662, 0.010713, 0.010807" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17644, 0.2888, 0.35772, 0.47014, 0.65694, 0.96602, 1.4821", \
            "0.2119, 0.3244, 0.39352, 0.50537, 0.69191, 1.0025, 1.5173", \
            "0.24222, 0.35574, 0.42472, 0.53664, 0.72403, 1.0336, 1.5493", \
            "0.29045, 0.40591, 0.47527, 0.58751, 0.7739, 1.0838, 1.6", \
            "0.35807, 0.47638, 0.54652, 0.65899, 0.8459, 1.1564, 1.6723", \
            "0.43362, 0.56032, 0.63095, 0.74384, 0.93118, 1.2412, 1.7573", \
            "0.47922, 0.62608, 0.6988, 0.81172, 0.99717, 1.3073, 1.8226" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053704, 0.17607, 0.26409, 0.41176, 0.66233, 1.0799, 1.7758", \
            "0.052219, 0.17633, 0.26436, 0.41186, 0.66173, 1.0788, 1.7751", \
            "0.054524, 0.17665, 0.26411, 0.41214, 0.66226, 1.0799, 1.7759", \
            "0.057465, 0.17889, 0.26575, 0.41252, 0.66249, 1.0793, 1.7758", \
            "0.066098, 0.18278, 0.26893, 0.41478, 0.66303, 1.0785, 1.7753", \
            "0.080417, 0.19072, 0.27459, 0.41882, 0.66628, 1.0813, 1.7748", \
            "0.1133, 0.21291, 0.29006, 0.42705, 0.66965, 1.0845, 1.7779" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010642, 0.010875, 0.010898, 0.010941, 0.010965, 0.010992, 0.010978", \
            "0.010624, 0.010856, 0.010898, 0.010938, 0.010969, 0.010995, 0.011015", \
            "0.010604, 0.010829, 0.010876, 0.010927, 0.010963, 0.010991, 0.011019", \
            "0.010586, 0.010777, 0.010833, 0.010904, 0.010954, 0.010985, 0.011025", \
            "0.010614, 0.010716, 0.010762, 0.010866, 0.010939, 0.010979, 0.01104", \
            "0.010682, 0.010668, 0.010668, 0.010811, 0.010914, 0.010968, 0.011062", \
            "0.010854, 0.01067, 0.010652, 0.010793, 0.01091, 0.010961, 0.011056" \
          );
        }
      }
    }
  }
}
