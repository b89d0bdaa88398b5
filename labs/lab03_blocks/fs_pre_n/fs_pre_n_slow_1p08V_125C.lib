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
            "0.14662, 0.20996, 0.24376, 0.2969, 0.38406, 0.52817, 0.76795", \
            "0.18042, 0.24387, 0.27769, 0.33096, 0.41807, 0.56247, 0.80136", \
            "0.21013, 0.27455, 0.30847, 0.36151, 0.44831, 0.59195, 0.83168", \
            "0.26006, 0.3271, 0.36145, 0.41482, 0.50179, 0.64529, 0.8838", \
            "0.3385, 0.41086, 0.44625, 0.50022, 0.58731, 0.731, 0.96953", \
            "0.45225, 0.53621, 0.57398, 0.62934, 0.71684, 0.86125, 1.0995", \
            "0.61567, 0.71998, 0.76336, 0.82286, 0.91173, 1.0556, 1.2945" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040855, 0.098033, 0.14013, 0.21185, 0.33182, 0.53939, 0.88289", \
            "0.039724, 0.098062, 0.14018, 0.21194, 0.33221, 0.53889, 0.88461", \
            "0.041758, 0.098985, 0.14022, 0.21056, 0.33486, 0.53951, 0.88501", \
            "0.046939, 0.10236, 0.14294, 0.21244, 0.33255, 0.53571, 0.87799", \
            "0.05642, 0.10976, 0.14866, 0.21701, 0.33591, 0.5376, 0.87763", \
            "0.077703, 0.12609, 0.16163, 0.22718, 0.34107, 0.54093, 0.87957", \
            "0.10708, 0.15931, 0.19021, 0.24843, 0.3552, 0.5487, 0.88657" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099549, 0.15854, 0.1936, 0.25024, 0.34423, 0.49978, 0.75828", \
            "0.13906, 0.19837, 0.23339, 0.28987, 0.38399, 0.53946, 0.79821", \
            "0.16999, 0.23033, 0.2655, 0.32208, 0.4157, 0.5711, 0.83074", \
            "0.21756, 0.28054, 0.31579, 0.37264, 0.46626, 0.62162, 0.8799", \
            "0.28509, 0.35321, 0.38907, 0.44608, 0.5395, 0.69492, 0.9533", \
            "0.37196, 0.45058, 0.48766, 0.54502, 0.63856, 0.79426, 1.0527", \
            "0.47278, 0.56939, 0.61057, 0.66972, 0.76311, 0.91703, 1.1756" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028318, 0.089605, 0.13363, 0.20784, 0.33297, 0.54154, 0.88885", \
            "0.029327, 0.089941, 0.13402, 0.20784, 0.33293, 0.54133, 0.88977", \
            "0.032508, 0.091412, 0.13472, 0.20817, 0.33288, 0.54165, 0.88898", \
            "0.039265, 0.094801, 0.13711, 0.20969, 0.33347, 0.54099, 0.8895", \
            "0.050179, 0.10227, 0.14215, 0.21315, 0.3357, 0.54292, 0.88875", \
            "0.069441, 0.11764, 0.15373, 0.22063, 0.34038, 0.54611, 0.89149", \
            "0.10044, 0.14597, 0.17859, 0.23864, 0.351, 0.55257, 0.89692" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0068833, 0.0074161, 0.0075745, 0.0076863, 0.0077576, 0.0077857, 0.0073753", \
            "0.0066624, 0.0071461, 0.0072922, 0.0074167, 0.0075017, 0.0075438, 0.0072976", \
            "0.0065957, 0.0070344, 0.007183, 0.0073134, 0.0074012, 0.0074347, 0.0066604", \
            "0.0065608, 0.0069068, 0.0070526, 0.0072038, 0.0073267, 0.0073624, 0.0066636", \
            "0.0066943, 0.0068854, 0.007004, 0.0071388, 0.0073094, 0.0074282, 0.0072198", \
            "0.0072742, 0.0071794, 0.0072662, 0.0073728, 0.0075146, 0.0076972, 0.0078592", \
            "0.0088884, 0.0084389, 0.0084537, 0.0085023, 0.0085882, 0.0087253, 0.008897" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012266, 0.012973, 0.013098, 0.01322, 0.013286, 0.013351, 0.013387", \
            "0.011991, 0.012654, 0.012822, 0.012961, 0.013065, 0.013142, 0.0132", \
            "0.011931, 0.012505, 0.012679, 0.012836, 0.012964, 0.013058, 0.01313", \
            "0.011953, 0.012404, 0.012573, 0.012744, 0.012893, 0.013012, 0.013103", \
            "0.012278, 0.012496, 0.012655, 0.012813, 0.012972, 0.013112, 0.013225", \
            "0.012978, 0.013003, 0.013106, 0.013243, 0.013398, 0.013553, 0.013691", \
            "0.014904, 0.014511, 0.014536, 0.014605, 0.014715, 0.014849, 0.014986" \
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
            "0.14341, 0.20677, 0.24058, 0.29357, 0.3808, 0.52401, 0.76294", \
            "0.18142, 0.24486, 0.27872, 0.33205, 0.41927, 0.5634, 0.80204", \
            "0.21462, 0.27905, 0.31298, 0.36611, 0.45295, 0.59659, 0.83646", \
            "0.2682, 0.33553, 0.36972, 0.42299, 0.50997, 0.65343, 0.89185", \
            "0.34614, 0.41981, 0.45487, 0.50855, 0.59522, 0.73876, 0.9772", \
            "0.44266, 0.5314, 0.56909, 0.62367, 0.71023, 0.85335, 1.0917", \
            "0.53298, 0.64775, 0.69367, 0.75394, 0.84176, 0.98285, 1.2216" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040807, 0.09821, 0.13948, 0.21062, 0.3343, 0.54081, 0.88491", \
            "0.039878, 0.098078, 0.14014, 0.21191, 0.33198, 0.53956, 0.88493", \
            "0.042871, 0.09939, 0.14024, 0.21055, 0.33466, 0.53795, 0.88472", \
            "0.049148, 0.10351, 0.14313, 0.21238, 0.33276, 0.53566, 0.87738", \
            "0.062566, 0.11184, 0.15019, 0.21709, 0.33548, 0.53731, 0.87795", \
            "0.086942, 0.13329, 0.16689, 0.2282, 0.34148, 0.54098, 0.88038", \
            "0.12894, 0.18172, 0.20896, 0.25957, 0.36214, 0.55415, 0.89219" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.008366, 0.0089262, 0.009095, 0.0092298, 0.0093323, 0.0093668, 0.009113", \
            "0.0083557, 0.0088456, 0.0090072, 0.0091698, 0.0092858, 0.0093506, 0.0091087", \
            "0.008353, 0.00879, 0.0089422, 0.0091154, 0.0092372, 0.0093042, 0.0085558", \
            "0.0083697, 0.008704, 0.008837, 0.0090359, 0.0091811, 0.0092588, 0.0086076", \
            "0.0084696, 0.0086411, 0.0087132, 0.0089109, 0.0090806, 0.0092599, 0.0090126", \
            "0.0087528, 0.0086239, 0.0086175, 0.0088087, 0.0089089, 0.0091498, 0.0093301", \
            "0.0095583, 0.0088186, 0.0086756, 0.0087713, 0.0087912, 0.0089575, 0.00914" \
          );
        }
      }
    }
  }
}
