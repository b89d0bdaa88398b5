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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
            "0.24455, 0.33583, 0.39838, 0.50185, 0.67388, 0.96036, 1.4374", \
            "0.2906, 0.38313, 0.4459, 0.54937, 0.72178, 1.0083, 1.4855", \
            "0.32375, 0.41699, 0.47991, 0.58338, 0.75586, 1.0426, 1.5203", \
            "0.37413, 0.46891, 0.53213, 0.63579, 0.8081, 1.0949, 1.572", \
            "0.44719, 0.54376, 0.6075, 0.71161, 0.88435, 1.171, 1.648", \
            "0.55279, 0.65236, 0.71647, 0.82113, 0.994, 1.2811, 1.7582", \
            "0.71898, 0.82298, 0.8887, 0.9936, 1.1665, 1.453, 1.9291" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14968, 0.28071, 0.36571, 0.50413, 0.73907, 1.1345, 1.7985", \
            "0.15145, 0.28136, 0.36592, 0.50413, 0.73903, 1.1341, 1.8004", \
            "0.15261, 0.28191, 0.36624, 0.50457, 0.73886, 1.1355, 1.801", \
            "0.15514, 0.28296, 0.36696, 0.50504, 0.74045, 1.1369, 1.8007", \
            "0.15821, 0.28457, 0.36796, 0.50596, 0.74001, 1.1344, 1.8", \
            "0.1669, 0.28775, 0.36962, 0.50659, 0.74054, 1.136, 1.7982", \
            "0.19343, 0.30081, 0.3782, 0.51016, 0.7405, 1.1355, 1.8021" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23506, 0.49244, 0.66873, 0.95153, 1.4271, 2.2081, 3.4902", \
            "0.29, 0.56425, 0.75093, 1.0499, 1.5526, 2.3803, 3.7349", \
            "0.33748, 0.61802, 0.80743, 1.115, 1.6256, 2.4691, 3.852", \
            "0.42361, 0.71067, 0.90304, 1.2178, 1.7321, 2.5861, 3.9901", \
            "0.57047, 0.8777, 1.0742, 1.3893, 1.9071, 2.7619, 4.1674", \
            "0.81096, 1.1633, 1.3769, 1.7071, 2.2315, 3.0788, 4.4716", \
            "1.2085, 1.6378, 1.8892, 2.27, 2.8443, 3.73, 5.1337" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35777, 0.67642, 0.90027, 1.265, 1.8761, 2.8898, 4.5666", \
            "0.38501, 0.72236, 0.95899, 1.3444, 1.9913, 3.0637, 4.8341", \
            "0.40276, 0.74271, 0.98354, 1.3777, 2.036, 3.1291, 4.9373", \
            "0.44152, 0.76854, 1.0077, 1.4071, 2.0716, 3.1784, 5.0149", \
            "0.52151, 0.82861, 1.0535, 1.4415, 2.0958, 3.2008, 5.0408", \
            "0.66934, 0.96565, 1.1776, 1.5349, 2.1536, 3.2173, 5.0249", \
            "0.91803, 1.238, 1.4517, 1.8037, 2.3916, 3.3942, 5.1233" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018098, 0.017889, 0.01789, 0.018107, 0.018606, 0.019351, 0.021291", \
            "0.016894, 0.01683, 0.01685, 0.017101, 0.017696, 0.018343, 0.020353", \
            "0.016509, 0.016497, 0.016508, 0.016739, 0.017325, 0.018033, 0.019954", \
            "0.016187, 0.016317, 0.016286, 0.016569, 0.01715, 0.017722, 0.019834", \
            "0.01613, 0.016379, 0.016282, 0.016649, 0.017346, 0.01788, 0.019742", \
            "0.01652, 0.016953, 0.016685, 0.017166, 0.018095, 0.018669, 0.020367", \
            "0.01792, 0.018403, 0.018158, 0.018585, 0.019512, 0.020102, 0.021867" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015506, 0.017978, 0.019632, 0.021997, 0.026265, 0.032911, 0.043215", \
            "0.01515, 0.017728, 0.019495, 0.022004, 0.02641, 0.033338, 0.044219", \
            "0.015206, 0.017795, 0.019595, 0.022233, 0.026592, 0.033694, 0.044682", \
            "0.015736, 0.018106, 0.019929, 0.02266, 0.026919, 0.033926, 0.045012", \
            "0.017062, 0.019165, 0.021026, 0.023485, 0.027687, 0.034496, 0.045343", \
            "0.019713, 0.021588, 0.023538, 0.025761, 0.029659, 0.035812, 0.046234", \
            "0.024487, 0.0264, 0.028355, 0.030506, 0.034214, 0.039852, 0.049391" \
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
            "0.31135, 0.63744, 0.86106, 1.2282, 1.843, 2.8647, 4.5587", \
            "0.36395, 0.68665, 0.90951, 1.2763, 1.8893, 2.9099, 4.6053", \
            "0.42294, 0.74077, 0.96088, 1.3258, 1.938, 2.9587, 4.6532", \
            "0.5478, 0.85819, 1.0752, 1.4345, 2.0412, 3.058, 4.749", \
            "0.79228, 1.1067, 1.3196, 1.6717, 2.2645, 3.2687, 4.9514", \
            "1.2503, 1.5926, 1.813, 2.1661, 2.7502, 3.7283, 5.3801", \
            "2.1083, 2.5051, 2.75, 3.1307, 3.7365, 4.7091, 6.3238" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.50098, 0.89011, 1.1553, 1.5897, 2.3126, 3.504, 5.4779", \
            "0.50643, 0.89136, 1.157, 1.5896, 2.3142, 3.5049, 5.4766", \
            "0.52148, 0.89611, 1.1582, 1.5923, 2.3142, 3.5042, 5.4759", \
            "0.56532, 0.92259, 1.1745, 1.598, 2.3157, 3.5061, 5.4757", \
            "0.67089, 1.0037, 1.2415, 1.646, 2.3368, 3.5117, 5.4779", \
            "0.87488, 1.2041, 1.4295, 1.8085, 2.4567, 3.5795, 5.4988", \
            "1.2291, 1.5941, 1.8249, 2.1975, 2.8157, 3.8628, 5.6786" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040208, 0.053232, 0.06208, 0.076127, 0.099711, 0.13858, 0.20251", \
            "0.040776, 0.053508, 0.062347, 0.076386, 0.099788, 0.13855, 0.20254", \
            "0.041944, 0.054185, 0.062779, 0.076753, 0.10002, 0.13879, 0.20261", \
            "0.044695, 0.056424, 0.064501, 0.077901, 0.10088, 0.13932, 0.20271", \
            "0.050817, 0.061753, 0.069411, 0.082161, 0.10393, 0.14137, 0.20407", \
            "0.062701, 0.073689, 0.080943, 0.092917, 0.11329, 0.14841, 0.20886", \
            "0.084617, 0.096916, 0.10447, 0.11639, 0.13578, 0.16846, 0.22475" \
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
            "0.1721, 0.34714, 0.46608, 0.65831, 0.97486, 1.4954, 2.3488", \
            "0.21983, 0.39612, 0.51438, 0.70853, 1.0213, 1.5422, 2.3955", \
            "0.26841, 0.44536, 0.5645, 0.75724, 1.0729, 1.5896, 2.4423", \
            "0.35873, 0.54414, 0.6641, 0.85721, 1.1737, 1.6877, 2.5377", \
            "0.51774, 0.72714, 0.85536, 1.0547, 1.3731, 1.8883, 2.7333", \
            "0.7909, 1.0427, 1.1924, 1.4157, 1.7558, 2.2846, 3.1294", \
            "1.2667, 1.5795, 1.7662, 2.0332, 2.4299, 3.0175, 3.9065" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24648, 0.46045, 0.59919, 0.8131, 1.1599, 1.7282, 2.6564", \
            "0.25235, 0.46469, 0.60084, 0.81888, 1.1609, 1.729, 2.6547", \
            "0.26787, 0.47078, 0.60638, 0.82078, 1.1666, 1.7301, 2.6542", \
            "0.31018, 0.49721, 0.62462, 0.83194, 1.1745, 1.733, 2.6568", \
            "0.39877, 0.57127, 0.68887, 0.88152, 1.2046, 1.7501, 2.6635", \
            "0.55087, 0.72389, 0.83543, 1.0175, 1.3182, 1.8298, 2.7049", \
            "0.79472, 0.9845, 1.1046, 1.2862, 1.5829, 2.0706, 2.8885" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026434, 0.029586, 0.031631, 0.034685, 0.039658, 0.047865, 0.060737", \
            "0.02656, 0.029789, 0.031721, 0.035038, 0.039617, 0.047809, 0.060679", \
            "0.026921, 0.030038, 0.0321, 0.035227, 0.040063, 0.047931, 0.060785", \
            "0.027879, 0.030806, 0.0327, 0.03575, 0.040733, 0.048283, 0.060806", \
            "0.029901, 0.032678, 0.034475, 0.037342, 0.041961, 0.049484, 0.061716", \
            "0.033713, 0.036384, 0.038157, 0.040919, 0.045307, 0.052405, 0.063927", \
            "0.040451, 0.043214, 0.045075, 0.047827, 0.052185, 0.059054, 0.069934" \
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
            "0.32448, 0.39652, 0.43478, 0.49334, 0.58839, 0.74486, 1.0038", \
            "0.37107, 0.44324, 0.48145, 0.54011, 0.63537, 0.7926, 1.0525", \
            "0.40424, 0.47641, 0.51463, 0.57336, 0.66871, 0.82581, 1.0852", \
            "0.45489, 0.52709, 0.56538, 0.62411, 0.7191, 0.8755, 1.135", \
            "0.52815, 0.60037, 0.63878, 0.69737, 0.7927, 0.94905, 1.2087", \
            "0.63521, 0.70723, 0.74547, 0.80421, 0.89914, 1.0557, 1.3157", \
            "0.80524, 0.87866, 0.91685, 0.97566, 1.0705, 1.2268, 1.4856" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051952, 0.11171, 0.15229, 0.22206, 0.34348, 0.5505, 0.89855", \
            "0.052017, 0.11156, 0.15212, 0.22214, 0.34377, 0.55094, 0.89812", \
            "0.050849, 0.11162, 0.15207, 0.22215, 0.3435, 0.55076, 0.89853", \
            "0.051691, 0.11186, 0.1522, 0.22208, 0.34333, 0.55008, 0.89865", \
            "0.052509, 0.11184, 0.15244, 0.22212, 0.34388, 0.55031, 0.89745", \
            "0.05336, 0.11187, 0.15249, 0.22213, 0.34409, 0.55136, 0.89815", \
            "0.056554, 0.11334, 0.15312, 0.22257, 0.34399, 0.55077, 0.89787" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34289, 0.44788, 0.49414, 0.559, 0.65498, 0.80389, 1.0451", \
            "0.40234, 0.50874, 0.55625, 0.6224, 0.71947, 0.86947, 1.1104", \
            "0.45029, 0.55822, 0.6061, 0.67271, 0.77037, 0.92044, 1.1621", \
            "0.53863, 0.64808, 0.69654, 0.76343, 0.86132, 1.0115, 1.2535", \
            "0.68964, 0.80403, 0.85306, 0.92096, 1.0196, 1.1699, 1.4113", \
            "0.93832, 1.0605, 1.1122, 1.1821, 1.2822, 1.4332, 1.6745", \
            "1.3463, 1.4812, 1.5361, 1.61, 1.7127, 1.8648, 2.1067" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.095958, 0.15927, 0.19611, 0.25974, 0.37095, 0.56583, 0.90384", \
            "0.10233, 0.16399, 0.20139, 0.26448, 0.37683, 0.56949, 0.90056", \
            "0.10053, 0.16601, 0.2031, 0.26699, 0.37715, 0.56999, 0.90689", \
            "0.10498, 0.16869, 0.20573, 0.26798, 0.37856, 0.57009, 0.90555", \
            "0.11541, 0.17612, 0.21222, 0.27299, 0.38188, 0.5707, 0.90083", \
            "0.13196, 0.18938, 0.22425, 0.28322, 0.39133, 0.57629, 0.90534", \
            "0.15519, 0.21292, 0.24608, 0.30115, 0.40455, 0.58867, 0.91638" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019265, 0.019804, 0.020012, 0.020203, 0.020391, 0.020567, 0.020723", \
            "0.01806, 0.018636, 0.018859, 0.019048, 0.019226, 0.019423, 0.019581", \
            "0.017675, 0.018254, 0.018488, 0.018657, 0.018802, 0.019018, 0.019164", \
            "0.017353, 0.017963, 0.018211, 0.018342, 0.01844, 0.018672, 0.018801", \
            "0.017297, 0.017953, 0.018239, 0.018286, 0.018272, 0.018572, 0.01866", \
            "0.017687, 0.018453, 0.018795, 0.018723, 0.018551, 0.01894, 0.018971", \
            "0.019086, 0.019772, 0.020078, 0.019987, 0.019805, 0.020187, 0.020222" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01434, 0.014372, 0.014476, 0.014595, 0.014711, 0.014778, 0.014043", \
            "0.013984, 0.013937, 0.014001, 0.01409, 0.014229, 0.014293, 0.013533", \
            "0.014039, 0.013986, 0.014035, 0.014099, 0.014253, 0.014297, 0.013562", \
            "0.01457, 0.014504, 0.014518, 0.014528, 0.014685, 0.014697, 0.013933", \
            "0.015896, 0.015838, 0.015772, 0.015692, 0.015913, 0.01583, 0.015245", \
            "0.018547, 0.018453, 0.018284, 0.018047, 0.018294, 0.018176, 0.018188", \
            "0.023321, 0.02292, 0.022647, 0.022328, 0.022463, 0.022231, 0.022153" \
          );
        }
      }
    }
  }
}
