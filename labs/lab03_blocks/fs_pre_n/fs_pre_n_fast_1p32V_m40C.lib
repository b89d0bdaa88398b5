library (fs_pre_n_fast_1p32V_m40C) {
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
  operating_conditions (fs_pre_n_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_pre_n_fast_1p32V_m40C;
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
    cell_leakage_power : 6.9276e+06;
    leakage_power () {
      value : 346.57;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 348.3;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 2.771e+07;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 192.68;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0046312;
      rise_capacitance : 0.0046956;
      fall_capacitance : 0.0045669;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0021596;
      rise_capacitance : 0.0021834;
      fall_capacitance : 0.0021358;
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
            "0.064486, 0.091692, 0.1059, 0.12778, 0.16305, 0.2218, 0.31886", \
            "0.08748, 0.11538, 0.12972, 0.1517, 0.18704, 0.24521, 0.34213", \
            "0.10437, 0.13347, 0.14809, 0.17023, 0.20577, 0.26396, 0.36052", \
            "0.13082, 0.16219, 0.17732, 0.19987, 0.2355, 0.29382, 0.39045", \
            "0.17169, 0.2072, 0.2235, 0.24673, 0.28277, 0.34105, 0.43783", \
            "0.23469, 0.27588, 0.29458, 0.32009, 0.35763, 0.4169, 0.51368", \
            "0.33144, 0.38028, 0.40296, 0.43288, 0.47426, 0.53634, 0.63624" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017352, 0.042192, 0.059501, 0.088981, 0.13852, 0.2241, 0.36701", \
            "0.019064, 0.043332, 0.060062, 0.088837, 0.13829, 0.22422, 0.3661", \
            "0.021245, 0.045015, 0.061765, 0.089796, 0.139, 0.2228, 0.36487", \
            "0.025726, 0.048779, 0.06446, 0.092078, 0.14059, 0.22368, 0.36431", \
            "0.033137, 0.056149, 0.071005, 0.097188, 0.14349, 0.22539, 0.36577", \
            "0.04431, 0.068694, 0.082922, 0.10742, 0.15159, 0.23295, 0.36861", \
            "0.063348, 0.090318, 0.10489, 0.12813, 0.16925, 0.24511, 0.38238" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046066, 0.070379, 0.084393, 0.10699, 0.14423, 0.2058, 0.30839", \
            "0.072124, 0.097329, 0.11147, 0.13409, 0.1713, 0.23293, 0.33549", \
            "0.088105, 0.11449, 0.12877, 0.15148, 0.18868, 0.25037, 0.35283", \
            "0.10914, 0.13799, 0.15263, 0.17532, 0.21271, 0.27423, 0.37665", \
            "0.13441, 0.16751, 0.183, 0.20604, 0.24316, 0.30488, 0.40708", \
            "0.16127, 0.20046, 0.21785, 0.24244, 0.28027, 0.34202, 0.444", \
            "0.18265, 0.22936, 0.25035, 0.27842, 0.31857, 0.38181, 0.48525" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011842, 0.037182, 0.055141, 0.085309, 0.13678, 0.22241, 0.36473", \
            "0.014984, 0.038433, 0.055936, 0.085801, 0.13654, 0.22259, 0.36566", \
            "0.017646, 0.04023, 0.057238, 0.086726, 0.1372, 0.22226, 0.36519", \
            "0.023188, 0.043806, 0.059796, 0.08843, 0.13817, 0.22363, 0.36532", \
            "0.029766, 0.0512, 0.065669, 0.092566, 0.14062, 0.22478, 0.36643", \
            "0.042999, 0.063617, 0.077025, 0.10156, 0.147, 0.22814, 0.3694", \
            "0.060645, 0.084799, 0.098024, 0.12, 0.16073, 0.23996, 0.37779" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010782, 0.011354, 0.011591, 0.011802, 0.011926, 0.012016, 0.012036", \
            "0.010612, 0.010894, 0.011116, 0.011327, 0.011489, 0.011607, 0.011646", \
            "0.010935, 0.010935, 0.011118, 0.011337, 0.011566, 0.011704, 0.011743", \
            "0.012141, 0.011604, 0.011705, 0.011869, 0.012103, 0.012313, 0.012477", \
            "0.015334, 0.014022, 0.013961, 0.013999, 0.014133, 0.014331, 0.014598", \
            "0.022483, 0.019862, 0.019602, 0.019473, 0.019469, 0.019576, 0.019743", \
            "0.037292, 0.032864, 0.032236, 0.031782, 0.03149, 0.031354, 0.03139" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019261, 0.020402, 0.020669, 0.020877, 0.021024, 0.021126, 0.021197", \
            "0.019319, 0.019969, 0.020249, 0.020523, 0.020749, 0.020923, 0.021046", \
            "0.019884, 0.020223, 0.020461, 0.020726, 0.020977, 0.021184, 0.021337", \
            "0.021429, 0.021282, 0.02144, 0.021654, 0.021895, 0.02212, 0.02231", \
            "0.02504, 0.024022, 0.024067, 0.024201, 0.024407, 0.024624, 0.024816", \
            "0.032686, 0.030428, 0.030241, 0.03017, 0.030215, 0.030342, 0.030516", \
            "0.048211, 0.043938, 0.043376, 0.042986, 0.042774, 0.042716, 0.042735" \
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
            "0.063656, 0.090907, 0.10513, 0.12698, 0.16239, 0.2211, 0.3181", \
            "0.092468, 0.12041, 0.13474, 0.15666, 0.19209, 0.2503, 0.34716", \
            "0.11142, 0.14074, 0.15519, 0.17737, 0.21277, 0.27104, 0.36761", \
            "0.13545, 0.1678, 0.18278, 0.20514, 0.24057, 0.29879, 0.3954", \
            "0.15696, 0.19481, 0.21139, 0.23452, 0.27003, 0.328, 0.42467", \
            "0.15202, 0.19785, 0.21812, 0.24471, 0.28164, 0.33899, 0.43466", \
            "0.059309, 0.11443, 0.14054, 0.1747, 0.21886, 0.27863, 0.37263" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017401, 0.042264, 0.059567, 0.088613, 0.13875, 0.22257, 0.36715", \
            "0.019647, 0.043381, 0.060221, 0.088775, 0.13836, 0.22472, 0.36718", \
            "0.02294, 0.045545, 0.061645, 0.08994, 0.13908, 0.22296, 0.36475", \
            "0.028786, 0.050642, 0.06567, 0.092622, 0.14058, 0.22376, 0.36441", \
            "0.040645, 0.061989, 0.075301, 0.099607, 0.14419, 0.22552, 0.36641", \
            "0.060718, 0.083232, 0.096163, 0.1161, 0.15598, 0.23096, 0.36794", \
            "0.095113, 0.12071, 0.13591, 0.15669, 0.18853, 0.25313, 0.38064" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013423, 0.014007, 0.014273, 0.014516, 0.014703, 0.014825, 0.01487", \
            "0.013653, 0.013832, 0.014057, 0.014328, 0.014558, 0.014721, 0.014795", \
            "0.013977, 0.013792, 0.013943, 0.014208, 0.01449, 0.014696, 0.014809", \
            "0.01477, 0.013884, 0.01389, 0.014076, 0.014335, 0.014591, 0.014814", \
            "0.016612, 0.014371, 0.014107, 0.014134, 0.014235, 0.014461, 0.0148", \
            "0.019804, 0.01566, 0.014941, 0.014671, 0.014507, 0.014494, 0.014721", \
            "0.026195, 0.018997, 0.017338, 0.016363, 0.015605, 0.015144, 0.014952" \
          );
        }
      }
    }
  }
}
