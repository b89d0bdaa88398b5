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
      value : 949.73;
      when : "!CLK&!A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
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
      value : 949.73;
      when : "!CLK&!A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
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
      value : 949.73;
      when : "!CLK&A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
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
      value : 46421;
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
            "0.11146, 0.14901, 0.17436, 0.21617, 0.2858, 0.40153, 0.59407", \
            "0.13727, 0.17572, 0.20136, 0.24321, 0.31304, 0.42873, 0.62122", \
            "0.15214, 0.19113, 0.2169, 0.25887, 0.32861, 0.44431, 0.63692", \
            "0.17409, 0.21392, 0.23974, 0.28204, 0.35187, 0.4676, 0.66008", \
            "0.21273, 0.25369, 0.28005, 0.32228, 0.39219, 0.50796, 0.70056", \
            "0.27735, 0.32188, 0.34937, 0.39281, 0.46342, 0.57956, 0.77211", \
            "0.37967, 0.43088, 0.46071, 0.50716, 0.58152, 0.70139, 0.8963" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072395, 0.1219, 0.15581, 0.21307, 0.31062, 0.47625, 0.75512", \
            "0.073682, 0.12234, 0.1562, 0.21338, 0.31139, 0.47657, 0.75616", \
            "0.074458, 0.12281, 0.15655, 0.21342, 0.31074, 0.47662, 0.75624", \
            "0.07525, 0.12311, 0.15661, 0.21367, 0.31096, 0.47524, 0.75235", \
            "0.080068, 0.12518, 0.15765, 0.21358, 0.31019, 0.47608, 0.75321", \
            "0.090935, 0.13389, 0.16474, 0.21857, 0.31298, 0.47402, 0.75221", \
            "0.11314, 0.1531, 0.18322, 0.23722, 0.33235, 0.49386, 0.76355" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12185, 0.24017, 0.31898, 0.45034, 0.66347, 1.0129, 1.5909", \
            "0.16709, 0.28987, 0.37328, 0.50854, 0.73188, 1.0979, 1.6996", \
            "0.20555, 0.32981, 0.41259, 0.54785, 0.77168, 1.1366, 1.7372", \
            "0.27137, 0.40386, 0.48841, 0.62344, 0.84435, 1.2074, 1.8059", \
            "0.38042, 0.5349, 0.62763, 0.77207, 0.99943, 1.3631, 1.9594", \
            "0.56451, 0.75076, 0.85993, 1.0276, 1.2809, 1.669, 2.2793", \
            "0.87171, 1.0976, 1.2335, 1.4405, 1.7395, 2.1864, 2.8593" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17304, 0.31926, 0.41955, 0.5871, 0.86186, 1.3179, 2.0784", \
            "0.1903, 0.33779, 0.44228, 0.61582, 0.90438, 1.3846, 2.1713", \
            "0.20842, 0.34714, 0.44887, 0.62004, 0.90846, 1.3866, 2.1756", \
            "0.24594, 0.37666, 0.47096, 0.63246, 0.9105, 1.3844, 2.1684", \
            "0.31449, 0.44657, 0.53671, 0.69039, 0.95375, 1.4065, 2.179", \
            "0.42749, 0.57627, 0.66797, 0.82214, 1.0797, 1.5128, 2.2544", \
            "0.59697, 0.77519, 0.88613, 1.058, 1.3231, 1.7589, 2.4776" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026537, 0.026689, 0.027135, 0.02805, 0.029886, 0.033193, 0.038957", \
            "0.024752, 0.025129, 0.025684, 0.026541, 0.028401, 0.031758, 0.037545", \
            "0.024736, 0.025145, 0.025824, 0.026631, 0.028528, 0.031753, 0.037463", \
            "0.025521, 0.025848, 0.026772, 0.02748, 0.029468, 0.032625, 0.038106", \
            "0.028102, 0.028315, 0.029529, 0.030015, 0.032097, 0.03519, 0.040693", \
            "0.033225, 0.03379, 0.035661, 0.035882, 0.038196, 0.041004, 0.046698", \
            "0.14383, 0.056887, 0.049762, 0.047517, 0.050058, 0.053244, 0.058646" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026261, 0.032609, 0.036672, 0.043531, 0.054107, 0.071184, 0.099321", \
            "0.026858, 0.03308, 0.037482, 0.044272, 0.055367, 0.073453, 0.1025", \
            "0.02856, 0.034267, 0.038437, 0.04505, 0.056272, 0.073861, 0.10284", \
            "0.032146, 0.03731, 0.041253, 0.047312, 0.057853, 0.075045, 0.10388", \
            "0.038469, 0.043654, 0.047577, 0.053216, 0.063129, 0.078896, 0.10687", \
            "0.049531, 0.055121, 0.059464, 0.065108, 0.074952, 0.089752, 0.11632", \
            "0.068583, 0.075117, 0.080124, 0.086737, 0.096766, 0.11163, 0.13797" \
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
            "0.13406, 0.2617, 0.3491, 0.4933, 0.73356, 1.1321, 1.796", \
            "0.18636, 0.30949, 0.39559, 0.53769, 0.77659, 1.1737, 1.8377", \
            "0.24161, 0.36287, 0.44715, 0.58758, 0.82406, 1.2192, 1.8807", \
            "0.3473, 0.47266, 0.55656, 0.69422, 0.92602, 1.3157, 1.9715", \
            "0.54495, 0.68277, 0.77162, 0.91277, 1.1433, 1.5255, 2.17", \
            "0.91366, 1.0737, 1.173, 1.3292, 1.5725, 1.9611, 2.5955", \
            "1.6111, 1.8033, 1.9211, 2.1023, 2.3775, 2.8009, 3.4634" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20908, 0.36154, 0.46597, 0.63793, 0.92516, 1.3987, 2.1776", \
            "0.22381, 0.36739, 0.46948, 0.63875, 0.92497, 1.3981, 2.1778", \
            "0.24961, 0.38411, 0.48209, 0.64733, 0.92918, 1.3998, 2.1794", \
            "0.30564, 0.4319, 0.52285, 0.67787, 0.94789, 1.4095, 2.1828", \
            "0.41098, 0.53816, 0.62587, 0.77089, 1.0208, 1.4576, 2.2068", \
            "0.59685, 0.73853, 0.82976, 0.9772, 1.2194, 1.6233, 2.3246", \
            "0.92259, 1.0947, 1.2005, 1.3643, 1.6141, 2.0261, 2.6943" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063792, 0.084842, 0.099114, 0.12235, 0.16057, 0.22264, 0.32569", \
            "0.067706, 0.087084, 0.10084, 0.12345, 0.16129, 0.22296, 0.32605", \
            "0.073191, 0.091386, 0.1045, 0.12616, 0.16329, 0.22444, 0.32697", \
            "0.084921, 0.1019, 0.11398, 0.1344, 0.16961, 0.2289, 0.32985", \
            "0.10733, 0.12451, 0.13603, 0.15502, 0.18759, 0.24311, 0.34034", \
            "0.14864, 0.16776, 0.1798, 0.19919, 0.23033, 0.2826, 0.37206", \
            "0.22364, 0.24729, 0.2614, 0.28323, 0.31599, 0.36821, 0.45404" \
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
            "0.077614, 0.1467, 0.19304, 0.26768, 0.39091, 0.5929, 0.92347", \
            "0.12104, 0.19129, 0.23766, 0.31262, 0.43525, 0.63566, 0.96754", \
            "0.15897, 0.23405, 0.28159, 0.3569, 0.47934, 0.68066, 1.0102", \
            "0.2244, 0.31013, 0.36235, 0.44213, 0.56766, 0.76889, 1.099", \
            "0.33406, 0.43761, 0.49982, 0.59125, 0.73013, 0.94177, 1.2766", \
            "0.51835, 0.64976, 0.72634, 0.8383, 1.004, 1.2465, 1.6102", \
            "0.83855, 0.9998, 1.0962, 1.2403, 1.4512, 1.7507, 2.1812" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10657, 0.18678, 0.23867, 0.32132, 0.45743, 0.68103, 1.0458", \
            "0.12116, 0.19386, 0.24365, 0.32508, 0.4599, 0.68221, 1.0507", \
            "0.14197, 0.20935, 0.25605, 0.33327, 0.46435, 0.6855, 1.0507", \
            "0.18142, 0.2457, 0.28941, 0.36173, 0.48506, 0.69697, 1.0567", \
            "0.2476, 0.31335, 0.35769, 0.42793, 0.54559, 0.74523, 1.0857", \
            "0.34949, 0.42861, 0.47525, 0.54995, 0.66999, 0.86541, 1.1907", \
            "0.50224, 0.60232, 0.66126, 0.74976, 0.88785, 1.0951, 1.4249" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042204, 0.0481, 0.051715, 0.057564, 0.067324, 0.083302, 0.10854", \
            "0.04382, 0.049151, 0.052752, 0.058743, 0.068257, 0.083676, 0.10938", \
            "0.04604, 0.051046, 0.054454, 0.06003, 0.069326, 0.084977, 0.10976", \
            "0.050338, 0.055201, 0.058409, 0.063728, 0.072505, 0.087208, 0.11181", \
            "0.058075, 0.063023, 0.066409, 0.071558, 0.080185, 0.094053, 0.1174", \
            "0.071471, 0.077329, 0.080872, 0.086366, 0.095062, 0.10888, 0.13137", \
            "0.09446, 0.10148, 0.10565, 0.11221, 0.12218, 0.13698, 0.15982" \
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
            "0.14221, 0.17213, 0.18775, 0.21141, 0.24919, 0.31141, 0.41426", \
            "0.16832, 0.19818, 0.21383, 0.23747, 0.27532, 0.33747, 0.44079", \
            "0.18318, 0.21299, 0.22862, 0.25226, 0.29016, 0.35219, 0.45499", \
            "0.20514, 0.23485, 0.25043, 0.27411, 0.31197, 0.37406, 0.47688", \
            "0.24433, 0.27425, 0.28985, 0.31352, 0.35134, 0.41351, 0.51642", \
            "0.31078, 0.34128, 0.35711, 0.38084, 0.41882, 0.48071, 0.58384", \
            "0.41586, 0.44813, 0.46449, 0.48884, 0.52682, 0.58923, 0.69203" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022514, 0.047032, 0.063757, 0.091944, 0.14172, 0.22634, 0.36845", \
            "0.021683, 0.047037, 0.063587, 0.091939, 0.14177, 0.22647, 0.36928", \
            "0.022033, 0.046988, 0.063622, 0.092131, 0.14151, 0.22593, 0.36887", \
            "0.022015, 0.046973, 0.063672, 0.092152, 0.14193, 0.22626, 0.36849", \
            "0.022364, 0.047153, 0.063777, 0.092017, 0.14183, 0.22609, 0.36855", \
            "0.023719, 0.048198, 0.064598, 0.092779, 0.14204, 0.22664, 0.36904", \
            "0.027109, 0.050925, 0.067107, 0.09484, 0.14369, 0.22804, 0.37073" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15916, 0.20194, 0.22205, 0.24999, 0.29074, 0.35272, 0.45135", \
            "0.20491, 0.24821, 0.26847, 0.29668, 0.3378, 0.39996, 0.49901", \
            "0.24368, 0.28728, 0.30763, 0.33594, 0.37704, 0.4392, 0.53786", \
            "0.31042, 0.35508, 0.37576, 0.40434, 0.44572, 0.5082, 0.60673", \
            "0.42164, 0.47003, 0.49185, 0.52117, 0.56321, 0.62611, 0.72481", \
            "0.60748, 0.65906, 0.68188, 0.71378, 0.75709, 0.82061, 0.91952", \
            "0.91726, 0.97364, 0.99997, 1.0321, 1.0776, 1.1422, 1.2422" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04182, 0.070174, 0.086633, 0.11352, 0.15965, 0.23938, 0.37754", \
            "0.042674, 0.071429, 0.087857, 0.11487, 0.16118, 0.24074, 0.37848", \
            "0.04374, 0.072537, 0.088711, 0.11562, 0.16091, 0.24088, 0.37737", \
            "0.047142, 0.075469, 0.091192, 0.11753, 0.16251, 0.2404, 0.37592", \
            "0.053566, 0.080468, 0.096309, 0.12147, 0.16655, 0.2435, 0.3774", \
            "0.06026, 0.088788, 0.10407, 0.12922, 0.17235, 0.24714, 0.38032", \
            "0.068122, 0.097736, 0.11343, 0.13911, 0.1805, 0.25447, 0.38365" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02828, 0.028849, 0.029123, 0.029442, 0.029733, 0.029989, 0.030145", \
            "0.026494, 0.027042, 0.0274, 0.027691, 0.028041, 0.028244, 0.028418", \
            "0.026478, 0.026974, 0.027384, 0.027651, 0.028035, 0.028187, 0.028322", \
            "0.027264, 0.027715, 0.028214, 0.028433, 0.028895, 0.028952, 0.029006", \
            "0.029844, 0.030186, 0.030872, 0.031013, 0.031607, 0.031472, 0.031381", \
            "0.034967, 0.0351, 0.036059, 0.036071, 0.036934, 0.036556, 0.036283", \
            "0.14558, 0.16109, 0.16787, 0.18266, 0.20619, 0.24356, 0.3078" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024519, 0.023354, 0.023215, 0.02321, 0.023265, 0.023343, 0.023384", \
            "0.025116, 0.023784, 0.023517, 0.023484, 0.02353, 0.023522, 0.023558", \
            "0.026817, 0.025401, 0.025038, 0.025002, 0.025029, 0.024904, 0.024907", \
            "0.030403, 0.028812, 0.028222, 0.028149, 0.028182, 0.027948, 0.027843", \
            "0.036727, 0.035042, 0.034119, 0.034059, 0.034001, 0.033417, 0.033309", \
            "0.047788, 0.045807, 0.044308, 0.044442, 0.044352, 0.043147, 0.04274", \
            "0.06684, 0.064391, 0.062898, 0.062674, 0.062404, 0.060959, 0.060299" \
          );
        }
      }
    }
  }
}
