library (fs_ls_up_slow_1p08V_125C) {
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
  operating_conditions (fs_ls_up_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_ls_up_slow_1p08V_125C;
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
  cell (fs_ls_up) {
    area : 97.978;
    cell_footprint : "fs_ls_up";
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 318.02;
    leakage_power () {
      value : 249.56;
      when : "!A";
    }
    leakage_power () {
      value : 386.47;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0090599;
      rise_capacitance : 0.0089794;
      fall_capacitance : 0.0091403;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_voltage_range (3.0, 3.6);
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.66678, 1.1299, 1.4244, 1.9152, 2.7414, 4.1218, 6.4259", \
            "0.72446, 1.1864, 1.4807, 1.9709, 2.798, 4.1788, 6.4825", \
            "0.79043, 1.2517, 1.5465, 2.0377, 2.8639, 4.2447, 6.5485", \
            "0.9356, 1.3935, 1.6879, 2.1787, 3.0046, 4.3852, 6.6889", \
            "1.2345, 1.6874, 1.9789, 2.4693, 3.2939, 4.674, 6.9773", \
            "1.7957, 2.2451, 2.5344, 3.0209, 3.8438, 5.2222, 7.5241", \
            "2.8152, 3.2632, 3.5512, 4.0346, 4.854, 6.2289, 8.5284" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.18612, 0.71717, 1.1355, 1.8432, 3.027, 5.0063, 8.304", \
            "0.18521, 0.71651, 1.1331, 1.8421, 3.0269, 5.006, 8.3048", \
            "0.1837, 0.71685, 1.1332, 1.8432, 3.028, 5.0059, 8.3047", \
            "0.17719, 0.71771, 1.1331, 1.8433, 3.0283, 5.0059, 8.3048", \
            "0.177, 0.7149, 1.1383, 1.8404, 3.0276, 5.0058, 8.3042", \
            "0.17892, 0.71272, 1.1316, 1.8399, 3.0284, 5.0056, 8.3043", \
            "0.177, 0.71232, 1.1327, 1.8398, 3.0276, 5.0065, 8.3048" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.0468, 1.3103, 1.4385, 1.633, 1.9453, 2.46, 3.3179", \
            "1.0692, 1.3318, 1.46, 1.6545, 1.9667, 2.4808, 3.3393", \
            "1.1019, 1.3648, 1.4933, 1.6878, 2.0005, 2.5143, 3.3727", \
            "1.1627, 1.4252, 1.5533, 1.7474, 2.0595, 2.5751, 3.4328", \
            "1.2637, 1.5259, 1.6537, 1.8475, 2.1613, 2.6753, 3.532", \
            "1.4193, 1.6822, 1.8101, 2.0042, 2.3162, 2.8315, 3.6892", \
            "1.6546, 1.9179, 2.0462, 2.2406, 2.5545, 3.0692, 3.9267" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10729, 0.32077, 0.45747, 0.69031, 1.0932, 1.7838, 2.9475", \
            "0.10921, 0.3221, 0.45674, 0.69031, 1.0938, 1.7871, 2.9467", \
            "0.10759, 0.32233, 0.45796, 0.6903, 1.0965, 1.7855, 2.9475", \
            "0.10877, 0.32166, 0.45755, 0.68954, 1.0954, 1.7871, 2.9466", \
            "0.10782, 0.32082, 0.45595, 0.68797, 1.0953, 1.7845, 2.9469", \
            "0.10812, 0.32185, 0.45664, 0.68929, 1.0925, 1.7835, 2.9474", \
            "0.10872, 0.32306, 0.45706, 0.69042, 1.0945, 1.7849, 2.9461" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15778, 0.14912, 0.14743, 0.14659, 0.14564, 0.14569, 0.14547", \
            "0.15756, 0.14892, 0.14721, 0.14643, 0.14551, 0.14386, 0.14517", \
            "0.15921, 0.15062, 0.14888, 0.14809, 0.14737, 0.14596, 0.14695", \
            "0.16491, 0.15626, 0.15434, 0.1535, 0.15279, 0.15172, 0.15218", \
            "0.17964, 0.17061, 0.16838, 0.16706, 0.1661, 0.16526, 0.16347", \
            "0.20771, 0.19841, 0.19583, 0.19348, 0.19193, 0.19087, 0.18979", \
            "0.25698, 0.2472, 0.24428, 0.24133, 0.23871, 0.23675, 0.23412" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16995, 0.16589, 0.16549, 0.16514, 0.16496, 0.16439, 0.16414", \
            "0.16542, 0.1613, 0.16091, 0.16057, 0.16035, 0.16053, 0.15963", \
            "0.16412, 0.15991, 0.15959, 0.1592, 0.15894, 0.15911, 0.15828", \
            "0.16267, 0.15858, 0.15823, 0.15785, 0.15759, 0.15771, 0.15705", \
            "0.16221, 0.15795, 0.15754, 0.15721, 0.15685, 0.15677, 0.15727", \
            "0.16303, 0.15875, 0.15832, 0.15794, 0.15762, 0.15732, 0.15743", \
            "0.16636, 0.16192, 0.1615, 0.16113, 0.16082, 0.16059, 0.16165" \
          );
        }
      }
    }
  }
}
