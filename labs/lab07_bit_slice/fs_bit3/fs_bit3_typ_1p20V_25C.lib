library (fs_bit3_typ_1p20V_25C) {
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
  operating_conditions (fs_bit3_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_bit3_typ_1p20V_25C;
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
  cell (fs_bit3) {
    area : 217.73;
    cell_footprint : "fs_bit3";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 5.6029e+07;
    leakage_power () {
      value : 485.7;
      when : "!CLK&!A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.34;
      when : "!CLK&!A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.34;
      when : "!CLK&!A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.45;
      when : "!CLK&!A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.45;
      when : "!CLK&!A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&!A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.45;
      when : "!CLK&A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 458.55;
      when : "!CLK&A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 448.12;
      when : "!CLK&A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 454.2;
      when : "!CLK&A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&A2&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&A1&A2&!IQ)|(!(A0&A1&A2)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.013934;
      rise_capacitance : 0.013731;
      fall_capacitance : 0.014136;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.004385;
      rise_capacitance : 0.004419;
      fall_capacitance : 0.0043509;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0047345;
      rise_capacitance : 0.0047687;
      fall_capacitance : 0.0047003;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0043701;
      rise_capacitance : 0.0044042;
      fall_capacitance : 0.0043359;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0058309;
      rise_capacitance : 0.005831;
      fall_capacitance : 0.0058308;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.005829;
      rise_capacitance : 0.005828;
      fall_capacitance : 0.0058299;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15891, 0.2171, 0.25687, 0.32251, 0.43209, 0.61459, 0.91841", \
            "0.1952, 0.25443, 0.29446, 0.36035, 0.46997, 0.65245, 0.95618", \
            "0.21903, 0.27907, 0.31919, 0.385, 0.49468, 0.67723, 0.98114", \
            "0.25347, 0.31439, 0.35487, 0.42088, 0.53075, 0.71319, 1.0171", \
            "0.30256, 0.36466, 0.40549, 0.4717, 0.58175, 0.76459, 1.0682", \
            "0.38117, 0.44532, 0.48648, 0.55303, 0.66309, 0.84572, 1.1493", \
            "0.50693, 0.57728, 0.62007, 0.68786, 0.79887, 0.98149, 1.285" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10406, 0.18487, 0.23859, 0.32823, 0.48087, 0.73889, 1.1727", \
            "0.10542, 0.18518, 0.23858, 0.32819, 0.48108, 0.73915, 1.1719", \
            "0.10637, 0.18565, 0.23894, 0.32841, 0.48058, 0.73715, 1.1729", \
            "0.10799, 0.18614, 0.23945, 0.32872, 0.48079, 0.73723, 1.1702", \
            "0.11085, 0.18699, 0.23976, 0.32882, 0.48063, 0.73709, 1.1673", \
            "0.12105, 0.19192, 0.24224, 0.32913, 0.4797, 0.73854, 1.1683", \
            "0.14407, 0.20702, 0.25458, 0.33736, 0.48321, 0.7352, 1.1672" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15699, 0.32147, 0.43152, 0.6137, 0.90579, 1.4017, 2.2161", \
            "0.20752, 0.3818, 0.49934, 0.69063, 1.0044, 1.5248, 2.3858", \
            "0.25134, 0.42794, 0.54724, 0.74107, 1.0599, 1.5845, 2.4575", \
            "0.32824, 0.5123, 0.63235, 0.82651, 1.1478, 1.6744, 2.5457", \
            "0.45671, 0.66093, 0.78764, 0.98573, 1.3055, 1.8281, 2.6905", \
            "0.6696, 0.91262, 1.0591, 1.2785, 1.6185, 2.1512, 3.0089", \
            "1.027, 1.3347, 1.5091, 1.7758, 2.1704, 2.7625, 3.666" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23172, 0.43381, 0.57301, 0.80268, 1.177, 1.8205, 2.8752", \
            "0.25279, 0.46381, 0.61111, 0.85367, 1.2575, 1.9291, 3.0433", \
            "0.27149, 0.47623, 0.62317, 0.86911, 1.2773, 1.9562, 3.0857", \
            "0.31159, 0.50349, 0.64372, 0.88361, 1.2913, 1.9717, 3.1019", \
            "0.38688, 0.56941, 0.70175, 0.92386, 1.31, 1.9738, 3.0867", \
            "0.51887, 0.70842, 0.83842, 1.0519, 1.4158, 2.0399, 3.1159", \
            "0.72966, 0.95773, 1.0964, 1.3204, 1.6828, 2.2896, 3.3128" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022079, 0.02189, 0.022007, 0.022378, 0.023225, 0.02484, 0.027282", \
            "0.020446, 0.020463, 0.020576, 0.021017, 0.021931, 0.023525, 0.025982", \
            "0.020025, 0.02012, 0.020268, 0.020697, 0.021595, 0.023178, 0.025678", \
            "0.019812, 0.020023, 0.020206, 0.020709, 0.021637, 0.023166, 0.025588", \
            "0.020209, 0.020421, 0.020564, 0.021262, 0.022296, 0.023713, 0.026462", \
            "0.02168, 0.022015, 0.022083, 0.022862, 0.023987, 0.025554, 0.028774", \
            "0.025067, 0.025651, 0.025863, 0.026708, 0.027833, 0.029435, 0.032546" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020056, 0.024015, 0.026427, 0.030566, 0.036405, 0.047179, 0.063867", \
            "0.019942, 0.02394, 0.026614, 0.030812, 0.03729, 0.048306, 0.065729", \
            "0.020609, 0.024299, 0.026974, 0.031246, 0.037874, 0.048684, 0.066666", \
            "0.022305, 0.0256, 0.027993, 0.032178, 0.038837, 0.049524, 0.066672", \
            "0.02565, 0.028595, 0.030754, 0.034737, 0.040667, 0.050998, 0.067986", \
            "0.031453, 0.034385, 0.036516, 0.040503, 0.045915, 0.055427, 0.071043", \
            "0.041387, 0.045134, 0.047177, 0.051553, 0.056904, 0.066263, 0.080872" \
          );
        }
      }
      timing () {
        related_pin : "PRE_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22148, 0.44206, 0.59346, 0.84271, 1.2577, 1.9475, 3.0955", \
            "0.27513, 0.49099, 0.64089, 0.88906, 1.3033, 1.9922, 3.1391", \
            "0.33614, 0.54672, 0.69431, 0.93939, 1.3503, 2.038, 3.1838", \
            "0.46024, 0.66732, 0.81109, 1.0507, 1.4561, 2.1374, 3.2788", \
            "0.69747, 0.91346, 1.0571, 1.292, 1.6868, 2.3522, 3.4791", \
            "1.143, 1.3839, 1.5376, 1.7802, 2.1744, 2.8252, 3.9231", \
            "1.984, 2.2677, 2.4425, 2.7126, 3.1352, 3.8019, 4.8826" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34574, 0.60579, 0.7838, 1.0758, 1.5608, 2.3591, 3.6777", \
            "0.35486, 0.60761, 0.7846, 1.0763, 1.5603, 2.3575, 3.6783", \
            "0.37602, 0.61802, 0.79053, 1.0779, 1.5614, 2.3566, 3.6757", \
            "0.43013, 0.65612, 0.81996, 1.0953, 1.5688, 2.3585, 3.679", \
            "0.54255, 0.75844, 0.91105, 1.1688, 1.6189, 2.3858, 3.6867", \
            "0.74618, 0.97351, 1.1231, 1.3698, 1.7863, 2.5051, 3.752", \
            "1.1035, 1.3629, 1.5271, 1.7832, 2.1985, 2.8816, 4.0428" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053622, 0.072471, 0.085183, 0.10576, 0.1392, 0.19479, 0.28648", \
            "0.055382, 0.073259, 0.085756, 0.10623, 0.13952, 0.19492, 0.28661", \
            "0.05821, 0.075183, 0.087241, 0.1072, 0.1401, 0.19531, 0.28672", \
            "0.064734, 0.080593, 0.091972, 0.11073, 0.14287, 0.19721, 0.28806", \
            "0.078103, 0.093234, 0.10376, 0.12135, 0.15142, 0.20342, 0.29209", \
            "0.10323, 0.11922, 0.12951, 0.14642, 0.17442, 0.22254, 0.30648", \
            "0.14941, 0.16805, 0.17947, 0.19698, 0.22501, 0.2706, 0.34789" \
          );
        }
      }
      timing () {
        related_pin : "CLR";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10854, 0.21336, 0.28364, 0.39924, 0.58687, 0.89421, 1.4007", \
            "0.15538, 0.26061, 0.33156, 0.44651, 0.63446, 0.94073, 1.4459", \
            "0.1995, 0.30811, 0.37923, 0.49416, 0.68254, 0.98909, 1.4916", \
            "0.27806, 0.39795, 0.47252, 0.58951, 0.77818, 1.0856, 1.5881", \
            "0.41365, 0.55522, 0.63987, 0.76777, 0.96548, 1.2766, 1.7797", \
            "0.64836, 0.82224, 0.92476, 1.0757, 1.3009, 1.6379, 2.1582", \
            "1.0434, 1.2759, 1.404, 1.5885, 1.8669, 2.2663, 2.8507" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15238, 0.27902, 0.35903, 0.48688, 0.69134, 1.0277, 1.58", \
            "0.1629, 0.28349, 0.36339, 0.49003, 0.6955, 1.0289, 1.58", \
            "0.1832, 0.29526, 0.37137, 0.49494, 0.699, 1.0327, 1.5799", \
            "0.22737, 0.33042, 0.40102, 0.51665, 0.71181, 1.0399, 1.5866", \
            "0.30605, 0.40687, 0.4731, 0.58158, 0.7635, 1.0734, 1.6044", \
            "0.43767, 0.5428, 0.61015, 0.71927, 0.89411, 1.1864, 1.685", \
            "0.62456, 0.76465, 0.84394, 0.95628, 1.1453, 1.4389, 1.9212" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033582, 0.03783, 0.04035, 0.044729, 0.05126, 0.061889, 0.079556", \
            "0.034143, 0.038288, 0.040983, 0.045147, 0.051795, 0.062214, 0.079614", \
            "0.035172, 0.039046, 0.041585, 0.045746, 0.052444, 0.062925, 0.080092", \
            "0.037386, 0.041041, 0.04345, 0.047346, 0.053707, 0.06426, 0.081029", \
            "0.041563, 0.045115, 0.047513, 0.051228, 0.057252, 0.067177, 0.083526", \
            "0.049239, 0.052955, 0.055211, 0.058974, 0.064934, 0.074408, 0.089967", \
            "0.061597, 0.066814, 0.069335, 0.07297, 0.079448, 0.089242, 0.10463" \
          );
        }
      }
    }
    pin (BN) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20787, 0.25289, 0.27625, 0.3117, 0.36851, 0.46216, 0.61744", \
            "0.24449, 0.28945, 0.31287, 0.34833, 0.40526, 0.49898, 0.65309", \
            "0.26825, 0.31337, 0.33676, 0.37216, 0.42903, 0.52216, 0.67703", \
            "0.30281, 0.34775, 0.3711, 0.40665, 0.46348, 0.55673, 0.71126", \
            "0.35205, 0.39694, 0.42028, 0.45561, 0.51268, 0.60573, 0.76058", \
            "0.4323, 0.47764, 0.501, 0.53642, 0.59341, 0.68628, 0.8414", \
            "0.56145, 0.60813, 0.63183, 0.66755, 0.7246, 0.81769, 0.97176" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032668, 0.069358, 0.09355, 0.13517, 0.20768, 0.33161, 0.54088", \
            "0.032244, 0.069242, 0.093511, 0.13526, 0.20767, 0.3317, 0.54022", \
            "0.032207, 0.069188, 0.093494, 0.13503, 0.20791, 0.3314, 0.53978", \
            "0.033093, 0.069323, 0.09354, 0.13517, 0.20793, 0.33144, 0.5396", \
            "0.033391, 0.06927, 0.093497, 0.13522, 0.20797, 0.33237, 0.53996", \
            "0.034879, 0.069755, 0.093702, 0.13526, 0.20765, 0.33178, 0.54002", \
            "0.036996, 0.071469, 0.095411, 0.1364, 0.2082, 0.33181, 0.53965" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22017, 0.28554, 0.31522, 0.3567, 0.41812, 0.51364, 0.66759", \
            "0.27254, 0.33906, 0.36937, 0.41157, 0.47376, 0.56967, 0.72405", \
            "0.31705, 0.38412, 0.41453, 0.45692, 0.51919, 0.6153, 0.76936", \
            "0.39561, 0.46408, 0.4949, 0.53765, 0.60021, 0.69624, 0.85022", \
            "0.52676, 0.59886, 0.63036, 0.67398, 0.73708, 0.83338, 0.98773", \
            "0.744, 0.82455, 0.85811, 0.90304, 0.96736, 1.0645, 1.2187", \
            "1.1072, 1.1971, 1.2333, 1.2828, 1.3499, 1.4483, 1.6033" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060937, 0.10157, 0.12656, 0.1679, 0.24055, 0.36666, 0.58124", \
            "0.062125, 0.10469, 0.12967, 0.1708, 0.24302, 0.36862, 0.58424", \
            "0.063378, 0.10585, 0.12989, 0.17185, 0.24363, 0.36937, 0.58299", \
            "0.067107, 0.10904, 0.13276, 0.17366, 0.24365, 0.36699, 0.58476", \
            "0.074974, 0.1153, 0.13785, 0.17739, 0.24685, 0.36923, 0.58196", \
            "0.084904, 0.1258, 0.14793, 0.18627, 0.25385, 0.37651, 0.58601", \
            "0.09934, 0.14168, 0.16379, 0.19917, 0.26479, 0.38163, 0.59041" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023519, 0.024157, 0.024406, 0.024662, 0.024898, 0.025109, 0.025286", \
            "0.021886, 0.022528, 0.022777, 0.023078, 0.023305, 0.023538, 0.023742", \
            "0.021465, 0.022092, 0.022328, 0.022644, 0.022867, 0.023125, 0.023343", \
            "0.021252, 0.021882, 0.022095, 0.022454, 0.022663, 0.022968, 0.023205", \
            "0.021649, 0.022248, 0.022409, 0.022871, 0.023044, 0.023431, 0.023724", \
            "0.02312, 0.023681, 0.023766, 0.024368, 0.02449, 0.025018, 0.025409", \
            "0.026507, 0.0269, 0.026958, 0.027543, 0.027654, 0.02819, 0.02859" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018616, 0.01842, 0.018491, 0.018612, 0.018746, 0.018889, 0.018907", \
            "0.018502, 0.018127, 0.018167, 0.01823, 0.018331, 0.018515, 0.018502", \
            "0.019169, 0.018696, 0.018708, 0.018708, 0.018761, 0.018967, 0.018954", \
            "0.020865, 0.020231, 0.020207, 0.020122, 0.02012, 0.020364, 0.02027", \
            "0.02421, 0.023394, 0.023292, 0.023015, 0.022834, 0.023273, 0.022885", \
            "0.030013, 0.029154, 0.028981, 0.02841, 0.027946, 0.028496, 0.028111", \
            "0.039947, 0.038734, 0.038444, 0.037818, 0.037226, 0.037633, 0.037078" \
          );
        }
      }
    }
  }
}
