library (fs_pre_n_slow_1p08V_125C) {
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
  operating_conditions (fs_pre_n_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_pre_n_slow_1p08V_125C;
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
  cell (fs_pre_n) {
    area : 54.432;
    cell_footprint : "fs_pre_n";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1212.4;
    leakage_power () {
      value : 1064.7;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 1132.2;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 1919.4;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 733.13;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0037565;
      rise_capacitance : 0.0039097;
      fall_capacitance : 0.0036033;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0019081;
      rise_capacitance : 0.0018646;
      fall_capacitance : 0.0019517;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14661, 0.20996, 0.24376, 0.2969, 0.38406, 0.52817, 0.76796", \
            "0.18042, 0.24387, 0.27769, 0.33096, 0.41807, 0.56247, 0.80136", \
            "0.21016, 0.27455, 0.30847, 0.36151, 0.44831, 0.59195, 0.83168", \
            "0.26003, 0.3271, 0.36145, 0.41482, 0.50179, 0.64529, 0.8838", \
            "0.33815, 0.41086, 0.44625, 0.50022, 0.58731, 0.731, 0.96953", \
            "0.45234, 0.53629, 0.57404, 0.62937, 0.71689, 0.86127, 1.0995", \
            "0.61549, 0.72019, 0.76355, 0.82296, 0.91204, 1.0556, 1.2949" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040614, 0.098033, 0.14013, 0.21185, 0.33182, 0.53939, 0.88289", \
            "0.039724, 0.098062, 0.14018, 0.21194, 0.33221, 0.53889, 0.88461", \
            "0.041784, 0.098985, 0.14022, 0.21056, 0.33486, 0.53951, 0.88501", \
            "0.046574, 0.10236, 0.14294, 0.21244, 0.33255, 0.53571, 0.87799", \
            "0.057075, 0.10976, 0.14866, 0.21701, 0.33591, 0.5376, 0.87763", \
            "0.076556, 0.12593, 0.16198, 0.22721, 0.34104, 0.54092, 0.87957", \
            "0.10737, 0.15864, 0.19015, 0.24737, 0.35561, 0.54861, 0.88651" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099558, 0.15851, 0.19357, 0.25017, 0.34427, 0.49946, 0.75753", \
            "0.13906, 0.19837, 0.23339, 0.28987, 0.38399, 0.53946, 0.79821", \
            "0.17001, 0.23036, 0.26551, 0.3221, 0.41572, 0.571, 0.83059", \
            "0.21768, 0.28063, 0.31588, 0.37263, 0.46631, 0.62152, 0.87976", \
            "0.28503, 0.35315, 0.38914, 0.44596, 0.53946, 0.69485, 0.95302", \
            "0.3717, 0.45069, 0.48773, 0.54508, 0.63899, 0.79382, 1.052", \
            "0.47279, 0.56919, 0.61056, 0.66958, 0.76321, 0.91738, 1.1755" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028423, 0.089638, 0.13373, 0.20792, 0.33296, 0.54146, 0.88994", \
            "0.029404, 0.089941, 0.13402, 0.20784, 0.33293, 0.54133, 0.88977", \
            "0.032457, 0.091412, 0.13472, 0.2082, 0.3326, 0.54143, 0.88928", \
            "0.038162, 0.094789, 0.13709, 0.20966, 0.33344, 0.54095, 0.88927", \
            "0.050315, 0.10212, 0.14228, 0.21313, 0.33564, 0.54297, 0.8887", \
            "0.070872, 0.11764, 0.15364, 0.2208, 0.34036, 0.54654, 0.89156", \
            "0.098442, 0.14597, 0.17871, 0.23841, 0.35104, 0.55197, 0.89678" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0068835, 0.0074161, 0.0075745, 0.0076863, 0.0077576, 0.0077857, 0.0073764", \
            "0.0066611, 0.0071461, 0.0072922, 0.0074167, 0.0075017, 0.0075438, 0.0072976", \
            "0.0065954, 0.0070344, 0.007183, 0.0073134, 0.0074012, 0.0074347, 0.0066604", \
            "0.0065614, 0.0069068, 0.0070526, 0.0072038, 0.0073267, 0.0073624, 0.0066636", \
            "0.0066962, 0.0068854, 0.007004, 0.0071388, 0.0073094, 0.0074282, 0.0072198", \
            "0.0072633, 0.0071783, 0.0072607, 0.0073693, 0.0075136, 0.007695, 0.0078592", \
            "0.0089196, 0.0084599, 0.0084387, 0.0084817, 0.0085698, 0.0087005, 0.0088852" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01212, 0.012973, 0.013097, 0.013221, 0.013273, 0.013356, 0.013365", \
            "0.01199, 0.012654, 0.012822, 0.012961, 0.013065, 0.013142, 0.0132", \
            "0.011934, 0.012506, 0.01268, 0.012837, 0.012965, 0.013059, 0.01313", \
            "0.01195, 0.0124, 0.012571, 0.01274, 0.012891, 0.013011, 0.013101", \
            "0.012256, 0.012506, 0.012646, 0.012806, 0.012967, 0.013109, 0.013223", \
            "0.013012, 0.013031, 0.013129, 0.013261, 0.013412, 0.013563, 0.013699", \
            "0.014829, 0.014463, 0.014491, 0.014567, 0.014684, 0.014828, 0.014976" \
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
            "0.14339, 0.20677, 0.24058, 0.29357, 0.3808, 0.52401, 0.76294", \
            "0.18142, 0.24486, 0.27872, 0.33205, 0.41927, 0.5634, 0.80204", \
            "0.21462, 0.27905, 0.31298, 0.36611, 0.45295, 0.59659, 0.83646", \
            "0.26826, 0.33553, 0.36972, 0.42299, 0.50997, 0.65343, 0.89185", \
            "0.34596, 0.41986, 0.45491, 0.50858, 0.59528, 0.73888, 0.97727", \
            "0.44261, 0.53152, 0.56922, 0.62378, 0.71031, 0.85345, 1.0918", \
            "0.5322, 0.64774, 0.69367, 0.75389, 0.84166, 0.98276, 1.2215" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040688, 0.09821, 0.13948, 0.21062, 0.3343, 0.54081, 0.88491", \
            "0.039878, 0.098078, 0.14014, 0.21191, 0.33198, 0.53956, 0.88493", \
            "0.04287, 0.09939, 0.14024, 0.21055, 0.33466, 0.53795, 0.88472", \
            "0.049213, 0.10351, 0.14313, 0.21238, 0.33276, 0.53566, 0.87738", \
            "0.063353, 0.11183, 0.15008, 0.21709, 0.33548, 0.53728, 0.87786", \
            "0.088344, 0.1334, 0.16688, 0.22827, 0.34149, 0.54098, 0.88037", \
            "0.12961, 0.18163, 0.20889, 0.25967, 0.36181, 0.55129, 0.8921" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0083666, 0.0089262, 0.009095, 0.0092298, 0.0093323, 0.0093668, 0.009113", \
            "0.0083556, 0.0088456, 0.0090072, 0.0091698, 0.0092858, 0.0093506, 0.0091087", \
            "0.0083528, 0.00879, 0.0089422, 0.0091154, 0.0092372, 0.0093042, 0.0086659", \
            "0.0083711, 0.008704, 0.008837, 0.0090359, 0.0091811, 0.0092588, 0.0088182", \
            "0.0084836, 0.0086538, 0.0087269, 0.0089187, 0.0090914, 0.0092286, 0.0090763", \
            "0.008744, 0.0086199, 0.008613, 0.0088035, 0.0089024, 0.0091444, 0.0093312", \
            "0.0095251, 0.0087956, 0.0086967, 0.0088002, 0.0087998, 0.0089662, 0.0091487" \
          );
        }
      }
    }
  }
}
