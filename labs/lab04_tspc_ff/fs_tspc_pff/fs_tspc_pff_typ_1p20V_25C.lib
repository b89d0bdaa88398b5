library (fs_tspc_pff_typ_1p20V_25C) {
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
  operating_conditions (fs_tspc_pff_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_tspc_pff_typ_1p20V_25C;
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
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 29005;
    leakage_power () {
      value : 143.24;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 2239.9;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 56835;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 56801;
      when : "CLK&D";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0064313;
      rise_capacitance : 0.0061745;
      fall_capacitance : 0.006688;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.053874, 0.8606, 2.105");
        }
        fall_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.087554, 0.8606, 2.105");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0028311;
      rise_capacitance : 0.0029309;
      fall_capacitance : 0.0027313;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.090284, 0.20319, 0.2217", \
            "0.18436, 0.25756, 0.25648", \
            "0.25832, 0.32516, 0.33736" \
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
            "-0.090189, -0.20305, -0.22148", \
            "-0.18422, -0.25736, -0.25621", \
            "-0.2581, -0.32489, -0.33701" \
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
            "-0.05234, -0.13663, -0.12295", \
            "-0.13181, -0.19621, -0.17907", \
            "-0.17776, -0.23603, -0.22409" \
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
            "0.052435, 0.13678, 0.12317", \
            "0.13196, 0.19641, 0.17934", \
            "0.17798, 0.23631, 0.22444" \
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
            "0.079947, 0.19453, 0.27267, 0.40192, 0.61888, 0.9753, 1.5716", \
            "0.11582, 0.23152, 0.31022, 0.44103, 0.65993, 1.0217, 1.6244", \
            "0.14224, 0.25877, 0.33785, 0.46852, 0.68837, 1.0534, 1.6595", \
            "0.18215, 0.30037, 0.37976, 0.51106, 0.73096, 1.0978, 1.71", \
            "0.23876, 0.36087, 0.44059, 0.57229, 0.79342, 1.1623, 1.778", \
            "0.31496, 0.44736, 0.52781, 0.66034, 0.8838, 1.2563, 1.8796" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038359, 0.19675, 0.30908, 0.495, 0.80316, 1.3183, 2.1781", \
            "0.039328, 0.19804, 0.31274, 0.5015, 0.81778, 1.3353, 2.2035", \
            "0.040559, 0.1983, 0.31213, 0.50383, 0.82188, 1.3464, 2.2177", \
            "0.044353, 0.19827, 0.31311, 0.50288, 0.82477, 1.3524, 2.2328", \
            "0.052573, 0.19822, 0.31288, 0.50435, 0.82425, 1.3585, 2.2479", \
            "0.066517, 0.20241, 0.31488, 0.50676, 0.83136, 1.3737, 2.2772" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044942, 0.14805, 0.21751, 0.33263, 0.52709, 0.84553, 1.3804", \
            "0.07746, 0.19092, 0.26253, 0.38095, 0.57963, 0.90909, 1.4572", \
            "0.098898, 0.22832, 0.30304, 0.42328, 0.62329, 0.95654, 1.5124", \
            "0.12775, 0.28986, 0.37364, 0.50141, 0.70644, 1.0437, 1.6053", \
            "0.15955, 0.38113, 0.4847, 0.63289, 0.85559, 1.2042, 1.7719", \
            "0.1766, 0.50199, 0.6414, 0.83142, 1.0987, 1.4871, 2.0821" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032597, 0.17129, 0.26743, 0.42708, 0.69343, 1.1396, 1.8798", \
            "0.043763, 0.17947, 0.27729, 0.44074, 0.71645, 1.1761, 1.9404", \
            "0.055575, 0.19274, 0.28766, 0.44948, 0.72513, 1.1907, 1.9647", \
            "0.077288, 0.22358, 0.31635, 0.47273, 0.74351, 1.2075, 1.9882", \
            "0.11634, 0.28445, 0.38058, 0.53342, 0.7927, 1.2401, 2.0115", \
            "0.17942, 0.39489, 0.50225, 0.66173, 0.92121, 1.3498, 2.087" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0069881, 0.0072188, 0.0072418, 0.0072536, 0.0069576, 0.0072276, 0.0072888", \
            "0.0065328, 0.0068161, 0.0068368, 0.0068539, 0.0065772, 0.0068352, 0.0068808", \
            "0.0064545, 0.0067714, 0.006785, 0.0067991, 0.0065244, 0.006768, 0.006816", \
            "0.0065571, 0.0069203, 0.0069371, 0.0069584, 0.0066708, 0.0068388, 0.0069312", \
            "0.0071262, 0.0075367, 0.0075601, 0.0076112, 0.00753, 0.0073956, 0.0074712", \
            "0.0087262, 0.0092041, 0.0092068, 0.0092824, 0.0092916, 0.0093492, 0.0091344" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0015494, -0.0018911, -0.0019354, -0.0019498, -0.0019458, -0.001955, -0.0019514", \
            "-0.0018947, -0.0022217, -0.002286, -0.0022896, -0.0022899, -0.0022804, -0.0022878", \
            "-0.0019846, -0.0023165, -0.0024066, -0.0024021, -0.0024, -0.0023816, -0.0023953", \
            "-0.0020224, -0.0023741, -0.0025203, -0.0024988, -0.00249, -0.0024597, -0.0024893", \
            "-0.0019618, -0.0023712, -0.0026272, -0.0025716, -0.0025519, -0.0024956, -0.0025614", \
            "-0.001746, -0.0022845, -0.0027113, -0.0026112, -0.0025803, -0.0024897, -0.00261" \
          );
        }
      }
    }
  }
}
