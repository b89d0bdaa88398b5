library (fs_bit3_fast_1p32V_m40C) {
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
  operating_conditions (fs_bit3_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_bit3_fast_1p32V_m40C;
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
    cell_leakage_power : 9.5002e+07;
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.74;
      when : "!CLK&!A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
      when : "!CLK&!A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.74;
      when : "!CLK&!A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
      when : "!CLK&!A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&!A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.74;
      when : "!CLK&A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
      when : "!CLK&A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 46453;
      when : "!CLK&A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8066e+08;
      when : "!CLK&A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 46420;
      when : "!CLK&A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 46422;
      when : "!CLK&A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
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
      capacitance : 0.014831;
      rise_capacitance : 0.014302;
      fall_capacitance : 0.015361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0045349;
      rise_capacitance : 0.0045622;
      fall_capacitance : 0.0045077;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0048845;
      rise_capacitance : 0.0049119;
      fall_capacitance : 0.0048571;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0045201;
      rise_capacitance : 0.0045474;
      fall_capacitance : 0.0044928;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.005901;
      rise_capacitance : 0.0059011;
      fall_capacitance : 0.0059009;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0058974;
      rise_capacitance : 0.0058963;
      fall_capacitance : 0.0058985;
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
            "0.11143, 0.14904, 0.17436, 0.21626, 0.28579, 0.40154, 0.594", \
            "0.13724, 0.17572, 0.20136, 0.24321, 0.31304, 0.42874, 0.62116", \
            "0.15212, 0.19113, 0.2169, 0.25887, 0.32861, 0.44431, 0.63697", \
            "0.17414, 0.21392, 0.23974, 0.2821, 0.35187, 0.4676, 0.66008", \
            "0.21276, 0.2537, 0.28005, 0.32229, 0.39227, 0.50796, 0.70056", \
            "0.27716, 0.32188, 0.34939, 0.39283, 0.46342, 0.57957, 0.77211", \
            "0.37961, 0.43088, 0.46071, 0.50715, 0.58152, 0.70142, 0.8963" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072511, 0.12193, 0.1558, 0.21285, 0.31096, 0.47515, 0.75719", \
            "0.073657, 0.12234, 0.15627, 0.2134, 0.31121, 0.47641, 0.75827", \
            "0.074329, 0.12281, 0.15648, 0.21341, 0.31074, 0.47752, 0.75773", \
            "0.075648, 0.12314, 0.15669, 0.2137, 0.31092, 0.47515, 0.75191", \
            "0.081071, 0.12518, 0.15763, 0.21345, 0.31016, 0.47503, 0.75274", \
            "0.091219, 0.13388, 0.16481, 0.21857, 0.31281, 0.47423, 0.75216", \
            "0.11371, 0.15309, 0.18324, 0.23719, 0.33326, 0.49383, 0.76266" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12183, 0.24078, 0.31923, 0.45056, 0.66349, 1.0129, 1.5908", \
            "0.16709, 0.28987, 0.37325, 0.50862, 0.73189, 1.0978, 1.6996", \
            "0.20555, 0.32981, 0.41257, 0.54786, 0.77167, 1.1365, 1.7371", \
            "0.27139, 0.40386, 0.4884, 0.62344, 0.84435, 1.2074, 1.806", \
            "0.38041, 0.5349, 0.62763, 0.77207, 0.99943, 1.3631, 1.9594", \
            "0.56391, 0.75077, 0.85992, 1.0276, 1.2809, 1.6691, 2.2793", \
            "0.87025, 1.0976, 1.2335, 1.4405, 1.7395, 2.1864, 2.8593" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17296, 0.32022, 0.41952, 0.58636, 0.861, 1.321, 2.0798", \
            "0.19023, 0.33748, 0.44265, 0.61494, 0.90517, 1.3845, 2.1703", \
            "0.20857, 0.34714, 0.44962, 0.6203, 0.90929, 1.3885, 2.1757", \
            "0.24573, 0.37632, 0.47095, 0.6326, 0.91206, 1.3853, 2.1701", \
            "0.31446, 0.44648, 0.5371, 0.69039, 0.95374, 1.4071, 2.1815", \
            "0.42685, 0.57535, 0.66758, 0.82212, 1.0804, 1.513, 2.2544", \
            "0.59525, 0.77535, 0.88621, 1.0579, 1.3231, 1.7603, 2.4775" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026583, 0.026655, 0.027136, 0.028057, 0.02988, 0.033194, 0.038878", \
            "0.024847, 0.025131, 0.025683, 0.026541, 0.02841, 0.031772, 0.037454", \
            "0.024888, 0.025144, 0.025828, 0.026632, 0.02852, 0.031728, 0.037376", \
            "0.025842, 0.02585, 0.026777, 0.027453, 0.029469, 0.032622, 0.03814", \
            "0.028678, 0.028317, 0.029532, 0.030012, 0.032093, 0.035207, 0.040694", \
            "0.03434, 0.033786, 0.03566, 0.03588, 0.038189, 0.041006, 0.046696", \
            "0.14481, 0.056974, 0.049769, 0.047523, 0.05006, 0.053241, 0.058652" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026237, 0.032737, 0.036723, 0.043572, 0.054136, 0.071175, 0.099321", \
            "0.026858, 0.033074, 0.037425, 0.044268, 0.055433, 0.073358, 0.10234", \
            "0.028557, 0.034266, 0.038343, 0.045045, 0.056273, 0.073889, 0.10263", \
            "0.032139, 0.037309, 0.041063, 0.047306, 0.057847, 0.07509, 0.10371", \
            "0.038457, 0.043654, 0.047206, 0.053193, 0.063126, 0.07895, 0.10643", \
            "0.049439, 0.055118, 0.058829, 0.065074, 0.074965, 0.089847, 0.11542", \
            "0.068408, 0.075113, 0.07949, 0.086697, 0.096788, 0.1117, 0.13706" \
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
            "0.13437, 0.2617, 0.3491, 0.49328, 0.73343, 1.1321, 1.7944", \
            "0.18636, 0.30949, 0.3955, 0.53768, 0.77613, 1.1736, 1.8359", \
            "0.24161, 0.36287, 0.44715, 0.58755, 0.82368, 1.2188, 1.8807", \
            "0.3473, 0.47266, 0.55656, 0.69422, 0.92602, 1.3148, 1.9713", \
            "0.54494, 0.68267, 0.77155, 0.91277, 1.1433, 1.5255, 2.1695", \
            "0.91288, 1.0736, 1.173, 1.3284, 1.5726, 1.9612, 2.5954", \
            "1.6109, 1.8033, 1.9212, 2.1021, 2.3772, 2.8008, 3.4628" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2088, 0.36167, 0.46618, 0.63787, 0.92263, 1.3936, 2.1774", \
            "0.22381, 0.3673, 0.46974, 0.63987, 0.92498, 1.3951, 2.1774", \
            "0.2496, 0.38416, 0.48204, 0.64625, 0.92904, 1.4004, 2.1791", \
            "0.30563, 0.43189, 0.52283, 0.67786, 0.94834, 1.4087, 2.1816", \
            "0.41123, 0.53795, 0.62583, 0.77125, 1.0208, 1.4603, 2.2077", \
            "0.5955, 0.73858, 0.82975, 0.97667, 1.2197, 1.6233, 2.324", \
            "0.92264, 1.0945, 1.2004, 1.3643, 1.6149, 2.0209, 2.6941" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063743, 0.084885, 0.099121, 0.12238, 0.16053, 0.22244, 0.32525", \
            "0.067709, 0.087092, 0.10085, 0.12346, 0.16099, 0.2228, 0.32551", \
            "0.073195, 0.091386, 0.10449, 0.12615, 0.16316, 0.22449, 0.32687", \
            "0.084923, 0.1019, 0.11397, 0.13439, 0.16962, 0.22851, 0.32974", \
            "0.10743, 0.12444, 0.13602, 0.15504, 0.18757, 0.2432, 0.34035", \
            "0.14832, 0.16778, 0.17975, 0.19902, 0.23033, 0.2826, 0.37195", \
            "0.22368, 0.24725, 0.26149, 0.28318, 0.31596, 0.36818, 0.45399" \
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
            "0.077614, 0.1467, 0.19327, 0.26798, 0.3911, 0.59314, 0.92349", \
            "0.12104, 0.19129, 0.23766, 0.31262, 0.4353, 0.63572, 0.96757", \
            "0.15897, 0.23405, 0.28159, 0.3569, 0.47934, 0.6807, 1.0101", \
            "0.22441, 0.31013, 0.36235, 0.44213, 0.56766, 0.76889, 1.099", \
            "0.33367, 0.4376, 0.49982, 0.59125, 0.73013, 0.94177, 1.2766", \
            "0.51725, 0.64978, 0.72633, 0.83833, 1.0037, 1.2465, 1.6102", \
            "0.83746, 0.99981, 1.0963, 1.2403, 1.4512, 1.7506, 2.1811" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10653, 0.18674, 0.23892, 0.32172, 0.45768, 0.68114, 1.0453", \
            "0.12116, 0.19388, 0.2436, 0.32509, 0.46002, 0.68262, 1.0504", \
            "0.14197, 0.20939, 0.25606, 0.33328, 0.46457, 0.68582, 1.0498", \
            "0.18139, 0.24571, 0.28942, 0.36172, 0.48508, 0.69679, 1.0554", \
            "0.24733, 0.31339, 0.35768, 0.42791, 0.54569, 0.74511, 1.0857", \
            "0.34852, 0.42862, 0.47526, 0.54981, 0.67031, 0.86495, 1.1907", \
            "0.50134, 0.60224, 0.66127, 0.7499, 0.88805, 1.0953, 1.4248" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042206, 0.047977, 0.05179, 0.057659, 0.067383, 0.083364, 0.10853", \
            "0.04382, 0.04915, 0.052758, 0.058666, 0.068269, 0.083679, 0.10938", \
            "0.046039, 0.051045, 0.054454, 0.060031, 0.069327, 0.08499, 0.10975", \
            "0.050329, 0.055206, 0.05841, 0.063728, 0.072506, 0.087208, 0.11179", \
            "0.058015, 0.063034, 0.066412, 0.071557, 0.080194, 0.09405, 0.11739", \
            "0.071325, 0.077339, 0.080876, 0.086367, 0.095005, 0.10887, 0.13135", \
            "0.094341, 0.10148, 0.10566, 0.11221, 0.12218, 0.13698, 0.1598" \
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
            "0.14227, 0.17213, 0.18775, 0.21139, 0.24934, 0.31163, 0.41517", \
            "0.16827, 0.19822, 0.21384, 0.23751, 0.2753, 0.33751, 0.44084", \
            "0.18314, 0.21299, 0.2286, 0.25225, 0.29012, 0.35215, 0.45498", \
            "0.20515, 0.2349, 0.25045, 0.27414, 0.31198, 0.37409, 0.47691", \
            "0.24439, 0.27431, 0.28992, 0.31363, 0.3514, 0.41392, 0.51645", \
            "0.31052, 0.34113, 0.35691, 0.38083, 0.41858, 0.48046, 0.58333", \
            "0.41581, 0.4481, 0.46441, 0.48882, 0.52681, 0.58927, 0.69256" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022177, 0.047078, 0.063717, 0.09219, 0.14164, 0.22629, 0.36887", \
            "0.02169, 0.047033, 0.063586, 0.091933, 0.14179, 0.22654, 0.36934", \
            "0.02209, 0.046968, 0.063613, 0.092131, 0.1415, 0.22592, 0.36864", \
            "0.022031, 0.046997, 0.063719, 0.092158, 0.14194, 0.22629, 0.36848", \
            "0.022365, 0.047145, 0.063769, 0.092002, 0.14183, 0.22611, 0.36858", \
            "0.024132, 0.048265, 0.064605, 0.092631, 0.14201, 0.22656, 0.36907", \
            "0.026828, 0.051053, 0.066975, 0.094815, 0.14366, 0.22761, 0.37066" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15921, 0.20194, 0.22205, 0.24999, 0.29074, 0.35272, 0.45135", \
            "0.20491, 0.24822, 0.26847, 0.29668, 0.3378, 0.39996, 0.49901", \
            "0.24362, 0.28728, 0.30763, 0.33594, 0.37704, 0.4392, 0.53786", \
            "0.31042, 0.35508, 0.37576, 0.40434, 0.44572, 0.5082, 0.60673", \
            "0.42164, 0.47003, 0.49185, 0.52117, 0.56321, 0.62611, 0.72481", \
            "0.60689, 0.65906, 0.68187, 0.71378, 0.75709, 0.82061, 0.91952", \
            "0.91539, 0.97361, 0.9999, 1.0321, 1.0776, 1.1422, 1.2422" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042693, 0.070174, 0.086634, 0.11352, 0.15965, 0.23938, 0.37754", \
            "0.042674, 0.071429, 0.087858, 0.11487, 0.16118, 0.24074, 0.37848", \
            "0.043821, 0.072537, 0.088711, 0.11562, 0.16091, 0.24088, 0.37737", \
            "0.047454, 0.075469, 0.091192, 0.11753, 0.16251, 0.2404, 0.37592", \
            "0.053704, 0.080468, 0.096309, 0.12147, 0.16655, 0.2435, 0.3774", \
            "0.059906, 0.088788, 0.10407, 0.12922, 0.17235, 0.24714, 0.38039", \
            "0.068484, 0.097737, 0.11342, 0.13911, 0.1805, 0.25447, 0.38365" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028325, 0.028864, 0.029233, 0.029442, 0.02971, 0.02999, 0.03021", \
            "0.026589, 0.027009, 0.027393, 0.027655, 0.027933, 0.028242, 0.02851", \
            "0.02663, 0.026929, 0.027379, 0.027608, 0.027844, 0.028187, 0.028491", \
            "0.027584, 0.027636, 0.028219, 0.028392, 0.028546, 0.028958, 0.029329", \
            "0.03042, 0.029976, 0.030852, 0.030869, 0.030906, 0.031469, 0.031999", \
            "0.036082, 0.034796, 0.036079, 0.035942, 0.035766, 0.0366, 0.03741", \
            "0.14655, 0.1604, 0.17129, 0.1839, 0.20978, 0.24997, 0.31812" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024494, 0.023321, 0.0232, 0.02321, 0.023265, 0.023343, 0.023384", \
            "0.025115, 0.023696, 0.023532, 0.023484, 0.02353, 0.023522, 0.023558", \
            "0.026814, 0.025243, 0.025059, 0.025002, 0.025029, 0.024904, 0.024906", \
            "0.030397, 0.028513, 0.028261, 0.028149, 0.028182, 0.027948, 0.027843", \
            "0.036714, 0.03446, 0.034193, 0.034059, 0.034001, 0.033417, 0.033309", \
            "0.047697, 0.0448, 0.044435, 0.044442, 0.044352, 0.043147, 0.042728", \
            "0.066665, 0.063382, 0.063019, 0.062674, 0.062404, 0.060959, 0.060299" \
          );
        }
      }
    }
  }
}
