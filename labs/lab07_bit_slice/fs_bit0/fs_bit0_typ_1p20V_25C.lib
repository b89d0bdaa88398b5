library (fs_bit0_typ_1p20V_25C) {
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
  operating_conditions (fs_bit0_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_bit0_typ_1p20V_25C;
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
  cell (fs_bit0) {
    area : 217.73;
    cell_footprint : "fs_bit0";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 5.8642e+07;
    leakage_power () {
      value : 342.96;
      when : "!CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 332.53;
      when : "!CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 333.1;
      when : "!CLK&PRE_N&CLR";
    }
    leakage_power () {
      value : 9.4252e+07;
      when : "CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4746e+08;
      when : "CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.2355e+07;
      when : "CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7498e+07;
      when : "CLK&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "!IQ";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0079956;
      rise_capacitance : 0.0081057;
      fall_capacitance : 0.0078854;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0054462;
      rise_capacitance : 0.0054463;
      fall_capacitance : 0.0054461;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0053782;
      rise_capacitance : 0.0053775;
      fall_capacitance : 0.0053788;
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
            "0.16429, 0.2226, 0.26239, 0.32804, 0.43746, 0.61986, 0.92355", \
            "0.19635, 0.25554, 0.2955, 0.36138, 0.47094, 0.65331, 0.95718", \
            "0.21971, 0.27959, 0.31966, 0.38542, 0.49502, 0.6776, 0.9812", \
            "0.25447, 0.31527, 0.35563, 0.42167, 0.53141, 0.71373, 1.0175", \
            "0.30453, 0.36643, 0.40723, 0.47317, 0.58334, 0.7662, 1.0695", \
            "0.38155, 0.44568, 0.48672, 0.55325, 0.66296, 0.84594, 1.1493", \
            "0.50471, 0.57588, 0.61882, 0.68661, 0.79756, 0.98014, 1.2837" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10271, 0.18285, 0.23646, 0.32583, 0.47809, 0.73595, 1.1633", \
            "0.1036, 0.18311, 0.23648, 0.32629, 0.47846, 0.73471, 1.1711", \
            "0.10449, 0.18347, 0.23686, 0.32639, 0.47811, 0.7374, 1.1697", \
            "0.10587, 0.18384, 0.23725, 0.32652, 0.47849, 0.73797, 1.1689", \
            "0.10861, 0.18476, 0.23748, 0.32659, 0.47841, 0.7342, 1.1639", \
            "0.12106, 0.18944, 0.23991, 0.32689, 0.47732, 0.73587, 1.165", \
            "0.14398, 0.20518, 0.25227, 0.33488, 0.48111, 0.73315, 1.1636" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1697, 0.35123, 0.47305, 0.67299, 0.99774, 1.5419, 2.4367", \
            "0.21119, 0.39572, 0.52, 0.72303, 1.0543, 1.6048, 2.515", \
            "0.25168, 0.43658, 0.56182, 0.7652, 1.0969, 1.6495, 2.5639", \
            "0.326, 0.51742, 0.64301, 0.84634, 1.1832, 1.7353, 2.6491", \
            "0.45413, 0.66568, 0.79822, 1.0068, 1.3445, 1.8983, 2.8126", \
            "0.66856, 0.91813, 1.0676, 1.2974, 1.6533, 2.2166, 3.1295", \
            "1.0205, 1.3359, 1.5132, 1.7857, 2.1915, 2.8063, 3.7527" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24581, 0.46368, 0.61231, 0.86156, 1.2668, 1.9546, 3.0896", \
            "0.25654, 0.47601, 0.62855, 0.88153, 1.2986, 1.9947, 3.1463", \
            "0.27226, 0.48441, 0.63592, 0.88901, 1.3074, 2.0045, 3.1652", \
            "0.31026, 0.50932, 0.65491, 0.90313, 1.3234, 2.0196, 3.1824", \
            "0.38653, 0.57699, 0.71492, 0.94931, 1.3537, 2.0449, 3.2026", \
            "0.51853, 0.71617, 0.85118, 1.076, 1.4581, 2.115, 3.2466", \
            "0.72442, 0.95939, 1.1012, 1.3325, 1.7088, 2.3422, 3.415" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025144, 0.024898, 0.024989, 0.025356, 0.026168, 0.027732, 0.030215", \
            "0.024151, 0.024078, 0.024183, 0.024505, 0.025436, 0.026987, 0.029544", \
            "0.023887, 0.023892, 0.02403, 0.024375, 0.025187, 0.026746, 0.029216", \
            "0.023791, 0.023872, 0.024039, 0.024411, 0.025217, 0.026743, 0.029093", \
            "0.024286, 0.024306, 0.024481, 0.024944, 0.025729, 0.027209, 0.029882", \
            "0.025779, 0.025916, 0.026052, 0.02643, 0.027318, 0.028868, 0.031846", \
            "0.029134, 0.029602, 0.02986, 0.030334, 0.031188, 0.032795, 0.035654" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024086, 0.028396, 0.031073, 0.035491, 0.042114, 0.053765, 0.071994", \
            "0.024357, 0.028669, 0.031424, 0.035861, 0.04266, 0.054183, 0.072604", \
            "0.025016, 0.029119, 0.031875, 0.036261, 0.04301, 0.054475, 0.073139", \
            "0.026606, 0.030354, 0.032916, 0.037141, 0.044102, 0.055285, 0.073279", \
            "0.029772, 0.033314, 0.035694, 0.039626, 0.046135, 0.057013, 0.074779", \
            "0.035588, 0.039166, 0.041446, 0.045208, 0.051326, 0.061405, 0.078379", \
            "0.045285, 0.049771, 0.052006, 0.055993, 0.061996, 0.071868, 0.087674" \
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
            "0.21715, 0.43811, 0.58938, 0.8381, 1.253, 1.9423, 3.091", \
            "0.27118, 0.48709, 0.63678, 0.88488, 1.2983, 1.9873, 3.1346", \
            "0.33218, 0.54278, 0.69041, 0.9346, 1.3457, 2.0337, 3.1795", \
            "0.45608, 0.66346, 0.80723, 1.0471, 1.4508, 2.1321, 3.2733", \
            "0.69324, 0.90948, 1.0532, 1.2881, 1.683, 2.3465, 3.4732", \
            "1.1368, 1.3795, 1.5337, 1.7758, 2.1705, 2.8214, 3.9186", \
            "1.978, 2.2625, 2.4373, 2.7057, 3.1274, 3.7981, 4.8788" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33948, 0.6004, 0.77801, 1.0697, 1.5548, 2.3535, 3.6719", \
            "0.34962, 0.60216, 0.77867, 1.0711, 1.5531, 2.3543, 3.6737", \
            "0.37101, 0.61305, 0.78586, 1.0725, 1.5565, 2.3544, 3.6721", \
            "0.42529, 0.65127, 0.81499, 1.0916, 1.5646, 2.3564, 3.6756", \
            "0.53767, 0.75377, 0.90637, 1.1642, 1.6149, 2.3778, 3.6803", \
            "0.7399, 0.96899, 1.1186, 1.3652, 1.7816, 2.5012, 3.7483", \
            "1.0973, 1.3575, 1.5217, 1.7753, 2.19, 2.8767, 4.0384" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052468, 0.071361, 0.084012, 0.10456, 0.13799, 0.19366, 0.28527", \
            "0.054271, 0.07215, 0.08457, 0.10508, 0.13833, 0.19374, 0.28557", \
            "0.05714, 0.074138, 0.086209, 0.10602, 0.13905, 0.19423, 0.28565", \
            "0.063688, 0.07954, 0.09092, 0.10977, 0.14167, 0.19598, 0.28686", \
            "0.077044, 0.092176, 0.1027, 0.12033, 0.1504, 0.20192, 0.29068", \
            "0.10207, 0.11818, 0.12847, 0.14534, 0.17337, 0.22159, 0.30534", \
            "0.14826, 0.16692, 0.17835, 0.19545, 0.22337, 0.26962, 0.34691" \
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
            "0.10533, 0.21027, 0.2807, 0.39625, 0.58418, 0.89109, 1.3983", \
            "0.15237, 0.25759, 0.32853, 0.44354, 0.63166, 0.93823, 1.4437", \
            "0.19635, 0.30515, 0.37627, 0.4912, 0.67927, 0.98584, 1.489", \
            "0.27461, 0.39496, 0.46952, 0.58658, 0.77529, 1.0827, 1.5859", \
            "0.40948, 0.55189, 0.63699, 0.76476, 0.96258, 1.2739, 1.7768", \
            "0.64344, 0.8181, 0.92098, 1.0725, 1.2975, 1.6351, 2.1553", \
            "1.0364, 1.271, 1.3998, 1.5845, 1.8635, 2.2635, 2.8478" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14949, 0.27669, 0.35733, 0.48513, 0.69013, 1.0249, 1.5792", \
            "0.16047, 0.28114, 0.36129, 0.48833, 0.69427, 1.0282, 1.5787", \
            "0.18106, 0.2931, 0.36941, 0.49322, 0.69733, 1.0308, 1.5796", \
            "0.22536, 0.32851, 0.3993, 0.51507, 0.71042, 1.0385, 1.5852", \
            "0.30367, 0.40523, 0.47147, 0.58023, 0.76221, 1.0723, 1.6015", \
            "0.43488, 0.54139, 0.60879, 0.71825, 0.89307, 1.1854, 1.6841", \
            "0.62059, 0.76322, 0.84284, 0.95513, 1.1446, 1.4385, 1.9208" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333, 0.037584, 0.040324, 0.044489, 0.051156, 0.061665, 0.079458", \
            "0.033924, 0.038058, 0.04076, 0.04493, 0.051615, 0.062091, 0.07953", \
            "0.034982, 0.038835, 0.041385, 0.045527, 0.052193, 0.062687, 0.079984", \
            "0.0372, 0.040855, 0.043275, 0.04715, 0.053519, 0.064082, 0.080958", \
            "0.041413, 0.044957, 0.047368, 0.051064, 0.057075, 0.067015, 0.083351", \
            "0.049051, 0.052851, 0.055108, 0.058853, 0.064773, 0.074273, 0.089799", \
            "0.061357, 0.066675, 0.069298, 0.072843, 0.079353, 0.089178, 0.1045" \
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
            "0.2121, 0.25695, 0.28029, 0.3158, 0.37277, 0.46652, 0.62159", \
            "0.2444, 0.28938, 0.31278, 0.3483, 0.40537, 0.49931, 0.65467", \
            "0.26773, 0.31288, 0.33628, 0.37174, 0.4287, 0.52205, 0.67745", \
            "0.30268, 0.34768, 0.37107, 0.40669, 0.4636, 0.55698, 0.71163", \
            "0.3527, 0.39767, 0.42101, 0.45642, 0.51356, 0.60691, 0.76176", \
            "0.43169, 0.47677, 0.50014, 0.53554, 0.59244, 0.68563, 0.84136", \
            "0.55824, 0.60491, 0.62857, 0.66426, 0.72119, 0.81436, 0.96867" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031557, 0.068389, 0.092707, 0.1345, 0.2072, 0.33088, 0.53957", \
            "0.031211, 0.068368, 0.092737, 0.13455, 0.20705, 0.33099, 0.54005", \
            "0.031309, 0.068377, 0.092734, 0.13437, 0.20716, 0.33089, 0.53969", \
            "0.031931, 0.068483, 0.092874, 0.13464, 0.20748, 0.33109, 0.53911", \
            "0.032675, 0.068525, 0.092903, 0.13478, 0.20783, 0.33228, 0.5398", \
            "0.032547, 0.068929, 0.092968, 0.1347, 0.20732, 0.33123, 0.54019", \
            "0.035936, 0.071077, 0.094659, 0.13558, 0.20785, 0.33154, 0.54051" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23316, 0.29979, 0.33008, 0.37187, 0.43336, 0.52836, 0.68215", \
            "0.27525, 0.34237, 0.37252, 0.41453, 0.47634, 0.57177, 0.72582", \
            "0.31603, 0.3834, 0.41366, 0.45572, 0.51757, 0.61304, 0.76713", \
            "0.39154, 0.46057, 0.49131, 0.53379, 0.59592, 0.6915, 0.84509", \
            "0.52219, 0.59523, 0.62674, 0.67005, 0.7328, 0.82878, 0.98304", \
            "0.74043, 0.82006, 0.85322, 0.89792, 0.96232, 1.0593, 1.2134", \
            "1.0983, 1.1909, 1.2271, 1.2765, 1.3431, 1.4409, 1.5958" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06179, 0.10319, 0.12734, 0.16888, 0.24083, 0.36667, 0.58003", \
            "0.062405, 0.10449, 0.12908, 0.1698, 0.24193, 0.36739, 0.58421", \
            "0.063037, 0.10513, 0.12892, 0.17054, 0.24242, 0.3675, 0.58346", \
            "0.066914, 0.10828, 0.1317, 0.17227, 0.2422, 0.36559, 0.5853", \
            "0.074803, 0.11452, 0.13732, 0.17598, 0.24605, 0.36818, 0.58122", \
            "0.084149, 0.12531, 0.14668, 0.18519, 0.25276, 0.37552, 0.58462", \
            "0.10053, 0.14052, 0.16183, 0.19705, 0.26331, 0.37877, 0.58876" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026584, 0.027214, 0.02747, 0.027804, 0.028102, 0.028456, 0.028721", \
            "0.025591, 0.026225, 0.026497, 0.026792, 0.027116, 0.027451, 0.027772", \
            "0.025327, 0.02596, 0.026229, 0.026518, 0.026823, 0.027135, 0.027438", \
            "0.025231, 0.025854, 0.026112, 0.02639, 0.026673, 0.026949, 0.027221", \
            "0.025726, 0.026254, 0.026496, 0.026756, 0.027014, 0.02725, 0.027478", \
            "0.027219, 0.027679, 0.027896, 0.028144, 0.028396, 0.028616, 0.028811", \
            "0.030574, 0.030899, 0.031069, 0.031297, 0.03154, 0.031763, 0.031957" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022646, 0.022322, 0.02237, 0.022425, 0.022435, 0.022392, 0.022262", \
            "0.022917, 0.02249, 0.022507, 0.022551, 0.022592, 0.02259, 0.02247", \
            "0.023576, 0.023068, 0.023061, 0.023082, 0.023122, 0.023142, 0.023114", \
            "0.025166, 0.024493, 0.024455, 0.024459, 0.024511, 0.024517, 0.024434", \
            "0.028332, 0.02743, 0.027323, 0.027242, 0.027234, 0.027293, 0.027146", \
            "0.034148, 0.032887, 0.032703, 0.032479, 0.032383, 0.032332, 0.032491", \
            "0.043845, 0.042456, 0.042163, 0.041933, 0.04168, 0.04149, 0.041518" \
          );
        }
      }
    }
  }
}
