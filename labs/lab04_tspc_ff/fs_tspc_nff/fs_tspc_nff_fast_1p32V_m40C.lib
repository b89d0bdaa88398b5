library (fs_tspc_nff_fast_1p32V_m40C) {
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
  operating_conditions (fs_tspc_nff_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_tspc_nff_fast_1p32V_m40C;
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
  cell (fs_tspc_nff) {
    area : 58.061;
    cell_footprint : "fs_tspc_nff";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 2.2278e+06;
    leakage_power () {
      value : 4.1416e+06;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 4.1416e+06;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 6.2778e+05;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 180.81;
      when : "CLK&D";
    }
    ff ("IQ", "IQN") {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0067302;
      rise_capacitance : 0.0065269;
      fall_capacitance : 0.0069336;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.6408;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636");
          values ("0.060372, 0.8606");
        }
        fall_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636");
          values ("0.035661, 0.8606");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0018217;
      rise_capacitance : 0.0018127;
      fall_capacitance : 0.0018307;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.061397, 0.14247, 0.11673", \
            "0.15225, 0.21155, 0.1837" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.061301, -0.14232, -0.11651", \
            "-0.1521, -0.21135, -0.18343" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.035084, -0.082912, -0.026409", \
            "-0.10846, -0.14234, -0.087491" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.035179, 0.083058, 0.026631", \
            "0.1086, 0.14254, 0.087764" \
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
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031804, 0.10341, 0.15302, 0.23479, 0.3717, 0.59918, 0.97831", \
            "0.051354, 0.13718, 0.18817, 0.27123, 0.41041, 0.64439, 1.0304", \
            "0.059407, 0.16337, 0.21871, 0.30484, 0.44544, 0.67956, 1.069", \
            "0.062491, 0.20057, 0.26654, 0.36274, 0.51078, 0.74784, 1.1392", \
            "0.044913, 0.24285, 0.32957, 0.44857, 0.619, 0.87365, 1.2743" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023355, 0.12722, 0.19955, 0.31964, 0.521, 0.85195, 1.4045", \
            "0.035531, 0.13567, 0.20609, 0.3263, 0.5285, 0.87301, 1.4357", \
            "0.046676, 0.15108, 0.21898, 0.33417, 0.53581, 0.87376, 1.444", \
            "0.067011, 0.18383, 0.25153, 0.36239, 0.55382, 0.88376, 1.4486", \
            "0.10459, 0.24384, 0.31687, 0.42938, 0.61378, 0.92997, 1.4784" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050234, 0.1232, 0.17193, 0.25243, 0.38631, 0.6078, 0.97855", \
            "0.074465, 0.14846, 0.19762, 0.27874, 0.41502, 0.64207, 1.0172", \
            "0.088576, 0.16358, 0.21296, 0.29445, 0.43106, 0.65943, 1.0389", \
            "0.10662, 0.18354, 0.23334, 0.31536, 0.45291, 0.68253, 1.0657", \
            "0.12684, 0.20821, 0.25894, 0.34316, 0.48419, 0.71958, 1.1131" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026297, 0.12136, 0.18944, 0.30295, 0.49179, 0.80715, 1.3315", \
            "0.025842, 0.12287, 0.19257, 0.30804, 0.50021, 0.82269, 1.3544", \
            "0.026579, 0.12265, 0.19274, 0.30875, 0.50418, 0.82836, 1.3674", \
            "0.028871, 0.12212, 0.19319, 0.30988, 0.50644, 0.83761, 1.3778", \
            "0.034262, 0.12443, 0.19542, 0.31603, 0.51925, 0.85685, 1.4199" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011593, 0.011689, 0.011585, 0.011487, 0.011369, 0.010648, 0.011216", \
            "0.011368, 0.011424, 0.011305, 0.011223, 0.011101, 0.010363, 0.010915", \
            "0.01137, 0.011361, 0.011244, 0.011168, 0.01104, 0.010354, 0.010784", \
            "0.011504, 0.011327, 0.011194, 0.011163, 0.011009, 0.010122, 0.010643", \
            "0.011834, 0.011334, 0.01116, 0.011213, 0.011056, 0.010692, 0.010407" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019486, 0.019125, 0.019098, 0.019084, 0.019075, 0.019075, 0.019077", \
            "0.019237, 0.018934, 0.018924, 0.018923, 0.018905, 0.018907, 0.018907", \
            "0.019585, 0.019292, 0.019296, 0.019307, 0.019278, 0.019284, 0.019282", \
            "0.020689, 0.020373, 0.020404, 0.020439, 0.020391, 0.0204, 0.020386", \
            "0.023445, 0.023086, 0.023165, 0.023246, 0.023162, 0.023189, 0.023165" \
          );
        }
      }
    }
  }
}
