library (fs_pre_p_typ_1p20V_25C) {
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
  operating_conditions (fs_pre_p_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_pre_p_typ_1p20V_25C;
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
  cell (fs_pre_p) {
    area : 54.432;
    cell_footprint : "fs_pre_p";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 18437;
    leakage_power () {
      value : 221.25;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 73304;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 127.26;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 93.772;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0041053;
      rise_capacitance : 0.0039977;
      fall_capacitance : 0.0042128;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0027084;
      rise_capacitance : 0.0027737;
      fall_capacitance : 0.0026432;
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
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066155, 0.10048, 0.12095, 0.15415, 0.20952, 0.30154, 0.45439", \
            "0.10264, 0.13767, 0.15808, 0.19126, 0.2463, 0.33799, 0.49125", \
            "0.12951, 0.16586, 0.18639, 0.21952, 0.27462, 0.36599, 0.51799", \
            "0.16998, 0.20982, 0.2305, 0.26371, 0.31854, 0.40988, 0.5619", \
            "0.22795, 0.27425, 0.29565, 0.32882, 0.3835, 0.47474, 0.6266", \
            "0.30808, 0.36485, 0.38872, 0.42286, 0.47737, 0.56876, 0.71966", \
            "0.41941, 0.48982, 0.51866, 0.55664, 0.61245, 0.70295, 0.85474" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01793, 0.055942, 0.08369, 0.13179, 0.21116, 0.34388, 0.56652", \
            "0.020262, 0.056542, 0.083987, 0.13071, 0.21219, 0.34556, 0.56663", \
            "0.023779, 0.057991, 0.085029, 0.13133, 0.21025, 0.3428, 0.56755", \
            "0.030186, 0.061559, 0.087884, 0.1332, 0.21109, 0.34284, 0.56323", \
            "0.040868, 0.069878, 0.093018, 0.13665, 0.21344, 0.3443, 0.56403", \
            "0.056341, 0.086592, 0.10609, 0.14492, 0.21912, 0.34745, 0.56732", \
            "0.079236, 0.11292, 0.1306, 0.16371, 0.22933, 0.3533, 0.57364" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10631, 0.15093, 0.17409, 0.20943, 0.26638, 0.35964, 0.51355", \
            "0.1331, 0.17805, 0.20125, 0.23665, 0.29342, 0.38701, 0.54101", \
            "0.15354, 0.19957, 0.22299, 0.25859, 0.3155, 0.40864, 0.56304", \
            "0.18488, 0.23299, 0.25699, 0.29306, 0.35029, 0.44368, 0.59806", \
            "0.22864, 0.28095, 0.30603, 0.34285, 0.40076, 0.4941, 0.64857", \
            "0.2847, 0.3451, 0.37215, 0.41073, 0.4694, 0.56307, 0.71732", \
            "0.35501, 0.4274, 0.45887, 0.50117, 0.5625, 0.65767, 0.81201" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027601, 0.065251, 0.090664, 0.13369, 0.20688, 0.3316, 0.53986", \
            "0.028287, 0.065699, 0.090958, 0.13378, 0.2072, 0.33121, 0.53968", \
            "0.029965, 0.067157, 0.092353, 0.13464, 0.20743, 0.33166, 0.53937", \
            "0.034454, 0.070598, 0.095254, 0.13687, 0.20919, 0.33218, 0.53951", \
            "0.041768, 0.077244, 0.10114, 0.14154, 0.21236, 0.33471, 0.5411", \
            "0.055273, 0.090988, 0.11302, 0.15115, 0.21872, 0.33789, 0.54354", \
            "0.076962, 0.1148, 0.13578, 0.17108, 0.23297, 0.34819, 0.54956" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0089759, 0.009734, 0.0099025, 0.010029, 0.010117, 0.010158, 0.010141", \
            "0.0086835, 0.0092654, 0.0094478, 0.0096179, 0.0097428, 0.0098304, 0.00981", \
            "0.0087291, 0.0091468, 0.0093329, 0.0095087, 0.0096732, 0.0097656, 0.0098016", \
            "0.009018, 0.0092372, 0.0093858, 0.0095758, 0.0097716, 0.0099228, 0.0099216", \
            "0.0099537, 0.0098308, 0.0099229, 0.010053, 0.010235, 0.010465, 0.010561", \
            "0.012279, 0.011572, 0.011577, 0.01163, 0.011742, 0.01193, 0.012187", \
            "0.017126, 0.015628, 0.015489, 0.015424, 0.015442, 0.015536, 0.015676" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015911, 0.016735, 0.016993, 0.017177, 0.017358, 0.017409, 0.017511", \
            "0.015803, 0.016462, 0.016704, 0.016921, 0.017093, 0.017217, 0.017305", \
            "0.015797, 0.01634, 0.016575, 0.0168, 0.01699, 0.017134, 0.017236", \
            "0.015923, 0.016272, 0.016479, 0.016705, 0.016915, 0.017085, 0.017209", \
            "0.016548, 0.016557, 0.016713, 0.016912, 0.017128, 0.017311, 0.017465", \
            "0.018639, 0.018077, 0.018103, 0.018189, 0.01832, 0.018472, 0.01862", \
            "0.022818, 0.021463, 0.021401, 0.021425, 0.021524, 0.021671, 0.021849" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10444, 0.14899, 0.17216, 0.20752, 0.26442, 0.35771, 0.51221", \
            "0.1364, 0.18126, 0.20448, 0.23989, 0.29664, 0.39029, 0.54468", \
            "0.16076, 0.20648, 0.22986, 0.26552, 0.32246, 0.41559, 0.56987", \
            "0.19537, 0.24319, 0.26703, 0.30294, 0.3602, 0.45364, 0.60797", \
            "0.23599, 0.28854, 0.31312, 0.34945, 0.40699, 0.50022, 0.65466", \
            "0.26313, 0.32624, 0.35325, 0.39103, 0.44843, 0.54173, 0.69539", \
            "0.22726, 0.306, 0.33938, 0.38233, 0.44246, 0.53457, 0.68789" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027466, 0.065219, 0.090575, 0.13363, 0.20678, 0.33158, 0.54054", \
            "0.028407, 0.065795, 0.091073, 0.13367, 0.2072, 0.33164, 0.54043", \
            "0.031342, 0.067737, 0.092664, 0.13475, 0.20752, 0.33208, 0.53995", \
            "0.037294, 0.071487, 0.095625, 0.13714, 0.20944, 0.33265, 0.5399", \
            "0.048936, 0.079685, 0.10222, 0.14202, 0.21301, 0.33532, 0.54194", \
            "0.068009, 0.099874, 0.11938, 0.15428, 0.22045, 0.33915, 0.54475", \
            "0.10586, 0.13876, 0.15599, 0.18399, 0.2416, 0.3505, 0.55002" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014058, 0.01487, 0.015126, 0.015327, 0.015483, 0.015559, 0.015683", \
            "0.014089, 0.014686, 0.014947, 0.015203, 0.015407, 0.015539, 0.015618", \
            "0.014141, 0.014563, 0.014805, 0.015074, 0.015312, 0.015472, 0.015571", \
            "0.014285, 0.01443, 0.014629, 0.014898, 0.015165, 0.015353, 0.015479", \
            "0.014721, 0.014356, 0.014475, 0.014718, 0.014988, 0.015177, 0.015324", \
            "0.015816, 0.01453, 0.014511, 0.014674, 0.014888, 0.01501, 0.015133", \
            "0.017833, 0.015154, 0.014912, 0.014883, 0.014936, 0.014945, 0.015008" \
          );
        }
      }
    }
  }
}
