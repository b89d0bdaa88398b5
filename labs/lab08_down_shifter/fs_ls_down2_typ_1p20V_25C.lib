library (fs_ls_down2_typ_1p20V_25C) {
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
  operating_conditions (fs_ls_down2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_ls_down2_typ_1p20V_25C;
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
  voltage_map (VDDH, 3.3);
  cell (fs_ls_down2) {
    area : 50.803;
    cell_footprint : "fs_ls_down2";
    is_level_shifter : true;
    level_shifter_type : HL;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 118.84;
    leakage_power () {
      value : 158.67;
      when : "!A0&!A1";
    }
    leakage_power () {
      value : 118.83;
      when : "!A0&A1";
    }
    leakage_power () {
      value : 118.84;
      when : "A0&!A1";
    }
    leakage_power () {
      value : 78.999;
      when : "A0&A1";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0053751;
      rise_capacitance : 0.0055073;
      fall_capacitance : 0.0052429;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0052705;
      rise_capacitance : 0.0054171;
      fall_capacitance : 0.0051239;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (Y0) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A0";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054011, 0.11557, 0.15574, 0.2215, 0.33124, 0.51506, 0.8166", \
            "0.059776, 0.12478, 0.1652, 0.23091, 0.34055, 0.52435, 0.82883", \
            "0.052754, 0.11966, 0.16089, 0.22747, 0.33738, 0.51971, 0.82366", \
            "0.025888, 0.095097, 0.13669, 0.20426, 0.31537, 0.49859, 0.80248", \
            "-0.049234, 0.023636, 0.065415, 0.13276, 0.2445, 0.42897, 0.73423", \
            "-0.23885, -0.15671, -0.11443, -0.04729, 0.064053, 0.24845, 0.55462", \
            "-0.67874, -0.5809, -0.53625, -0.46873, -0.35777, -0.17331, 0.13085" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02098, 0.10212, 0.15918, 0.25392, 0.41592, 0.67952, 1.1227", \
            "0.024274, 0.10382, 0.16018, 0.25704, 0.41635, 0.68255, 1.1258", \
            "0.026756, 0.10634, 0.16273, 0.25644, 0.41412, 0.68194, 1.1239", \
            "0.032055, 0.10948, 0.16559, 0.25971, 0.41725, 0.6801, 1.1244", \
            "0.03943, 0.1131, 0.16819, 0.26272, 0.42063, 0.68426, 1.1236", \
            "0.055984, 0.12214, 0.17513, 0.26827, 0.42385, 0.68923, 1.128", \
            "0.078437, 0.14279, 0.18913, 0.27567, 0.42915, 0.69381, 1.1338" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.38339, 0.48315, 0.53057, 0.60113, 0.71512, 0.90154, 1.2093", \
            "0.42362, 0.52241, 0.56997, 0.64098, 0.75428, 0.94023, 1.249", \
            "0.49821, 0.59735, 0.64474, 0.71566, 0.8289, 1.0145, 1.322", \
            "0.65666, 0.75687, 0.80439, 0.87529, 0.98821, 1.1741, 1.4818", \
            "0.95896, 1.0646, 1.113, 1.1849, 1.2979, 1.4833, 1.7912", \
            "1.5134, 1.6296, 1.6805, 1.7536, 1.8674, 2.0531, 2.3608", \
            "2.5276, 2.6605, 2.717, 2.7934, 2.9093, 3.0948, 3.4023" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.071869, 0.14188, 0.18762, 0.26967, 0.4128, 0.65898, 1.0763", \
            "0.071301, 0.14092, 0.18773, 0.26941, 0.41271, 0.65944, 1.0751", \
            "0.071199, 0.14094, 0.18793, 0.2692, 0.41273, 0.65964, 1.0767", \
            "0.075375, 0.14331, 0.18921, 0.27037, 0.41283, 0.65973, 1.0765", \
            "0.086274, 0.1522, 0.1966, 0.27475, 0.41599, 0.65967, 1.0758", \
            "0.10555, 0.17057, 0.21227, 0.2868, 0.42424, 0.66535, 1.0777", \
            "0.13729, 0.204, 0.24183, 0.31003, 0.44079, 0.67552, 1.0843" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0016088, -0.0011262, -0.0011316, -0.0011578, -0.0012084, -0.001338, -0.0014532", \
            "-0.002, -0.0015073, -0.0014417, -0.0014198, -0.0014352, -0.001506, -0.0017052", \
            "-0.0021637, -0.0017195, -0.001624, -0.001568, -0.0015612, -0.0016692, -0.0019284", \
            "-0.0023089, -0.0019787, -0.001878, -0.0017863, -0.0017436, -0.0018216, -0.0023664", \
            "-0.002407, -0.0022075, -0.0021136, -0.0020197, -0.001938, -0.0018936, -0.0020784", \
            "-0.0023391, -0.0024073, -0.002347, -0.0022464, -0.0021516, -0.002052, -0.0019836", \
            "-0.0020419, -0.0024775, -0.0024613, -0.0024109, -0.0023364, -0.002214, -0.0021072" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017934, 0.017893, 0.018054, 0.018305, 0.01831, 0.01836, 0.018343", \
            "0.016816, 0.016797, 0.016916, 0.017048, 0.017149, 0.017213, 0.017236", \
            "0.016587, 0.016527, 0.016636, 0.016761, 0.016865, 0.016925, 0.016958", \
            "0.016459, 0.016309, 0.016394, 0.016507, 0.016614, 0.016686, 0.016732", \
            "0.016541, 0.01618, 0.01623, 0.016316, 0.016413, 0.016498, 0.016555", \
            "0.017053, 0.016148, 0.016156, 0.016235, 0.016288, 0.016356, 0.016417", \
            "0.01781, 0.016354, 0.016246, 0.016197, 0.016201, 0.016246, 0.016303" \
          );
        }
      }
    }
    pin (Y1) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054812, 0.11641, 0.15659, 0.2218, 0.33166, 0.51518, 0.81944", \
            "0.060934, 0.12599, 0.16641, 0.23214, 0.34179, 0.52558, 0.8296", \
            "0.054061, 0.12107, 0.16238, 0.22899, 0.33892, 0.52126, 0.82528", \
            "0.027587, 0.096748, 0.13849, 0.20607, 0.3173, 0.50055, 0.80447", \
            "-0.047338, 0.025749, 0.067663, 0.13503, 0.24688, 0.43149, 0.73689", \
            "-0.23622, -0.15388, -0.11143, -0.044141, 0.06713, 0.2517, 0.55799", \
            "-0.67507, -0.57696, -0.53227, -0.46465, -0.35389, -0.1686, 0.13518" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021392, 0.10207, 0.1592, 0.25605, 0.41637, 0.68339, 1.125", \
            "0.024415, 0.10392, 0.16027, 0.25723, 0.41635, 0.68325, 1.126", \
            "0.027012, 0.1066, 0.16292, 0.25655, 0.41414, 0.68186, 1.1241", \
            "0.032022, 0.10969, 0.16594, 0.26001, 0.41747, 0.6801, 1.1219", \
            "0.039391, 0.1131, 0.16822, 0.26302, 0.42096, 0.6846, 1.1238", \
            "0.055515, 0.12231, 0.17491, 0.26838, 0.42417, 0.68869, 1.1288", \
            "0.077917, 0.14287, 0.18894, 0.27588, 0.43004, 0.69572, 1.1343" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.39136, 0.4913, 0.53892, 0.61044, 0.72369, 0.90919, 1.2177", \
            "0.42933, 0.52893, 0.57647, 0.64756, 0.76077, 0.94632, 1.2555", \
            "0.50371, 0.60333, 0.65091, 0.72199, 0.83523, 1.0211, 1.3286", \
            "0.66189, 0.76272, 0.81026, 0.88134, 0.99433, 1.1805, 1.4887", \
            "0.96436, 1.0707, 1.1194, 1.1913, 1.3044, 1.4898, 1.7977", \
            "1.5197, 1.6366, 1.6876, 1.7609, 1.875, 2.0607, 2.3684", \
            "2.536, 2.6694, 2.7259, 2.8028, 2.9185, 3.1042, 3.4124" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07157, 0.14109, 0.1881, 0.26941, 0.4129, 0.65943, 1.0759", \
            "0.071599, 0.1411, 0.18794, 0.26979, 0.41289, 0.65937, 1.0759", \
            "0.071746, 0.14138, 0.18846, 0.26997, 0.4121, 0.65885, 1.0764", \
            "0.074918, 0.14341, 0.18946, 0.27055, 0.41329, 0.65969, 1.0758", \
            "0.0854, 0.15302, 0.19679, 0.27534, 0.41617, 0.65963, 1.0752", \
            "0.10529, 0.17063, 0.21234, 0.28706, 0.42431, 0.6657, 1.0776", \
            "0.13803, 0.20425, 0.24281, 0.31091, 0.44041, 0.67566, 1.0839" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0013682, -0.00088116, -0.00088308, -0.00090996, -0.0009468, -0.0010392, -0.0011808", \
            "-0.0017601, -0.0012677, -0.0012025, -0.0011771, -0.0011904, -0.0012684, -0.0014736", \
            "-0.0019266, -0.0014844, -0.0013879, -0.0013324, -0.0013248, -0.0014316, -0.001692", \
            "-0.002082, -0.0017471, -0.0016433, -0.0015568, -0.001512, -0.0015396, -0.0021024", \
            "-0.0021889, -0.0019822, -0.001889, -0.0017878, -0.0017112, -0.0016596, -0.0018528", \
            "-0.0021237, -0.0021827, -0.0021148, -0.0020228, -0.0019248, -0.0018168, -0.0017352", \
            "-0.0018277, -0.0022531, -0.0022388, -0.0021906, -0.002106, -0.001998, -0.0018852" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017929, 0.017875, 0.01806, 0.018176, 0.018278, 0.018318, 0.018348", \
            "0.016754, 0.016717, 0.016839, 0.016971, 0.017074, 0.017144, 0.017158", \
            "0.016501, 0.016438, 0.016547, 0.016671, 0.016777, 0.016839, 0.016883", \
            "0.016363, 0.016211, 0.016299, 0.016411, 0.016516, 0.016593, 0.016636", \
            "0.016427, 0.016071, 0.016124, 0.01621, 0.016308, 0.016394, 0.016454", \
            "0.016922, 0.016043, 0.016055, 0.016123, 0.016177, 0.016244, 0.016307", \
            "0.01767, 0.016234, 0.016126, 0.016079, 0.016085, 0.01613, 0.016188" \
          );
        }
      }
    }
  }
}
