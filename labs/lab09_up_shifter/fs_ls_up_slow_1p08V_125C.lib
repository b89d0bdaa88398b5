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
    cell_leakage_power : 318;
    leakage_power () {
      value : 249.54;
      when : "!A";
    }
    leakage_power () {
      value : 386.45;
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
            "0.66869, 1.1299, 1.4239, 1.9143, 2.7418, 4.1225, 6.4258", \
            "0.72494, 1.1859, 1.4809, 1.9712, 2.7983, 4.179, 6.4828", \
            "0.79063, 1.2521, 1.5469, 2.0371, 2.8643, 4.2449, 6.5484", \
            "0.93539, 1.3937, 1.6883, 2.1776, 3.0044, 4.3852, 6.6892", \
            "1.2342, 1.6871, 1.9787, 2.4686, 3.2939, 4.6733, 6.9769", \
            "1.7955, 2.2452, 2.5348, 3.0212, 3.844, 5.2224, 7.5244", \
            "2.815, 3.263, 3.5511, 4.0344, 4.8538, 6.2287, 8.5282" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.18498, 0.71867, 1.1339, 1.8423, 3.0279, 5.0062, 8.3047", \
            "0.18446, 0.71881, 1.137, 1.8415, 3.0279, 5.0065, 8.3046", \
            "0.18299, 0.71718, 1.1341, 1.8419, 3.028, 5.0064, 8.3048", \
            "0.17853, 0.71647, 1.1369, 1.8423, 3.0277, 5.0064, 8.3045", \
            "0.17624, 0.7146, 1.1383, 1.8404, 3.0274, 5.0062, 8.3043", \
            "0.17928, 0.71295, 1.1316, 1.8399, 3.0284, 5.0056, 8.3043", \
            "0.17696, 0.71231, 1.1327, 1.8398, 3.0276, 5.0065, 8.3048" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.0484, 1.311, 1.4398, 1.6339, 1.9464, 2.4613, 3.3188", \
            "1.0696, 1.3323, 1.4605, 1.6548, 1.9669, 2.4804, 3.3398", \
            "1.1019, 1.365, 1.4933, 1.6879, 2.0005, 2.5143, 3.3728", \
            "1.162, 1.4249, 1.5532, 1.7473, 2.0593, 2.575, 3.4328", \
            "1.264, 1.5261, 1.6538, 1.8478, 2.1616, 2.676, 3.5321", \
            "1.4195, 1.6825, 1.8105, 2.0047, 2.3166, 2.832, 3.6896", \
            "1.6533, 1.9159, 2.0443, 2.2386, 2.5525, 3.0671, 3.9246" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1076, 0.32179, 0.45739, 0.69025, 1.0957, 1.7854, 2.9475", \
            "0.10908, 0.32193, 0.45699, 0.69031, 1.0937, 1.7853, 2.9475", \
            "0.10855, 0.32131, 0.45762, 0.69026, 1.0966, 1.7857, 2.9475", \
            "0.10865, 0.32174, 0.45741, 0.68957, 1.0953, 1.7871, 2.9468", \
            "0.10793, 0.32083, 0.45596, 0.68802, 1.0952, 1.7866, 2.9469", \
            "0.11017, 0.32158, 0.45655, 0.68935, 1.0925, 1.7833, 2.9475", \
            "0.10996, 0.32238, 0.45708, 0.69065, 1.0943, 1.785, 2.9461" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15793, 0.14921, 0.1474, 0.14668, 0.14567, 0.14569, 0.14545", \
            "0.15754, 0.14886, 0.14726, 0.14644, 0.14553, 0.1439, 0.14522", \
            "0.15927, 0.1507, 0.14894, 0.1482, 0.1474, 0.14599, 0.14694", \
            "0.16491, 0.15627, 0.15431, 0.15342, 0.15275, 0.15172, 0.15217", \
            "0.17955, 0.17053, 0.16832, 0.16699, 0.16602, 0.16518, 0.16339", \
            "0.20769, 0.1984, 0.19588, 0.19352, 0.19196, 0.1909, 0.18982", \
            "0.25692, 0.24715, 0.24422, 0.24128, 0.23865, 0.23669, 0.23406" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1703, 0.16597, 0.16573, 0.16531, 0.16513, 0.16454, 0.16431", \
            "0.16551, 0.16142, 0.16103, 0.16063, 0.16041, 0.16059, 0.15981", \
            "0.16414, 0.15994, 0.15961, 0.15923, 0.15897, 0.15917, 0.15831", \
            "0.16264, 0.15856, 0.15822, 0.15784, 0.15758, 0.15769, 0.15704", \
            "0.16228, 0.15799, 0.15757, 0.15727, 0.1569, 0.15676, 0.1573", \
            "0.16299, 0.15872, 0.1583, 0.15791, 0.15761, 0.15732, 0.15742", \
            "0.16619, 0.16177, 0.16137, 0.161, 0.16069, 0.16045, 0.1615" \
          );
        }
      }
    }
  }
}
