library (fs_tspc_nff_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (fs_tspc_nff_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_tspc_nff_slow_1p08V_125C;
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
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 868.93;
    leakage_power () {
      value : 1007;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 1074.4;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 727.65;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 666.69;
      when : "CLK&D";
    }
    ff ("IQ", "IQN") {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0060808;
      rise_capacitance : 0.0059475;
      fall_capacitance : 0.006214;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.6408;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636");
          values ("0.14146, 0.8606");
        }
        fall_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636");
          values ("0.072453, 0.8606");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001814;
      rise_capacitance : 0.0018135;
      fall_capacitance : 0.0018144;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.14301, 0.31895, 0.44407", \
            "0.27764, 0.40796, 0.49633" \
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
            "-0.14291, -0.3188, -0.44385", \
            "-0.27749, -0.40776, -0.49606" \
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
            "-0.066068, -0.20553, -0.27408", \
            "-0.19794, -0.30513, -0.35869" \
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
            "0.066164, 0.20567, 0.2743", \
            "0.19808, 0.30533, 0.35896" \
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
            "0.067586, 0.24339, 0.3648, 0.56737, 0.90574, 1.469, 2.4087", \
            "0.10238, 0.28469, 0.40782, 0.61319, 0.95678, 1.5282, 2.4817", \
            "0.12726, 0.32368, 0.44823, 0.65472, 0.99996, 1.5763, 2.5359", \
            "0.16164, 0.39299, 0.52419, 0.73393, 1.0821, 1.6624, 2.6292", \
            "0.20058, 0.50208, 0.65324, 0.87989, 1.2384, 1.8237, 2.7971" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053686, 0.30523, 0.47885, 0.77196, 1.25, 2.0532, 3.3922", \
            "0.062013, 0.30964, 0.48666, 0.78293, 1.2716, 2.0863, 3.445", \
            "0.07374, 0.31795, 0.49176, 0.78938, 1.2825, 2.1011, 3.4693", \
            "0.096292, 0.34555, 0.51302, 0.80388, 1.2942, 2.1159, 3.4948", \
            "0.13751, 0.40991, 0.57398, 0.84822, 1.3217, 2.1394, 3.5185" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11292, 0.28461, 0.40067, 0.59369, 0.91175, 1.4451, 2.3324", \
            "0.15126, 0.32433, 0.44268, 0.63642, 0.95877, 1.4976, 2.3954", \
            "0.18038, 0.35499, 0.47331, 0.66915, 0.99605, 1.5392, 2.445", \
            "0.22444, 0.40105, 0.52043, 0.71746, 1.0475, 1.5974, 2.513", \
            "0.28497, 0.46473, 0.58505, 0.7839, 1.1171, 1.6728, 2.5995" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.057134, 0.28406, 0.44318, 0.7095, 1.1523, 1.8897, 3.1201", \
            "0.056818, 0.28739, 0.4495, 0.71854, 1.1667, 1.9139, 3.1581", \
            "0.057772, 0.28867, 0.45383, 0.72452, 1.1802, 1.9335, 3.193", \
            "0.05849, 0.29009, 0.45639, 0.73293, 1.1931, 1.9587, 3.2329", \
            "0.063544, 0.2899, 0.45767, 0.73678, 1.2036, 1.9843, 3.2754" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0073452, 0.0073453, 0.007263, 0.0071838, 0.0071258, 0.0070988, 0.0070362", \
            "0.0072109, 0.0072131, 0.0071218, 0.0070497, 0.0069736, 0.006953, 0.0068828", \
            "0.0071696, 0.0071725, 0.0070721, 0.0068609, 0.0069217, 0.0069001, 0.0068342", \
            "0.0071403, 0.0071429, 0.0070294, 0.0068286, 0.0068321, 0.0068483, 0.0067954", \
            "0.0071551, 0.0071352, 0.0070046, 0.0069438, 0.0067565, 0.0067867, 0.0067781" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012689, 0.0124, 0.012376, 0.012385, 0.01238, 0.012385, 0.012396", \
            "0.012412, 0.012155, 0.012134, 0.012126, 0.012132, 0.012133, 0.012149", \
            "0.012321, 0.012077, 0.012051, 0.012042, 0.012049, 0.012052, 0.012074", \
            "0.012299, 0.012074, 0.01204, 0.012028, 0.012042, 0.012035, 0.012066", \
            "0.012468, 0.012261, 0.012207, 0.012189, 0.012213, 0.012198, 0.012247" \
          );
        }
      }
    }
  }
}
