library (fs_cla1_typ_1p20V_25C) {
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
  operating_conditions (fs_cla1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_cla1_typ_1p20V_25C;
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
  cell (fs_cla1) {
    area : 105.24;
    cell_footprint : "fs_cla1";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1040.3;
    leakage_power () {
      value : 132.07;
      when : "!CLK&!A0";
    }
    leakage_power () {
      value : 3888.2;
      when : "!CLK&A0";
    }
    leakage_power () {
      value : 87.239;
      when : "CLK&!A0";
    }
    leakage_power () {
      value : 53.751;
      when : "CLK&A0";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0071768;
      rise_capacitance : 0.0072448;
      fall_capacitance : 0.0071089;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0038512;
      rise_capacitance : 0.0039173;
      fall_capacitance : 0.003785;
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
            "0.043923, 0.15087, 0.22536, 0.34984, 0.5602, 0.90695, 1.4882", \
            "0.071031, 0.1897, 0.26572, 0.39259, 0.60609, 0.96111, 1.5525", \
            "0.086305, 0.22358, 0.30269, 0.43061, 0.64436, 1.0026, 1.5966", \
            "0.10293, 0.27804, 0.36699, 0.50249, 0.72023, 1.0795, 1.6781", \
            "0.11129, 0.35456, 0.46542, 0.62291, 0.85892, 1.2284, 1.8309", \
            "0.083015, 0.4439, 0.59522, 0.79856, 1.0824, 1.4936, 2.1232", \
            "-0.045665, 0.51294, 0.7312, 1.0183, 1.3951, 1.9044, 2.6258" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032016, 0.18773, 0.29617, 0.47532, 0.77686, 1.2763, 2.1022", \
            "0.043899, 0.19405, 0.30374, 0.48512, 0.79138, 1.2994, 2.1417", \
            "0.05566, 0.20733, 0.31132, 0.49314, 0.79404, 1.3069, 2.1513", \
            "0.077669, 0.24083, 0.34097, 0.51071, 0.8102, 1.3156, 2.1617", \
            "0.11736, 0.30706, 0.40924, 0.57398, 0.85459, 1.3406, 2.1814", \
            "0.18835, 0.42632, 0.53996, 0.71197, 0.98798, 1.4522, 2.2543", \
            "0.31047, 0.63625, 0.77752, 0.96745, 1.2654, 1.7243, 2.4934" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10416, 0.16928, 0.21025, 0.27704, 0.38907, 0.57442, 0.88192", \
            "0.12766, 0.1942, 0.2354, 0.30241, 0.41387, 0.60004, 0.90832", \
            "0.14513, 0.21337, 0.25486, 0.32205, 0.43353, 0.61899, 0.92744", \
            "0.17096, 0.24232, 0.28442, 0.35186, 0.46351, 0.64866, 0.95663", \
            "0.20636, 0.28258, 0.32526, 0.39325, 0.50553, 0.69093, 0.99892", \
            "0.24982, 0.33579, 0.37967, 0.44819, 0.56073, 0.74646, 1.055", \
            "0.29943, 0.40471, 0.45208, 0.52332, 0.63783, 0.82462, 1.1342" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03091, 0.10528, 0.1583, 0.24756, 0.39869, 0.64995, 1.0683", \
            "0.031355, 0.10539, 0.15852, 0.24787, 0.39794, 0.64971, 1.0669", \
            "0.032137, 0.10594, 0.15872, 0.24751, 0.39766, 0.64946, 1.0685", \
            "0.034099, 0.10663, 0.15915, 0.24767, 0.39752, 0.64782, 1.0677", \
            "0.041299, 0.10927, 0.16045, 0.24845, 0.39747, 0.64794, 1.0658", \
            "0.051534, 0.11757, 0.165, 0.25032, 0.39854, 0.64903, 1.0656", \
            "0.069545, 0.13464, 0.18025, 0.26103, 0.40428, 0.65192, 1.0676" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011465, 0.011236, 0.011058, 0.010896, 0.010714, 0.010657, 0.010633", \
            "0.011311, 0.011084, 0.010903, 0.010731, 0.010564, 0.010489, 0.01048", \
            "0.011282, 0.011051, 0.010868, 0.010695, 0.010495, 0.010409, 0.010432", \
            "0.011275, 0.01102, 0.010845, 0.010668, 0.01024, 0.010303, 0.010379", \
            "0.011328, 0.011005, 0.010835, 0.010681, 0.010478, 0.010186, 0.010294", \
            "0.01147, 0.011008, 0.010816, 0.010676, 0.010579, 0.010448, 0.010288", \
            "0.01157, 0.011074, 0.010854, 0.01069, 0.010561, 0.010453, 0.010405" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016668, 0.015941, 0.015877, 0.015903, 0.015936, 0.015972, 0.016018", \
            "0.015885, 0.015228, 0.01531, 0.015396, 0.015474, 0.015541, 0.015605", \
            "0.015518, 0.014935, 0.015051, 0.015168, 0.015269, 0.015353, 0.015429", \
            "0.01527, 0.014703, 0.014849, 0.014998, 0.015129, 0.01523, 0.015316", \
            "0.015487, 0.014841, 0.014997, 0.015175, 0.015336, 0.015462, 0.015564", \
            "0.016805, 0.015991, 0.016124, 0.016321, 0.016515, 0.016677, 0.016807", \
            "0.020465, 0.019366, 0.019444, 0.019623, 0.019841, 0.020033, 0.020195" \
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
            "0.10003, 0.16565, 0.20647, 0.2735, 0.38488, 0.57058, 0.87692", \
            "0.13005, 0.1963, 0.23727, 0.304, 0.41512, 0.60104, 0.90872", \
            "0.15115, 0.21845, 0.25971, 0.32661, 0.43776, 0.62297, 0.93131", \
            "0.18015, 0.24865, 0.29027, 0.3573, 0.46888, 0.6538, 0.96144", \
            "0.21014, 0.282, 0.32365, 0.39103, 0.50286, 0.68802, 0.99586", \
            "0.21973, 0.29977, 0.34182, 0.40881, 0.52038, 0.70521, 1.0124", \
            "0.15051, 0.24985, 0.29488, 0.36217, 0.47209, 0.6567, 0.96415" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030432, 0.105, 0.15852, 0.24786, 0.39842, 0.64988, 1.0685", \
            "0.031045, 0.10536, 0.15868, 0.24791, 0.3978, 0.64945, 1.0687", \
            "0.03269, 0.10646, 0.15926, 0.24807, 0.39815, 0.64958, 1.0683", \
            "0.037072, 0.10837, 0.16094, 0.24927, 0.39896, 0.64891, 1.0679", \
            "0.045206, 0.11203, 0.16331, 0.25141, 0.40043, 0.65025, 1.0673", \
            "0.060832, 0.12083, 0.16902, 0.25411, 0.40223, 0.65307, 1.0691", \
            "0.087947, 0.14679, 0.18756, 0.26396, 0.4072, 0.65443, 1.0716" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011542, 0.011781, 0.01188, 0.011964, 0.011935, 0.011957, 0.011984", \
            "0.011481, 0.011806, 0.011861, 0.011888, 0.011927, 0.011952, 0.011987", \
            "0.011444, 0.011769, 0.011834, 0.011859, 0.011913, 0.011943, 0.011979", \
            "0.011471, 0.011737, 0.01181, 0.011823, 0.011899, 0.011934, 0.011985", \
            "0.011535, 0.011704, 0.011778, 0.011754, 0.011873, 0.011915, 0.011999", \
            "0.011783, 0.011732, 0.011781, 0.011682, 0.01185, 0.011905, 0.012037", \
            "0.012535, 0.011822, 0.011823, 0.01173, 0.011924, 0.011943, 0.012057" \
          );
        }
      }
    }
  }
}
