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
    cell_leakage_power : 36.369;
    leakage_power () {
      value : 48.768;
      when : "!A";
    }
    leakage_power () {
      value : 23.97;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.011095;
      rise_capacitance : 0.011165;
      fall_capacitance : 0.011025;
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
            "0.14162, 0.33259, 0.46234, 0.67684, 1.0357, 1.6303, 2.6224", \
            "0.19325, 0.3826, 0.51198, 0.7258, 1.0843, 1.6796, 2.6717", \
            "0.2434, 0.43076, 0.55941, 0.77393, 1.1317, 1.7265, 2.7188", \
            "0.33426, 0.5199, 0.64735, 0.8598, 1.2181, 1.8132, 2.805", \
            "0.49326, 0.67723, 0.80328, 1.0145, 1.37, 1.9646, 2.9567", \
            "0.7644, 0.94874, 1.0738, 1.2829, 1.6363, 2.2293, 3.22", \
            "1.2289, 1.4146, 1.5388, 1.7475, 2.0983, 2.6893, 3.6781" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048888, 0.29708, 0.47646, 0.77805, 1.2735, 2.1075, 3.493", \
            "0.048519, 0.29566, 0.47824, 0.77904, 1.2785, 2.1073, 3.493", \
            "0.050331, 0.29705, 0.47717, 0.77488, 1.2783, 2.1064, 3.4928", \
            "0.05373, 0.29533, 0.47433, 0.77351, 1.2753, 2.1079, 3.4926", \
            "0.058074, 0.29568, 0.47477, 0.77276, 1.2759, 2.1072, 3.493", \
            "0.062974, 0.29705, 0.47711, 0.77431, 1.2725, 2.1042, 3.4925", \
            "0.066498, 0.29771, 0.47574, 0.77963, 1.2736, 2.1061, 3.4922" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.32139, 0.44575, 0.50998, 0.61094, 0.77791, 1.0557, 1.5192", \
            "0.34717, 0.47146, 0.53578, 0.6367, 0.80376, 1.0826, 1.5455", \
            "0.3704, 0.49426, 0.55838, 0.65926, 0.82608, 1.1043, 1.568", \
            "0.40634, 0.53065, 0.59476, 0.69564, 0.8624, 1.1406, 1.6043", \
            "0.46023, 0.58465, 0.64894, 0.74984, 0.91668, 1.1947, 1.6582", \
            "0.54007, 0.66467, 0.72904, 0.83017, 0.99708, 1.2752, 1.7392", \
            "0.66376, 0.78831, 0.85272, 0.95372, 1.1208, 1.3989, 1.8627" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049027, 0.15392, 0.22459, 0.34779, 0.56188, 0.92678, 1.5356", \
            "0.049958, 0.15363, 0.22459, 0.34758, 0.56237, 0.92676, 1.5343", \
            "0.049173, 0.1529, 0.22407, 0.34736, 0.56281, 0.92681, 1.5329", \
            "0.049322, 0.1534, 0.22399, 0.34723, 0.56239, 0.9261, 1.5332", \
            "0.049606, 0.15368, 0.22471, 0.34744, 0.56209, 0.92442, 1.5349", \
            "0.04958, 0.15436, 0.2247, 0.34799, 0.56298, 0.92539, 1.532", \
            "0.049848, 0.15433, 0.22509, 0.34807, 0.56283, 0.92587, 1.5341" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.172, 0.17079, 0.17017, 0.17031, 0.17051, 0.17075, 0.17019", \
            "0.18066, 0.17702, 0.17708, 0.17723, 0.17796, 0.17786, 0.17758", \
            "0.19319, 0.18787, 0.18751, 0.18726, 0.18741, 0.18782, 0.18772", \
            "0.21745, 0.20975, 0.20855, 0.20755, 0.20678, 0.20735, 0.20741", \
            "0.25956, 0.24929, 0.24694, 0.24451, 0.24214, 0.24248, 0.24254", \
            "0.32752, 0.31553, 0.31215, 0.30895, 0.30607, 0.30337, 0.30252", \
            "0.43689, 0.42404, 0.41967, 0.41519, 0.41114, 0.40761, 0.40482" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22481, 0.2161, 0.21498, 0.214, 0.21321, 0.21262, 0.21233", \
            "0.21881, 0.21001, 0.20937, 0.20795, 0.20717, 0.20663, 0.20719", \
            "0.21856, 0.20956, 0.20844, 0.20746, 0.20666, 0.20608, 0.20579", \
            "0.22017, 0.21104, 0.20994, 0.20896, 0.20814, 0.20753, 0.2072", \
            "0.22405, 0.21486, 0.21376, 0.2128, 0.21199, 0.21138, 0.21094", \
            "0.23435, 0.22493, 0.22381, 0.22287, 0.22214, 0.22158, 0.2212", \
            "0.25429, 0.24479, 0.24366, 0.24274, 0.24197, 0.24141, 0.24104" \
          );
        }
      }
    }
  }
}
