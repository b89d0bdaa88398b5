library (forge_slices_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (forge_slices_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : forge_slices_typ_1p20V_25C;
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VDDH, 3.3);
  cell (fs_ls_down_en) {
    area : 79.834;
    cell_footprint : "fs_ls_down_en";
    is_level_shifter : true;
    level_shifter_type : HL;
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 254.2;
    leakage_power () {
      value : 267.43;
      when : "!A&!ISO";
    }
    leakage_power () {
      value : 233.1;
      when : "!A&ISO";
    }
    leakage_power () {
      value : 237.02;
      when : "A&!ISO";
    }
    leakage_power () {
      value : 279.26;
      when : "A&ISO";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0052066;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.0050377;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A & !ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16522, 0.19991, 0.22027, 0.25325, 0.30815, 0.3994, 0.55133", \
            "0.17402, 0.20869, 0.22905, 0.26207, 0.31696, 0.4082, 0.56013", \
            "0.16606, 0.20082, 0.22117, 0.25419, 0.30908, 0.40032, 0.55225", \
            "0.13693, 0.17166, 0.19202, 0.22505, 0.27993, 0.37118, 0.5231", \
            "0.056805, 0.091561, 0.11192, 0.14494, 0.19984, 0.29108, 0.443", \
            "-0.13919, -0.1044, -0.084042, -0.051025, 0.0038789, 0.095126, 0.24706", \
            "-0.58893, -0.55395, -0.53359, -0.50056, -0.44566, -0.3544, -0.20248" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019437, 0.055864, 0.083442, 0.1302, 0.20928, 0.34156, 0.56214", \
            "0.019297, 0.055845, 0.083467, 0.13024, 0.20936, 0.34161, 0.56218", \
            "0.01947, 0.055876, 0.083479, 0.13023, 0.20936, 0.34162, 0.56218", \
            "0.0194, 0.055847, 0.083485, 0.13026, 0.20937, 0.34161, 0.56218", \
            "0.01957, 0.055907, 0.08348, 0.13025, 0.20936, 0.34162, 0.56218", \
            "0.01962, 0.055978, 0.083545, 0.13027, 0.20937, 0.34161, 0.56218", \
            "0.020218, 0.05616, 0.083623, 0.1303, 0.20939, 0.34163, 0.56218" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.48153, 0.51776, 0.53872, 0.5724, 0.62814, 0.72065, 0.87454", \
            "0.48779, 0.52401, 0.54498, 0.57865, 0.6344, 0.72689, 0.88079", \
            "0.53299, 0.56921, 0.59017, 0.62384, 0.67959, 0.77208, 0.92598", \
            "0.63743, 0.67365, 0.69461, 0.72829, 0.78403, 0.87652, 1.0304", \
            "0.8577, 0.89392, 0.91488, 0.94856, 1.0043, 1.0968, 1.2507", \
            "1.3061, 1.3423, 1.3633, 1.3969, 1.4527, 1.5452, 1.6991", \
            "2.2066, 2.2428, 2.2638, 2.2974, 2.3532, 2.4457, 2.5996" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018423, 0.05466, 0.080805, 0.12488, 0.19962, 0.32471, 0.53334", \
            "0.018316, 0.054597, 0.080786, 0.1249, 0.19964, 0.32471, 0.53334", \
            "0.018288, 0.054633, 0.080804, 0.12489, 0.19964, 0.32471, 0.53334", \
            "0.018291, 0.054629, 0.080802, 0.12488, 0.19964, 0.32473, 0.53334", \
            "0.018297, 0.054668, 0.08082, 0.12486, 0.19964, 0.32474, 0.53335", \
            "0.018264, 0.054663, 0.080818, 0.12487, 0.19964, 0.32474, 0.53336", \
            "0.018348, 0.054615, 0.080786, 0.1249, 0.19962, 0.32474, 0.53336" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014457, 0.015155, 0.015339, 0.01548, 0.015575, 0.015637, 0.015661", \
            "0.014071, 0.014759, 0.014942, 0.015087, 0.015186, 0.015247, 0.015277", \
            "0.013934, 0.014624, 0.014808, 0.014954, 0.015055, 0.015118, 0.015151", \
            "0.013717, 0.014393, 0.014577, 0.014723, 0.014826, 0.014892, 0.014929", \
            "0.013474, 0.014143, 0.014326, 0.014475, 0.014578, 0.014641, 0.014681", \
            "0.013227, 0.013884, 0.014067, 0.014218, 0.014328, 0.014396, 0.014436", \
            "0.013073, 0.013695, 0.013878, 0.014033, 0.014148, 0.014224, 0.014269" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031575, 0.032425, 0.032633, 0.032796, 0.032917, 0.032996, 0.033056", \
            "0.030334, 0.03118, 0.031388, 0.031551, 0.031672, 0.03175, 0.031805", \
            "0.030082, 0.03094, 0.031148, 0.031312, 0.031432, 0.031511, 0.031563", \
            "0.029901, 0.030747, 0.030955, 0.031118, 0.031238, 0.031317, 0.031366", \
            "0.02976, 0.03061, 0.030818, 0.030981, 0.031101, 0.031182, 0.03123", \
            "0.029655, 0.030512, 0.03072, 0.030883, 0.031004, 0.031084, 0.031133", \
            "0.029702, 0.030552, 0.030761, 0.030926, 0.031049, 0.031131, 0.031181" \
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
            "0.12779, 0.16248, 0.18284, 0.21588, 0.27079, 0.36206, 0.514", \
            "0.15468, 0.18936, 0.20972, 0.24274, 0.29765, 0.38892, 0.54087", \
            "0.1798, 0.21454, 0.23489, 0.26792, 0.32284, 0.41412, 0.56607", \
            "0.21402, 0.24919, 0.26956, 0.30261, 0.35753, 0.44879, 0.60074", \
            "0.25988, 0.29573, 0.31611, 0.34913, 0.40404, 0.4953, 0.64727", \
            "0.31881, 0.35647, 0.37692, 0.40992, 0.46478, 0.55599, 0.70793", \
            "0.38994, 0.43156, 0.45231, 0.48533, 0.5401, 0.63119, 0.78301" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019152, 0.055786, 0.083473, 0.13024, 0.20936, 0.3416, 0.56216", \
            "0.019413, 0.055866, 0.083456, 0.13024, 0.20936, 0.34161, 0.56218", \
            "0.019753, 0.055954, 0.083481, 0.13024, 0.20935, 0.34162, 0.56218", \
            "0.020619, 0.056391, 0.083771, 0.1304, 0.20943, 0.34165, 0.56218", \
            "0.022205, 0.057082, 0.08413, 0.13057, 0.20952, 0.34169, 0.56223", \
            "0.025581, 0.058815, 0.085177, 0.13107, 0.20971, 0.34173, 0.56222", \
            "0.031631, 0.062969, 0.087884, 0.1325, 0.21036, 0.34202, 0.56229" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.094001, 0.13016, 0.15107, 0.1847, 0.24042, 0.33289, 0.48678", \
            "0.12671, 0.1628, 0.18372, 0.21737, 0.27308, 0.36558, 0.51948", \
            "0.1525, 0.18861, 0.20954, 0.24319, 0.29893, 0.39143, 0.54533", \
            "0.19028, 0.22651, 0.24747, 0.28116, 0.33692, 0.42943, 0.58335", \
            "0.24378, 0.2805, 0.30153, 0.33524, 0.39101, 0.48355, 0.63749", \
            "0.31696, 0.35521, 0.37642, 0.41019, 0.46595, 0.55847, 0.7124", \
            "0.41467, 0.45609, 0.4777, 0.51173, 0.56751, 0.65992, 0.81376" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017566, 0.054339, 0.08063, 0.12484, 0.19962, 0.32472, 0.53334", \
            "0.017656, 0.05435, 0.080625, 0.12487, 0.19965, 0.32472, 0.53335", \
            "0.017809, 0.054369, 0.08064, 0.12488, 0.19964, 0.32473, 0.53335", \
            "0.018507, 0.054707, 0.080825, 0.12497, 0.19969, 0.32474, 0.53336", \
            "0.019645, 0.055285, 0.081187, 0.12511, 0.19974, 0.32477, 0.53338", \
            "0.023061, 0.057068, 0.082349, 0.12576, 0.19997, 0.32482, 0.53338", \
            "0.02887, 0.061057, 0.085303, 0.12763, 0.20098, 0.3252, 0.53348" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020844, 0.021536, 0.021722, 0.021872, 0.021983, 0.022058, 0.022098", \
            "0.020477, 0.021168, 0.021351, 0.021502, 0.021613, 0.02169, 0.021738", \
            "0.020505, 0.021156, 0.021342, 0.0215, 0.021619, 0.021703, 0.021758", \
            "0.020793, 0.021382, 0.021564, 0.021728, 0.021856, 0.021948, 0.02201", \
            "0.02166, 0.022167, 0.022345, 0.022514, 0.022657, 0.02276, 0.022836", \
            "0.023777, 0.024155, 0.024322, 0.024494, 0.024649, 0.024772, 0.02486", \
            "0.028534, 0.028722, 0.028865, 0.029028, 0.029191, 0.029332, 0.029436" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012364, 0.013362, 0.013548, 0.013684, 0.013777, 0.01384, 0.01388", \
            "0.01175, 0.012714, 0.012904, 0.013046, 0.013146, 0.013214, 0.013258", \
            "0.011679, 0.012599, 0.0128, 0.012954, 0.013065, 0.013142, 0.013192", \
            "0.011882, 0.012732, 0.012944, 0.013116, 0.013244, 0.013333, 0.013394", \
            "0.012687, 0.013434, 0.013655, 0.013849, 0.014001, 0.014111, 0.014186", \
            "0.014786, 0.015379, 0.015599, 0.015811, 0.01599, 0.016124, 0.016219", \
            "0.019561, 0.019937, 0.020138, 0.020353, 0.020553, 0.020716, 0.020835" \
          );
        }
      }
    }
  }
}
