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
    cell_leakage_power : 1950;
    leakage_power () {
      value : 2109.9;
      when : "!B7&!CLK";
    }
    leakage_power () {
      value : 1876;
      when : "!B7&CLK";
    }
    leakage_power () {
      value : 2098.8;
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
            "0.23702, 0.24828, 0.25441, 0.2636, 0.27806, 0.30139, 0.33965", \
            "0.26745, 0.27877, 0.28492, 0.29417, 0.30865, 0.33199, 0.37046", \
            "0.29146, 0.30279, 0.30895, 0.31815, 0.33261, 0.35584, 0.39409", \
            "0.32874, 0.34001, 0.34618, 0.35537, 0.36988, 0.39318, 0.43132", \
            "0.38312, 0.39437, 0.40053, 0.40976, 0.42423, 0.44744, 0.48578", \
            "0.46217, 0.47346, 0.47962, 0.48884, 0.50333, 0.52669, 0.56503", \
            "0.57902, 0.59028, 0.59645, 0.60569, 0.6201, 0.64349, 0.68171" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016818, 0.024853, 0.031241, 0.042073, 0.061229, 0.093995, 0.14914", \
            "0.016373, 0.024899, 0.031331, 0.04212, 0.061308, 0.093677, 0.14925", \
            "0.016354, 0.024878, 0.031311, 0.042202, 0.061412, 0.093152, 0.14796", \
            "0.016628, 0.024948, 0.031219, 0.042184, 0.061256, 0.093827, 0.14816", \
            "0.016712, 0.024977, 0.031288, 0.041979, 0.061013, 0.0943, 0.14868", \
            "0.016655, 0.025004, 0.031229, 0.042238, 0.061294, 0.093912, 0.14885", \
            "0.016605, 0.024949, 0.031238, 0.042211, 0.060846, 0.093542, 0.14915" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21417, 0.226, 0.23256, 0.24233, 0.25732, 0.28126, 0.32038", \
            "0.24362, 0.25548, 0.26203, 0.27177, 0.28676, 0.31072, 0.34982", \
            "0.26329, 0.27519, 0.28173, 0.29145, 0.30649, 0.33034, 0.36921", \
            "0.29143, 0.30321, 0.30975, 0.31951, 0.33456, 0.35839, 0.39754", \
            "0.32731, 0.33913, 0.34566, 0.35538, 0.37044, 0.39434, 0.43356", \
            "0.36939, 0.38124, 0.3878, 0.39754, 0.41255, 0.43643, 0.47534", \
            "0.41075, 0.42252, 0.42906, 0.43883, 0.45385, 0.47787, 0.51675" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016122, 0.024845, 0.031139, 0.041639, 0.059667, 0.09018, 0.14196", \
            "0.015873, 0.024806, 0.0311, 0.041673, 0.059583, 0.090186, 0.14184", \
            "0.015874, 0.024807, 0.031151, 0.041658, 0.059617, 0.089996, 0.14165", \
            "0.015659, 0.024809, 0.031113, 0.041619, 0.059585, 0.090036, 0.14174", \
            "0.015978, 0.024862, 0.031128, 0.04168, 0.059576, 0.090163, 0.14185", \
            "0.015998, 0.024919, 0.031222, 0.041689, 0.059678, 0.090104, 0.14186", \
            "0.015967, 0.024736, 0.031083, 0.041586, 0.059606, 0.090171, 0.14194" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13495, 0.13611, 0.13702, 0.13736, 0.13824, 0.13887, 0.13948", \
            "0.13368, 0.1349, 0.13552, 0.13628, 0.13705, 0.13768, 0.13809", \
            "0.13365, 0.13483, 0.13549, 0.13626, 0.13706, 0.13776, 0.13818", \
            "0.13401, 0.13531, 0.13595, 0.1367, 0.13748, 0.13812, 0.13867", \
            "0.1352, 0.13648, 0.13713, 0.13789, 0.13866, 0.13928, 0.13975", \
            "0.13924, 0.14044, 0.14106, 0.14181, 0.14255, 0.14315, 0.14362", \
            "0.14792, 0.14915, 0.14979, 0.15049, 0.15124, 0.15182, 0.15223" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14107, 0.14308, 0.14389, 0.14455, 0.14563, 0.14628, 0.14673", \
            "0.14016, 0.14189, 0.1427, 0.14362, 0.14444, 0.14511, 0.14557", \
            "0.14009, 0.14179, 0.14258, 0.14347, 0.1443, 0.14496, 0.14542", \
            "0.14034, 0.14202, 0.1428, 0.14368, 0.14451, 0.14518, 0.14565", \
            "0.14176, 0.14337, 0.14414, 0.145, 0.14585, 0.14654, 0.14703", \
            "0.14531, 0.14694, 0.14773, 0.14862, 0.1495, 0.15021, 0.15072", \
            "0.154, 0.15559, 0.15641, 0.15735, 0.15826, 0.15896, 0.15949" \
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
            "0.24073, 0.25196, 0.25809, 0.26731, 0.2818, 0.30514, 0.34336", \
            "0.26901, 0.28027, 0.28645, 0.29566, 0.31011, 0.3335, 0.37192", \
            "0.29153, 0.30281, 0.30897, 0.31814, 0.33264, 0.35588, 0.39414", \
            "0.32716, 0.33832, 0.34447, 0.3537, 0.36816, 0.39149, 0.42969", \
            "0.37983, 0.39106, 0.39722, 0.4064, 0.42085, 0.44428, 0.48241", \
            "0.4575, 0.46875, 0.47491, 0.48411, 0.49854, 0.52193, 0.56034", \
            "0.57343, 0.58467, 0.59077, 0.60001, 0.61449, 0.63783, 0.67633" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016851, 0.02497, 0.031321, 0.042154, 0.06128, 0.094014, 0.14932", \
            "0.016279, 0.024935, 0.031273, 0.04217, 0.060914, 0.094093, 0.14871", \
            "0.016245, 0.024889, 0.031316, 0.042199, 0.061417, 0.093152, 0.14797", \
            "0.016521, 0.024981, 0.031195, 0.04224, 0.06118, 0.093606, 0.14836", \
            "0.01637, 0.024932, 0.031256, 0.042076, 0.06087, 0.094268, 0.14821", \
            "0.016444, 0.024927, 0.031272, 0.042098, 0.060938, 0.093346, 0.14938", \
            "0.016865, 0.024929, 0.031311, 0.042202, 0.061259, 0.094012, 0.14928" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21746, 0.22927, 0.23582, 0.24559, 0.26064, 0.28459, 0.32368", \
            "0.24846, 0.26031, 0.26687, 0.27664, 0.29168, 0.31556, 0.35449", \
            "0.26985, 0.28166, 0.28822, 0.29795, 0.313, 0.33688, 0.37579", \
            "0.30044, 0.31228, 0.31883, 0.32858, 0.34364, 0.36747, 0.40644", \
            "0.34098, 0.3528, 0.35935, 0.36913, 0.38419, 0.40807, 0.44717", \
            "0.38866, 0.40044, 0.407, 0.41676, 0.4318, 0.45566, 0.49484", \
            "0.43912, 0.4509, 0.45745, 0.46721, 0.48227, 0.50622, 0.54534" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015907, 0.024841, 0.031114, 0.041674, 0.059644, 0.090124, 0.14193", \
            "0.015591, 0.024848, 0.031136, 0.041678, 0.059604, 0.090219, 0.14199", \
            "0.016056, 0.02481, 0.031104, 0.041638, 0.059504, 0.090073, 0.14172", \
            "0.015988, 0.024823, 0.031134, 0.041656, 0.059567, 0.09004, 0.14171", \
            "0.015914, 0.024834, 0.031103, 0.04161, 0.059604, 0.090177, 0.14188", \
            "0.015794, 0.024807, 0.031115, 0.041677, 0.05959, 0.090033, 0.14188", \
            "0.015788, 0.02481, 0.031129, 0.041664, 0.059616, 0.090197, 0.14188" \
          );
        }
      }
      internal_power () {
        related_pin : "B7";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.071373, 0.072952, 0.073433, 0.074076, 0.075059, 0.075731, 0.076253", \
            "0.071204, 0.07247, 0.073111, 0.073891, 0.074657, 0.075319, 0.075798", \
            "0.071151, 0.072372, 0.073032, 0.073801, 0.074632, 0.075372, 0.075856", \
            "0.071137, 0.072453, 0.073093, 0.073866, 0.074662, 0.075343, 0.075968", \
            "0.071496, 0.072791, 0.073466, 0.074224, 0.075028, 0.075712, 0.07625", \
            "0.073189, 0.074447, 0.075011, 0.075775, 0.076566, 0.07723, 0.077748", \
            "0.077091, 0.078362, 0.078919, 0.079674, 0.080464, 0.081116, 0.081604" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.077105, 0.07911, 0.079937, 0.081303, 0.081838, 0.082518, 0.083046", \
            "0.077067, 0.078681, 0.079515, 0.080441, 0.08137, 0.082133, 0.082668", \
            "0.077109, 0.078738, 0.079563, 0.080495, 0.081395, 0.082128, 0.082656", \
            "0.07728, 0.078952, 0.079779, 0.080718, 0.081614, 0.082339, 0.082864", \
            "0.078051, 0.079709, 0.080534, 0.081467, 0.082364, 0.083092, 0.083614", \
            "0.079891, 0.081557, 0.082386, 0.083318, 0.084206, 0.084921, 0.085442", \
            "0.084003, 0.085661, 0.086489, 0.087419, 0.088302, 0.08902, 0.089541" \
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
            "0.14477, 0.15602, 0.16216, 0.17135, 0.1858, 0.20917, 0.24746", \
            "0.18012, 0.19143, 0.19759, 0.20685, 0.22131, 0.24454, 0.28281", \
            "0.20683, 0.21805, 0.22418, 0.23345, 0.24786, 0.2713, 0.30942", \
            "0.24797, 0.25931, 0.26547, 0.27467, 0.28908, 0.31237, 0.35074", \
            "0.30879, 0.32005, 0.32605, 0.33534, 0.34965, 0.37301, 0.41158", \
            "0.39499, 0.4064, 0.41249, 0.42175, 0.43623, 0.45938, 0.49776", \
            "0.51729, 0.52915, 0.5356, 0.54498, 0.55949, 0.58291, 0.62109" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016774, 0.024938, 0.031293, 0.042233, 0.060843, 0.093976, 0.14937", \
            "0.01636, 0.024937, 0.031233, 0.041969, 0.060897, 0.093469, 0.1483", \
            "0.016449, 0.024978, 0.031175, 0.041974, 0.060844, 0.093165, 0.14793", \
            "0.016362, 0.025095, 0.031266, 0.042022, 0.06127, 0.093338, 0.14799", \
            "0.017196, 0.025239, 0.031475, 0.042281, 0.060963, 0.09401, 0.14845", \
            "0.017882, 0.025706, 0.03184, 0.042394, 0.061153, 0.093545, 0.14926", \
            "0.018896, 0.026645, 0.032631, 0.043166, 0.061444, 0.094136, 0.14924" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14798, 0.1598, 0.16636, 0.17611, 0.19116, 0.21511, 0.25425", \
            "0.18097, 0.19281, 0.19936, 0.20912, 0.22415, 0.248, 0.28693", \
            "0.20471, 0.21656, 0.2231, 0.23286, 0.24792, 0.27176, 0.31073", \
            "0.23961, 0.25141, 0.25798, 0.26774, 0.28279, 0.30664, 0.34572", \
            "0.28723, 0.29903, 0.3056, 0.31538, 0.33046, 0.35433, 0.39353", \
            "0.3474, 0.35925, 0.36585, 0.37561, 0.39072, 0.41469, 0.45361", \
            "0.41826, 0.43024, 0.43688, 0.44676, 0.46188, 0.48595, 0.5251" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015855, 0.024807, 0.031111, 0.041615, 0.059627, 0.09014, 0.14182", \
            "0.015975, 0.024856, 0.031139, 0.041648, 0.059548, 0.090105, 0.14168", \
            "0.01596, 0.024814, 0.031145, 0.04165, 0.059651, 0.090027, 0.14169", \
            "0.015941, 0.024889, 0.031197, 0.041711, 0.059672, 0.09013, 0.14175", \
            "0.016353, 0.025057, 0.031338, 0.041816, 0.05977, 0.090129, 0.14174", \
            "0.016431, 0.025337, 0.031617, 0.042002, 0.059762, 0.090204, 0.14188", \
            "0.017431, 0.026075, 0.032238, 0.042497, 0.060186, 0.090518, 0.14207" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.059114, 0.059993, 0.060574, 0.06119, 0.062152, 0.062827, 0.063337", \
            "0.05802, 0.059229, 0.059881, 0.060686, 0.061486, 0.062144, 0.062622", \
            "0.057997, 0.05906, 0.059701, 0.060486, 0.061312, 0.062035, 0.062616", \
            "0.058131, 0.059194, 0.059856, 0.060587, 0.061384, 0.06211, 0.062746", \
            "0.058847, 0.059941, 0.060325, 0.061079, 0.061826, 0.062525, 0.063142", \
            "0.061101, 0.061887, 0.06231, 0.06294, 0.063634, 0.064295, 0.064908", \
            "0.065575, 0.066369, 0.066772, 0.067321, 0.068003, 0.068705, 0.069335" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.068911, 0.070362, 0.071195, 0.072452, 0.073168, 0.073711, 0.07473", \
            "0.068055, 0.069672, 0.070502, 0.071457, 0.072353, 0.073083, 0.07361", \
            "0.067959, 0.069554, 0.070371, 0.071301, 0.072198, 0.072931, 0.073459", \
            "0.068112, 0.069682, 0.070484, 0.071397, 0.072296, 0.073031, 0.073576", \
            "0.068806, 0.070272, 0.071051, 0.071952, 0.072833, 0.073588, 0.074159", \
            "0.070847, 0.072172, 0.072878, 0.073718, 0.074603, 0.07539, 0.076005", \
            "0.075835, 0.076844, 0.077493, 0.078313, 0.079214, 0.08008, 0.080779" \
          );
        }
      }
    }
  }
}
