library (fs_c2mos_p_slow_1p08V_125C) {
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
  operating_conditions (fs_c2mos_p_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_c2mos_p_slow_1p08V_125C;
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
    cell_leakage_power : 1114.2;
    leakage_power () {
      value : 1149.2;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 898.62;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 1926.2;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 482.9;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0025432;
      rise_capacitance : 0.0025925;
      fall_capacitance : 0.0024938;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0038132;
      rise_capacitance : 0.003702;
      fall_capacitance : 0.0039244;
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
            "0.10327, 0.15649, 0.18843, 0.2407, 0.327, 0.47043, 0.70959", \
            "0.14462, 0.19837, 0.23036, 0.28231, 0.36935, 0.51281, 0.75231", \
            "0.17893, 0.23385, 0.26586, 0.31782, 0.40415, 0.54756, 0.78666", \
            "0.23344, 0.29167, 0.32392, 0.37577, 0.46208, 0.60533, 0.84378", \
            "0.31475, 0.38023, 0.4128, 0.46469, 0.55138, 0.69394, 0.93229", \
            "0.42908, 0.50851, 0.54314, 0.59555, 0.68115, 0.82515, 1.0626", \
            "0.58651, 0.68748, 0.72799, 0.78353, 0.86945, 1.0118, 1.2502" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028667, 0.086799, 0.13063, 0.20349, 0.32812, 0.53497, 0.87952", \
            "0.029282, 0.086682, 0.13011, 0.20377, 0.32648, 0.5352, 0.87885", \
            "0.032727, 0.087997, 0.13074, 0.20298, 0.32714, 0.53158, 0.88005", \
            "0.039901, 0.09191, 0.13337, 0.20414, 0.3261, 0.53003, 0.87337", \
            "0.052457, 0.10028, 0.13829, 0.20721, 0.32827, 0.53176, 0.87186", \
            "0.074608, 0.11763, 0.15142, 0.21548, 0.33436, 0.53479, 0.87421", \
            "0.10542, 0.15202, 0.18119, 0.23617, 0.34447, 0.5429, 0.88468" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1643, 0.23566, 0.27343, 0.33184, 0.42635, 0.58217, 0.84213", \
            "0.19603, 0.26753, 0.30536, 0.36379, 0.45884, 0.61444, 0.87363", \
            "0.22273, 0.29492, 0.33288, 0.39138, 0.48605, 0.64195, 0.90217", \
            "0.26616, 0.34074, 0.37921, 0.43816, 0.53306, 0.689, 0.94759", \
            "0.33193, 0.41059, 0.45015, 0.50985, 0.60541, 0.76172, 1.0205", \
            "0.41918, 0.50803, 0.54961, 0.61084, 0.70693, 0.86372, 1.1226", \
            "0.52764, 0.63421, 0.68034, 0.74517, 0.84251, 0.99871, 1.2586" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043059, 0.10514, 0.14755, 0.21939, 0.34231, 0.54963, 0.89733", \
            "0.042832, 0.10509, 0.14769, 0.21954, 0.34198, 0.54996, 0.89762", \
            "0.045221, 0.10632, 0.14825, 0.21948, 0.34239, 0.54959, 0.89716", \
            "0.048778, 0.10959, 0.15102, 0.22172, 0.34297, 0.54925, 0.89714", \
            "0.056957, 0.11597, 0.15687, 0.22587, 0.34634, 0.55128, 0.89662", \
            "0.076571, 0.13041, 0.16832, 0.235, 0.3524, 0.55528, 0.89964", \
            "0.10272, 0.15899, 0.19349, 0.2575, 0.366, 0.56418, 0.90577" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.007296, 0.0078915, 0.0079983, 0.0080707, 0.0081173, 0.0081227, 0.0078613", \
            "0.0070308, 0.0075367, 0.0076627, 0.0077682, 0.0078376, 0.0078592, 0.0075643", \
            "0.0069419, 0.0073834, 0.007526, 0.0076434, 0.0077285, 0.0077468, 0.0069628", \
            "0.0069782, 0.0072831, 0.0074185, 0.0075625, 0.0076842, 0.0077328, 0.0070006", \
            "0.0072162, 0.0073878, 0.0074977, 0.007629, 0.0077879, 0.0078905, 0.0077015", \
            "0.0080047, 0.007927, 0.0079916, 0.0080903, 0.0082253, 0.0083819, 0.0085763", \
            "0.0099911, 0.0094295, 0.0094334, 0.0094762, 0.0095591, 0.0096822, 0.0098291" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012755, 0.013388, 0.013574, 0.013703, 0.013799, 0.013866, 0.013906", \
            "0.012601, 0.01319, 0.013371, 0.013519, 0.013629, 0.013703, 0.013758", \
            "0.012555, 0.013084, 0.013264, 0.013424, 0.013547, 0.013634, 0.013696", \
            "0.012528, 0.012964, 0.013139, 0.013311, 0.013453, 0.013559, 0.013633", \
            "0.012666, 0.012918, 0.013067, 0.013232, 0.013388, 0.013518, 0.013613", \
            "0.01314, 0.013126, 0.013235, 0.01338, 0.01354, 0.013686, 0.013809", \
            "0.014778, 0.014201, 0.014249, 0.014357, 0.014517, 0.014688, 0.014785" \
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
            "0.15911, 0.23068, 0.26854, 0.32701, 0.42152, 0.5775, 0.83641", \
            "0.19479, 0.26627, 0.30415, 0.36285, 0.4576, 0.61339, 0.87289", \
            "0.22595, 0.29799, 0.33596, 0.39454, 0.48927, 0.64574, 0.90392", \
            "0.2754, 0.34919, 0.38757, 0.44641, 0.54143, 0.69748, 0.95598", \
            "0.34446, 0.42242, 0.46141, 0.52088, 0.61598, 0.7724, 1.0311", \
            "0.42219, 0.51156, 0.55202, 0.61221, 0.70725, 0.86377, 1.1223", \
            "0.47364, 0.58381, 0.62959, 0.69283, 0.78836, 0.94284, 1.2014" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044029, 0.10505, 0.14749, 0.21919, 0.34211, 0.54983, 0.8975", \
            "0.042944, 0.10512, 0.14764, 0.2193, 0.34235, 0.54995, 0.89737", \
            "0.045422, 0.1063, 0.14831, 0.21956, 0.34227, 0.54978, 0.89781", \
            "0.050606, 0.10978, 0.15119, 0.22199, 0.34318, 0.54948, 0.89736", \
            "0.062308, 0.11709, 0.15698, 0.22637, 0.34667, 0.55174, 0.89709", \
            "0.08678, 0.13494, 0.17004, 0.23564, 0.3525, 0.55572, 0.90042", \
            "0.1282, 0.17369, 0.20415, 0.26228, 0.36695, 0.56404, 0.90578" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010944, 0.011621, 0.011866, 0.012093, 0.012248, 0.012348, 0.012392", \
            "0.010923, 0.011538, 0.01179, 0.012045, 0.012261, 0.012406, 0.012475", \
            "0.010922, 0.011459, 0.011705, 0.011969, 0.012209, 0.01239, 0.012495", \
            "0.01095, 0.011359, 0.011588, 0.011852, 0.012108, 0.012323, 0.012475", \
            "0.011061, 0.011274, 0.011463, 0.011705, 0.011969, 0.012212, 0.012405", \
            "0.011362, 0.011253, 0.011383, 0.011579, 0.011819, 0.012068, 0.012289", \
            "0.012169, 0.011477, 0.011493, 0.011589, 0.011751, 0.011955, 0.012165" \
          );
        }
      }
    }
  }
}
