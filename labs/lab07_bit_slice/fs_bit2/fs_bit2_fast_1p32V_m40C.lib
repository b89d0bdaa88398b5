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
      value : 949.74;
      when : "!CLK&!A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 2.7515e+05;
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
            "0.11128, 0.1489, 0.17423, 0.21614, 0.28574, 0.40144, 0.59395", \
            "0.13709, 0.17558, 0.20124, 0.24311, 0.31294, 0.42864, 0.62108", \
            "0.15197, 0.191, 0.21679, 0.25876, 0.32851, 0.4442, 0.63687", \
            "0.17399, 0.21377, 0.23962, 0.28198, 0.35176, 0.46748, 0.65996", \
            "0.2126, 0.25359, 0.27993, 0.32212, 0.39215, 0.5078, 0.70041", \
            "0.27697, 0.32173, 0.34925, 0.3927, 0.46329, 0.57944, 0.77199", \
            "0.37939, 0.43071, 0.46062, 0.507, 0.58137, 0.7013, 0.89617" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072392, 0.12173, 0.15568, 0.21284, 0.31005, 0.4757, 0.75672", \
            "0.073526, 0.12215, 0.15607, 0.21315, 0.3106, 0.47689, 0.75767", \
            "0.074183, 0.12262, 0.15627, 0.21322, 0.31054, 0.47776, 0.75639", \
            "0.075525, 0.12295, 0.15646, 0.21349, 0.31055, 0.47498, 0.75385", \
            "0.08097, 0.12492, 0.15749, 0.21331, 0.3103, 0.47558, 0.7528", \
            "0.091098, 0.13371, 0.16463, 0.21831, 0.3125, 0.47466, 0.75206", \
            "0.11354, 0.15293, 0.18311, 0.23688, 0.3333, 0.49285, 0.76218" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12139, 0.24038, 0.31883, 0.45017, 0.66305, 1.0124, 1.5904", \
            "0.16664, 0.28946, 0.37286, 0.50835, 0.73159, 1.0976, 1.6994", \
            "0.20508, 0.3294, 0.41218, 0.54749, 0.77132, 1.1363, 1.7369", \
            "0.27052, 0.40341, 0.48796, 0.62302, 0.84393, 1.2071, 1.8055", \
            "0.37976, 0.53439, 0.62719, 0.7716, 0.99901, 1.3626, 1.959", \
            "0.56324, 0.75012, 0.85933, 1.0271, 1.2804, 1.6686, 2.2789", \
            "0.86932, 1.0968, 1.2328, 1.4399, 1.7389, 2.1859, 2.8588" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17247, 0.31928, 0.4195, 0.58557, 0.86049, 1.3201, 2.079", \
            "0.18973, 0.33685, 0.44206, 0.61562, 0.90476, 1.3841, 2.1707", \
            "0.20809, 0.34659, 0.44919, 0.61979, 0.9088, 1.3859, 2.1759", \
            "0.24548, 0.37576, 0.4704, 0.63196, 0.91141, 1.385, 2.1701", \
            "0.31383, 0.44598, 0.53626, 0.68982, 0.95282, 1.4084, 2.1815", \
            "0.42622, 0.57494, 0.66699, 0.82156, 1.0796, 1.5122, 2.2539", \
            "0.59447, 0.77483, 0.88555, 1.0573, 1.3226, 1.7583, 2.477" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026311, 0.026459, 0.026883, 0.02783, 0.029664, 0.032912, 0.038706", \
            "0.024528, 0.024995, 0.025428, 0.026349, 0.028227, 0.031522, 0.037344", \
            "0.024499, 0.025086, 0.025565, 0.026471, 0.028368, 0.031532, 0.03736", \
            "0.025309, 0.025946, 0.02648, 0.027344, 0.029396, 0.032431, 0.038281", \
            "0.02786, 0.028704, 0.029157, 0.030001, 0.032109, 0.035017, 0.041102", \
            "0.033055, 0.034608, 0.035142, 0.035991, 0.038374, 0.040832, 0.047335", \
            "0.14465, 0.057852, 0.04925, 0.047639, 0.050242, 0.053076, 0.059285" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025984, 0.032424, 0.036475, 0.043333, 0.053884, 0.07096, 0.099093", \
            "0.026644, 0.032882, 0.037207, 0.04407, 0.05524, 0.073188, 0.10216", \
            "0.028358, 0.034107, 0.038126, 0.044862, 0.056078, 0.073724, 0.1023", \
            "0.031956, 0.037204, 0.040843, 0.047149, 0.057647, 0.075032, 0.10356", \
            "0.038305, 0.043637, 0.046975, 0.053069, 0.062944, 0.078924, 0.10611", \
            "0.049308, 0.055236, 0.05857, 0.065006, 0.074786, 0.089944, 0.11527", \
            "0.068294, 0.075229, 0.079235, 0.086639, 0.096599, 0.11182, 0.13689" \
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
            "0.134, 0.26118, 0.34865, 0.49283, 0.73308, 1.1317, 1.7948", \
            "0.18591, 0.30904, 0.39504, 0.53716, 0.77631, 1.1732, 1.8373", \
            "0.24114, 0.36244, 0.44671, 0.58705, 0.82324, 1.2189, 1.8799", \
            "0.34687, 0.47222, 0.55615, 0.69378, 0.92558, 1.3143, 1.9708", \
            "0.54431, 0.6822, 0.77109, 0.91233, 1.1428, 1.5251, 2.1691", \
            "0.9123, 1.073, 1.1725, 1.3278, 1.5722, 1.9607, 2.5948", \
            "1.61, 1.8026, 1.9206, 2.1015, 2.3766, 2.8003, 3.4623" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20826, 0.36125, 0.46565, 0.63836, 0.9228, 1.3973, 2.1772", \
            "0.22331, 0.36677, 0.46921, 0.63871, 0.92541, 1.3926, 2.1755", \
            "0.24913, 0.38362, 0.48137, 0.64539, 0.92805, 1.4003, 2.1758", \
            "0.30517, 0.43138, 0.52229, 0.67733, 0.9481, 1.4077, 2.1808", \
            "0.41064, 0.53751, 0.62519, 0.77069, 1.0203, 1.459, 2.2068", \
            "0.59497, 0.7381, 0.82917, 0.97614, 1.2192, 1.6229, 2.3238", \
            "0.92186, 1.0938, 1.2002, 1.3633, 1.6145, 2.0256, 2.6936" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063453, 0.084614, 0.098819, 0.12204, 0.16025, 0.2222, 0.32527", \
            "0.067419, 0.086794, 0.10055, 0.12311, 0.1611, 0.22255, 0.32579", \
            "0.072913, 0.091097, 0.1042, 0.12579, 0.16291, 0.22435, 0.32651", \
            "0.084632, 0.10161, 0.11366, 0.13411, 0.16934, 0.22822, 0.32942", \
            "0.10713, 0.12417, 0.13575, 0.15478, 0.18732, 0.24294, 0.34009", \
            "0.14805, 0.16751, 0.17948, 0.19872, 0.23007, 0.28233, 0.37165", \
            "0.22335, 0.24696, 0.26122, 0.28289, 0.31568, 0.36787, 0.45369" \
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
            "0.077244, 0.14641, 0.19276, 0.26801, 0.3908, 0.59159, 0.92374", \
            "0.1206, 0.19085, 0.23721, 0.31217, 0.43486, 0.63576, 0.96693", \
            "0.15856, 0.23364, 0.28114, 0.35645, 0.47889, 0.68057, 1.01", \
            "0.22361, 0.30969, 0.36193, 0.44171, 0.56728, 0.76843, 1.0988", \
            "0.33291, 0.43755, 0.49936, 0.59082, 0.72934, 0.94144, 1.2762", \
            "0.51675, 0.64922, 0.72579, 0.83788, 1.0032, 1.2461, 1.6098", \
            "0.83662, 0.99925, 1.0957, 1.2397, 1.4507, 1.7501, 2.1807" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10627, 0.18666, 0.23855, 0.32154, 0.45698, 0.67911, 1.0464", \
            "0.1209, 0.19364, 0.24333, 0.32485, 0.45986, 0.68197, 1.05", \
            "0.1419, 0.20919, 0.25583, 0.33306, 0.46434, 0.68561, 1.0505", \
            "0.18095, 0.24555, 0.28926, 0.36158, 0.48492, 0.69619, 1.0567", \
            "0.24715, 0.31359, 0.35754, 0.42782, 0.54517, 0.745, 1.0855", \
            "0.3484, 0.42842, 0.47499, 0.54959, 0.67019, 0.86479, 1.1903", \
            "0.50099, 0.60219, 0.66108, 0.74964, 0.88787, 1.095, 1.4247" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042118, 0.047921, 0.051665, 0.057696, 0.067291, 0.082849, 0.10889", \
            "0.043743, 0.049057, 0.052648, 0.058572, 0.068203, 0.083852, 0.10915", \
            "0.045968, 0.050993, 0.054367, 0.059944, 0.069239, 0.084936, 0.10974", \
            "0.050213, 0.055142, 0.058359, 0.063667, 0.072442, 0.087149, 0.11172", \
            "0.057915, 0.063056, 0.066347, 0.071496, 0.080034, 0.093994, 0.11732", \
            "0.071288, 0.077284, 0.080811, 0.086314, 0.094942, 0.10881, 0.13123", \
            "0.094275, 0.10144, 0.10561, 0.11215, 0.12213, 0.13693, 0.15974" \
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
            "0.14194, 0.17183, 0.18744, 0.21108, 0.24903, 0.31133, 0.41471", \
            "0.16794, 0.1979, 0.21353, 0.23718, 0.27501, 0.33732, 0.44045", \
            "0.18281, 0.21269, 0.22829, 0.25195, 0.28981, 0.35185, 0.45466", \
            "0.20479, 0.2346, 0.25012, 0.27383, 0.31166, 0.37377, 0.47659", \
            "0.24404, 0.27401, 0.28962, 0.31328, 0.35106, 0.41344, 0.51605", \
            "0.31018, 0.3408, 0.35657, 0.38039, 0.41824, 0.48011, 0.58291", \
            "0.41543, 0.44773, 0.46404, 0.4882, 0.52645, 0.58888, 0.69218" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02202, 0.046955, 0.063595, 0.092078, 0.14153, 0.22617, 0.36923", \
            "0.021561, 0.046912, 0.063462, 0.091827, 0.14166, 0.22654, 0.36891", \
            "0.021949, 0.046825, 0.063495, 0.092001, 0.14138, 0.22582, 0.36897", \
            "0.021901, 0.046867, 0.063587, 0.092053, 0.14183, 0.22619, 0.36839", \
            "0.022219, 0.047018, 0.063636, 0.092017, 0.14172, 0.226, 0.36849", \
            "0.023902, 0.048147, 0.064487, 0.092486, 0.14191, 0.22644, 0.36899", \
            "0.026648, 0.050925, 0.066856, 0.094831, 0.14357, 0.22744, 0.37057" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15827, 0.20126, 0.22136, 0.24927, 0.28996, 0.35193, 0.45059", \
            "0.20421, 0.24754, 0.26779, 0.29597, 0.3371, 0.39938, 0.49781", \
            "0.24283, 0.28659, 0.30693, 0.33521, 0.37627, 0.43841, 0.53695", \
            "0.30943, 0.35443, 0.37512, 0.4037, 0.44504, 0.50739, 0.60589", \
            "0.42051, 0.46916, 0.49098, 0.52025, 0.56223, 0.62511, 0.72379", \
            "0.60592, 0.65801, 0.68212, 0.71274, 0.75583, 0.81943, 0.91832", \
            "0.91415, 0.97253, 0.99859, 1.0306, 1.0762, 1.1407, 1.2402" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042783, 0.069977, 0.086452, 0.11331, 0.15957, 0.23928, 0.37751", \
            "0.042506, 0.071247, 0.087706, 0.11456, 0.16076, 0.23997, 0.37631", \
            "0.043604, 0.072375, 0.088521, 0.1154, 0.16068, 0.24073, 0.37891", \
            "0.048459, 0.075273, 0.091003, 0.11722, 0.16235, 0.24027, 0.37598", \
            "0.053626, 0.080283, 0.09613, 0.12125, 0.16627, 0.2431, 0.37728", \
            "0.061141, 0.088565, 0.10394, 0.12909, 0.17219, 0.24731, 0.38008", \
            "0.0684, 0.097508, 0.11319, 0.13886, 0.18056, 0.25427, 0.38356" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028054, 0.028632, 0.028972, 0.029194, 0.029463, 0.029743, 0.029946", \
            "0.02627, 0.026882, 0.027104, 0.027431, 0.027703, 0.028024, 0.028188", \
            "0.026242, 0.02688, 0.027046, 0.02737, 0.027618, 0.02798, 0.028091", \
            "0.027051, 0.027741, 0.027792, 0.028121, 0.028319, 0.028766, 0.028771", \
            "0.029602, 0.03039, 0.030218, 0.030553, 0.03065, 0.031299, 0.031108", \
            "0.034798, 0.03567, 0.03515, 0.03552, 0.035509, 0.036464, 0.036037", \
            "0.14639, 0.16253, 0.17149, 0.19018, 0.21094, 0.25163, 0.31908" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024241, 0.023082, 0.022937, 0.022957, 0.023006, 0.023089, 0.023154", \
            "0.024901, 0.023556, 0.023272, 0.023257, 0.02329, 0.02329, 0.023334", \
            "0.026616, 0.025182, 0.024783, 0.024786, 0.02478, 0.024672, 0.024701", \
            "0.030214, 0.028615, 0.027958, 0.027958, 0.027868, 0.027712, 0.027707", \
            "0.036563, 0.034842, 0.033873, 0.033858, 0.03348, 0.033156, 0.033169", \
            "0.047566, 0.045609, 0.044382, 0.04425, 0.043544, 0.04287, 0.042632", \
            "0.066552, 0.064204, 0.062829, 0.062462, 0.061612, 0.060683, 0.060185" \
          );
        }
      }
    }
  }
}
