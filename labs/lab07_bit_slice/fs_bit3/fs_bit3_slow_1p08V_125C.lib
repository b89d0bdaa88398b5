library (fs_bit3_slow_1p08V_125C) {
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
  operating_conditions (fs_bit3_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_bit3_slow_1p08V_125C;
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
  cell (fs_bit3) {
    area : 217.73;
    cell_footprint : "fs_bit3";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 3.0888e+07;
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&!A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&!A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&!A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 2720.8;
      when : "!CLK&A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2717.7;
      when : "!CLK&A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2095.6;
      when : "!CLK&A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3395e+06;
      when : "CLK&!A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&!A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3395e+06;
      when : "CLK&!A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&!A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3395e+06;
      when : "CLK&!A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&!A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3395e+06;
      when : "CLK&!A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&!A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3395e+06;
      when : "CLK&A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3395e+06;
      when : "CLK&A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3395e+06;
      when : "CLK&A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7776e+07;
      when : "CLK&A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5842e+07;
      when : "CLK&A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3389e+06;
      when : "CLK&A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&A0&A1&A2&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&A1&A2&!IQ)|(!(A0&A1&A2)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.013165;
      rise_capacitance : 0.013073;
      fall_capacitance : 0.013257;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0042476;
      rise_capacitance : 0.0042852;
      fall_capacitance : 0.00421;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.004597;
      rise_capacitance : 0.0046348;
      fall_capacitance : 0.0045592;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0042326;
      rise_capacitance : 0.0042703;
      fall_capacitance : 0.0041948;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0057692;
      rise_capacitance : 0.0057693;
      fall_capacitance : 0.0057691;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0056915;
      rise_capacitance : 0.005691;
      fall_capacitance : 0.0056921;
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
            "0.24467, 0.33583, 0.39838, 0.50176, 0.67372, 0.96038, 1.4374", \
            "0.2906, 0.38313, 0.4459, 0.54929, 0.72155, 1.0082, 1.4854", \
            "0.32375, 0.41699, 0.47991, 0.58338, 0.75581, 1.0425, 1.5194", \
            "0.37404, 0.46891, 0.53213, 0.63579, 0.8081, 1.0949, 1.572", \
            "0.44726, 0.54376, 0.6075, 0.71161, 0.88435, 1.171, 1.648", \
            "0.55311, 0.65236, 0.71647, 0.82096, 0.994, 1.2811, 1.7582", \
            "0.71902, 0.82298, 0.8887, 0.99361, 1.1663, 1.453, 1.9291" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14978, 0.28082, 0.36576, 0.50405, 0.73795, 1.1362, 1.8003", \
            "0.15138, 0.28146, 0.36597, 0.5043, 0.73901, 1.134, 1.7966", \
            "0.15263, 0.28192, 0.36614, 0.50445, 0.73916, 1.1372, 1.7975", \
            "0.15524, 0.28295, 0.36696, 0.50506, 0.73997, 1.1364, 1.7989", \
            "0.15857, 0.28459, 0.36796, 0.50589, 0.74008, 1.1343, 1.7992", \
            "0.16659, 0.28785, 0.3696, 0.50659, 0.74064, 1.136, 1.7982", \
            "0.19155, 0.30079, 0.37819, 0.50996, 0.74059, 1.1358, 1.8021" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23516, 0.49263, 0.66883, 0.95141, 1.4267, 2.2078, 3.4901", \
            "0.29, 0.56422, 0.75081, 1.0499, 1.5527, 2.3801, 3.7348", \
            "0.33748, 0.61798, 0.80768, 1.1149, 1.6252, 2.4688, 3.852", \
            "0.42361, 0.71065, 0.9031, 1.2173, 1.7321, 2.586, 3.99", \
            "0.57047, 0.87761, 1.0742, 1.3893, 1.907, 2.7622, 4.1674", \
            "0.81097, 1.1634, 1.377, 1.7071, 2.2315, 3.0788, 4.4716", \
            "1.2088, 1.6378, 1.8893, 2.2699, 2.8443, 3.73, 5.1337" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35789, 0.67651, 0.9009, 1.2649, 1.8776, 2.8884, 4.566", \
            "0.38496, 0.72253, 0.9595, 1.3441, 1.9921, 3.064, 4.8348", \
            "0.40271, 0.74264, 0.98086, 1.3751, 2.0362, 3.1288, 4.9361", \
            "0.44149, 0.76828, 1.0058, 1.4052, 2.0719, 3.1797, 5.0155", \
            "0.52155, 0.82842, 1.0537, 1.4415, 2.0934, 3.2012, 5.0415", \
            "0.66933, 0.96572, 1.1781, 1.5348, 2.1531, 3.2178, 5.0248", \
            "0.91832, 1.2377, 1.4512, 1.8028, 2.3917, 3.3942, 5.1233" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01808, 0.017888, 0.017889, 0.018106, 0.018567, 0.019316, 0.021284", \
            "0.016895, 0.01683, 0.016849, 0.017105, 0.017698, 0.018341, 0.02035", \
            "0.016508, 0.016497, 0.016506, 0.01674, 0.017297, 0.018014, 0.019972", \
            "0.016188, 0.016317, 0.016287, 0.01656, 0.017163, 0.017702, 0.019832", \
            "0.016134, 0.016381, 0.016282, 0.016653, 0.017338, 0.017828, 0.01974", \
            "0.016518, 0.016951, 0.016685, 0.017161, 0.018086, 0.018666, 0.020366", \
            "0.017901, 0.018401, 0.018158, 0.018589, 0.019515, 0.020104, 0.021865" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01552, 0.01799, 0.019635, 0.021995, 0.026241, 0.0329, 0.04322", \
            "0.015156, 0.017723, 0.019444, 0.022006, 0.026423, 0.033315, 0.044225", \
            "0.015206, 0.017815, 0.019507, 0.022224, 0.026577, 0.033695, 0.044684", \
            "0.015739, 0.018133, 0.019761, 0.022655, 0.026916, 0.03389, 0.045106", \
            "0.017062, 0.01921, 0.020689, 0.023485, 0.027734, 0.034384, 0.045346", \
            "0.01972, 0.021685, 0.022962, 0.025757, 0.029659, 0.035796, 0.046244", \
            "0.024484, 0.026491, 0.027778, 0.030506, 0.034215, 0.039838, 0.04939" \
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
            "0.31045, 0.63756, 0.86106, 1.2282, 1.843, 2.8647, 4.5587", \
            "0.36395, 0.68673, 0.90953, 1.2768, 1.8896, 2.9099, 4.6053", \
            "0.42294, 0.74069, 0.96095, 1.326, 1.9382, 2.9587, 4.6532", \
            "0.5478, 0.85819, 1.0752, 1.4349, 2.0414, 3.058, 4.749", \
            "0.79228, 1.1067, 1.3196, 1.6717, 2.2661, 3.2687, 4.9514", \
            "1.2503, 1.5926, 1.813, 2.1661, 2.7502, 3.7283, 5.3801", \
            "2.1106, 2.5057, 2.75, 3.1307, 3.7365, 4.7091, 6.3238" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5008, 0.8918, 1.1556, 1.5891, 2.3139, 3.5048, 5.4779", \
            "0.50642, 0.89273, 1.1574, 1.5907, 2.3122, 3.5032, 5.476", \
            "0.52131, 0.89668, 1.1586, 1.5922, 2.3123, 3.505, 5.4761", \
            "0.56532, 0.92233, 1.1742, 1.5988, 2.3154, 3.5069, 5.4752", \
            "0.67096, 1.0039, 1.2415, 1.6467, 2.3399, 3.5124, 5.4779", \
            "0.87475, 1.2042, 1.4296, 1.807, 2.4568, 3.5794, 5.4993", \
            "1.2337, 1.5947, 1.8251, 2.1977, 2.8157, 3.8626, 5.6783" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040165, 0.053375, 0.062089, 0.076155, 0.099728, 0.13857, 0.20251", \
            "0.040767, 0.053612, 0.062375, 0.076437, 0.099823, 0.13847, 0.20253", \
            "0.041944, 0.054221, 0.062808, 0.076778, 0.10006, 0.13878, 0.20259", \
            "0.044698, 0.056408, 0.064452, 0.077999, 0.1009, 0.13931, 0.20272", \
            "0.05083, 0.061748, 0.069411, 0.082159, 0.10399, 0.14136, 0.20406", \
            "0.062707, 0.073697, 0.080955, 0.092901, 0.11329, 0.1484, 0.20885", \
            "0.08492, 0.096987, 0.10449, 0.1164, 0.13578, 0.16845, 0.22474" \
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
            "0.172, 0.34715, 0.46613, 0.65834, 0.97485, 1.4952, 2.3485", \
            "0.21983, 0.39613, 0.51445, 0.70859, 1.0215, 1.5421, 2.3954", \
            "0.26841, 0.44536, 0.5645, 0.7573, 1.073, 1.5894, 2.4421", \
            "0.35873, 0.54414, 0.6641, 0.85721, 1.1737, 1.6877, 2.5376", \
            "0.51775, 0.72714, 0.85536, 1.0548, 1.3731, 1.8883, 2.7331", \
            "0.79081, 1.0427, 1.1924, 1.4157, 1.7559, 2.2843, 3.1294", \
            "1.2678, 1.5795, 1.7661, 2.0336, 2.4299, 3.0174, 3.9065" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24624, 0.46069, 0.59895, 0.81294, 1.1598, 1.7269, 2.6537", \
            "0.25238, 0.4647, 0.60119, 0.81852, 1.161, 1.7276, 2.6537", \
            "0.26785, 0.47088, 0.60646, 0.8205, 1.1665, 1.7294, 2.6541", \
            "0.31028, 0.49726, 0.62467, 0.83185, 1.1742, 1.732, 2.6559", \
            "0.39882, 0.57134, 0.68882, 0.88132, 1.2047, 1.7494, 2.6612", \
            "0.55098, 0.72367, 0.83527, 1.0174, 1.3182, 1.8293, 2.7036", \
            "0.79562, 0.98447, 1.1046, 1.286, 1.5824, 2.0703, 2.8886" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02641, 0.029593, 0.031617, 0.034682, 0.039662, 0.047854, 0.060735", \
            "0.02656, 0.029759, 0.031755, 0.035005, 0.03963, 0.047806, 0.060666", \
            "0.026921, 0.030038, 0.032087, 0.035203, 0.040075, 0.047928, 0.060784", \
            "0.027879, 0.030809, 0.0327, 0.03575, 0.040719, 0.048274, 0.060801", \
            "0.029907, 0.032679, 0.034467, 0.037349, 0.041962, 0.049479, 0.061707", \
            "0.033708, 0.036373, 0.038152, 0.040913, 0.045307, 0.052373, 0.063924", \
            "0.040479, 0.043214, 0.045084, 0.047818, 0.052178, 0.059048, 0.069937" \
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
            "0.3243, 0.39657, 0.43473, 0.49336, 0.58813, 0.74546, 1.0048", \
            "0.37105, 0.44324, 0.48142, 0.54013, 0.63539, 0.79251, 1.052", \
            "0.40432, 0.4764, 0.51459, 0.57339, 0.66871, 0.82563, 1.0849", \
            "0.45475, 0.52696, 0.56522, 0.624, 0.719, 0.87543, 1.135", \
            "0.52825, 0.6004, 0.63867, 0.69741, 0.79271, 0.94906, 1.2087", \
            "0.63538, 0.70766, 0.74586, 0.80446, 0.89947, 1.0559, 1.316", \
            "0.80514, 0.87857, 0.91685, 0.97557, 1.0705, 1.2274, 1.4857" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052697, 0.1115, 0.15224, 0.22206, 0.34343, 0.55031, 0.8983", \
            "0.052042, 0.11156, 0.15212, 0.22213, 0.34366, 0.5504, 0.89831", \
            "0.051068, 0.11162, 0.15207, 0.22215, 0.3435, 0.55103, 0.89871", \
            "0.051439, 0.11189, 0.15219, 0.22209, 0.34333, 0.55008, 0.89865", \
            "0.0528, 0.11184, 0.15248, 0.22211, 0.34386, 0.55032, 0.89738", \
            "0.053397, 0.11188, 0.15245, 0.22205, 0.34398, 0.55136, 0.89823", \
            "0.056767, 0.11315, 0.15323, 0.22248, 0.34387, 0.55103, 0.89801" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34286, 0.44788, 0.49414, 0.559, 0.65498, 0.80389, 1.0451", \
            "0.4019, 0.50874, 0.55625, 0.6224, 0.71947, 0.86947, 1.1104", \
            "0.45029, 0.55822, 0.6061, 0.67271, 0.77037, 0.92044, 1.1621", \
            "0.53863, 0.64808, 0.69654, 0.76343, 0.86132, 1.0115, 1.2535", \
            "0.6896, 0.80403, 0.85306, 0.92096, 1.0196, 1.1699, 1.4113", \
            "0.93846, 1.0605, 1.1122, 1.1821, 1.2822, 1.4332, 1.6745", \
            "1.346, 1.4812, 1.5361, 1.61, 1.7127, 1.8648, 2.1067" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.096931, 0.15927, 0.19611, 0.25974, 0.37095, 0.56583, 0.90384", \
            "0.10278, 0.16399, 0.20139, 0.26448, 0.37683, 0.56949, 0.90056", \
            "0.10053, 0.16601, 0.2031, 0.26699, 0.37715, 0.56999, 0.90689", \
            "0.10498, 0.16869, 0.20573, 0.26798, 0.37856, 0.57009, 0.90555", \
            "0.11553, 0.17612, 0.21222, 0.27299, 0.38188, 0.5707, 0.90083", \
            "0.13304, 0.18938, 0.22425, 0.28322, 0.39133, 0.57629, 0.90534", \
            "0.15557, 0.21292, 0.24608, 0.30115, 0.40455, 0.58867, 0.91638" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019246, 0.019796, 0.019992, 0.0202, 0.020397, 0.020565, 0.020717", \
            "0.018061, 0.018641, 0.018815, 0.019056, 0.019278, 0.019435, 0.019612", \
            "0.017674, 0.018261, 0.018408, 0.018671, 0.018913, 0.019038, 0.019224", \
            "0.017355, 0.017981, 0.018064, 0.018372, 0.018646, 0.018716, 0.018921", \
            "0.0173, 0.017995, 0.017945, 0.018338, 0.018686, 0.018652, 0.018893", \
            "0.017684, 0.018501, 0.018278, 0.018804, 0.019264, 0.019076, 0.019369", \
            "0.019068, 0.019799, 0.019556, 0.02007, 0.020514, 0.020321, 0.020606" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014354, 0.014385, 0.014476, 0.014595, 0.014711, 0.014778, 0.014043", \
            "0.013989, 0.013936, 0.014001, 0.01409, 0.014229, 0.014293, 0.013533", \
            "0.014039, 0.013988, 0.014035, 0.014099, 0.014253, 0.014297, 0.013562", \
            "0.014573, 0.014504, 0.014518, 0.014528, 0.014685, 0.014697, 0.013933", \
            "0.015895, 0.015838, 0.015772, 0.015692, 0.015913, 0.01583, 0.015245", \
            "0.018554, 0.018453, 0.018284, 0.018047, 0.018294, 0.018176, 0.018188", \
            "0.023318, 0.02292, 0.022647, 0.022328, 0.022463, 0.022231, 0.022153" \
          );
        }
      }
    }
  }
}
