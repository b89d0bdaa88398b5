library (fs_cla4_typ_1p20V_25C) {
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
  operating_conditions (fs_cla4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_cla4_typ_1p20V_25C;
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
  cell (fs_cla4) {
    area : 116.12;
    cell_footprint : "fs_cla4";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 121.82;
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&!A0&A1&A2&A3";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 134.53;
      when : "!CLK&A0&A1&A2&A3";
    }
    leakage_power () {
      value : 89.303;
      when : "CLK&!A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 89.084;
      when : "CLK&!A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 89.084;
      when : "CLK&!A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 88.7;
      when : "CLK&!A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 89.084;
      when : "CLK&!A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 88.7;
      when : "CLK&!A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 88.7;
      when : "CLK&!A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 87.926;
      when : "CLK&!A0&A1&A2&A3";
    }
    leakage_power () {
      value : 89.084;
      when : "CLK&A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 88.7;
      when : "CLK&A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 88.7;
      when : "CLK&A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 87.926;
      when : "CLK&A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 88.7;
      when : "CLK&A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 87.926;
      when : "CLK&A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 87.926;
      when : "CLK&A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 58.038;
      when : "CLK&A0&A1&A2&A3";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2&A3";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0071542;
      rise_capacitance : 0.0071283;
      fall_capacitance : 0.0071801;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0044672;
      rise_capacitance : 0.0045164;
      fall_capacitance : 0.0044181;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0054251;
      rise_capacitance : 0.0054743;
      fall_capacitance : 0.0053758;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0063322;
      rise_capacitance : 0.0063818;
      fall_capacitance : 0.0062826;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0049372;
      rise_capacitance : 0.0049861;
      fall_capacitance : 0.0048883;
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
            "0.044328, 0.15438, 0.23105, 0.35842, 0.57276, 0.93009, 1.5255", \
            "0.07119, 0.19271, 0.27042, 0.39982, 0.61815, 0.98061, 1.5868", \
            "0.086427, 0.22631, 0.3069, 0.43746, 0.65588, 1.0209, 1.6297", \
            "0.1032, 0.28053, 0.37061, 0.50838, 0.73033, 1.0968, 1.7087", \
            "0.11142, 0.35673, 0.46829, 0.62727, 0.86642, 1.2417, 1.8548", \
            "0.083605, 0.44592, 0.59694, 0.801, 1.0862, 1.5006, 2.1367", \
            "-0.048029, 0.51507, 0.73387, 1.0198, 1.3966, 1.9071, 2.6317" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033246, 0.19146, 0.30315, 0.4869, 0.79371, 1.3032, 2.1473", \
            "0.045063, 0.19808, 0.30972, 0.49287, 0.80612, 1.3237, 2.182", \
            "0.057559, 0.21087, 0.31677, 0.49999, 0.80643, 1.3289, 2.1918", \
            "0.079452, 0.24317, 0.34542, 0.51833, 0.82162, 1.3326, 2.2002", \
            "0.11908, 0.30807, 0.41184, 0.57877, 0.86448, 1.3584, 2.2091", \
            "0.1933, 0.4262, 0.54226, 0.71398, 0.9917, 1.4599, 2.2696", \
            "0.32325, 0.6348, 0.77285, 0.96669, 1.2666, 1.7266, 2.4997" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13081, 0.20032, 0.24212, 0.30921, 0.42134, 0.60694, 0.91456", \
            "0.15832, 0.22879, 0.27078, 0.33833, 0.4505, 0.63653, 0.94392", \
            "0.17915, 0.25142, 0.29375, 0.3614, 0.47315, 0.65869, 0.96751", \
            "0.21079, 0.28685, 0.32984, 0.39796, 0.51, 0.69548, 1.0038", \
            "0.2544, 0.337, 0.38104, 0.44981, 0.56239, 0.74822, 1.0567", \
            "0.30759, 0.40278, 0.44913, 0.5194, 0.63203, 0.81799, 1.1267", \
            "0.36826, 0.48523, 0.53627, 0.61008, 0.72521, 0.91174, 1.2216" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035231, 0.10912, 0.16104, 0.24927, 0.39912, 0.65004, 1.0686", \
            "0.03528, 0.10914, 0.16131, 0.24907, 0.39901, 0.65019, 1.0687", \
            "0.036331, 0.11001, 0.16156, 0.24918, 0.39896, 0.64982, 1.0687", \
            "0.039271, 0.11188, 0.16265, 0.24976, 0.39836, 0.64881, 1.067", \
            "0.044254, 0.11558, 0.16522, 0.25083, 0.39942, 0.64888, 1.0658", \
            "0.056046, 0.12571, 0.17322, 0.25547, 0.40101, 0.64877, 1.0667", \
            "0.076256, 0.1459, 0.18937, 0.26735, 0.40732, 0.65146, 1.0668" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01319, 0.013083, 0.012921, 0.012762, 0.012586, 0.012565, 0.012564", \
            "0.01305, 0.012948, 0.012783, 0.01263, 0.012452, 0.012407, 0.012426", \
            "0.013013, 0.012918, 0.01275, 0.012579, 0.01217, 0.01235, 0.012383", \
            "0.012994, 0.012901, 0.012734, 0.012568, 0.012038, 0.012241, 0.012343", \
            "0.013037, 0.012912, 0.012747, 0.012599, 0.012391, 0.012176, 0.01229", \
            "0.013157, 0.012956, 0.012766, 0.012621, 0.012526, 0.01246, 0.012308", \
            "0.013304, 0.013031, 0.012812, 0.012651, 0.012538, 0.012486, 0.012448" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020713, 0.019892, 0.019952, 0.019995, 0.020049, 0.020112, 0.020184", \
            "0.020094, 0.019351, 0.019426, 0.01953, 0.019627, 0.019726, 0.019817", \
            "0.019733, 0.019045, 0.019151, 0.019292, 0.019412, 0.019533, 0.019629", \
            "0.019397, 0.018748, 0.018877, 0.019061, 0.019207, 0.019352, 0.019452", \
            "0.019384, 0.018694, 0.018818, 0.019043, 0.019204, 0.019376, 0.019472", \
            "0.020379, 0.019531, 0.019607, 0.019862, 0.02004, 0.02023, 0.020312", \
            "0.023499, 0.022471, 0.022475, 0.022686, 0.022854, 0.023073, 0.023169" \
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
            "0.11721, 0.18727, 0.22894, 0.296, 0.40789, 0.59322, 0.89989", \
            "0.14903, 0.21954, 0.26123, 0.3284, 0.43993, 0.62495, 0.93369", \
            "0.17324, 0.24469, 0.28663, 0.35382, 0.46508, 0.65054, 0.95816", \
            "0.20772, 0.28111, 0.32345, 0.39099, 0.50252, 0.68755, 0.99522", \
            "0.24854, 0.32562, 0.36841, 0.43619, 0.54827, 0.73336, 1.0413", \
            "0.27582, 0.36306, 0.40723, 0.47566, 0.58596, 0.77185, 1.0805", \
            "0.23612, 0.345, 0.39299, 0.46354, 0.57521, 0.76068, 1.0686" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034977, 0.10891, 0.16096, 0.24924, 0.39894, 0.65019, 1.0689", \
            "0.034735, 0.10899, 0.16121, 0.24934, 0.39896, 0.64997, 1.0677", \
            "0.036304, 0.11001, 0.1618, 0.24934, 0.39913, 0.64905, 1.069", \
            "0.040423, 0.11229, 0.16369, 0.25085, 0.39924, 0.64982, 1.0686", \
            "0.049506, 0.11671, 0.16651, 0.25315, 0.40119, 0.65046, 1.0669", \
            "0.06326, 0.1286, 0.17467, 0.25786, 0.40389, 0.65306, 1.069", \
            "0.091515, 0.15557, 0.19626, 0.27218, 0.40994, 0.65523, 1.0729" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013746, 0.014043, 0.014112, 0.014145, 0.014174, 0.014202, 0.014232", \
            "0.013686, 0.014041, 0.0141, 0.014132, 0.014164, 0.014203, 0.01424", \
            "0.013634, 0.01401, 0.014077, 0.014109, 0.014149, 0.014196, 0.014238", \
            "0.013574, 0.013972, 0.014043, 0.014064, 0.014122, 0.014183, 0.014235", \
            "0.013542, 0.013958, 0.01402, 0.014005, 0.014086, 0.014169, 0.014253", \
            "0.013616, 0.014017, 0.014046, 0.013962, 0.014076, 0.014177, 0.014298", \
            "0.014027, 0.014149, 0.014108, 0.01397, 0.014046, 0.014147, 0.014274" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11721, 0.1873, 0.22897, 0.29597, 0.40787, 0.59322, 0.90021", \
            "0.1491, 0.21957, 0.26125, 0.32843, 0.43984, 0.62465, 0.93369", \
            "0.17328, 0.24473, 0.28666, 0.35388, 0.46514, 0.65009, 0.95892", \
            "0.20781, 0.28115, 0.32352, 0.39103, 0.50249, 0.68746, 0.99517", \
            "0.24855, 0.3257, 0.36849, 0.43632, 0.54835, 0.73328, 1.0412", \
            "0.27586, 0.3631, 0.40726, 0.47569, 0.586, 0.77189, 1.0806", \
            "0.23616, 0.34504, 0.39303, 0.46358, 0.57525, 0.76073, 1.0686" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035121, 0.10897, 0.16096, 0.24922, 0.39908, 0.65012, 1.0688", \
            "0.034855, 0.10901, 0.16123, 0.24936, 0.39882, 0.64988, 1.0681", \
            "0.036204, 0.11, 0.16183, 0.24929, 0.39897, 0.65, 1.0688", \
            "0.040504, 0.11229, 0.16369, 0.25085, 0.39925, 0.64961, 1.0674", \
            "0.049127, 0.11671, 0.16645, 0.25315, 0.40119, 0.65044, 1.0669", \
            "0.063256, 0.1286, 0.17466, 0.25786, 0.40389, 0.65306, 1.069", \
            "0.091515, 0.15556, 0.19626, 0.27218, 0.40994, 0.65524, 1.0729" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013756, 0.014047, 0.014122, 0.014155, 0.014185, 0.014213, 0.014242", \
            "0.013694, 0.014051, 0.01411, 0.014142, 0.014175, 0.014213, 0.01425", \
            "0.013644, 0.014021, 0.014088, 0.014119, 0.01416, 0.014207, 0.014252", \
            "0.013588, 0.013985, 0.014056, 0.014078, 0.014134, 0.014194, 0.014248", \
            "0.013553, 0.013974, 0.014034, 0.014018, 0.014097, 0.014183, 0.014267", \
            "0.013625, 0.014027, 0.014056, 0.013972, 0.014086, 0.014188, 0.014309", \
            "0.014037, 0.014159, 0.014118, 0.01398, 0.014056, 0.014157, 0.014285" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11725, 0.18735, 0.22902, 0.29601, 0.40791, 0.59328, 0.90038", \
            "0.14919, 0.21963, 0.26132, 0.32851, 0.43988, 0.62481, 0.93374", \
            "0.17336, 0.2448, 0.28674, 0.35396, 0.46522, 0.65015, 0.95896", \
            "0.2079, 0.28123, 0.3236, 0.39111, 0.50257, 0.68756, 0.99526", \
            "0.24863, 0.32579, 0.36858, 0.43642, 0.54844, 0.73338, 1.0413", \
            "0.27599, 0.36321, 0.40738, 0.47581, 0.58613, 0.77202, 1.0807", \
            "0.23631, 0.34518, 0.39318, 0.46372, 0.5754, 0.76089, 1.0688" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035003, 0.10899, 0.16097, 0.24921, 0.3991, 0.65009, 1.0688", \
            "0.034768, 0.10894, 0.16124, 0.24936, 0.39877, 0.64986, 1.0682", \
            "0.036164, 0.10999, 0.16183, 0.24929, 0.399, 0.65004, 1.0688", \
            "0.040521, 0.11229, 0.16369, 0.25086, 0.39925, 0.64946, 1.0673", \
            "0.049113, 0.11671, 0.16646, 0.25315, 0.4012, 0.65045, 1.0669", \
            "0.063242, 0.12859, 0.17464, 0.25787, 0.4039, 0.65307, 1.069", \
            "0.091516, 0.15554, 0.19624, 0.27217, 0.40993, 0.65524, 1.0729" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013782, 0.014073, 0.014151, 0.014185, 0.014215, 0.014243, 0.014272", \
            "0.013721, 0.014079, 0.014139, 0.014172, 0.014204, 0.014243, 0.01428", \
            "0.013671, 0.014049, 0.014116, 0.014148, 0.014189, 0.014237, 0.014282", \
            "0.013616, 0.014013, 0.014085, 0.014107, 0.014163, 0.014224, 0.014278", \
            "0.01358, 0.014002, 0.014062, 0.014047, 0.014128, 0.014213, 0.014297", \
            "0.013653, 0.014055, 0.014085, 0.014001, 0.014115, 0.014217, 0.014338", \
            "0.014064, 0.014187, 0.014146, 0.014009, 0.014085, 0.014186, 0.014314" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11714, 0.18722, 0.22889, 0.29587, 0.40777, 0.59313, 0.90019", \
            "0.14899, 0.21948, 0.26116, 0.32834, 0.43971, 0.62463, 0.93357", \
            "0.17319, 0.24463, 0.28656, 0.35378, 0.46504, 0.64996, 0.95877", \
            "0.20773, 0.28105, 0.32341, 0.39092, 0.50237, 0.68734, 0.99505", \
            "0.24843, 0.32558, 0.36836, 0.43618, 0.5482, 0.73313, 1.041", \
            "0.27568, 0.36294, 0.40711, 0.47553, 0.58583, 0.77171, 1.0804", \
            "0.23594, 0.34484, 0.39282, 0.46337, 0.57504, 0.7605, 1.0684" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035151, 0.10898, 0.16096, 0.24922, 0.3991, 0.6501, 1.0688", \
            "0.034683, 0.10898, 0.16124, 0.24936, 0.39878, 0.64986, 1.0682", \
            "0.036204, 0.11001, 0.16183, 0.24929, 0.39899, 0.65004, 1.0688", \
            "0.040532, 0.11229, 0.16369, 0.25085, 0.39924, 0.64947, 1.0676", \
            "0.049149, 0.11671, 0.16646, 0.25314, 0.40118, 0.65043, 1.0669", \
            "0.063279, 0.12862, 0.1747, 0.25785, 0.40388, 0.65306, 1.069", \
            "0.091516, 0.1556, 0.19628, 0.27219, 0.40994, 0.65523, 1.0729" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014129, 0.014413, 0.014488, 0.014521, 0.014549, 0.014577, 0.014605", \
            "0.014067, 0.01442, 0.014477, 0.014508, 0.014539, 0.014577, 0.014614", \
            "0.014015, 0.014389, 0.014455, 0.014485, 0.014525, 0.014571, 0.014616", \
            "0.013959, 0.014353, 0.014424, 0.014445, 0.0145, 0.014559, 0.014612", \
            "0.013922, 0.014342, 0.014401, 0.014385, 0.014465, 0.014548, 0.014631", \
            "0.013994, 0.014394, 0.014424, 0.014339, 0.014452, 0.014553, 0.014674", \
            "0.014406, 0.014527, 0.014486, 0.014348, 0.014423, 0.014523, 0.01465" \
          );
        }
      }
    }
  }
}
