library (fs_c2mos_n_slow_1p08V_125C) {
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
  operating_conditions (fs_c2mos_n_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_c2mos_n_slow_1p08V_125C;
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
  cell (fs_c2mos_n) {
    area : 54.432;
    cell_footprint : "fs_c2mos_n";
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
      value : 1919.4;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 1132.2;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 733.13;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0018483;
      rise_capacitance : 0.0017944;
      fall_capacitance : 0.0019022;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0038122;
      rise_capacitance : 0.0039514;
      fall_capacitance : 0.0036731;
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
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14354, 0.20701, 0.2409, 0.29396, 0.38119, 0.52454, 0.76328", \
            "0.18159, 0.24511, 0.27901, 0.33244, 0.41977, 0.56399, 0.80254", \
            "0.21488, 0.27934, 0.3133, 0.36653, 0.45343, 0.59735, 0.83715", \
            "0.26865, 0.33598, 0.37018, 0.42352, 0.51065, 0.65423, 0.89289", \
            "0.34697, 0.42065, 0.45575, 0.50937, 0.59615, 0.73994, 0.97848", \
            "0.44339, 0.53266, 0.57029, 0.6249, 0.7116, 0.85506, 1.0938", \
            "0.5352, 0.64984, 0.69596, 0.75596, 0.84384, 0.98537, 1.2244" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040848, 0.098209, 0.13942, 0.21087, 0.33437, 0.54088, 0.885", \
            "0.039794, 0.097959, 0.14017, 0.21194, 0.33193, 0.53984, 0.88512", \
            "0.042858, 0.099369, 0.14028, 0.21056, 0.33465, 0.53773, 0.88499", \
            "0.049078, 0.10344, 0.14307, 0.21234, 0.33258, 0.53566, 0.88047", \
            "0.062244, 0.1117, 0.14996, 0.2169, 0.33539, 0.53724, 0.87788", \
            "0.088267, 0.13297, 0.16666, 0.22832, 0.34137, 0.54087, 0.88011", \
            "0.12878, 0.18096, 0.20892, 0.25898, 0.36115, 0.55319, 0.89178" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0084116, 0.0089716, 0.0091582, 0.0093213, 0.0094154, 0.0094187, 0.0090958", \
            "0.0084019, 0.0089024, 0.009079, 0.009253, 0.0093949, 0.0094705, 0.0092102", \
            "0.0084053, 0.0088468, 0.0090218, 0.0091954, 0.0093431, 0.0094284, 0.0086864", \
            "0.0084343, 0.0087573, 0.0089233, 0.0091127, 0.0092826, 0.0093841, 0.008694", \
            "0.0085465, 0.0086961, 0.008821, 0.0089765, 0.0091962, 0.0093409, 0.0091897", \
            "0.0088441, 0.0086664, 0.0087369, 0.0088524, 0.0090234, 0.0092437, 0.0094424", \
            "0.0096454, 0.0088577, 0.0088096, 0.00883, 0.0089078, 0.0090612, 0.0092545" \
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
            "0.1485, 0.21187, 0.24559, 0.29857, 0.38588, 0.52884, 0.76813", \
            "0.18197, 0.24541, 0.27921, 0.33246, 0.41957, 0.56359, 0.80211", \
            "0.2116, 0.27599, 0.30988, 0.36294, 0.44971, 0.59328, 0.83417", \
            "0.26135, 0.32847, 0.3628, 0.41616, 0.50316, 0.64662, 0.88512", \
            "0.33975, 0.41218, 0.4476, 0.50163, 0.5887, 0.73242, 0.97096", \
            "0.4537, 0.53758, 0.57537, 0.63074, 0.71834, 0.86276, 1.101", \
            "0.61726, 0.72153, 0.76491, 0.82445, 0.91332, 1.0573, 1.2961" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040559, 0.098298, 0.13998, 0.21042, 0.33337, 0.54089, 0.88483", \
            "0.039925, 0.098099, 0.14014, 0.21197, 0.33195, 0.53993, 0.88513", \
            "0.041852, 0.099159, 0.14024, 0.21063, 0.33484, 0.53944, 0.88312", \
            "0.046697, 0.10259, 0.14309, 0.21245, 0.33261, 0.53576, 0.87816", \
            "0.056738, 0.10984, 0.14895, 0.21716, 0.33604, 0.53764, 0.87807", \
            "0.077515, 0.12587, 0.16196, 0.22744, 0.34115, 0.54118, 0.87979", \
            "0.10745, 0.15935, 0.19038, 0.24854, 0.35557, 0.5489, 0.88658" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10051, 0.1595, 0.19447, 0.25102, 0.34465, 0.50042, 0.75859", \
            "0.13997, 0.19926, 0.23424, 0.29069, 0.38474, 0.54009, 0.79895", \
            "0.17093, 0.23124, 0.26638, 0.32295, 0.41653, 0.5718, 0.83049", \
            "0.21869, 0.28151, 0.3168, 0.37358, 0.46722, 0.62258, 0.8808", \
            "0.28615, 0.35432, 0.39015, 0.44723, 0.54061, 0.69607, 0.95441", \
            "0.37315, 0.45177, 0.4889, 0.54624, 0.63982, 0.79542, 1.054", \
            "0.47414, 0.57074, 0.61198, 0.67131, 0.76458, 0.91853, 1.1772" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028794, 0.089715, 0.13382, 0.20794, 0.33292, 0.54143, 0.88953", \
            "0.029358, 0.089992, 0.13405, 0.20795, 0.33297, 0.54126, 0.8898", \
            "0.032221, 0.091442, 0.13481, 0.20825, 0.33319, 0.54125, 0.88992", \
            "0.038949, 0.094822, 0.1372, 0.20978, 0.33342, 0.54108, 0.88963", \
            "0.050183, 0.10248, 0.14217, 0.21327, 0.33584, 0.54305, 0.88884", \
            "0.069725, 0.11768, 0.15385, 0.22083, 0.34054, 0.54625, 0.89167", \
            "0.10005, 0.14599, 0.17878, 0.23958, 0.35115, 0.55275, 0.89708" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.006905, 0.0074371, 0.0075856, 0.0076852, 0.0077328, 0.007736, 0.0074347", \
            "0.0066482, 0.0071271, 0.0072688, 0.0073831, 0.0074552, 0.0074779, 0.0072047", \
            "0.0065656, 0.006999, 0.0071426, 0.0072674, 0.0073462, 0.0073645, 0.0065999", \
            "0.006514, 0.0068564, 0.0069995, 0.0071466, 0.0072619, 0.0072868, 0.0065783", \
            "0.006634, 0.0068225, 0.0069407, 0.0070717, 0.0072392, 0.0073537, 0.0070351", \
            "0.0072036, 0.0071092, 0.0071955, 0.0072994, 0.007439, 0.0076226, 0.0077749", \
            "0.0088091, 0.0083618, 0.0083751, 0.0084225, 0.0085082, 0.0086422, 0.0088117" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012482, 0.01318, 0.013293, 0.013402, 0.013451, 0.013484, 0.013532", \
            "0.012191, 0.012841, 0.013001, 0.013126, 0.013217, 0.013281, 0.013327", \
            "0.012113, 0.012679, 0.012847, 0.012995, 0.013111, 0.013193, 0.013253", \
            "0.01212, 0.012565, 0.01273, 0.012891, 0.013035, 0.013143, 0.013223", \
            "0.01243, 0.012647, 0.012801, 0.012955, 0.013109, 0.013242, 0.013345", \
            "0.013119, 0.013142, 0.013244, 0.013378, 0.013531, 0.013681, 0.013813", \
            "0.015034, 0.014641, 0.014665, 0.014734, 0.014842, 0.014974, 0.015107" \
          );
        }
      }
    }
  }
}
