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
            "0.14352, 0.20701, 0.2409, 0.29396, 0.38119, 0.52454, 0.76328", \
            "0.18159, 0.24511, 0.27901, 0.33244, 0.41977, 0.56399, 0.80254", \
            "0.21488, 0.27934, 0.3133, 0.36653, 0.45343, 0.59735, 0.83715", \
            "0.26871, 0.33598, 0.37018, 0.42352, 0.51065, 0.65423, 0.89289", \
            "0.3469, 0.42064, 0.45574, 0.5094, 0.59619, 0.73987, 0.97861", \
            "0.44387, 0.53278, 0.57043, 0.62496, 0.71168, 0.85507, 1.0938", \
            "0.53453, 0.64984, 0.69593, 0.75588, 0.84378, 0.98538, 1.2246" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040537, 0.098209, 0.13942, 0.21087, 0.33437, 0.54088, 0.885", \
            "0.039794, 0.097959, 0.14017, 0.21194, 0.33193, 0.53984, 0.88512", \
            "0.042845, 0.099369, 0.14028, 0.21056, 0.33465, 0.53773, 0.88499", \
            "0.049118, 0.10344, 0.14307, 0.21234, 0.33258, 0.53566, 0.88047", \
            "0.063789, 0.11172, 0.14998, 0.2169, 0.33537, 0.53724, 0.87783", \
            "0.088021, 0.13303, 0.16664, 0.22828, 0.34138, 0.54087, 0.88011", \
            "0.12894, 0.18078, 0.20888, 0.25936, 0.36119, 0.55367, 0.89182" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0084112, 0.0089716, 0.0091582, 0.0093213, 0.0094154, 0.0094187, 0.0090958", \
            "0.0084019, 0.0089024, 0.009079, 0.009253, 0.0093949, 0.0094705, 0.0092102", \
            "0.0084052, 0.0088468, 0.0090218, 0.0091954, 0.0093431, 0.0094284, 0.0086864", \
            "0.0084356, 0.0087576, 0.0089233, 0.0091148, 0.0092826, 0.0093841, 0.008694", \
            "0.0085288, 0.0086855, 0.0088122, 0.0089852, 0.0091886, 0.0093658, 0.0091962", \
            "0.0088346, 0.0086631, 0.0087386, 0.008853, 0.009018, 0.0092437, 0.0094424", \
            "0.0096105, 0.0088365, 0.0088184, 0.0088506, 0.0089305, 0.0090677, 0.0092524" \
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
            "0.14853, 0.21187, 0.24559, 0.29857, 0.38588, 0.52884, 0.76813", \
            "0.18197, 0.24541, 0.27921, 0.33246, 0.41957, 0.56359, 0.80211", \
            "0.21163, 0.27599, 0.30988, 0.36294, 0.44971, 0.59328, 0.83417", \
            "0.26134, 0.32847, 0.3628, 0.41616, 0.50316, 0.64662, 0.88512", \
            "0.33947, 0.41218, 0.4476, 0.50163, 0.5887, 0.73242, 0.97096", \
            "0.45385, 0.53769, 0.57545, 0.63077, 0.71839, 0.86283, 1.101", \
            "0.61723, 0.72172, 0.7651, 0.82452, 0.91363, 1.0572, 1.2966" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040639, 0.098298, 0.13998, 0.21042, 0.33337, 0.54089, 0.88483", \
            "0.039925, 0.098099, 0.14014, 0.21197, 0.33195, 0.53993, 0.88513", \
            "0.041895, 0.099159, 0.14024, 0.21063, 0.33484, 0.53944, 0.88312", \
            "0.046713, 0.10259, 0.14309, 0.21245, 0.33261, 0.53576, 0.87816", \
            "0.057379, 0.10984, 0.14895, 0.21716, 0.33604, 0.53764, 0.87807", \
            "0.076021, 0.12608, 0.16219, 0.22745, 0.34114, 0.54119, 0.87979", \
            "0.10739, 0.15865, 0.19014, 0.24741, 0.35611, 0.5488, 0.88653" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10051, 0.15948, 0.19446, 0.25088, 0.34472, 0.5003, 0.7588", \
            "0.13997, 0.19926, 0.23424, 0.29069, 0.38474, 0.54009, 0.79895", \
            "0.17094, 0.23127, 0.26643, 0.32297, 0.41654, 0.57191, 0.83165", \
            "0.21866, 0.28161, 0.3169, 0.37359, 0.46727, 0.62243, 0.8806", \
            "0.28616, 0.35424, 0.39025, 0.44709, 0.54062, 0.69599, 0.95415", \
            "0.3729, 0.4519, 0.48897, 0.54632, 0.64033, 0.79512, 1.0534", \
            "0.47415, 0.57072, 0.61196, 0.67102, 0.76468, 0.91888, 1.177" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028658, 0.089723, 0.13378, 0.20799, 0.33301, 0.54178, 0.8898", \
            "0.029411, 0.089992, 0.13405, 0.20795, 0.33297, 0.54126, 0.8898", \
            "0.032369, 0.091435, 0.13481, 0.20813, 0.33251, 0.5412, 0.88937", \
            "0.038152, 0.094797, 0.13719, 0.20972, 0.33358, 0.54104, 0.889", \
            "0.05034, 0.10219, 0.14232, 0.21331, 0.33578, 0.54308, 0.88875", \
            "0.071053, 0.11769, 0.15333, 0.22098, 0.34009, 0.5467, 0.89174", \
            "0.098986, 0.14606, 0.1789, 0.23857, 0.3512, 0.55226, 0.89694" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.006904, 0.0074371, 0.0075856, 0.0076852, 0.0077328, 0.007736, 0.0074347", \
            "0.0066472, 0.0071271, 0.0072688, 0.0073831, 0.0074552, 0.0074779, 0.0072047", \
            "0.0065653, 0.006999, 0.0071426, 0.0072674, 0.0073462, 0.0073645, 0.0065999", \
            "0.0065146, 0.0068564, 0.0069995, 0.0071466, 0.0072619, 0.0072868, 0.0065783", \
            "0.0066352, 0.0068225, 0.0069407, 0.0070717, 0.0072392, 0.0073537, 0.0070351", \
            "0.0071973, 0.007109, 0.0071886, 0.0072956, 0.0074369, 0.0076216, 0.0077738", \
            "0.0088391, 0.0083802, 0.0083646, 0.0084048, 0.008491, 0.0086184, 0.0087998" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012363, 0.01319, 0.013292, 0.01339, 0.013451, 0.013481, 0.01351", \
            "0.01219, 0.012841, 0.013001, 0.013126, 0.013217, 0.013281, 0.013327", \
            "0.012116, 0.01268, 0.012849, 0.012996, 0.013112, 0.013194, 0.013254", \
            "0.012117, 0.012561, 0.012729, 0.012893, 0.013034, 0.013143, 0.013222", \
            "0.012412, 0.012655, 0.012793, 0.012948, 0.013104, 0.013239, 0.013343", \
            "0.01315, 0.013168, 0.013266, 0.013396, 0.013543, 0.013691, 0.01382", \
            "0.014961, 0.014596, 0.014622, 0.014697, 0.014813, 0.014954, 0.015098" \
          );
        }
      }
    }
  }
}
