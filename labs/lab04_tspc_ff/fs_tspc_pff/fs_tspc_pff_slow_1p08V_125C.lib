library (fs_tspc_pff_slow_1p08V_125C) {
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
  operating_conditions (fs_tspc_pff_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_tspc_pff_slow_1p08V_125C;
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
    cell_leakage_power : 1593.7;
    leakage_power () {
      value : 563.79;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 737.19;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 2744.8;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 2329;
      when : "CLK&D";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0059785;
      rise_capacitance : 0.0057506;
      fall_capacitance : 0.0062063;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.081331, 0.8606, 2.105");
        }
        fall_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.13588, 0.8606, 2.105");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0026966;
      rise_capacitance : 0.0027912;
      fall_capacitance : 0.002602;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.14081, 0.29866, 0.39192", \
            "0.2537, 0.36864, 0.42465", \
            "0.37195, 0.46716, 0.52486" \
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
            "-0.14072, -0.29851, -0.3917", \
            "-0.25355, -0.36844, -0.42437", \
            "-0.37172, -0.46689, -0.52451" \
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
            "-0.074077, -0.20188, -0.24611", \
            "-0.19239, -0.29255, -0.33225", \
            "-0.25943, -0.3467, -0.38371" \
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
            "0.074172, 0.20203, 0.24634", \
            "0.19254, 0.29275, 0.33252", \
            "0.25965, 0.34697, 0.38406" \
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
            "0.12393, 0.30281, 0.42469, 0.62712, 0.9625, 1.5217, 2.4549", \
            "0.16503, 0.3448, 0.46797, 0.67286, 1.0095, 1.5747, 2.5162", \
            "0.1989, 0.37949, 0.50291, 0.70749, 1.0498, 1.6171, 2.5639", \
            "0.25272, 0.43522, 0.5593, 0.76459, 1.1083, 1.6817, 2.6351", \
            "0.3328, 0.51893, 0.64368, 0.84992, 1.1958, 1.7726, 2.7345", \
            "0.44524, 0.64038, 0.76567, 0.97278, 1.3209, 1.9021, 2.8725" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058559, 0.30381, 0.47721, 0.7661, 1.2404, 2.034, 3.3621", \
            "0.058074, 0.30487, 0.4814, 0.76804, 1.2548, 2.0544, 3.3907", \
            "0.059793, 0.30628, 0.48341, 0.77355, 1.2578, 2.0645, 3.4129", \
            "0.063981, 0.30694, 0.48365, 0.78365, 1.2718, 2.0836, 3.4398", \
            "0.070972, 0.30728, 0.48512, 0.78029, 1.2741, 2.0994, 3.4685", \
            "0.092226, 0.31014, 0.48549, 0.78275, 1.2821, 2.1146, 3.5018" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.068105, 0.2381, 0.35318, 0.54427, 0.86225, 1.3916, 2.2765", \
            "0.10691, 0.28432, 0.40246, 0.59725, 0.92305, 1.4664, 2.3724", \
            "0.13594, 0.32709, 0.44687, 0.64436, 0.97468, 1.5247, 2.4422", \
            "0.17921, 0.403, 0.52965, 0.73175, 1.0666, 1.6244, 2.5534", \
            "0.23617, 0.52493, 0.67062, 0.88951, 1.236, 1.8013, 2.7407", \
            "0.29544, 0.703, 0.88824, 1.1488, 1.5339, 2.1266, 3.0811" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053045, 0.28176, 0.43981, 0.70445, 1.144, 1.8778, 3.0992", \
            "0.061756, 0.29006, 0.45254, 0.7241, 1.177, 1.9303, 3.1863", \
            "0.074332, 0.30032, 0.4629, 0.73507, 1.1925, 1.9592, 3.2332", \
            "0.098859, 0.32888, 0.48566, 0.75374, 1.2152, 1.9887, 3.2801", \
            "0.14126, 0.39295, 0.54711, 0.80519, 1.2511, 2.0203, 3.3223", \
            "0.2199, 0.51609, 0.67732, 0.93338, 1.363, 2.0998, 3.3793" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0057883, 0.0059381, 0.0059329, 0.0059344, 0.0059443, 0.0059551, 0.0059162", \
            "0.0054873, 0.0056245, 0.0056352, 0.0056266, 0.005629, 0.0056646, 0.0056203", \
            "0.0053946, 0.0055268, 0.0055325, 0.0055269, 0.005522, 0.0055696, 0.0055231", \
            "0.0053893, 0.0055072, 0.0055039, 0.0054893, 0.0054443, 0.0055523, 0.0055037", \
            "0.0056026, 0.0056739, 0.0056667, 0.0056462, 0.0055523, 0.0057024, 0.0056689", \
            "0.0062707, 0.0062476, 0.0062268, 0.0062659, 0.0062651, 0.006331, 0.0062402" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00093909, -0.0012212, -0.0012532, -0.0012653, -0.0012671, -0.0012628, -0.0012531", \
            "-0.0011885, -0.0014666, -0.0014937, -0.0015172, -0.0015012, -0.0014942, -0.0014889", \
            "-0.0012798, -0.0015573, -0.0015862, -0.0016144, -0.0015943, -0.0015774, -0.0015758", \
            "-0.0013507, -0.0016372, -0.0016701, -0.0017134, -0.0016724, -0.0016473, -0.0016555", \
            "-0.001379, -0.0016934, -0.0017337, -0.0018102, -0.0017283, -0.0016882, -0.0017179", \
            "-0.0013364, -0.0016945, -0.0017712, -0.0018982, -0.0017549, -0.0016966, -0.0017621" \
          );
        }
      }
    }
  }
}
