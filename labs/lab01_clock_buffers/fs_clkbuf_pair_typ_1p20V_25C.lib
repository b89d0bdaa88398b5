library (fs_clkbuf_pair_typ_1p20V_25C) {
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
  operating_conditions (fs_clkbuf_pair_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_clkbuf_pair_typ_1p20V_25C;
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
  cell (fs_clkbuf_pair) {
    area : 101.61;
    cell_footprint : "fs_clkbuf_pair";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1949.9;
    leakage_power () {
      value : 2109.9;
      when : "!B7&!CLK";
    }
    leakage_power () {
      value : 1876;
      when : "!B7&CLK";
    }
    leakage_power () {
      value : 2098.7;
      when : "B7&!CLK";
    }
    leakage_power () {
      value : 1715.1;
      when : "B7&CLK";
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.0042076;
      rise_capacitance : 0.0043009;
      fall_capacitance : 0.0041142;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0079347;
      rise_capacitance : 0.0077649;
      fall_capacitance : 0.0081044;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLKB) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK & B7";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23673, 0.24804, 0.25419, 0.26343, 0.27789, 0.30131, 0.33973", \
            "0.26745, 0.27877, 0.28492, 0.29417, 0.30865, 0.332, 0.37032", \
            "0.29143, 0.30275, 0.30891, 0.31812, 0.33263, 0.35584, 0.39415", \
            "0.32856, 0.33986, 0.34603, 0.35525, 0.36977, 0.39307, 0.43121", \
            "0.38305, 0.39436, 0.40053, 0.40975, 0.42421, 0.44745, 0.48582", \
            "0.46191, 0.47325, 0.4794, 0.48864, 0.50307, 0.52644, 0.56499", \
            "0.5787, 0.59, 0.59616, 0.60539, 0.61983, 0.64309, 0.68135" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016102, 0.024846, 0.031269, 0.041973, 0.060958, 0.093772, 0.14926", \
            "0.016104, 0.024901, 0.031318, 0.042232, 0.061306, 0.093765, 0.14894", \
            "0.016094, 0.024888, 0.031317, 0.042203, 0.061429, 0.093152, 0.14793", \
            "0.016112, 0.024954, 0.031223, 0.042167, 0.061218, 0.093876, 0.1483", \
            "0.016088, 0.02496, 0.031316, 0.042238, 0.060942, 0.094306, 0.14835", \
            "0.016066, 0.024986, 0.031194, 0.042185, 0.060988, 0.094057, 0.14832", \
            "0.016177, 0.024923, 0.031302, 0.04217, 0.061168, 0.093621, 0.14933" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21403, 0.2259, 0.23246, 0.24221, 0.25723, 0.28109, 0.32007", \
            "0.24355, 0.25542, 0.26197, 0.27169, 0.28671, 0.31068, 0.34975", \
            "0.26324, 0.2751, 0.28165, 0.29138, 0.30643, 0.33026, 0.36917", \
            "0.2912, 0.30304, 0.3096, 0.31935, 0.33437, 0.35817, 0.39723", \
            "0.32738, 0.33921, 0.34575, 0.35548, 0.37053, 0.39444, 0.43349", \
            "0.36941, 0.3813, 0.38786, 0.39761, 0.41267, 0.4366, 0.47545", \
            "0.41064, 0.42245, 0.42899, 0.43873, 0.45378, 0.47767, 0.5166" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015693, 0.024834, 0.031122, 0.041647, 0.059626, 0.090193, 0.1419", \
            "0.015585, 0.024808, 0.031091, 0.04162, 0.059606, 0.090147, 0.14184", \
            "0.015588, 0.024805, 0.031156, 0.041672, 0.059617, 0.090004, 0.14164", \
            "0.015588, 0.024847, 0.03112, 0.041663, 0.059605, 0.090145, 0.14171", \
            "0.015585, 0.024857, 0.031162, 0.041606, 0.059594, 0.090188, 0.14183", \
            "0.015741, 0.024903, 0.031193, 0.041722, 0.059663, 0.09016, 0.14196", \
            "0.015496, 0.024702, 0.031056, 0.041534, 0.059579, 0.090134, 0.14175" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13457, 0.13596, 0.13659, 0.13751, 0.13813, 0.13876, 0.13917", \
            "0.1336, 0.13488, 0.13552, 0.13628, 0.13706, 0.13768, 0.13809", \
            "0.13347, 0.13473, 0.13538, 0.13615, 0.13696, 0.13765, 0.13805", \
            "0.13375, 0.13504, 0.13568, 0.13646, 0.13724, 0.13791, 0.13845", \
            "0.13506, 0.13633, 0.13698, 0.13775, 0.13852, 0.13914, 0.13962", \
            "0.13891, 0.14019, 0.14083, 0.14158, 0.14232, 0.14292, 0.14338", \
            "0.14762, 0.14884, 0.1495, 0.15021, 0.15095, 0.15155, 0.15197" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14122, 0.14292, 0.14373, 0.14499, 0.1455, 0.14616, 0.14661", \
            "0.14012, 0.14181, 0.14262, 0.14355, 0.14438, 0.14504, 0.14549", \
            "0.13995, 0.14164, 0.14244, 0.14334, 0.14418, 0.14484, 0.1453", \
            "0.14016, 0.14183, 0.14262, 0.14351, 0.14435, 0.14502, 0.14549", \
            "0.14156, 0.14317, 0.14395, 0.14483, 0.14568, 0.14637, 0.14686", \
            "0.14503, 0.14666, 0.14747, 0.14839, 0.14928, 0.15, 0.15052", \
            "0.15387, 0.15556, 0.15639, 0.15733, 0.15824, 0.15898, 0.1595" \
          );
        }
      }
      timing () {
        related_pin : "B7";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24053, 0.25183, 0.25798, 0.26722, 0.28169, 0.3051, 0.34364", \
            "0.26893, 0.28023, 0.28641, 0.29562, 0.31014, 0.33339, 0.37198", \
            "0.29145, 0.30276, 0.30893, 0.31813, 0.33265, 0.35589, 0.3942", \
            "0.32689, 0.3382, 0.34435, 0.35358, 0.36807, 0.39141, 0.42964", \
            "0.37973, 0.39104, 0.39721, 0.40643, 0.42088, 0.4443, 0.48252", \
            "0.45722, 0.46855, 0.47472, 0.48395, 0.49845, 0.52175, 0.56022", \
            "0.57349, 0.5848, 0.59095, 0.6002, 0.61463, 0.63807, 0.67663" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016168, 0.024973, 0.031309, 0.041979, 0.06113, 0.093682, 0.14854", \
            "0.016176, 0.024943, 0.031276, 0.042169, 0.061275, 0.093999, 0.14923", \
            "0.016068, 0.024892, 0.031319, 0.042207, 0.061431, 0.093148, 0.14796", \
            "0.016095, 0.024977, 0.031174, 0.042146, 0.061028, 0.093638, 0.14834", \
            "0.016205, 0.024971, 0.031315, 0.042238, 0.06096, 0.094256, 0.14876", \
            "0.016043, 0.024917, 0.031269, 0.042156, 0.0613, 0.093483, 0.14937", \
            "0.016171, 0.024941, 0.031311, 0.042187, 0.061007, 0.093911, 0.1483" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21721, 0.22908, 0.23565, 0.24541, 0.26046, 0.28438, 0.32343", \
            "0.24838, 0.26026, 0.26682, 0.27657, 0.29163, 0.31558, 0.35441", \
            "0.26969, 0.28157, 0.28812, 0.2979, 0.31293, 0.33687, 0.3757", \
            "0.30029, 0.31217, 0.31874, 0.32848, 0.34356, 0.36737, 0.40638", \
            "0.34077, 0.35263, 0.3592, 0.36896, 0.38403, 0.40797, 0.44689", \
            "0.38845, 0.40032, 0.40689, 0.41665, 0.43171, 0.45554, 0.49467", \
            "0.43904, 0.4509, 0.45746, 0.46722, 0.48227, 0.5062, 0.54529" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015551, 0.024816, 0.031117, 0.041707, 0.059652, 0.09019, 0.14199", \
            "0.015617, 0.024805, 0.031154, 0.041678, 0.059598, 0.090152, 0.14198", \
            "0.015668, 0.024868, 0.031139, 0.041643, 0.059511, 0.09006, 0.14172", \
            "0.015493, 0.024822, 0.031153, 0.041637, 0.059585, 0.090026, 0.1417", \
            "0.015507, 0.024803, 0.031115, 0.041655, 0.059647, 0.090106, 0.14189", \
            "0.015624, 0.02482, 0.031109, 0.041707, 0.059578, 0.090137, 0.14182", \
            "0.015655, 0.024857, 0.03113, 0.041649, 0.059615, 0.090207, 0.14184" \
          );
        }
      }
      internal_power () {
        related_pin : "B7";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.071663, 0.072855, 0.073498, 0.074136, 0.075041, 0.075703, 0.076261", \
            "0.071204, 0.072479, 0.073123, 0.073902, 0.07467, 0.075332, 0.075806", \
            "0.071126, 0.072379, 0.073028, 0.073807, 0.074628, 0.075359, 0.075835", \
            "0.071142, 0.072426, 0.073074, 0.073844, 0.07464, 0.075365, 0.07597", \
            "0.07152, 0.072795, 0.073446, 0.074221, 0.075024, 0.075702, 0.076231", \
            "0.073071, 0.074338, 0.074983, 0.075742, 0.076524, 0.077192, 0.077737", \
            "0.07695, 0.078202, 0.078852, 0.079608, 0.080396, 0.081059, 0.081546" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.077351, 0.079074, 0.080187, 0.080737, 0.081769, 0.082518, 0.083052", \
            "0.076984, 0.078689, 0.079523, 0.08045, 0.081391, 0.082136, 0.082674", \
            "0.076975, 0.078675, 0.079509, 0.080451, 0.081365, 0.082108, 0.082641", \
            "0.077178, 0.078891, 0.079724, 0.080665, 0.081581, 0.08234, 0.082859", \
            "0.077938, 0.079651, 0.080479, 0.081419, 0.082328, 0.083072, 0.083606", \
            "0.079792, 0.081505, 0.082329, 0.083266, 0.084178, 0.084919, 0.085447", \
            "0.083889, 0.08559, 0.086412, 0.087349, 0.088259, 0.088996, 0.089525" \
          );
        }
      }
    }
    pin (CLKSTA) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14461, 0.15593, 0.16209, 0.17133, 0.18577, 0.20921, 0.24777", \
            "0.1801, 0.19141, 0.19756, 0.20681, 0.2213, 0.24451, 0.28278", \
            "0.20672, 0.21802, 0.22417, 0.23343, 0.24786, 0.27126, 0.30945", \
            "0.24793, 0.25928, 0.26544, 0.27467, 0.2891, 0.31238, 0.35088", \
            "0.30854, 0.31991, 0.32609, 0.33533, 0.34974, 0.37315, 0.4117", \
            "0.39495, 0.40648, 0.41269, 0.42192, 0.43639, 0.45964, 0.49812", \
            "0.51752, 0.52937, 0.53567, 0.54497, 0.55948, 0.58285, 0.62107" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016128, 0.024924, 0.03131, 0.042193, 0.06107, 0.093885, 0.14828", \
            "0.016143, 0.024927, 0.031225, 0.041986, 0.060957, 0.093467, 0.14831", \
            "0.016192, 0.024997, 0.031191, 0.041992, 0.060844, 0.093187, 0.148", \
            "0.016158, 0.025094, 0.031396, 0.042026, 0.061268, 0.093345, 0.14804", \
            "0.016522, 0.025207, 0.031421, 0.042228, 0.061028, 0.093737, 0.14854", \
            "0.016987, 0.025672, 0.03182, 0.042578, 0.061152, 0.093325, 0.1486", \
            "0.018145, 0.026607, 0.032588, 0.043159, 0.061513, 0.093873, 0.1494" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14785, 0.15972, 0.16629, 0.17606, 0.19113, 0.21506, 0.25406", \
            "0.18092, 0.1928, 0.19936, 0.20911, 0.22415, 0.248, 0.28693", \
            "0.20461, 0.21649, 0.22304, 0.2328, 0.24787, 0.27176, 0.31063", \
            "0.23946, 0.25133, 0.25789, 0.26764, 0.28273, 0.30654, 0.34556", \
            "0.28717, 0.29905, 0.30562, 0.31538, 0.33047, 0.3543, 0.39335", \
            "0.34762, 0.35956, 0.36615, 0.37592, 0.39099, 0.41495, 0.45388", \
            "0.41858, 0.43073, 0.4374, 0.44723, 0.46235, 0.48641, 0.52543" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015691, 0.02485, 0.031122, 0.041684, 0.059579, 0.090062, 0.14186", \
            "0.015587, 0.024852, 0.031127, 0.041621, 0.059542, 0.090106, 0.14176", \
            "0.01567, 0.024806, 0.031169, 0.041614, 0.05965, 0.090021, 0.1417", \
            "0.015809, 0.024883, 0.031204, 0.04169, 0.059647, 0.090062, 0.14172", \
            "0.01592, 0.025034, 0.031348, 0.041767, 0.059679, 0.09014, 0.14175", \
            "0.016184, 0.025341, 0.031555, 0.04199, 0.059852, 0.090194, 0.14178", \
            "0.017164, 0.026147, 0.032272, 0.042476, 0.060181, 0.090478, 0.1421" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058675, 0.059904, 0.060564, 0.061408, 0.062137, 0.062809, 0.063348", \
            "0.057966, 0.059244, 0.059892, 0.060692, 0.061494, 0.062148, 0.062629", \
            "0.057834, 0.059073, 0.059718, 0.060492, 0.061319, 0.062041, 0.062587", \
            "0.05793, 0.059149, 0.059782, 0.060532, 0.061337, 0.062063, 0.062696", \
            "0.058571, 0.059715, 0.060313, 0.061032, 0.061806, 0.062533, 0.063138", \
            "0.060495, 0.061498, 0.062049, 0.062744, 0.063502, 0.064208, 0.064817", \
            "0.065203, 0.065983, 0.066467, 0.067094, 0.067817, 0.068538, 0.069172" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.068613, 0.070323, 0.071152, 0.072002, 0.072909, 0.073734, 0.074215", \
            "0.068001, 0.069684, 0.070512, 0.071452, 0.072358, 0.073097, 0.073625", \
            "0.067869, 0.06953, 0.070345, 0.071266, 0.072176, 0.072921, 0.073457", \
            "0.067961, 0.069591, 0.070395, 0.071315, 0.072224, 0.072979, 0.073532", \
            "0.068756, 0.070308, 0.071072, 0.071972, 0.07288, 0.073655, 0.074236", \
            "0.070527, 0.071925, 0.072646, 0.07351, 0.074421, 0.075233, 0.075867", \
            "0.075282, 0.07646, 0.07711, 0.077926, 0.078827, 0.079679, 0.080389" \
          );
        }
      }
    }
  }
}
