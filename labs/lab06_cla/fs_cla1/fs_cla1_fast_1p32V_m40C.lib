library (fs_cla1_fast_1p32V_m40C) {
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
  operating_conditions (fs_cla1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_cla1_fast_1p32V_m40C;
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
  cell (fs_cla1) {
    area : 105.24;
    cell_footprint : "fs_cla1";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 7.9819e+05;
    leakage_power () {
      value : 282.55;
      when : "!CLK&!A0";
    }
    leakage_power () {
      value : 3.1923e+06;
      when : "!CLK&A0";
    }
    leakage_power () {
      value : 104.78;
      when : "CLK&!A0";
    }
    leakage_power () {
      value : 87.143;
      when : "CLK&A0";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0074303;
      rise_capacitance : 0.007431;
      fall_capacitance : 0.0074297;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0040026;
      rise_capacitance : 0.0040593;
      fall_capacitance : 0.0039459;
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
            "0.03042, 0.098637, 0.14609, 0.22503, 0.35837, 0.58244, 0.9509", \
            "0.0483, 0.13255, 0.18203, 0.26263, 0.39808, 0.62415, 1.0008", \
            "0.054454, 0.15842, 0.21257, 0.29647, 0.43313, 0.66078, 1.0387", \
            "0.054424, 0.1947, 0.26004, 0.35459, 0.49915, 0.7298, 1.1102", \
            "0.030807, 0.23516, 0.32181, 0.44022, 0.60823, 0.8575, 1.2481", \
            "-0.055905, 0.25675, 0.38086, 0.54305, 0.7601, 1.0589, 1.4915", \
            "-0.29528, 0.19746, 0.38717, 0.62324, 0.9286, 1.3241, 1.8582" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021247, 0.12103, 0.19101, 0.30618, 0.49956, 0.82536, 1.3578", \
            "0.034212, 0.13047, 0.19767, 0.31225, 0.50801, 0.83635, 1.3814", \
            "0.045233, 0.14657, 0.21143, 0.32162, 0.51762, 0.84549, 1.3851", \
            "0.066549, 0.18093, 0.24511, 0.35128, 0.53405, 0.85581, 1.3969", \
            "0.10361, 0.24377, 0.31345, 0.42153, 0.59771, 0.89932, 1.4234", \
            "0.16884, 0.35523, 0.43838, 0.55578, 0.73964, 1.0317, 1.5304", \
            "0.28942, 0.5544, 0.65438, 0.79526, 0.99847, 1.3108, 1.8022" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.068607, 0.1121, 0.13944, 0.18418, 0.25847, 0.3819, 0.58783", \
            "0.085559, 0.13077, 0.15833, 0.20301, 0.27714, 0.40072, 0.60709", \
            "0.096752, 0.14347, 0.17129, 0.21612, 0.29033, 0.41348, 0.61878", \
            "0.11251, 0.16172, 0.18993, 0.23516, 0.30951, 0.4327, 0.63758", \
            "0.1328, 0.18716, 0.21606, 0.26149, 0.33625, 0.45976, 0.66478", \
            "0.15691, 0.22047, 0.25112, 0.29837, 0.37442, 0.49829, 0.70376", \
            "0.1773, 0.25622, 0.2912, 0.34201, 0.42191, 0.54943, 0.7587" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020966, 0.072067, 0.10842, 0.16918, 0.27248, 0.44467, 0.72917", \
            "0.0221, 0.072444, 0.10838, 0.16916, 0.27208, 0.44339, 0.73087", \
            "0.023187, 0.072675, 0.10858, 0.1691, 0.27143, 0.44403, 0.73038", \
            "0.026069, 0.07361, 0.10888, 0.16916, 0.27138, 0.44256, 0.72831", \
            "0.030087, 0.07716, 0.11119, 0.16977, 0.2715, 0.44228, 0.72774", \
            "0.040631, 0.085714, 0.11824, 0.17569, 0.27512, 0.44386, 0.7298", \
            "0.053987, 0.10223, 0.13389, 0.18997, 0.28808, 0.45443, 0.73608" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014237, 0.013989, 0.013782, 0.013599, 0.013414, 0.012796, 0.013197", \
            "0.014078, 0.013808, 0.013593, 0.013401, 0.01322, 0.012417, 0.012957", \
            "0.014086, 0.013771, 0.013562, 0.013369, 0.013188, 0.012496, 0.012875", \
            "0.014184, 0.013757, 0.013542, 0.013361, 0.013176, 0.012333, 0.01269", \
            "0.01438, 0.013767, 0.013543, 0.013368, 0.013228, 0.012885, 0.012518", \
            "0.01446, 0.013852, 0.013583, 0.013379, 0.013238, 0.013129, 0.012995", \
            "0.014442, 0.014044, 0.013732, 0.013483, 0.013261, 0.013108, 0.01305" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020821, 0.019644, 0.019665, 0.019702, 0.019748, 0.019795, 0.019838", \
            "0.019633, 0.018691, 0.018832, 0.018961, 0.019083, 0.019182, 0.019253", \
            "0.019428, 0.018499, 0.018681, 0.018845, 0.019001, 0.019124, 0.019204", \
            "0.01992, 0.018891, 0.01911, 0.019305, 0.019507, 0.019664, 0.019752", \
            "0.022133, 0.020882, 0.021095, 0.021289, 0.021546, 0.021758, 0.021863", \
            "0.027772, 0.026173, 0.026299, 0.026421, 0.026696, 0.026974, 0.0271", \
            "0.039731, 0.037792, 0.037729, 0.037732, 0.037981, 0.038294, 0.038495" \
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
            "0.066276, 0.10999, 0.13718, 0.18185, 0.25594, 0.37888, 0.58602", \
            "0.089145, 0.13376, 0.16113, 0.20561, 0.27954, 0.40333, 0.60833", \
            "0.10155, 0.14703, 0.17463, 0.21923, 0.29334, 0.41631, 0.62114", \
            "0.11317, 0.16005, 0.18774, 0.2327, 0.30686, 0.43011, 0.63498", \
            "0.11013, 0.16081, 0.18862, 0.23336, 0.30772, 0.4308, 0.63547", \
            "0.056574, 0.11728, 0.14622, 0.19118, 0.26474, 0.38842, 0.59219", \
            "-0.12964, -0.051398, -0.017522, 0.029975, 0.10312, 0.22381, 0.42807" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020844, 0.071801, 0.1084, 0.16953, 0.27239, 0.44328, 0.73085", \
            "0.022239, 0.072645, 0.10875, 0.16928, 0.27212, 0.44423, 0.73081", \
            "0.024322, 0.073641, 0.1096, 0.17003, 0.27211, 0.44416, 0.72898", \
            "0.02868, 0.075546, 0.11092, 0.17113, 0.27316, 0.44382, 0.72915", \
            "0.037019, 0.079819, 0.11372, 0.17288, 0.27426, 0.44553, 0.72972", \
            "0.051785, 0.092914, 0.12297, 0.17763, 0.27676, 0.44725, 0.73165", \
            "0.075517, 0.12279, 0.14759, 0.19409, 0.28578, 0.44884, 0.73407" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014168, 0.014575, 0.014625, 0.014669, 0.014699, 0.014726, 0.014749", \
            "0.014053, 0.014467, 0.014547, 0.014625, 0.014662, 0.014707, 0.014747", \
            "0.014049, 0.014402, 0.014494, 0.014596, 0.014638, 0.014698, 0.014754", \
            "0.01405, 0.014308, 0.014409, 0.014552, 0.014595, 0.014687, 0.014774", \
            "0.014218, 0.014239, 0.014321, 0.014512, 0.014537, 0.014678, 0.014827", \
            "0.014802, 0.014337, 0.014355, 0.014575, 0.014534, 0.014723, 0.014959", \
            "0.016278, 0.014876, 0.014708, 0.01478, 0.014653, 0.01483, 0.014986" \
          );
        }
      }
    }
  }
}
