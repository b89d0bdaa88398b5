library (fs_c2mos_p_fast_1p32V_m40C) {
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
  operating_conditions (fs_c2mos_p_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_c2mos_p_fast_1p32V_m40C;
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
  cell (fs_c2mos_p) {
    area : 54.432;
    cell_footprint : "fs_c2mos_p";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 6.9277e+06;
    leakage_power () {
      value : 424.3;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 186.35;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 2.771e+07;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 168.71;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0028139;
      rise_capacitance : 0.0028664;
      fall_capacitance : 0.0027614;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0046894;
      rise_capacitance : 0.0046141;
      fall_capacitance : 0.0047648;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047285, 0.070095, 0.083243, 0.10432, 0.13948, 0.19794, 0.29498", \
            "0.076735, 0.1007, 0.11387, 0.13506, 0.17002, 0.22798, 0.32465", \
            "0.096492, 0.12197, 0.1353, 0.15643, 0.1914, 0.24941, 0.34585", \
            "0.12529, 0.15385, 0.16755, 0.18875, 0.2239, 0.28185, 0.37808", \
            "0.1662, 0.19984, 0.21467, 0.23628, 0.27118, 0.32891, 0.42524", \
            "0.22434, 0.2645, 0.28184, 0.30529, 0.34069, 0.39856, 0.49475", \
            "0.30866, 0.35715, 0.37867, 0.40652, 0.44476, 0.50367, 0.60117" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012336, 0.036815, 0.054698, 0.084611, 0.13633, 0.22057, 0.3623", \
            "0.015667, 0.037922, 0.055135, 0.0847, 0.1351, 0.22092, 0.36502", \
            "0.018931, 0.040071, 0.056526, 0.085627, 0.13579, 0.22, 0.36142", \
            "0.023855, 0.044075, 0.059789, 0.087176, 0.13654, 0.22063, 0.36196", \
            "0.032108, 0.052257, 0.066274, 0.091881, 0.13876, 0.22279, 0.36339", \
            "0.044668, 0.065599, 0.078386, 0.10096, 0.14566, 0.22692, 0.36496", \
            "0.063083, 0.088098, 0.10132, 0.12112, 0.16038, 0.23618, 0.37516" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070912, 0.10051, 0.11594, 0.13946, 0.17718, 0.2395, 0.34285", \
            "0.091205, 0.12138, 0.13696, 0.16062, 0.19846, 0.26038, 0.36311", \
            "0.10491, 0.13619, 0.15208, 0.176, 0.21405, 0.27607, 0.37871", \
            "0.12499, 0.15812, 0.17449, 0.19881, 0.23709, 0.29927, 0.40213", \
            "0.15245, 0.18896, 0.20632, 0.2315, 0.27021, 0.33259, 0.43532", \
            "0.18714, 0.22912, 0.24846, 0.27542, 0.31567, 0.37893, 0.48175", \
            "0.22436, 0.27385, 0.29699, 0.32808, 0.37199, 0.43863, 0.54476" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01819, 0.043946, 0.061411, 0.090709, 0.1409, 0.22554, 0.36882", \
            "0.019739, 0.044996, 0.062172, 0.091048, 0.1408, 0.22575, 0.36861", \
            "0.021739, 0.0467, 0.063752, 0.092204, 0.14159, 0.22592, 0.36884", \
            "0.025503, 0.04993, 0.06652, 0.094587, 0.14338, 0.2269, 0.36841", \
            "0.032372, 0.056521, 0.07213, 0.099076, 0.14625, 0.229, 0.37018", \
            "0.043352, 0.068523, 0.083625, 0.10823, 0.15384, 0.23427, 0.37264", \
            "0.061611, 0.088588, 0.10412, 0.12874, 0.17111, 0.24874, 0.3854" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011066, 0.011865, 0.012067, 0.012216, 0.012316, 0.012375, 0.012386", \
            "0.010986, 0.011377, 0.011589, 0.011799, 0.011958, 0.012061, 0.0121", \
            "0.011501, 0.011577, 0.011749, 0.011966, 0.012169, 0.012306, 0.012347", \
            "0.013011, 0.01253, 0.012611, 0.01276, 0.012978, 0.013171, 0.01334", \
            "0.0165, 0.015211, 0.015145, 0.015163, 0.015271, 0.01549, 0.015742", \
            "0.024072, 0.021456, 0.021159, 0.020975, 0.020907, 0.020958, 0.021142", \
            "0.039341, 0.034746, 0.034035, 0.033475, 0.033079, 0.032859, 0.032826" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020524, 0.021281, 0.02157, 0.021797, 0.021979, 0.022094, 0.022173", \
            "0.020423, 0.020853, 0.021127, 0.021392, 0.021609, 0.021767, 0.021875", \
            "0.020687, 0.020862, 0.021105, 0.02137, 0.021612, 0.021797, 0.021927", \
            "0.021815, 0.021484, 0.021652, 0.021876, 0.022119, 0.022337, 0.022496", \
            "0.025108, 0.023974, 0.023972, 0.024056, 0.024199, 0.02437, 0.024533", \
            "0.031874, 0.029474, 0.029313, 0.029276, 0.029353, 0.029513, 0.029657", \
            "0.04613, 0.042048, 0.041516, 0.041154, 0.040964, 0.040917, 0.040978" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.069077, 0.098678, 0.11413, 0.13771, 0.17555, 0.23776, 0.34059", \
            "0.094898, 0.12496, 0.14054, 0.16426, 0.20214, 0.2641, 0.36712", \
            "0.11086, 0.14187, 0.15764, 0.18157, 0.21954, 0.2816, 0.38431", \
            "0.1287, 0.16179, 0.17791, 0.20203, 0.24013, 0.30231, 0.40514", \
            "0.1366, 0.17452, 0.19166, 0.2164, 0.25444, 0.31655, 0.41904", \
            "0.10407, 0.14928, 0.16945, 0.19651, 0.23529, 0.29691, 0.39879", \
            "-0.044711, 0.0093835, 0.0352, 0.068692, 0.11272, 0.1752, 0.27556" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018306, 0.043853, 0.061372, 0.090651, 0.14073, 0.22575, 0.36896", \
            "0.019709, 0.045129, 0.062235, 0.091047, 0.14077, 0.22587, 0.36869", \
            "0.02282, 0.04701, 0.063708, 0.092423, 0.14178, 0.22595, 0.3687", \
            "0.029144, 0.051314, 0.067282, 0.094826, 0.14336, 0.2272, 0.36872", \
            "0.039116, 0.061617, 0.075947, 0.10067, 0.14733, 0.2299, 0.37031", \
            "0.060874, 0.0815, 0.094653, 0.11629, 0.15694, 0.2349, 0.37301", \
            "0.093826, 0.1179, 0.13129, 0.1509, 0.18432, 0.25185, 0.38085" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017453, 0.018231, 0.018588, 0.018944, 0.019241, 0.019456, 0.019576", \
            "0.017624, 0.017991, 0.018299, 0.018667, 0.019049, 0.019381, 0.019615", \
            "0.017911, 0.017912, 0.01816, 0.0185, 0.018891, 0.019259, 0.019552", \
            "0.018616, 0.017936, 0.018061, 0.01832, 0.018681, 0.019076, 0.01942", \
            "0.020316, 0.018387, 0.018299, 0.018373, 0.018601, 0.018943, 0.019291", \
            "0.024077, 0.019531, 0.019167, 0.018959, 0.019073, 0.019188, 0.01935", \
            "0.029651, 0.022576, 0.021218, 0.020312, 0.019747, 0.019475, 0.019448" \
          );
        }
      }
    }
  }
}
