library (fs_cla2_typ_1p20V_25C) {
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
  operating_conditions (fs_cla2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_cla2_typ_1p20V_25C;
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
  cell (fs_cla2) {
    area : 108.86;
    cell_footprint : "fs_cla2";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 120.26;
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&!A1";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&!A0&A1";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&!A1";
    }
    leakage_power () {
      value : 223.32;
      when : "!CLK&A0&A1";
    }
    leakage_power () {
      value : 88.236;
      when : "CLK&!A0&!A1";
    }
    leakage_power () {
      value : 87.468;
      when : "CLK&!A0&A1";
    }
    leakage_power () {
      value : 87.468;
      when : "CLK&A0&!A1";
    }
    leakage_power () {
      value : 56.137;
      when : "CLK&A0&A1";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0071853;
      rise_capacitance : 0.007229;
      fall_capacitance : 0.0071415;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0044259;
      rise_capacitance : 0.0044869;
      fall_capacitance : 0.004365;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003925;
      rise_capacitance : 0.0039846;
      fall_capacitance : 0.0038653;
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
            "0.04408, 0.15203, 0.22694, 0.35283, 0.5647, 0.91495, 1.5002", \
            "0.07112, 0.19076, 0.26734, 0.39535, 0.61034, 0.96664, 1.5632", \
            "0.086437, 0.22455, 0.30417, 0.43292, 0.64892, 1.0095, 1.6085", \
            "0.1033, 0.27893, 0.36823, 0.50445, 0.72355, 1.0849, 1.688", \
            "0.11153, 0.35532, 0.46635, 0.62424, 0.86116, 1.2324, 1.8379", \
            "0.0841, 0.44485, 0.5963, 0.79929, 1.0834, 1.4955, 2.1269", \
            "-0.045198, 0.51377, 0.73239, 1.0188, 1.3956, 1.9053, 2.6277" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032483, 0.18927, 0.29768, 0.47937, 0.78406, 1.2819, 2.1164", \
            "0.044191, 0.19548, 0.30566, 0.48956, 0.79724, 1.3071, 2.1539", \
            "0.057006, 0.20865, 0.31318, 0.49392, 0.80263, 1.3115, 2.1671", \
            "0.0786, 0.24138, 0.34242, 0.51316, 0.81412, 1.318, 2.176", \
            "0.1175, 0.30768, 0.40991, 0.57538, 0.85739, 1.3458, 2.1895", \
            "0.18938, 0.42553, 0.53977, 0.71197, 0.98821, 1.4542, 2.2578", \
            "0.31847, 0.63576, 0.77637, 0.96729, 1.2658, 1.725, 2.4954" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1125, 0.17883, 0.21992, 0.28717, 0.39869, 0.58434, 0.89184", \
            "0.13772, 0.20527, 0.24667, 0.31384, 0.42552, 0.61163, 0.91948", \
            "0.15635, 0.22575, 0.26743, 0.33476, 0.44632, 0.63202, 0.94074", \
            "0.18446, 0.25706, 0.29935, 0.36703, 0.47886, 0.66419, 0.97231", \
            "0.22178, 0.30041, 0.34349, 0.4121, 0.52429, 0.70969, 1.0179", \
            "0.26765, 0.35742, 0.40224, 0.47098, 0.5835, 0.76845, 1.0773", \
            "0.31972, 0.42993, 0.47908, 0.55109, 0.6657, 0.85265, 1.1612" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03212, 0.10627, 0.15923, 0.24825, 0.39825, 0.64956, 1.0685", \
            "0.032896, 0.10644, 0.15914, 0.2482, 0.3983, 0.64971, 1.0687", \
            "0.033924, 0.10709, 0.15942, 0.24793, 0.39846, 0.64965, 1.0684", \
            "0.036609, 0.10818, 0.16015, 0.24836, 0.39797, 0.64852, 1.0677", \
            "0.04248, 0.11108, 0.1618, 0.24901, 0.39812, 0.64812, 1.0658", \
            "0.051287, 0.11981, 0.16738, 0.25164, 0.39938, 0.64935, 1.0656", \
            "0.072475, 0.13867, 0.18384, 0.26312, 0.40456, 0.65198, 1.069" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012105, 0.011918, 0.011745, 0.011585, 0.0114, 0.011353, 0.011345", \
            "0.011964, 0.011779, 0.011602, 0.011437, 0.01102, 0.011196, 0.0112", \
            "0.011927, 0.011749, 0.011566, 0.011396, 0.010973, 0.011158, 0.011156", \
            "0.011922, 0.01173, 0.011555, 0.011386, 0.010948, 0.011068, 0.011113", \
            "0.011969, 0.01173, 0.011562, 0.011397, 0.011192, 0.010939, 0.011039", \
            "0.01211, 0.011757, 0.011568, 0.011401, 0.011298, 0.011218, 0.011035", \
            "0.012215, 0.01182, 0.011599, 0.011413, 0.011284, 0.011226, 0.011167" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018013, 0.017277, 0.017228, 0.017258, 0.017299, 0.017344, 0.017399", \
            "0.017286, 0.016591, 0.016682, 0.016769, 0.016854, 0.016932, 0.017003", \
            "0.016906, 0.016283, 0.01642, 0.016535, 0.016641, 0.016737, 0.016816", \
            "0.016612, 0.016003, 0.016188, 0.016332, 0.016464, 0.016579, 0.016661", \
            "0.016693, 0.016028, 0.01626, 0.016424, 0.016567, 0.016704, 0.016783", \
            "0.017825, 0.016999, 0.017267, 0.017434, 0.01759, 0.017785, 0.017855", \
            "0.021288, 0.020235, 0.020436, 0.020581, 0.020753, 0.020952, 0.021056" \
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
            "0.10447, 0.17128, 0.21242, 0.27918, 0.39069, 0.57686, 0.88424", \
            "0.13493, 0.20239, 0.24352, 0.31036, 0.422, 0.60658, 0.91553", \
            "0.15709, 0.2254, 0.2668, 0.33372, 0.44492, 0.62998, 0.93859", \
            "0.1875, 0.25733, 0.29908, 0.36628, 0.47782, 0.66278, 0.97044", \
            "0.22063, 0.29378, 0.33575, 0.4032, 0.51506, 0.70004, 1.008", \
            "0.23525, 0.31693, 0.35951, 0.4267, 0.53823, 0.72311, 1.0302", \
            "0.17376, 0.2763, 0.32146, 0.39001, 0.50028, 0.68629, 0.99361" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031971, 0.10603, 0.15909, 0.24794, 0.3984, 0.65026, 1.0676", \
            "0.032418, 0.10642, 0.15917, 0.24828, 0.39871, 0.64958, 1.068", \
            "0.034063, 0.10747, 0.15985, 0.24832, 0.39796, 0.64976, 1.0687", \
            "0.038592, 0.10934, 0.16164, 0.24979, 0.39911, 0.64902, 1.0683", \
            "0.045649, 0.11287, 0.1643, 0.2519, 0.4008, 0.65036, 1.0673", \
            "0.061329, 0.12266, 0.17026, 0.25504, 0.4027, 0.65342, 1.0692", \
            "0.087104, 0.14935, 0.19082, 0.26793, 0.40752, 0.65507, 1.0715" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012011, 0.012318, 0.012435, 0.012467, 0.012494, 0.012518, 0.012546", \
            "0.012006, 0.012362, 0.012417, 0.012452, 0.012486, 0.012514, 0.01255", \
            "0.011948, 0.012325, 0.01239, 0.012428, 0.012473, 0.012503, 0.012548", \
            "0.011921, 0.012296, 0.012368, 0.012395, 0.01246, 0.012497, 0.012549", \
            "0.011894, 0.012264, 0.012333, 0.012338, 0.012431, 0.012477, 0.012563", \
            "0.011983, 0.012301, 0.012341, 0.012287, 0.012413, 0.012472, 0.012606", \
            "0.012612, 0.012453, 0.012502, 0.012374, 0.012454, 0.012484, 0.012606" \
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
            "0.10429, 0.1711, 0.21225, 0.279, 0.39055, 0.57668, 0.88406", \
            "0.13475, 0.20219, 0.24332, 0.31016, 0.42179, 0.60636, 0.91532", \
            "0.15687, 0.22518, 0.26656, 0.3335, 0.44469, 0.62951, 0.93754", \
            "0.18724, 0.25708, 0.29881, 0.36602, 0.47755, 0.66252, 0.97017", \
            "0.22037, 0.2935, 0.33546, 0.40289, 0.51474, 0.69972, 1.0077", \
            "0.23491, 0.31656, 0.35915, 0.42634, 0.53783, 0.72273, 1.0298", \
            "0.17319, 0.27586, 0.32098, 0.38954, 0.49979, 0.68578, 0.99308" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031911, 0.10606, 0.15909, 0.24794, 0.39845, 0.65026, 1.0676", \
            "0.032394, 0.10642, 0.15917, 0.24828, 0.39871, 0.64958, 1.068", \
            "0.034063, 0.10747, 0.15985, 0.24826, 0.39849, 0.64956, 1.0689", \
            "0.038496, 0.10932, 0.16163, 0.24978, 0.39912, 0.64899, 1.0683", \
            "0.045666, 0.11288, 0.16429, 0.25188, 0.40074, 0.65033, 1.0673", \
            "0.06131, 0.12266, 0.17024, 0.25501, 0.40257, 0.65338, 1.0691", \
            "0.087359, 0.14953, 0.19086, 0.26798, 0.4075, 0.65502, 1.0715" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012362, 0.012595, 0.012711, 0.012741, 0.012768, 0.012791, 0.012819", \
            "0.012286, 0.012639, 0.012693, 0.012727, 0.01276, 0.012788, 0.012823", \
            "0.012228, 0.012603, 0.012667, 0.012703, 0.012747, 0.012777, 0.012818", \
            "0.012197, 0.012574, 0.012644, 0.01267, 0.012735, 0.012771, 0.012823", \
            "0.012172, 0.012541, 0.012609, 0.012614, 0.012706, 0.012752, 0.012837", \
            "0.012262, 0.012578, 0.012617, 0.012563, 0.012689, 0.012746, 0.012881", \
            "0.012894, 0.012726, 0.012781, 0.012652, 0.012731, 0.01276, 0.012882" \
          );
        }
      }
    }
  }
}
