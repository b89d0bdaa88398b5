library (fs_bit2_fast_1p32V_m40C) {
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
  operating_conditions (fs_bit2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_bit2_fast_1p32V_m40C;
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
  cell (fs_bit2) {
    area : 217.73;
    cell_footprint : "fs_bit2";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 9.5033e+07;
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&!A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 2.7519e+05;
      when : "!CLK&A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8089e+08;
      when : "!CLK&A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.7516e+05;
      when : "!CLK&A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7516e+05;
      when : "!CLK&A0&A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&A1&!IQ)|(!(A0&A1)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.014761;
      rise_capacitance : 0.014204;
      fall_capacitance : 0.015318;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0045235;
      rise_capacitance : 0.004552;
      fall_capacitance : 0.004495;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0044125;
      rise_capacitance : 0.0044409;
      fall_capacitance : 0.0043841;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0057805;
      rise_capacitance : 0.0057806;
      fall_capacitance : 0.0057804;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0057754;
      rise_capacitance : 0.0057743;
      fall_capacitance : 0.0057766;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11132, 0.14887, 0.17423, 0.21605, 0.28569, 0.40141, 0.5939", \
            "0.13712, 0.17558, 0.20124, 0.24311, 0.31294, 0.42863, 0.62112", \
            "0.15199, 0.191, 0.21679, 0.25876, 0.32851, 0.4442, 0.63681", \
            "0.17394, 0.21375, 0.23962, 0.28192, 0.35176, 0.46748, 0.65996", \
            "0.21257, 0.25358, 0.27993, 0.32212, 0.39207, 0.5078, 0.7004", \
            "0.27717, 0.32173, 0.34923, 0.39268, 0.46329, 0.57943, 0.77199", \
            "0.37945, 0.43071, 0.46062, 0.50702, 0.58137, 0.70125, 0.89617" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072247, 0.12167, 0.15556, 0.21272, 0.31075, 0.47584, 0.75523", \
            "0.073564, 0.12215, 0.156, 0.2132, 0.31125, 0.47645, 0.75577", \
            "0.074318, 0.12262, 0.15636, 0.21322, 0.31055, 0.4765, 0.75604", \
            "0.075115, 0.12293, 0.1564, 0.21349, 0.3106, 0.47507, 0.75157", \
            "0.079957, 0.1249, 0.15746, 0.21339, 0.30998, 0.4757, 0.75279", \
            "0.090846, 0.13371, 0.16453, 0.21837, 0.31294, 0.47425, 0.75202", \
            "0.11299, 0.15292, 0.18311, 0.23704, 0.33216, 0.49356, 0.76332" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12142, 0.23972, 0.31852, 0.44991, 0.66298, 1.0125, 1.5904", \
            "0.16665, 0.28947, 0.37289, 0.5082, 0.73154, 1.0976, 1.6994", \
            "0.20508, 0.3294, 0.41219, 0.54748, 0.7713, 1.1363, 1.7369", \
            "0.27052, 0.40342, 0.48796, 0.62301, 0.84393, 1.207, 1.8055", \
            "0.37976, 0.53402, 0.62716, 0.77162, 0.99901, 1.3626, 1.959", \
            "0.56383, 0.75001, 0.85936, 1.0271, 1.2804, 1.6686, 2.2789", \
            "0.87071, 1.0968, 1.2328, 1.4399, 1.7389, 2.1859, 2.8589" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17244, 0.31867, 0.41882, 0.58652, 0.86124, 1.3173, 2.0776", \
            "0.18973, 0.33724, 0.4414, 0.61531, 0.90401, 1.3841, 2.1709", \
            "0.20789, 0.34661, 0.44837, 0.61942, 0.90799, 1.3859, 2.1752", \
            "0.24538, 0.37623, 0.47041, 0.63201, 0.90931, 1.3841, 2.1673", \
            "0.31401, 0.44547, 0.53683, 0.68985, 0.95324, 1.4092, 2.1778", \
            "0.42697, 0.57555, 0.66741, 0.82156, 1.0793, 1.5122, 2.2539", \
            "0.59556, 0.77457, 0.8856, 1.0574, 1.3225, 1.7575, 2.4771" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026284, 0.026461, 0.026882, 0.027814, 0.029671, 0.032972, 0.038783", \
            "0.024527, 0.024993, 0.025428, 0.02635, 0.028219, 0.031552, 0.037427", \
            "0.024525, 0.025085, 0.025557, 0.026465, 0.02838, 0.031552, 0.037406", \
            "0.025325, 0.025951, 0.026473, 0.02737, 0.029399, 0.032432, 0.038192", \
            "0.027941, 0.028697, 0.029147, 0.029998, 0.032122, 0.035013, 0.041089", \
            "0.033084, 0.034607, 0.035144, 0.035992, 0.03838, 0.040829, 0.047323", \
            "0.14478, 0.057791, 0.049245, 0.047635, 0.050241, 0.053073, 0.059277" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026011, 0.032384, 0.03641, 0.043286, 0.05386, 0.070959, 0.099076", \
            "0.026641, 0.032976, 0.037186, 0.044035, 0.055135, 0.073286, 0.10224", \
            "0.028356, 0.03426, 0.038084, 0.044797, 0.056023, 0.073732, 0.10252", \
            "0.031945, 0.037496, 0.040774, 0.047021, 0.05756, 0.074993, 0.10346", \
            "0.038293, 0.043979, 0.046845, 0.052832, 0.062763, 0.078947, 0.1062", \
            "0.049373, 0.055752, 0.058336, 0.064591, 0.074466, 0.089981, 0.11529", \
            "0.068414, 0.075761, 0.078999, 0.086226, 0.096278, 0.11181, 0.13694" \
          );
        }
      }
      timing () {
        related_pin : "PRE_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13344, 0.26118, 0.34865, 0.49285, 0.73326, 1.1317, 1.7951", \
            "0.18591, 0.30904, 0.39514, 0.53716, 0.77645, 1.1734, 1.8379", \
            "0.24114, 0.36244, 0.44671, 0.58705, 0.82329, 1.219, 1.8809", \
            "0.34687, 0.47222, 0.55615, 0.69378, 0.92558, 1.3153, 1.9711", \
            "0.54441, 0.6823, 0.77117, 0.91233, 1.1428, 1.5251, 2.1695", \
            "0.91306, 1.0732, 1.1725, 1.3288, 1.5721, 1.9606, 2.5951", \
            "1.6103, 1.8026, 1.9205, 2.1017, 2.377, 2.8005, 3.4629" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20857, 0.36114, 0.46558, 0.63733, 0.92425, 1.398, 2.1747", \
            "0.22331, 0.36681, 0.469, 0.63832, 0.92461, 1.398, 2.1769", \
            "0.24914, 0.38364, 0.48156, 0.64568, 0.92775, 1.4, 2.1803", \
            "0.30519, 0.43143, 0.52233, 0.67735, 0.94742, 1.4091, 2.1821", \
            "0.41065, 0.53773, 0.62543, 0.77047, 1.0204, 1.4581, 2.2065", \
            "0.59632, 0.73807, 0.82933, 0.97675, 1.2189, 1.6229, 2.3241", \
            "0.92193, 1.0941, 1.2, 1.3639, 1.6135, 2.0257, 2.6939" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063501, 0.08458, 0.098834, 0.12206, 0.16032, 0.22238, 0.32526", \
            "0.067417, 0.08679, 0.10055, 0.12311, 0.16114, 0.22271, 0.32603", \
            "0.072915, 0.091096, 0.10421, 0.12574, 0.16295, 0.22441, 0.32686", \
            "0.084632, 0.10163, 0.11368, 0.13412, 0.16933, 0.22862, 0.32959", \
            "0.10714, 0.12425, 0.13576, 0.15475, 0.18734, 0.24301, 0.34007", \
            "0.14837, 0.16748, 0.17954, 0.19892, 0.23006, 0.28233, 0.3718", \
            "0.22336, 0.24701, 0.26113, 0.28297, 0.31573, 0.36795, 0.45378" \
          );
        }
      }
      timing () {
        related_pin : "CLR";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.077213, 0.1464, 0.19232, 0.26782, 0.39078, 0.59156, 0.92376", \
            "0.1206, 0.19085, 0.23721, 0.31217, 0.43484, 0.63546, 0.96688", \
            "0.15856, 0.23364, 0.28114, 0.35645, 0.47889, 0.68051, 1.0101", \
            "0.22363, 0.30969, 0.36195, 0.44171, 0.56718, 0.76843, 1.0987", \
            "0.33343, 0.43757, 0.49932, 0.59082, 0.72953, 0.94144, 1.2762", \
            "0.51778, 0.64919, 0.7258, 0.83783, 1.0035, 1.2461, 1.6098", \
            "0.83773, 0.99924, 1.0956, 1.2397, 1.4507, 1.7502, 2.1807" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10626, 0.18666, 0.238, 0.32138, 0.4569, 0.67851, 1.046", \
            "0.1209, 0.19363, 0.24336, 0.32481, 0.45963, 0.68263, 1.0493", \
            "0.14189, 0.20921, 0.25582, 0.33306, 0.46413, 0.68476, 1.0513", \
            "0.18098, 0.24555, 0.28927, 0.36161, 0.48482, 0.69674, 1.0565", \
            "0.24747, 0.31356, 0.35754, 0.42778, 0.54553, 0.74448, 1.0855", \
            "0.34931, 0.42842, 0.47499, 0.54976, 0.66985, 0.86521, 1.1905", \
            "0.50183, 0.60218, 0.66103, 0.74957, 0.88741, 1.0949, 1.4247" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042118, 0.047972, 0.051523, 0.057724, 0.067272, 0.082849, 0.10889", \
            "0.043743, 0.049058, 0.052645, 0.058647, 0.068196, 0.083773, 0.10916", \
            "0.045962, 0.050991, 0.054369, 0.059943, 0.069237, 0.085008, 0.10976", \
            "0.050234, 0.055136, 0.05837, 0.063667, 0.072416, 0.08715, 0.11173", \
            "0.057996, 0.063048, 0.066342, 0.071496, 0.080075, 0.093992, 0.11733", \
            "0.071425, 0.07727, 0.080814, 0.086311, 0.094999, 0.10882, 0.1313", \
            "0.094395, 0.10143, 0.1056, 0.11215, 0.12213, 0.13693, 0.15976" \
          );
        }
      }
    }
    pin (BN) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1419, 0.17184, 0.18745, 0.21111, 0.24886, 0.31122, 0.41431", \
            "0.16798, 0.1979, 0.21352, 0.23717, 0.275, 0.33722, 0.44048", \
            "0.18285, 0.21271, 0.22832, 0.25197, 0.28984, 0.35188, 0.45469", \
            "0.20481, 0.23456, 0.25011, 0.27379, 0.31162, 0.37374, 0.47657", \
            "0.24399, 0.27394, 0.28955, 0.3132, 0.35099, 0.41343, 0.51601", \
            "0.31044, 0.34095, 0.35677, 0.38051, 0.41846, 0.48036, 0.58351", \
            "0.41545, 0.44776, 0.46411, 0.48841, 0.52644, 0.58883, 0.69168" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022507, 0.046837, 0.063636, 0.09185, 0.14162, 0.22642, 0.36923", \
            "0.021542, 0.046913, 0.063456, 0.091819, 0.14155, 0.22649, 0.36914", \
            "0.021904, 0.046856, 0.063503, 0.092008, 0.14139, 0.22582, 0.36874", \
            "0.021903, 0.046865, 0.063543, 0.092058, 0.14183, 0.22617, 0.36839", \
            "0.022208, 0.047026, 0.063612, 0.092058, 0.14172, 0.22602, 0.36849", \
            "0.02376, 0.048081, 0.064473, 0.092672, 0.14194, 0.22655, 0.36893", \
            "0.026985, 0.050802, 0.06687, 0.094645, 0.14359, 0.22795, 0.37066" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15845, 0.20126, 0.22136, 0.24927, 0.28996, 0.35193, 0.45059", \
            "0.20421, 0.24754, 0.26779, 0.29597, 0.3371, 0.39938, 0.49781", \
            "0.24291, 0.28659, 0.30693, 0.33521, 0.37627, 0.43841, 0.53695", \
            "0.3094, 0.35443, 0.37512, 0.4037, 0.44504, 0.50739, 0.60589", \
            "0.42073, 0.46916, 0.49095, 0.52025, 0.56223, 0.62511, 0.72379", \
            "0.60647, 0.65801, 0.68076, 0.71274, 0.75583, 0.81943, 0.91831", \
            "0.91592, 0.97253, 0.99865, 1.0306, 1.0762, 1.1407, 1.2402" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041605, 0.069977, 0.086451, 0.11331, 0.15957, 0.23928, 0.37751", \
            "0.042506, 0.071247, 0.087705, 0.11456, 0.16076, 0.23997, 0.37631", \
            "0.043551, 0.072375, 0.08852, 0.1154, 0.16068, 0.24073, 0.37891", \
            "0.048332, 0.075273, 0.091003, 0.11722, 0.16235, 0.24027, 0.37598", \
            "0.053418, 0.080283, 0.096129, 0.12125, 0.16627, 0.2431, 0.37728", \
            "0.059977, 0.088565, 0.10388, 0.12909, 0.17219, 0.24731, 0.38062", \
            "0.067922, 0.097508, 0.11318, 0.13886, 0.18056, 0.25427, 0.38356" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028026, 0.028609, 0.028878, 0.029189, 0.02948, 0.029699, 0.029963", \
            "0.026269, 0.026881, 0.0272, 0.027435, 0.02778, 0.028024, 0.028277", \
            "0.026267, 0.026875, 0.027219, 0.027383, 0.02776, 0.027985, 0.028251", \
            "0.027068, 0.027731, 0.028103, 0.028137, 0.028582, 0.028776, 0.029077", \
            "0.029683, 0.030418, 0.030851, 0.030607, 0.031172, 0.031321, 0.031701", \
            "0.034826, 0.035658, 0.036194, 0.03555, 0.036363, 0.036448, 0.037008", \
            "0.14652, 0.16299, 0.17107, 0.18346, 0.20708, 0.24523, 0.3109" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024268, 0.023098, 0.022962, 0.022957, 0.023006, 0.023089, 0.023154", \
            "0.024899, 0.023556, 0.023299, 0.023257, 0.02329, 0.02329, 0.023334", \
            "0.026614, 0.025182, 0.024836, 0.024786, 0.02478, 0.024672, 0.024701", \
            "0.030202, 0.028615, 0.028057, 0.027958, 0.027868, 0.027712, 0.027707", \
            "0.036551, 0.03484, 0.033981, 0.033858, 0.03348, 0.033156, 0.033169", \
            "0.04763, 0.045609, 0.044213, 0.04425, 0.043544, 0.04287, 0.042607", \
            "0.066672, 0.064203, 0.062799, 0.062462, 0.061612, 0.060683, 0.060185" \
          );
        }
      }
    }
  }
}
