library (fs_pre_p_fast_1p32V_m40C) {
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
  operating_conditions (fs_pre_p_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_pre_p_fast_1p32V_m40C;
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
    cell_leakage_power : 6.9277e+06;
    leakage_power () {
      value : 424.3;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 2.771e+07;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 186.35;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 168.71;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0045659;
      rise_capacitance : 0.0044844;
      fall_capacitance : 0.0046473;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0028584;
      rise_capacitance : 0.00292;
      fall_capacitance : 0.0027968;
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
            "0.046884, 0.069702, 0.082846, 0.10398, 0.13928, 0.19747, 0.29446", \
            "0.076379, 0.10035, 0.11353, 0.13472, 0.16968, 0.22766, 0.32434", \
            "0.096133, 0.12163, 0.13494, 0.15607, 0.19105, 0.24905, 0.34551", \
            "0.12491, 0.15349, 0.16718, 0.18838, 0.22351, 0.28128, 0.3777", \
            "0.16586, 0.19948, 0.2143, 0.2359, 0.27078, 0.3285, 0.4249", \
            "0.22394, 0.26412, 0.28146, 0.30491, 0.34032, 0.39811, 0.49433", \
            "0.30825, 0.35675, 0.37827, 0.40612, 0.44436, 0.50327, 0.60077" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012337, 0.036802, 0.054532, 0.084831, 0.13548, 0.22067, 0.36328", \
            "0.015611, 0.037944, 0.055114, 0.084643, 0.13508, 0.22133, 0.36522", \
            "0.018884, 0.040034, 0.056471, 0.085569, 0.13573, 0.22002, 0.36147", \
            "0.023829, 0.044044, 0.05979, 0.087185, 0.13649, 0.2208, 0.3618", \
            "0.032165, 0.052256, 0.066214, 0.09185, 0.13871, 0.22279, 0.36335", \
            "0.044482, 0.065538, 0.07835, 0.10078, 0.14556, 0.22682, 0.36492", \
            "0.063056, 0.08807, 0.10129, 0.12104, 0.1604, 0.23622, 0.37514" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070228, 0.099819, 0.11526, 0.1388, 0.17657, 0.23882, 0.34193", \
            "0.090681, 0.12085, 0.13643, 0.16009, 0.19794, 0.25988, 0.3627", \
            "0.10445, 0.13571, 0.1516, 0.1755, 0.21354, 0.27558, 0.37821", \
            "0.12455, 0.15768, 0.17404, 0.19833, 0.2366, 0.29875, 0.40161", \
            "0.152, 0.18854, 0.20589, 0.23106, 0.26974, 0.3321, 0.43479", \
            "0.18669, 0.22869, 0.24803, 0.27499, 0.31523, 0.37847, 0.48128", \
            "0.22387, 0.27342, 0.29656, 0.32765, 0.37155, 0.43819, 0.54429" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018165, 0.043916, 0.06138, 0.090682, 0.14088, 0.22545, 0.36885", \
            "0.019605, 0.044949, 0.062097, 0.090998, 0.14077, 0.22538, 0.36863", \
            "0.021683, 0.046643, 0.063686, 0.092128, 0.14149, 0.22576, 0.36842", \
            "0.025366, 0.049902, 0.06646, 0.094482, 0.14323, 0.22679, 0.36831", \
            "0.032318, 0.056565, 0.072033, 0.099053, 0.14615, 0.22893, 0.37003", \
            "0.043269, 0.068497, 0.083573, 0.10814, 0.15359, 0.23419, 0.37259", \
            "0.061651, 0.088487, 0.10409, 0.12869, 0.17104, 0.24868, 0.38529" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011048, 0.011865, 0.012084, 0.012257, 0.01238, 0.012461, 0.012491", \
            "0.011044, 0.011441, 0.011661, 0.011881, 0.012065, 0.012173, 0.012242", \
            "0.011582, 0.011663, 0.011841, 0.012062, 0.012261, 0.012426, 0.012486", \
            "0.013114, 0.01264, 0.012716, 0.012868, 0.013092, 0.013321, 0.013419", \
            "0.016616, 0.015325, 0.015261, 0.015281, 0.01539, 0.015617, 0.015878", \
            "0.024194, 0.021578, 0.021283, 0.021099, 0.021033, 0.02109, 0.021276", \
            "0.039474, 0.034874, 0.034162, 0.033603, 0.03321, 0.032989, 0.032959" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020221, 0.02098, 0.021282, 0.021541, 0.021739, 0.021879, 0.021977", \
            "0.020178, 0.02062, 0.020901, 0.021178, 0.021409, 0.021587, 0.021714", \
            "0.020459, 0.020646, 0.020894, 0.021167, 0.02142, 0.021621, 0.021768", \
            "0.021606, 0.02128, 0.021451, 0.02168, 0.021931, 0.022158, 0.022331", \
            "0.024922, 0.023786, 0.023786, 0.023871, 0.024017, 0.024194, 0.024365", \
            "0.031684, 0.029288, 0.029127, 0.029091, 0.02917, 0.029333, 0.029483", \
            "0.045954, 0.041868, 0.041337, 0.040976, 0.040786, 0.040741, 0.040805" \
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
            "0.069156, 0.098723, 0.11416, 0.13771, 0.17552, 0.23776, 0.34031", \
            "0.094922, 0.12498, 0.14056, 0.16427, 0.20212, 0.26406, 0.36722", \
            "0.11079, 0.14182, 0.15759, 0.18153, 0.21948, 0.28153, 0.38422", \
            "0.1285, 0.16159, 0.17774, 0.20185, 0.23994, 0.30212, 0.40496", \
            "0.13615, 0.17407, 0.19127, 0.21597, 0.25401, 0.31612, 0.41854", \
            "0.10307, 0.14827, 0.16859, 0.19556, 0.2344, 0.29632, 0.39783", \
            "-0.046365, 0.0076774, 0.033548, 0.067149, 0.11116, 0.17367, 0.27409" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018278, 0.043844, 0.061357, 0.090634, 0.1407, 0.22576, 0.36877", \
            "0.019721, 0.045148, 0.062253, 0.09106, 0.14078, 0.22586, 0.3681", \
            "0.022837, 0.047053, 0.06375, 0.092464, 0.14184, 0.22597, 0.36872", \
            "0.029201, 0.051376, 0.067358, 0.094893, 0.14344, 0.22727, 0.36877", \
            "0.03939, 0.061746, 0.076066, 0.10073, 0.14748, 0.22997, 0.37052", \
            "0.05964, 0.081673, 0.094913, 0.11617, 0.1571, 0.23504, 0.37305", \
            "0.094078, 0.11839, 0.13194, 0.15167, 0.18462, 0.25216, 0.38103" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017718, 0.018483, 0.018802, 0.019085, 0.019295, 0.019423, 0.019544", \
            "0.017877, 0.018238, 0.018497, 0.018824, 0.019104, 0.019311, 0.019439", \
            "0.01815, 0.018161, 0.018341, 0.018656, 0.018953, 0.019195, 0.019351", \
            "0.018839, 0.018194, 0.018211, 0.018476, 0.018753, 0.019021, 0.019205", \
            "0.020514, 0.018634, 0.018379, 0.01851, 0.018664, 0.018874, 0.019027", \
            "0.024202, 0.019885, 0.019127, 0.019302, 0.019142, 0.019067, 0.018997", \
            "0.029859, 0.022938, 0.021232, 0.020443, 0.019816, 0.019392, 0.019105" \
          );
        }
      }
    }
  }
}
