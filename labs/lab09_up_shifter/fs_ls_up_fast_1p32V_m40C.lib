library (fs_ls_up_fast_1p32V_m40C) {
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
  operating_conditions (fs_ls_up_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_ls_up_fast_1p32V_m40C;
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
  voltage_map (VDDH, 3.6);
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
    cell_leakage_power : 36.342;
    leakage_power () {
      value : 48.739;
      when : "!A";
    }
    leakage_power () {
      value : 23.944;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.01108;
      rise_capacitance : 0.011165;
      fall_capacitance : 0.010996;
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
            "0.14172, 0.33271, 0.46259, 0.67688, 1.0352, 1.6304, 2.6224", \
            "0.19329, 0.38256, 0.51201, 0.72683, 1.085, 1.6796, 2.6718", \
            "0.2434, 0.43078, 0.55944, 0.77425, 1.1323, 1.7262, 2.7188", \
            "0.33433, 0.51998, 0.6474, 0.85983, 1.2181, 1.8132, 2.805", \
            "0.49321, 0.67753, 0.80361, 1.0147, 1.3702, 1.9647, 2.9568", \
            "0.76449, 0.94877, 1.074, 1.2831, 1.6365, 2.2294, 3.2202", \
            "1.2277, 1.4143, 1.5385, 1.7479, 2.0985, 2.6896, 3.6784" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048753, 0.29554, 0.47848, 0.77609, 1.2781, 2.1077, 3.493", \
            "0.048499, 0.29618, 0.4782, 0.77963, 1.2736, 2.1073, 3.493", \
            "0.050313, 0.29774, 0.47729, 0.77954, 1.2757, 2.1056, 3.4928", \
            "0.053749, 0.29534, 0.47433, 0.77286, 1.2753, 2.1079, 3.4926", \
            "0.058025, 0.29568, 0.47477, 0.77279, 1.2758, 2.1071, 3.493", \
            "0.062735, 0.29708, 0.47708, 0.77431, 1.2722, 2.104, 3.4918", \
            "0.066477, 0.29864, 0.47586, 0.78007, 1.2737, 2.1061, 3.4922" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.32089, 0.44555, 0.50986, 0.61082, 0.77812, 1.0566, 1.5193", \
            "0.34718, 0.47145, 0.53578, 0.63666, 0.80369, 1.0827, 1.545", \
            "0.37037, 0.49423, 0.55835, 0.65931, 0.82654, 1.1053, 1.5682", \
            "0.40633, 0.53068, 0.59481, 0.69569, 0.86242, 1.1406, 1.6045", \
            "0.46053, 0.58461, 0.64895, 0.74995, 0.9168, 1.1949, 1.6584", \
            "0.54024, 0.66477, 0.72913, 0.83032, 0.99713, 1.2753, 1.7392", \
            "0.66381, 0.78852, 0.85289, 0.95385, 1.1209, 1.399, 1.8628" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049232, 0.15358, 0.22447, 0.3479, 0.56225, 0.92619, 1.5348", \
            "0.049957, 0.15388, 0.22446, 0.34784, 0.5626, 0.9267, 1.5335", \
            "0.049176, 0.15303, 0.22405, 0.34747, 0.56264, 0.92674, 1.535", \
            "0.049375, 0.15339, 0.22399, 0.34722, 0.5624, 0.9261, 1.5328", \
            "0.049605, 0.15363, 0.22465, 0.34737, 0.56209, 0.9244, 1.5322", \
            "0.049477, 0.15434, 0.22475, 0.34825, 0.56298, 0.9254, 1.5319", \
            "0.050181, 0.15406, 0.22524, 0.34802, 0.56283, 0.92602, 1.5341" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17206, 0.16918, 0.17018, 0.17029, 0.17058, 0.17086, 0.1703", \
            "0.18069, 0.1775, 0.1771, 0.17687, 0.17743, 0.17787, 0.17758", \
            "0.1932, 0.18789, 0.18755, 0.18722, 0.18743, 0.18786, 0.18775", \
            "0.21751, 0.20982, 0.20858, 0.20756, 0.20678, 0.20735, 0.20741", \
            "0.25964, 0.24959, 0.24724, 0.24511, 0.24234, 0.24267, 0.24273", \
            "0.32753, 0.31548, 0.31217, 0.30897, 0.30604, 0.30335, 0.30254", \
            "0.43619, 0.42367, 0.41962, 0.41528, 0.41109, 0.40761, 0.40482" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22396, 0.21608, 0.21448, 0.21402, 0.21322, 0.21264, 0.21151", \
            "0.21882, 0.20994, 0.20962, 0.20722, 0.20717, 0.20666, 0.2064", \
            "0.21854, 0.20956, 0.20842, 0.20745, 0.20664, 0.20605, 0.20578", \
            "0.22013, 0.21101, 0.20991, 0.20889, 0.20811, 0.2075, 0.20717", \
            "0.22409, 0.21478, 0.21368, 0.21272, 0.212, 0.21139, 0.21099", \
            "0.23307, 0.22372, 0.22259, 0.2217, 0.22093, 0.22037, 0.21998", \
            "0.25284, 0.24338, 0.24222, 0.2413, 0.24054, 0.23998, 0.23959" \
          );
        }
      }
    }
  }
}
