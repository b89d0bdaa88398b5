library (fs_cla4_fast_1p32V_m40C) {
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
  operating_conditions (fs_cla4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_cla4_fast_1p32V_m40C;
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
    cell_leakage_power : 615.65;
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&!A0&A1&A2&A3";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 12518;
      when : "!CLK&A0&A1&A2&A3";
    }
    leakage_power () {
      value : 105.76;
      when : "CLK&!A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 105.93;
      when : "CLK&!A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 105.93;
      when : "CLK&!A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 106.02;
      when : "CLK&!A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 105.93;
      when : "CLK&!A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 106.02;
      when : "CLK&!A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 106.02;
      when : "CLK&!A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 105.91;
      when : "CLK&!A0&A1&A2&A3";
    }
    leakage_power () {
      value : 105.93;
      when : "CLK&A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 106.02;
      when : "CLK&A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 106.02;
      when : "CLK&A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 105.91;
      when : "CLK&A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 106.02;
      when : "CLK&A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 105.91;
      when : "CLK&A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 105.91;
      when : "CLK&A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 89.574;
      when : "CLK&A0&A1&A2&A3";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2&A3";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0075398;
      rise_capacitance : 0.0075835;
      fall_capacitance : 0.007496;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0046125;
      rise_capacitance : 0.0046611;
      fall_capacitance : 0.004564;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0055704;
      rise_capacitance : 0.0056191;
      fall_capacitance : 0.0055217;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0064776;
      rise_capacitance : 0.0065267;
      fall_capacitance : 0.0064286;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0050824;
      rise_capacitance : 0.0051307;
      fall_capacitance : 0.005034;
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
            "0.030592, 0.10062, 0.14915, 0.23019, 0.36628, 0.59401, 0.9709", \
            "0.048345, 0.13411, 0.18443, 0.26647, 0.40468, 0.63579, 1.0183", \
            "0.054502, 0.15978, 0.21459, 0.29968, 0.43855, 0.67017, 1.0551", \
            "0.054302, 0.19586, 0.26153, 0.35678, 0.50286, 0.7364, 1.1221", \
            "0.030807, 0.23614, 0.32294, 0.44144, 0.60997, 0.86075, 1.2542", \
            "-0.055229, 0.25801, 0.38159, 0.54379, 0.76092, 1.0603, 1.4947", \
            "-0.29464, 0.20185, 0.3893, 0.62426, 0.92934, 1.3248, 1.8595" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021933, 0.12317, 0.19492, 0.31311, 0.51025, 0.83989, 1.383", \
            "0.034931, 0.13239, 0.2007, 0.31925, 0.51843, 0.85224, 1.4005", \
            "0.046476, 0.14819, 0.214, 0.32573, 0.52194, 0.85549, 1.4059", \
            "0.06781, 0.18158, 0.24675, 0.35384, 0.5387, 0.86512, 1.4099", \
            "0.10805, 0.2432, 0.31321, 0.42228, 0.5991, 0.90278, 1.4293", \
            "0.17103, 0.3547, 0.43732, 0.55506, 0.73956, 1.0327, 1.5334", \
            "0.29229, 0.55043, 0.65358, 0.7953, 0.99814, 1.3106, 1.803" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.085341, 0.13159, 0.15934, 0.20405, 0.27847, 0.40173, 0.60673", \
            "0.10593, 0.15357, 0.18166, 0.22663, 0.30097, 0.42525, 0.63111", \
            "0.11956, 0.16914, 0.19754, 0.24274, 0.31714, 0.44046, 0.64608", \
            "0.13854, 0.19144, 0.22043, 0.26609, 0.34071, 0.46406, 0.66911", \
            "0.16286, 0.22176, 0.25195, 0.29819, 0.37303, 0.49678, 0.70177", \
            "0.19188, 0.26142, 0.2939, 0.3421, 0.41809, 0.54205, 0.74771", \
            "0.22072, 0.308, 0.34568, 0.39829, 0.47837, 0.60621, 0.81437" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02415, 0.074271, 0.10992, 0.17039, 0.27285, 0.44445, 0.73074", \
            "0.024635, 0.074948, 0.11026, 0.17056, 0.27264, 0.44381, 0.73119", \
            "0.025609, 0.075757, 0.1108, 0.17041, 0.27207, 0.44335, 0.72927", \
            "0.02792, 0.077451, 0.11205, 0.17078, 0.27209, 0.44286, 0.72909", \
            "0.033679, 0.082082, 0.11526, 0.17292, 0.27327, 0.44304, 0.72816", \
            "0.044107, 0.09191, 0.12325, 0.17907, 0.27662, 0.44509, 0.72809", \
            "0.058791, 0.11177, 0.14271, 0.19468, 0.29005, 0.4546, 0.73654" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016489, 0.01638, 0.016188, 0.016009, 0.015852, 0.015163, 0.015664", \
            "0.016334, 0.016221, 0.016019, 0.015839, 0.015643, 0.014924, 0.015448", \
            "0.016341, 0.016198, 0.016006, 0.015815, 0.015641, 0.014795, 0.015363", \
            "0.016434, 0.016217, 0.016023, 0.015845, 0.015663, 0.014851, 0.015267", \
            "0.016635, 0.016268, 0.016046, 0.015884, 0.015734, 0.015431, 0.015085", \
            "0.01677, 0.016365, 0.016078, 0.015895, 0.015767, 0.01568, 0.015577", \
            "0.016744, 0.016522, 0.0162, 0.015978, 0.015779, 0.01565, 0.015618" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025969, 0.024866, 0.024788, 0.024736, 0.024905, 0.025081, 0.025048", \
            "0.024931, 0.023835, 0.023963, 0.024091, 0.02425, 0.024377, 0.024487", \
            "0.024571, 0.02351, 0.023688, 0.023851, 0.024055, 0.024206, 0.024336", \
            "0.024727, 0.023614, 0.023806, 0.023975, 0.024237, 0.02441, 0.024557", \
            "0.026495, 0.025142, 0.025333, 0.025476, 0.025786, 0.025974, 0.026144", \
            "0.031568, 0.029968, 0.030086, 0.030068, 0.030458, 0.030678, 0.030889", \
            "0.043415, 0.041398, 0.041339, 0.041194, 0.041534, 0.041766, 0.042024" \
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
            "0.076588, 0.12322, 0.15097, 0.19567, 0.26969, 0.39332, 0.59876", \
            "0.102, 0.14927, 0.17711, 0.22179, 0.29582, 0.41996, 0.6253", \
            "0.11742, 0.16563, 0.19373, 0.2386, 0.31274, 0.43577, 0.64093", \
            "0.13419, 0.1844, 0.2128, 0.25778, 0.33222, 0.4555, 0.66023", \
            "0.14053, 0.19556, 0.22442, 0.26963, 0.3436, 0.46702, 0.67218", \
            "0.10246, 0.16855, 0.19922, 0.24509, 0.31993, 0.44294, 0.64793", \
            "-0.057557, 0.026803, 0.063635, 0.11331, 0.18846, 0.31095, 0.51455" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02362, 0.074297, 0.11002, 0.17026, 0.27236, 0.44361, 0.73005", \
            "0.024646, 0.074928, 0.11036, 0.17065, 0.27248, 0.44404, 0.73119", \
            "0.026348, 0.076109, 0.11132, 0.17102, 0.27259, 0.44446, 0.73075", \
            "0.030766, 0.078438, 0.11313, 0.1725, 0.27352, 0.44407, 0.73018", \
            "0.038579, 0.084429, 0.11661, 0.17458, 0.27507, 0.44512, 0.72984", \
            "0.054499, 0.097814, 0.12793, 0.18151, 0.27794, 0.44639, 0.73307", \
            "0.076975, 0.12862, 0.1543, 0.19955, 0.28904, 0.45167, 0.73239" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016952, 0.017335, 0.017391, 0.017442, 0.017467, 0.017481, 0.017515", \
            "0.016894, 0.017258, 0.017356, 0.017395, 0.017444, 0.01747, 0.017485", \
            "0.016891, 0.017208, 0.017328, 0.017362, 0.017422, 0.017448, 0.017457", \
            "0.016992, 0.017167, 0.017312, 0.017318, 0.017389, 0.017406, 0.017404", \
            "0.017325, 0.017221, 0.017388, 0.017311, 0.017393, 0.017381, 0.017339", \
            "0.018313, 0.01755, 0.017757, 0.017464, 0.017461, 0.017368, 0.017247", \
            "0.019825, 0.018171, 0.018151, 0.017796, 0.017662, 0.017484, 0.017312" \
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
            "0.076583, 0.12322, 0.15092, 0.19562, 0.27021, 0.39345, 0.59984", \
            "0.102, 0.14929, 0.17712, 0.22179, 0.29582, 0.41997, 0.62532", \
            "0.11732, 0.16563, 0.19372, 0.23862, 0.31276, 0.43578, 0.64111", \
            "0.13417, 0.18438, 0.21279, 0.25776, 0.3323, 0.45549, 0.66021", \
            "0.14048, 0.19551, 0.22437, 0.26959, 0.34389, 0.46696, 0.67211", \
            "0.10248, 0.16857, 0.19925, 0.24511, 0.31995, 0.44296, 0.64796", \
            "-0.057525, 0.026834, 0.063665, 0.11335, 0.18849, 0.31099, 0.51459" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023661, 0.074385, 0.11005, 0.17045, 0.27244, 0.4446, 0.73116", \
            "0.024607, 0.074927, 0.11036, 0.17065, 0.27248, 0.44409, 0.73119", \
            "0.026234, 0.076105, 0.11132, 0.17105, 0.27259, 0.44482, 0.73071", \
            "0.030776, 0.07844, 0.11313, 0.1725, 0.27352, 0.44401, 0.73018", \
            "0.038542, 0.084434, 0.11677, 0.17459, 0.27502, 0.44513, 0.72984", \
            "0.0545, 0.09781, 0.12793, 0.18151, 0.27794, 0.44639, 0.73307", \
            "0.076966, 0.12862, 0.1543, 0.19954, 0.28904, 0.45167, 0.73239" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016964, 0.017329, 0.017414, 0.017454, 0.017481, 0.017507, 0.017528", \
            "0.016908, 0.017271, 0.017369, 0.017409, 0.017458, 0.017485, 0.0175", \
            "0.016912, 0.017221, 0.017342, 0.017374, 0.017432, 0.017458, 0.017468", \
            "0.017004, 0.017179, 0.017324, 0.017332, 0.0174, 0.01742, 0.017418", \
            "0.017328, 0.017233, 0.017395, 0.017318, 0.017399, 0.017401, 0.017357", \
            "0.018324, 0.017562, 0.017769, 0.017476, 0.017473, 0.017381, 0.01726", \
            "0.019836, 0.018183, 0.018164, 0.017808, 0.017674, 0.017496, 0.017324" \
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
            "0.076702, 0.12326, 0.15098, 0.19555, 0.26982, 0.39298, 0.59771", \
            "0.10204, 0.14934, 0.17718, 0.22186, 0.29588, 0.41954, 0.62427", \
            "0.11738, 0.1657, 0.19379, 0.23869, 0.31281, 0.43585, 0.64118", \
            "0.13429, 0.18449, 0.2129, 0.25792, 0.33228, 0.45552, 0.66029", \
            "0.14052, 0.19555, 0.22443, 0.26964, 0.34397, 0.46697, 0.67212", \
            "0.10256, 0.16866, 0.19933, 0.2452, 0.32004, 0.44305, 0.64806", \
            "-0.057405, 0.026949, 0.063776, 0.11345, 0.1886, 0.3111, 0.5147" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023818, 0.07422, 0.10996, 0.17035, 0.27287, 0.44453, 0.7308", \
            "0.024684, 0.074914, 0.11036, 0.17047, 0.27288, 0.44447, 0.73017", \
            "0.026268, 0.076111, 0.11132, 0.17106, 0.2726, 0.44334, 0.7296", \
            "0.030637, 0.078482, 0.11312, 0.17249, 0.27353, 0.44416, 0.7285", \
            "0.038571, 0.084431, 0.11668, 0.1746, 0.27502, 0.44513, 0.72985", \
            "0.054502, 0.09779, 0.12793, 0.18152, 0.27794, 0.4464, 0.73308", \
            "0.076938, 0.1286, 0.15428, 0.19954, 0.28903, 0.45167, 0.7324" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016955, 0.017372, 0.017439, 0.017479, 0.017517, 0.017547, 0.017565", \
            "0.016937, 0.017303, 0.017402, 0.017443, 0.017493, 0.01752, 0.017535", \
            "0.016948, 0.017258, 0.017379, 0.017413, 0.017473, 0.0175, 0.01751", \
            "0.017048, 0.01722, 0.017364, 0.01737, 0.017445, 0.017462, 0.017461", \
            "0.017362, 0.017267, 0.01743, 0.017351, 0.017432, 0.017438, 0.017395", \
            "0.018358, 0.017597, 0.017803, 0.01751, 0.017508, 0.017416, 0.017295", \
            "0.019869, 0.018217, 0.018199, 0.017842, 0.017709, 0.017531, 0.017359" \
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
            "0.076626, 0.12317, 0.15089, 0.19544, 0.26974, 0.39293, 0.59767", \
            "0.10195, 0.14924, 0.17707, 0.22175, 0.29577, 0.41942, 0.62415", \
            "0.11727, 0.16558, 0.19367, 0.23856, 0.31268, 0.43572, 0.64104", \
            "0.13416, 0.18436, 0.21277, 0.25778, 0.33213, 0.45543, 0.66013", \
            "0.14037, 0.1954, 0.22427, 0.26947, 0.34381, 0.4669, 0.67195", \
            "0.10237, 0.16846, 0.19913, 0.245, 0.31983, 0.44284, 0.64783", \
            "-0.0577, 0.026669, 0.063504, 0.11319, 0.18834, 0.31083, 0.51441" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023817, 0.074222, 0.10995, 0.17037, 0.27287, 0.44456, 0.73082", \
            "0.024684, 0.074911, 0.11036, 0.17047, 0.27288, 0.44447, 0.73018", \
            "0.026265, 0.076106, 0.11132, 0.17105, 0.2726, 0.44335, 0.72959", \
            "0.030644, 0.078478, 0.11312, 0.17249, 0.27352, 0.44403, 0.72848", \
            "0.038583, 0.084441, 0.11671, 0.17459, 0.27501, 0.44512, 0.72983", \
            "0.054499, 0.09784, 0.12794, 0.18151, 0.27794, 0.44638, 0.73306", \
            "0.077009, 0.12864, 0.15433, 0.19955, 0.28904, 0.45166, 0.73238" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017375, 0.017782, 0.017847, 0.017885, 0.017921, 0.017951, 0.017968", \
            "0.017354, 0.017715, 0.017812, 0.017851, 0.017899, 0.017924, 0.017939", \
            "0.017363, 0.01767, 0.017789, 0.01782, 0.01788, 0.017906, 0.017914", \
            "0.017462, 0.017631, 0.017774, 0.017779, 0.017852, 0.017868, 0.017866", \
            "0.017774, 0.017678, 0.01784, 0.017759, 0.017839, 0.017836, 0.0178", \
            "0.018771, 0.018006, 0.018214, 0.01792, 0.017916, 0.017823, 0.017701", \
            "0.020284, 0.018628, 0.018608, 0.018253, 0.018118, 0.017939, 0.017767" \
          );
        }
      }
    }
  }
}
