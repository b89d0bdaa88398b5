library (fs_tspc_pff_fast_1p32V_m40C) {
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
  operating_conditions (fs_tspc_pff_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_tspc_pff_fast_1p32V_m40C;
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
  lu_table_template (MPW_CONSTRAINT_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
    index_2 ("0.0186, 0.51636, 1.263");
  }
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  cell (fs_tspc_pff) {
    area : 58.061;
    cell_footprint : "fs_tspc_pff";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 3.1293e+06;
    leakage_power () {
      value : 353.68;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 1.3232e+06;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 5.5969e+06;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 5.5968e+06;
      when : "CLK&D";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0070394;
      rise_capacitance : 0.0067416;
      fall_capacitance : 0.0073373;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.039505, 0.8606, 2.105");
        }
        fall_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.056986, 0.8606, 2.105");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0029954;
      rise_capacitance : 0.0030845;
      fall_capacitance : 0.0029064;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.058346, 0.11094, 0.043497", \
            "0.12583, 0.15846, 0.089672", \
            "0.16822, 0.21232, 0.17879" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.058251, -0.11079, -0.043275", \
            "-0.12568, -0.15827, -0.089399", \
            "-0.168, -0.21205, -0.17844" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.037277, -0.066125, 0.02308", \
            "-0.086561, -0.10538, -0.020987", \
            "-0.13471, -0.16353, -0.097932" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.037372, 0.066271, -0.022858", \
            "0.086707, 0.10558, 0.021259", \
            "0.13493, 0.16381, 0.09828" \
          );
        }
      }
    }
    pin (QN) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.055128, 0.12873, 0.17828, 0.26028, 0.39616, 0.6243, 1.0013", \
            "0.084091, 0.15845, 0.20834, 0.2907, 0.42988, 0.65859, 1.0419", \
            "0.10322, 0.17878, 0.22868, 0.31135, 0.44985, 0.68115, 1.0666", \
            "0.13091, 0.20886, 0.25899, 0.34192, 0.48096, 0.71313, 1.1008", \
            "0.16903, 0.25263, 0.30355, 0.3875, 0.52854, 0.76356, 1.1565", \
            "0.22076, 0.31708, 0.37047, 0.45884, 0.60993, 0.86003, 1.2807" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026524, 0.12667, 0.19899, 0.31767, 0.51755, 0.85177, 1.3992", \
            "0.027723, 0.12728, 0.20033, 0.32268, 0.52483, 0.86111, 1.4159", \
            "0.030105, 0.12731, 0.20042, 0.32135, 0.52744, 0.86303, 1.4235", \
            "0.034389, 0.12832, 0.20052, 0.32229, 0.52602, 0.86897, 1.4359", \
            "0.041714, 0.13007, 0.20415, 0.32509, 0.5323, 0.87794, 1.4551", \
            "0.054477, 0.13894, 0.21322, 0.34466, 0.56527, 0.93864, 1.5627" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033401, 0.10524, 0.15336, 0.23275, 0.36644, 0.58968, 0.95746", \
            "0.05825, 0.14288, 0.19318, 0.275, 0.41236, 0.64058, 1.0193", \
            "0.071796, 0.17307, 0.22743, 0.31229, 0.45091, 0.68158, 1.0651", \
            "0.086011, 0.21862, 0.28289, 0.37718, 0.52299, 0.75695, 1.1438", \
            "0.089874, 0.27825, 0.36209, 0.47783, 0.64478, 0.89555, 1.2912", \
            "0.057471, 0.3397, 0.45849, 0.61358, 0.82518, 1.1215, 1.5559" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023773, 0.12106, 0.18873, 0.3011, 0.48914, 0.80088, 1.3232", \
            "0.035655, 0.13063, 0.19761, 0.31143, 0.50457, 0.82694, 1.3654", \
            "0.047179, 0.14517, 0.21024, 0.32062, 0.51216, 0.83454, 1.3779", \
            "0.066715, 0.1755, 0.2415, 0.34796, 0.53163, 0.84931, 1.3933", \
            "0.10168, 0.23305, 0.30291, 0.41156, 0.58903, 0.89242, 1.4194", \
            "0.16768, 0.33763, 0.41622, 0.53548, 0.71713, 1.0144, 1.5158" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0083183, 0.0086963, 0.0087405, 0.0087635, 0.0087688, 0.0080494, 0.0087028", \
            "0.0079111, 0.0083493, 0.0083936, 0.0084178, 0.0084031, 0.0076679, 0.0083556", \
            "0.0081248, 0.0085854, 0.0086428, 0.0086772, 0.008675, 0.007887, 0.0085602", \
            "0.0090166, 0.0094915, 0.0095652, 0.0096258, 0.0096004, 0.0088229, 0.0093245", \
            "0.011475, 0.011946, 0.012025, 0.012136, 0.012184, 0.011918, 0.011689", \
            "0.017274, 0.017772, 0.017867, 0.017996, 0.018129, 0.018025, 0.018062" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0023663, -0.0027481, -0.0027912, -0.0028129, -0.0028278, -0.0028294, -0.0028313", \
            "-0.00278, -0.0031717, -0.0032239, -0.0032379, -0.0032661, -0.0032973, -0.0032816", \
            "-0.002818, -0.003253, -0.0033195, -0.0033291, -0.0033765, -0.0034295, -0.0033978", \
            "-0.0027228, -0.0032592, -0.0033568, -0.0033614, -0.003446, -0.003548, -0.003502", \
            "-0.0024213, -0.0031627, -0.0033039, -0.0032975, -0.0034617, -0.0036645, -0.0035771", \
            "-0.0020598, -0.00296, -0.0031214, -0.003114, -0.0034053, -0.0037731, -0.0036353" \
          );
        }
      }
    }
  }
}
