library (fs_toggle_slow_1p08V_125C) {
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
  operating_conditions (fs_toggle_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_toggle_slow_1p08V_125C;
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
  cell (fs_toggle) {
    area : 101.61;
    cell_footprint : "fs_toggle";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 2.4842e+07;
    leakage_power () {
      value : 1869.7;
      when : "!CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5813e+07;
      when : "!CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1866.6;
      when : "!CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1244.5;
      when : "!CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 1956.4;
      when : "!CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5813e+07;
      when : "!CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1953.4;
      when : "!CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1310.5;
      when : "!CLK&CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 1524.4;
      when : "CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.2846e+07;
      when : "CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2244.7;
      when : "CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1596.4;
      when : "CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.9449e+07;
      when : "CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5869e+07;
      when : "CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.349e+06;
      when : "CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.232e+07;
      when : "CLK&CI&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(CI&!IQ)|(!CI&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0088266;
      rise_capacitance : 0.0088929;
      fall_capacitance : 0.0087604;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.0055634;
      rise_capacitance : 0.0056033;
      fall_capacitance : 0.0055234;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0045871;
      rise_capacitance : 0.0045871;
      fall_capacitance : 0.004587;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0036293;
      rise_capacitance : 0.0036287;
      fall_capacitance : 0.0036298;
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
            "0.25193, 0.34364, 0.4062, 0.50904, 0.68051, 0.96666, 1.4429", \
            "0.29069, 0.38373, 0.4463, 0.54913, 0.72084, 1.0066, 1.4831", \
            "0.32163, 0.41495, 0.47767, 0.58086, 0.75269, 1.0385, 1.515", \
            "0.37074, 0.46552, 0.52854, 0.63165, 0.8035, 1.0896, 1.5656", \
            "0.44343, 0.53993, 0.60335, 0.7071, 0.87951, 1.1653, 1.6414", \
            "0.54789, 0.64761, 0.71159, 0.81591, 0.98857, 1.275, 1.7515", \
            "0.70698, 0.81289, 0.87842, 0.98304, 1.1559, 1.4423, 1.9186" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14488, 0.27347, 0.35767, 0.49577, 0.73044, 1.1268, 1.7854", \
            "0.14488, 0.27366, 0.35786, 0.4959, 0.73089, 1.1266, 1.7865", \
            "0.14601, 0.27416, 0.3579, 0.49622, 0.73121, 1.1234, 1.7876", \
            "0.14823, 0.2752, 0.35862, 0.49657, 0.73176, 1.1284, 1.7899", \
            "0.15134, 0.27644, 0.35961, 0.49756, 0.73107, 1.1243, 1.7854", \
            "0.15953, 0.27958, 0.36096, 0.4977, 0.73127, 1.1255, 1.7854", \
            "0.18487, 0.29313, 0.36995, 0.50145, 0.73098, 1.1279, 1.7898" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2441, 0.53401, 0.72761, 1.0482, 1.5812, 2.4557, 3.8893", \
            "0.28591, 0.58229, 0.78117, 1.1057, 1.6476, 2.5378, 3.9971", \
            "0.3272, 0.62523, 0.8262, 1.1508, 1.6947, 2.5907, 4.0594", \
            "0.40675, 0.70805, 0.91017, 1.2403, 1.7815, 2.6804, 4.1576", \
            "0.54766, 0.86802, 1.0738, 1.4044, 1.9493, 2.8483, 4.3286", \
            "0.78213, 1.1498, 1.3739, 1.7202, 2.2733, 3.1728, 4.6541", \
            "1.1719, 1.6171, 1.8777, 2.2726, 2.8732, 3.8066, 5.2973" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.37042, 0.72028, 0.96049, 1.3614, 2.0353, 3.1402, 4.968", \
            "0.38235, 0.73901, 0.98558, 1.3924, 2.0724, 3.2009, 5.0649", \
            "0.39319, 0.74851, 0.99667, 1.4038, 2.0909, 3.2261, 5.1005", \
            "0.4278, 0.76575, 1.0134, 1.4232, 2.1078, 3.2484, 5.1346", \
            "0.5062, 0.82276, 1.0562, 1.4562, 2.1338, 3.2714, 5.1662", \
            "0.65167, 0.96194, 1.1826, 1.5575, 2.2055, 3.3162, 5.2004", \
            "0.89849, 1.2282, 1.4494, 1.8175, 2.4341, 3.4876, 5.305" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019756, 0.019556, 0.019563, 0.019805, 0.020327, 0.021076, 0.023057", \
            "0.019051, 0.018954, 0.019011, 0.019252, 0.019739, 0.020506, 0.022543", \
            "0.018814, 0.018744, 0.018812, 0.019012, 0.019547, 0.020279, 0.022287", \
            "0.018617, 0.01863, 0.018704, 0.018921, 0.019404, 0.020107, 0.022281", \
            "0.01859, 0.018626, 0.018735, 0.018987, 0.019439, 0.020239, 0.022215", \
            "0.018947, 0.019016, 0.019114, 0.019386, 0.019963, 0.021012, 0.022831", \
            "0.020176, 0.020299, 0.020425, 0.020646, 0.021209, 0.022291, 0.024187" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01788, 0.020601, 0.022232, 0.024992, 0.029658, 0.037002, 0.048402", \
            "0.017886, 0.020649, 0.022399, 0.02514, 0.029823, 0.037204, 0.048755", \
            "0.01803, 0.020792, 0.022562, 0.025266, 0.02991, 0.037306, 0.048976", \
            "0.018627, 0.021172, 0.022911, 0.025757, 0.030183, 0.037501, 0.049248", \
            "0.02, 0.022322, 0.023921, 0.026555, 0.030921, 0.038074, 0.049572", \
            "0.0226, 0.024819, 0.026298, 0.028741, 0.032776, 0.039526, 0.050722", \
            "0.027237, 0.029522, 0.030986, 0.033365, 0.03719, 0.043437, 0.053835" \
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
            "0.28762, 0.61436, 0.83785, 1.205, 1.8199, 2.8406, 4.5357", \
            "0.34121, 0.66363, 0.88675, 1.2537, 1.8668, 2.888, 4.5829", \
            "0.40083, 0.71776, 0.93866, 1.3027, 1.9154, 2.9338, 4.6294", \
            "0.52612, 0.83641, 1.0533, 1.4128, 2.0193, 3.0352, 4.726", \
            "0.76968, 1.0854, 1.2983, 1.6502, 2.2438, 3.2455, 4.9275", \
            "1.2249, 1.5699, 1.7911, 2.1454, 2.7291, 3.7066, 5.3576", \
            "2.0809, 2.4802, 2.7266, 3.1081, 3.7151, 4.6887, 6.302" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.47611, 0.86688, 1.1319, 1.565, 2.2896, 3.482, 5.4552", \
            "0.48199, 0.86905, 1.1336, 1.5669, 2.2904, 3.48, 5.4524", \
            "0.498, 0.87226, 1.1351, 1.5658, 2.2903, 3.4802, 5.4546", \
            "0.54354, 0.89956, 1.1515, 1.5754, 2.2918, 3.4828, 5.4542", \
            "0.65058, 0.983, 1.2203, 1.6242, 2.3165, 3.49, 5.4556", \
            "0.85421, 1.1848, 1.4091, 1.7864, 2.4354, 3.557, 5.4754", \
            "1.2087, 1.5738, 1.8042, 2.1766, 2.7943, 3.8411, 5.6556" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037296, 0.050411, 0.05922, 0.07328, 0.096894, 0.1357, 0.19975", \
            "0.037931, 0.05078, 0.059531, 0.073602, 0.097023, 0.13575, 0.1997", \
            "0.039154, 0.051352, 0.060035, 0.073743, 0.097264, 0.1358, 0.19987", \
            "0.041971, 0.053644, 0.061715, 0.075209, 0.098126, 0.13656, 0.2", \
            "0.048126, 0.059075, 0.066728, 0.079443, 0.10125, 0.13865, 0.2014", \
            "0.060062, 0.070977, 0.078245, 0.090263, 0.11064, 0.14575, 0.20616", \
            "0.082108, 0.0943, 0.10178, 0.11369, 0.13321, 0.16582, 0.22207" \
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
            "0.14928, 0.32317, 0.44248, 0.63332, 0.94984, 1.4697, 2.3219", \
            "0.19851, 0.37344, 0.49171, 0.68504, 0.99878, 1.5166, 2.3688", \
            "0.24746, 0.42332, 0.54186, 0.73431, 1.0496, 1.5642, 2.4155", \
            "0.33699, 0.52265, 0.64215, 0.83452, 1.15, 1.6631, 2.5115", \
            "0.4931, 0.70505, 0.83346, 1.0326, 1.3501, 1.8642, 2.7081", \
            "0.76126, 1.0187, 1.1689, 1.3928, 1.7326, 2.2607, 3.1047", \
            "1.2309, 1.5486, 1.7374, 2.0062, 2.4047, 2.9927, 3.8815" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23286, 0.44689, 0.58543, 0.79861, 1.1459, 1.7134, 2.6392", \
            "0.23998, 0.45102, 0.58838, 0.80557, 1.1495, 1.7141, 2.639", \
            "0.25715, 0.45786, 0.59344, 0.80772, 1.1537, 1.7151, 2.6422", \
            "0.30113, 0.4862, 0.613, 0.81942, 1.1608, 1.7187, 2.6434", \
            "0.38926, 0.56215, 0.67896, 0.87087, 1.1925, 1.7372, 2.6492", \
            "0.54, 0.71536, 0.82574, 1.0078, 1.3079, 1.8179, 2.6909", \
            "0.78338, 0.9721, 1.0933, 1.2747, 1.5718, 2.0604, 2.8765" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026, 0.029118, 0.031125, 0.034059, 0.039073, 0.047135, 0.060027", \
            "0.026276, 0.029347, 0.031361, 0.034549, 0.039227, 0.047187, 0.060018", \
            "0.026745, 0.029689, 0.031706, 0.034768, 0.039613, 0.047346, 0.060114", \
            "0.027794, 0.030562, 0.032409, 0.035375, 0.040269, 0.047742, 0.060177", \
            "0.02986, 0.03254, 0.034301, 0.037072, 0.041583, 0.048999, 0.061041", \
            "0.033623, 0.036338, 0.038063, 0.040756, 0.045037, 0.051992, 0.063407", \
            "0.040347, 0.043076, 0.045005, 0.047673, 0.051934, 0.058722, 0.069502" \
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
            "0.32712, 0.39859, 0.43635, 0.4945, 0.58888, 0.74531, 1.0044", \
            "0.3666, 0.43797, 0.4757, 0.53403, 0.62846, 0.78504, 1.0438", \
            "0.39728, 0.46882, 0.50655, 0.56486, 0.65964, 0.81541, 1.0743", \
            "0.44663, 0.51833, 0.55615, 0.61438, 0.70888, 0.86436, 1.1237", \
            "0.51963, 0.5913, 0.62909, 0.68731, 0.78219, 0.93794, 1.1968", \
            "0.62546, 0.69712, 0.73501, 0.79347, 0.88812, 1.0443, 1.3038", \
            "0.78847, 0.86153, 0.89941, 0.9577, 1.0527, 1.2086, 1.4676" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0483, 0.1083, 0.14925, 0.21931, 0.34156, 0.54841, 0.89685", \
            "0.047572, 0.10838, 0.14932, 0.21945, 0.3415, 0.54854, 0.89699", \
            "0.047899, 0.10824, 0.1493, 0.21945, 0.34194, 0.54937, 0.89707", \
            "0.048132, 0.10877, 0.14949, 0.21961, 0.34137, 0.54894, 0.89677", \
            "0.048811, 0.10869, 0.14978, 0.2199, 0.34229, 0.54908, 0.89569", \
            "0.04954, 0.10887, 0.14955, 0.21995, 0.34257, 0.55053, 0.8972", \
            "0.053272, 0.1101, 0.15035, 0.21998, 0.34199, 0.55016, 0.89715" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34969, 0.45595, 0.50232, 0.56697, 0.66264, 0.81124, 1.0528", \
            "0.39377, 0.50009, 0.5471, 0.61225, 0.70851, 0.85767, 1.0992", \
            "0.43455, 0.54194, 0.58902, 0.65436, 0.75065, 0.89984, 1.1409", \
            "0.51546, 0.62435, 0.67171, 0.73723, 0.83371, 0.98285, 1.2254", \
            "0.66109, 0.77378, 0.82209, 0.88858, 0.98566, 1.1353, 1.3763", \
            "0.90345, 1.0258, 1.0766, 1.145, 1.2435, 1.3938, 1.6353", \
            "1.3018, 1.4372, 1.4917, 1.5635, 1.6648, 1.8161, 2.0584" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09777, 0.15913, 0.19586, 0.25854, 0.36876, 0.56364, 0.90295", \
            "0.098657, 0.16033, 0.19816, 0.26137, 0.372, 0.56694, 0.89815", \
            "0.096671, 0.16134, 0.19839, 0.26163, 0.37319, 0.567, 0.9001", \
            "0.10086, 0.16358, 0.2001, 0.2623, 0.37309, 0.56781, 0.89783", \
            "0.10944, 0.17064, 0.20552, 0.26739, 0.37535, 0.567, 0.89729", \
            "0.12605, 0.18427, 0.21849, 0.27753, 0.38318, 0.5728, 0.90084", \
            "0.14775, 0.20865, 0.23936, 0.29498, 0.39705, 0.5817, 0.91223" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020922, 0.021503, 0.021723, 0.021928, 0.022126, 0.02229, 0.022496", \
            "0.020218, 0.020797, 0.021027, 0.021245, 0.021431, 0.021619, 0.02179", \
            "0.019981, 0.020553, 0.020772, 0.020986, 0.021184, 0.021361, 0.021518", \
            "0.019784, 0.020334, 0.020556, 0.020755, 0.02095, 0.021119, 0.021275", \
            "0.019756, 0.020254, 0.020462, 0.020666, 0.020853, 0.02102, 0.021165", \
            "0.020114, 0.020571, 0.020769, 0.020965, 0.021151, 0.021318, 0.021463", \
            "0.021342, 0.02171, 0.021879, 0.022061, 0.022245, 0.022419, 0.022574" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016714, 0.016643, 0.016747, 0.01687, 0.016986, 0.017068, 0.016352", \
            "0.01672, 0.016604, 0.016685, 0.016805, 0.016933, 0.017029, 0.016371", \
            "0.016864, 0.016743, 0.016812, 0.016923, 0.017052, 0.017163, 0.016414", \
            "0.01746, 0.017272, 0.01733, 0.017419, 0.017526, 0.017603, 0.016989", \
            "0.018833, 0.018512, 0.018511, 0.018573, 0.01869, 0.018775, 0.018285", \
            "0.021433, 0.02091, 0.020853, 0.020832, 0.020882, 0.021029, 0.021199", \
            "0.026071, 0.025211, 0.025066, 0.02496, 0.024912, 0.024927, 0.025042" \
          );
        }
      }
    }
  }
}
