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
      value : 1926.3;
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
            "0.10327, 0.15649, 0.18838, 0.24067, 0.3268, 0.47001, 0.70897", \
            "0.14462, 0.19837, 0.23036, 0.28231, 0.36935, 0.51281, 0.75231", \
            "0.17894, 0.23385, 0.26586, 0.31782, 0.40415, 0.54747, 0.78885", \
            "0.23335, 0.29169, 0.32392, 0.37577, 0.46208, 0.60533, 0.84378", \
            "0.31451, 0.38016, 0.41283, 0.46468, 0.55134, 0.69398, 0.93234", \
            "0.42968, 0.50848, 0.54313, 0.59546, 0.6811, 0.82511, 1.0625", \
            "0.58699, 0.68741, 0.72791, 0.78347, 0.86951, 1.0117, 1.249" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02875, 0.086799, 0.13051, 0.20384, 0.32824, 0.53504, 0.87971", \
            "0.029282, 0.086682, 0.13011, 0.20377, 0.32648, 0.5352, 0.87885", \
            "0.032716, 0.087997, 0.13074, 0.20298, 0.32715, 0.5345, 0.87315", \
            "0.040883, 0.09192, 0.13337, 0.20414, 0.3261, 0.53003, 0.87385", \
            "0.053619, 0.10013, 0.13829, 0.20726, 0.32804, 0.53146, 0.87187", \
            "0.07343, 0.11735, 0.15084, 0.21533, 0.33431, 0.53574, 0.8742", \
            "0.10912, 0.15211, 0.18115, 0.23576, 0.34481, 0.54122, 0.88482" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1642, 0.23565, 0.27342, 0.33187, 0.4267, 0.5832, 0.84226", \
            "0.19603, 0.26753, 0.30536, 0.36379, 0.45884, 0.61454, 0.87411", \
            "0.22275, 0.29492, 0.33288, 0.39138, 0.48605, 0.64196, 0.90189", \
            "0.26615, 0.34073, 0.37921, 0.43816, 0.5331, 0.68902, 0.94763", \
            "0.33135, 0.41055, 0.45013, 0.50981, 0.60537, 0.76173, 1.0205", \
            "0.41946, 0.50805, 0.54956, 0.61083, 0.70695, 0.86356, 1.1224", \
            "0.52801, 0.63416, 0.68025, 0.74521, 0.8433, 0.99897, 1.257" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043935, 0.1051, 0.14768, 0.21927, 0.34207, 0.54983, 0.89811", \
            "0.042832, 0.10509, 0.14769, 0.21954, 0.34198, 0.54989, 0.89712", \
            "0.045344, 0.10632, 0.14822, 0.21947, 0.34237, 0.54958, 0.89708", \
            "0.04886, 0.10958, 0.15102, 0.22173, 0.34297, 0.54931, 0.89726", \
            "0.058072, 0.11596, 0.15688, 0.22579, 0.34663, 0.55129, 0.89664", \
            "0.076119, 0.13003, 0.16839, 0.23501, 0.35229, 0.55529, 0.89957", \
            "0.10327, 0.15907, 0.19306, 0.25569, 0.36607, 0.56387, 0.90572" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0073019, 0.0078915, 0.0079978, 0.0080705, 0.0081162, 0.0081205, 0.0078462", \
            "0.0070306, 0.0075367, 0.0076627, 0.0077682, 0.0078376, 0.0078592, 0.0075643", \
            "0.0069417, 0.0073834, 0.007526, 0.0076434, 0.0077285, 0.0077706, 0.0070384", \
            "0.006978, 0.0072807, 0.0074183, 0.0075625, 0.0076842, 0.0077328, 0.0069973", \
            "0.0072449, 0.0073901, 0.0074941, 0.0076242, 0.0077803, 0.0079121, 0.0076777", \
            "0.0080063, 0.0079244, 0.007998, 0.0080968, 0.0082285, 0.0083884, 0.0085784", \
            "0.010262, 0.0094289, 0.0094362, 0.0094802, 0.0095634, 0.0096908, 0.0098701" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012758, 0.013388, 0.013574, 0.013699, 0.0138, 0.013865, 0.013916", \
            "0.012602, 0.01319, 0.013371, 0.013519, 0.013629, 0.013703, 0.013759", \
            "0.012556, 0.013084, 0.013264, 0.013423, 0.013547, 0.013634, 0.013697", \
            "0.012532, 0.012964, 0.013139, 0.01331, 0.013452, 0.013559, 0.013633", \
            "0.012651, 0.01291, 0.013061, 0.013228, 0.013385, 0.013515, 0.013613", \
            "0.013126, 0.01313, 0.013239, 0.013381, 0.013537, 0.013685, 0.013807", \
            "0.014708, 0.014199, 0.014238, 0.014334, 0.014474, 0.014628, 0.014813" \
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
            "0.15915, 0.23066, 0.26854, 0.32697, 0.42165, 0.57748, 0.83659", \
            "0.19479, 0.26627, 0.30415, 0.36285, 0.4576, 0.61348, 0.87179", \
            "0.22595, 0.29799, 0.33596, 0.39454, 0.48927, 0.64574, 0.90392", \
            "0.27504, 0.34919, 0.38756, 0.44641, 0.54143, 0.69748, 0.95604", \
            "0.34414, 0.42233, 0.4613, 0.52076, 0.61586, 0.77221, 1.0311", \
            "0.4222, 0.51129, 0.5518, 0.61187, 0.70706, 0.86316, 1.122", \
            "0.47351, 0.58386, 0.62961, 0.69284, 0.78808, 0.94232, 1.2014" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044509, 0.10511, 0.14749, 0.21914, 0.34199, 0.54963, 0.89702", \
            "0.042944, 0.10512, 0.14764, 0.2193, 0.34235, 0.54989, 0.89762", \
            "0.045447, 0.1063, 0.14831, 0.21956, 0.34227, 0.54978, 0.89781", \
            "0.050577, 0.10978, 0.15119, 0.22195, 0.34317, 0.54948, 0.89627", \
            "0.063165, 0.11707, 0.15701, 0.22655, 0.34656, 0.55173, 0.89707", \
            "0.0876, 0.13423, 0.17017, 0.23563, 0.3524, 0.55574, 0.90042", \
            "0.12746, 0.17365, 0.20384, 0.26225, 0.36696, 0.56348, 0.90574" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010929, 0.011621, 0.011866, 0.012093, 0.012254, 0.012327, 0.012371", \
            "0.010923, 0.011538, 0.01179, 0.012045, 0.012261, 0.012406, 0.012475", \
            "0.010922, 0.011459, 0.011705, 0.011969, 0.012209, 0.01239, 0.012495", \
            "0.010949, 0.011359, 0.011588, 0.011852, 0.012107, 0.012324, 0.012477", \
            "0.011069, 0.011277, 0.011464, 0.011706, 0.011968, 0.012212, 0.012404", \
            "0.01136, 0.011248, 0.011379, 0.011577, 0.011818, 0.012067, 0.012288", \
            "0.012334, 0.011408, 0.011447, 0.011571, 0.011771, 0.011989, 0.012189" \
          );
        }
      }
    }
  }
}
