library (fs_iso_clamp0_slow_1p08V_125C) {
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
  operating_conditions (fs_iso_clamp0_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_iso_clamp0_slow_1p08V_125C;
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
  cell (fs_iso_clamp0) {
    area : 43.546;
    cell_footprint : "fs_iso_clamp0";
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1046.4;
    leakage_power () {
      value : 740.75;
      when : "!D&!ISO";
    }
    leakage_power () {
      value : 1067.6;
      when : "!D&ISO";
    }
    leakage_power () {
      value : 1249.1;
      when : "D&!ISO";
    }
    leakage_power () {
      value : 1128.3;
      when : "D&ISO";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0038707;
      rise_capacitance : 0.0037566;
      fall_capacitance : 0.0039847;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.0038651;
      rise_capacitance : 0.0038697;
      fall_capacitance : 0.0038605;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
    }
    pin (Q) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "D & !ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12495, 0.22505, 0.28757, 0.39134, 0.56392, 0.84848, 1.3254", \
            "0.15785, 0.25828, 0.32105, 0.42419, 0.5977, 0.88313, 1.3591", \
            "0.18695, 0.28846, 0.35117, 0.45401, 0.62619, 0.9127, 1.3894", \
            "0.23307, 0.33788, 0.40076, 0.50382, 0.67557, 0.96149, 1.4393", \
            "0.30198, 0.41288, 0.47584, 0.57915, 0.75144, 1.0376, 1.514", \
            "0.39894, 0.52349, 0.58675, 0.68973, 0.86271, 1.1483, 1.6251", \
            "0.53565, 0.68566, 0.75141, 0.85445, 1.0261, 1.3134, 1.7896" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037574, 0.15706, 0.24604, 0.39128, 0.63891, 1.0487, 1.7306", \
            "0.037095, 0.1572, 0.2454, 0.39312, 0.63974, 1.0515, 1.7308", \
            "0.040671, 0.15734, 0.2445, 0.39377, 0.64166, 1.048, 1.7306", \
            "0.047851, 0.15951, 0.24586, 0.39123, 0.63627, 1.05, 1.7322", \
            "0.058963, 0.16366, 0.24854, 0.39369, 0.63781, 1.0464, 1.7298", \
            "0.078422, 0.17442, 0.25419, 0.39608, 0.64027, 1.0506, 1.73", \
            "0.10377, 0.19615, 0.26871, 0.40553, 0.64471, 1.0529, 1.7327" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.087446, 0.18898, 0.25651, 0.36777, 0.5533, 0.86354, 1.3786", \
            "0.12283, 0.2255, 0.29288, 0.40409, 0.59102, 0.90021, 1.4157", \
            "0.14904, 0.25281, 0.32045, 0.43161, 0.61742, 0.92739, 1.4435", \
            "0.18773, 0.29377, 0.36155, 0.47298, 0.65891, 0.96836, 1.4846", \
            "0.24039, 0.35066, 0.41884, 0.53009, 0.71631, 1.0258, 1.5414", \
            "0.30318, 0.42443, 0.49242, 0.60455, 0.78989, 1.1001, 1.6155", \
            "0.37252, 0.51362, 0.58277, 0.69406, 0.88031, 1.1889, 1.7051" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029376, 0.15544, 0.24534, 0.39483, 0.64557, 1.0626, 1.7559", \
            "0.02996, 0.15553, 0.24539, 0.39472, 0.64545, 1.0627, 1.7574", \
            "0.032608, 0.15602, 0.24553, 0.39458, 0.64539, 1.0636, 1.7588", \
            "0.037483, 0.1576, 0.24677, 0.39548, 0.64493, 1.0634, 1.7594", \
            "0.049553, 0.16111, 0.24899, 0.39725, 0.64612, 1.0617, 1.7583", \
            "0.067018, 0.1683, 0.25347, 0.39964, 0.64839, 1.064, 1.7571", \
            "0.09344, 0.18615, 0.26459, 0.40655, 0.65347, 1.0676, 1.7615" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0042157, 0.0045249, 0.0045352, 0.0045297, 0.0044842, 0.0044064, 0.0044539", \
            "0.0039019, 0.0041751, 0.0042075, 0.0042193, 0.0041882, 0.0041072, 0.0041623", \
            "0.0038332, 0.0040969, 0.0041393, 0.0041575, 0.0041461, 0.0039992, 0.0041105", \
            "0.0038655, 0.0040955, 0.0041576, 0.0041991, 0.0041915, 0.0039031, 0.0041256", \
            "0.0041582, 0.004284, 0.0043542, 0.004419, 0.0044399, 0.0042347, 0.0042887", \
            "0.0048447, 0.0049152, 0.0049749, 0.0050407, 0.0051235, 0.0051818, 0.0051224", \
            "0.0065395, 0.0064609, 0.0064988, 0.0065508, 0.0066204, 0.0066938, 0.0067349" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0087255, 0.009005, 0.009004, 0.008999, 0.0089912, 0.0089932, 0.0089937", \
            "0.0083499, 0.0086862, 0.0087144, 0.0087252, 0.0087273, 0.0087272, 0.0087279", \
            "0.0082431, 0.0085846, 0.0086285, 0.0086557, 0.0086679, 0.0086732, 0.0086756", \
            "0.008238, 0.0085516, 0.0086146, 0.0086587, 0.0086844, 0.0086976, 0.0087054", \
            "0.0084418, 0.0086992, 0.008773, 0.0088356, 0.0088811, 0.008908, 0.0089239", \
            "0.0091516, 0.0092855, 0.0093531, 0.0094181, 0.0094745, 0.0095186, 0.0095458", \
            "0.010807, 0.010766, 0.010824, 0.010894, 0.010967, 0.011021, 0.011063" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17489, 0.27548, 0.33843, 0.44095, 0.61453, 0.90131, 1.3761", \
            "0.20897, 0.30943, 0.37261, 0.47607, 0.64839, 0.93444, 1.4111", \
            "0.23383, 0.33425, 0.39694, 0.49978, 0.67202, 0.96027, 1.4351", \
            "0.27069, 0.37104, 0.43375, 0.53659, 0.70842, 0.99455, 1.4722", \
            "0.32162, 0.42198, 0.48469, 0.58757, 0.75962, 1.0455, 1.5221", \
            "0.38648, 0.48746, 0.55022, 0.65346, 0.82562, 1.1114, 1.5877", \
            "0.4634, 0.56616, 0.62915, 0.733, 0.90393, 1.1903, 1.6669" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037874, 0.15765, 0.24513, 0.39401, 0.64145, 1.053, 1.7305", \
            "0.036007, 0.15713, 0.24482, 0.39253, 0.64153, 1.0489, 1.7318", \
            "0.036854, 0.15641, 0.24411, 0.39309, 0.64113, 1.0532, 1.7309", \
            "0.03811, 0.15663, 0.24388, 0.39014, 0.63654, 1.05, 1.7298", \
            "0.038332, 0.15727, 0.24441, 0.39016, 0.63638, 1.045, 1.7315", \
            "0.040183, 0.15722, 0.2444, 0.39192, 0.63627, 1.046, 1.7274", \
            "0.043596, 0.15816, 0.24656, 0.39133, 0.64025, 1.0479, 1.7301" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14025, 0.24329, 0.31099, 0.42293, 0.60979, 0.91833, 1.4343", \
            "0.17721, 0.28026, 0.34823, 0.45975, 0.64652, 0.95632, 1.4709", \
            "0.20586, 0.30891, 0.37652, 0.4878, 0.67422, 0.98437, 1.5002", \
            "0.25041, 0.35358, 0.42118, 0.5325, 0.71845, 1.0281, 1.5447", \
            "0.31667, 0.42036, 0.48788, 0.59922, 0.78524, 1.0949, 1.6108", \
            "0.41152, 0.51587, 0.58402, 0.69491, 0.88104, 1.1907, 1.7067", \
            "0.54436, 0.65055, 0.71859, 0.83032, 1.0166, 1.3262, 1.842" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030116, 0.15566, 0.24606, 0.39563, 0.64552, 1.0632, 1.7586", \
            "0.02927, 0.15593, 0.24603, 0.39545, 0.6464, 1.0632, 1.7589", \
            "0.029558, 0.15563, 0.24544, 0.39535, 0.64598, 1.0633, 1.7583", \
            "0.030481, 0.15565, 0.24557, 0.39487, 0.64568, 1.0632, 1.7566", \
            "0.031713, 0.15578, 0.2457, 0.39472, 0.6447, 1.0612, 1.7595", \
            "0.034158, 0.15648, 0.24605, 0.3951, 0.64532, 1.0614, 1.7566", \
            "0.037847, 0.15768, 0.24693, 0.39532, 0.64523, 1.0623, 1.7562" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012665, 0.012995, 0.013036, 0.01306, 0.013047, 0.01297, 0.01304", \
            "0.012344, 0.012683, 0.012725, 0.01275, 0.012741, 0.012647, 0.01273", \
            "0.012286, 0.012625, 0.012664, 0.012687, 0.012678, 0.012558, 0.01266", \
            "0.012307, 0.012645, 0.012697, 0.012724, 0.012696, 0.01248, 0.012665", \
            "0.012527, 0.012842, 0.012908, 0.01296, 0.012971, 0.012795, 0.012788", \
            "0.013209, 0.013496, 0.013552, 0.01361, 0.01367, 0.013718, 0.01364", \
            "0.01488, 0.015115, 0.015175, 0.015233, 0.015291, 0.015349, 0.015364" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0088038, 0.0092003, 0.0092406, 0.0092624, 0.0093069, 0.0093146, 0.0093484", \
            "0.0084637, 0.0088506, 0.0088941, 0.0089264, 0.0089528, 0.0089765, 0.009002", \
            "0.0083926, 0.0087762, 0.0088226, 0.0088567, 0.0088838, 0.008909, 0.0089334", \
            "0.0084171, 0.0087937, 0.0088447, 0.0088826, 0.0089118, 0.0089372, 0.0089629", \
            "0.00867, 0.0090368, 0.0090945, 0.0091383, 0.0091712, 0.0091982, 0.0092238", \
            "0.0094629, 0.0097974, 0.0098663, 0.0099174, 0.0099557, 0.009985, 0.010011", \
            "0.011168, 0.011489, 0.011565, 0.011628, 0.011678, 0.011715, 0.011745" \
          );
        }
      }
    }
  }
}
