library (fs_ls_down_en_slow_1p08V_125C) {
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
  operating_conditions (fs_ls_down_en_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_ls_down_en_slow_1p08V_125C;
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
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VDDH, 3);
  cell (fs_ls_down_en) {
    area : 79.834;
    cell_footprint : "fs_ls_down_en";
    is_level_shifter : true;
    level_shifter_type : HL;
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1466.4;
    leakage_power () {
      value : 1827.5;
      when : "!A&!ISO";
    }
    leakage_power () {
      value : 1411.5;
      when : "!A&ISO";
    }
    leakage_power () {
      value : 962.07;
      when : "A&!ISO";
    }
    leakage_power () {
      value : 1664.7;
      when : "A&ISO";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0046528;
      rise_capacitance : 0.00473;
      fall_capacitance : 0.0045755;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.0039041;
      rise_capacitance : 0.0041073;
      fall_capacitance : 0.0037008;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A & !ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26067, 0.31467, 0.34651, 0.39857, 0.48519, 0.62895, 0.86826", \
            "0.27727, 0.33138, 0.36326, 0.41539, 0.50131, 0.64467, 0.88478", \
            "0.28105, 0.3352, 0.36701, 0.41872, 0.50476, 0.64829, 0.88901", \
            "0.2721, 0.32624, 0.35803, 0.40993, 0.4959, 0.63899, 0.87722", \
            "0.22732, 0.28139, 0.31327, 0.36499, 0.45104, 0.59415, 0.83248", \
            "0.094028, 0.14819, 0.18015, 0.23173, 0.31843, 0.46105, 0.69941", \
            "-0.24914, -0.19481, -0.16293, -0.11087, -0.025046, 0.11862, 0.35674" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031323, 0.086601, 0.13026, 0.20369, 0.32644, 0.53289, 0.87678", \
            "0.030127, 0.0869, 0.13026, 0.20344, 0.32759, 0.53444, 0.87761", \
            "0.030775, 0.086596, 0.12938, 0.20212, 0.32682, 0.53369, 0.87555", \
            "0.03096, 0.086858, 0.12963, 0.20226, 0.32456, 0.52906, 0.87264", \
            "0.031292, 0.08727, 0.13008, 0.20219, 0.3252, 0.52963, 0.87025", \
            "0.031705, 0.087158, 0.12989, 0.20367, 0.32491, 0.52931, 0.87064", \
            "0.032076, 0.087106, 0.13066, 0.20228, 0.3258, 0.53167, 0.87669" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.82398, 0.88272, 0.91762, 0.9744, 1.0682, 1.2237, 1.482", \
            "0.82832, 0.88706, 0.92202, 0.97857, 1.0724, 1.2271, 1.4867", \
            "0.89029, 0.94901, 0.98392, 1.0406, 1.1339, 1.2894, 1.5486", \
            "1.042, 1.1008, 1.1357, 1.192, 1.2858, 1.4413, 1.7003", \
            "1.3578, 1.4166, 1.4516, 1.5077, 1.6012, 1.7564, 2.0147", \
            "1.9545, 2.0134, 2.0482, 2.1048, 2.1988, 2.3535, 2.6115", \
            "3.0431, 3.1023, 3.1372, 3.1937, 3.2871, 3.443, 3.7007" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029833, 0.089646, 0.13355, 0.2073, 0.33245, 0.54096, 0.88899", \
            "0.029622, 0.089528, 0.13343, 0.20732, 0.33209, 0.54107, 0.88953", \
            "0.03003, 0.08967, 0.13349, 0.20741, 0.33217, 0.54104, 0.88878", \
            "0.029875, 0.089594, 0.13342, 0.20752, 0.33203, 0.54113, 0.88879", \
            "0.029907, 0.089675, 0.1334, 0.20713, 0.33191, 0.54047, 0.88872", \
            "0.030177, 0.089703, 0.1335, 0.20728, 0.33223, 0.54106, 0.88751", \
            "0.031608, 0.090213, 0.1338, 0.20746, 0.33224, 0.54125, 0.88823" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011399, 0.01193, 0.01206, 0.012123, 0.012227, 0.012259, 0.01189", \
            "0.011105, 0.011654, 0.011791, 0.011897, 0.011966, 0.011984, 0.011673", \
            "0.010972, 0.011539, 0.011681, 0.011781, 0.011841, 0.011856, 0.011407", \
            "0.010852, 0.011367, 0.011514, 0.01163, 0.011713, 0.011707, 0.010981", \
            "0.010663, 0.011194, 0.011334, 0.011453, 0.011557, 0.011626, 0.011479", \
            "0.010485, 0.011008, 0.011147, 0.011261, 0.011365, 0.011469, 0.011538", \
            "0.010397, 0.010862, 0.010999, 0.011115, 0.011205, 0.011291, 0.011396" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025355, 0.026011, 0.026173, 0.02632, 0.026426, 0.026495, 0.026556", \
            "0.024536, 0.025126, 0.025301, 0.025506, 0.025616, 0.025655, 0.025725", \
            "0.024204, 0.02485, 0.025005, 0.025143, 0.025235, 0.025322, 0.025355", \
            "0.023965, 0.024608, 0.024766, 0.024899, 0.025, 0.025088, 0.025118", \
            "0.023858, 0.024484, 0.02464, 0.024771, 0.024874, 0.02495, 0.025008", \
            "0.023899, 0.024497, 0.024655, 0.024785, 0.024886, 0.024962, 0.025019", \
            "0.024086, 0.024666, 0.024828, 0.024969, 0.025079, 0.02516, 0.025221" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20263, 0.2567, 0.28856, 0.34061, 0.42729, 0.57132, 0.81056", \
            "0.23397, 0.28806, 0.32008, 0.3722, 0.45833, 0.60197, 0.84028", \
            "0.26138, 0.31557, 0.34743, 0.39926, 0.48535, 0.62855, 0.86978", \
            "0.30425, 0.35872, 0.39067, 0.44232, 0.52838, 0.6715, 0.90983", \
            "0.36564, 0.42073, 0.45264, 0.50449, 0.59037, 0.73354, 0.97181", \
            "0.44799, 0.5041, 0.53611, 0.58813, 0.67413, 0.81811, 1.0561", \
            "0.55044, 0.61057, 0.64262, 0.69433, 0.7806, 0.92348, 1.1628" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031357, 0.086903, 0.13035, 0.20275, 0.32645, 0.53145, 0.87604", \
            "0.030014, 0.087038, 0.1302, 0.20307, 0.32757, 0.53404, 0.87877", \
            "0.030762, 0.087009, 0.12948, 0.2019, 0.32691, 0.53312, 0.87386", \
            "0.031771, 0.087147, 0.13048, 0.20203, 0.32434, 0.52897, 0.87291", \
            "0.033047, 0.087719, 0.13078, 0.20294, 0.32479, 0.52919, 0.87072", \
            "0.036222, 0.089289, 0.13161, 0.20296, 0.327, 0.53047, 0.87057", \
            "0.045541, 0.093034, 0.13372, 0.20455, 0.32613, 0.53384, 0.87647" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1488, 0.20752, 0.24244, 0.29897, 0.39282, 0.54737, 0.80689", \
            "0.18657, 0.24526, 0.28003, 0.33642, 0.43047, 0.58585, 0.84468", \
            "0.21643, 0.27514, 0.30991, 0.36613, 0.45945, 0.6149, 0.8742", \
            "0.26346, 0.32214, 0.35685, 0.4132, 0.50654, 0.66162, 0.91972", \
            "0.33367, 0.39263, 0.42756, 0.48383, 0.57728, 0.73243, 0.99055", \
            "0.43344, 0.49354, 0.52857, 0.58509, 0.67831, 0.83386, 1.092", \
            "0.57007, 0.63324, 0.66859, 0.72534, 0.81891, 0.97384, 1.2332" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028194, 0.089158, 0.13309, 0.20724, 0.33234, 0.54064, 0.88875", \
            "0.027866, 0.089049, 0.13313, 0.20705, 0.3324, 0.54083, 0.88908", \
            "0.028439, 0.089121, 0.13297, 0.20688, 0.33215, 0.54082, 0.88897", \
            "0.029141, 0.089264, 0.13321, 0.20724, 0.3318, 0.5397, 0.88839", \
            "0.030493, 0.089737, 0.13365, 0.20727, 0.33191, 0.53995, 0.88723", \
            "0.033676, 0.091207, 0.1344, 0.20758, 0.33221, 0.54022, 0.88789", \
            "0.039716, 0.094795, 0.13646, 0.20878, 0.33293, 0.54113, 0.88828" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016581, 0.017155, 0.017278, 0.017361, 0.017437, 0.017458, 0.01711", \
            "0.016272, 0.016816, 0.016952, 0.017062, 0.017141, 0.017176, 0.016904", \
            "0.016213, 0.016739, 0.016879, 0.01699, 0.017065, 0.017089, 0.016359", \
            "0.016201, 0.016718, 0.016867, 0.016996, 0.017088, 0.017099, 0.016264", \
            "0.01646, 0.016907, 0.017041, 0.01716, 0.017305, 0.017356, 0.017189", \
            "0.01721, 0.017456, 0.017588, 0.017742, 0.017858, 0.017983, 0.018128", \
            "0.018675, 0.018981, 0.019107, 0.019242, 0.019374, 0.019506, 0.019646" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0099415, 0.010688, 0.010855, 0.010901, 0.010999, 0.011029, 0.011099", \
            "0.009464, 0.010213, 0.010357, 0.010463, 0.010538, 0.010592, 0.010632", \
            "0.0093273, 0.010053, 0.010203, 0.010314, 0.010394, 0.010452, 0.010495", \
            "0.0093055, 0.0099805, 0.010131, 0.01025, 0.010338, 0.010402, 0.01045", \
            "0.009509, 0.010116, 0.010274, 0.010407, 0.010507, 0.01058, 0.010635", \
            "0.010208, 0.010716, 0.010886, 0.01104, 0.011161, 0.01125, 0.011315", \
            "0.011794, 0.01222, 0.012384, 0.012547, 0.01269, 0.012804, 0.012889" \
          );
        }
      }
    }
  }
}
