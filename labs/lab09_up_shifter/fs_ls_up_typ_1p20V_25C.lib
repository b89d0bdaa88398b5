library (fs_ls_up_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (fs_ls_up_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_ls_up_typ_1p20V_25C;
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VDDH, 3.3);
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
    cell_leakage_power : 32.913;
    leakage_power () {
      value : 29.524;
      when : "!A";
    }
    leakage_power () {
      value : 36.301;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0098368;
      rise_capacitance : 0.009791;
      fall_capacitance : 0.0098825;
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
            "0.27225, 0.5556, 0.74367, 1.0556, 1.5774, 2.4458, 3.8937", \
            "0.33055, 0.61323, 0.80159, 1.1131, 1.6349, 2.5027, 3.9511", \
            "0.39438, 0.67519, 0.86289, 1.1748, 1.6955, 2.5638, 4.0119", \
            "0.52102, 0.79909, 0.9853, 1.2971, 1.8174, 2.6856, 4.1334", \
            "0.7545, 1.0302, 1.2145, 1.5228, 2.0427, 2.9103, 4.358", \
            "1.1708, 1.4455, 1.6277, 1.934, 2.4515, 3.3173, 4.764", \
            "1.9026, 2.1777, 2.3587, 2.6642, 3.1786, 4.0424, 5.4867" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.088578, 0.44177, 0.70509, 1.1467, 1.8827, 3.1136, 5.1624", \
            "0.086858, 0.44063, 0.70863, 1.1496, 1.8828, 3.1126, 5.1628", \
            "0.086495, 0.44142, 0.70753, 1.1445, 1.8833, 3.1125, 5.163", \
            "0.089677, 0.43873, 0.70864, 1.1447, 1.8851, 3.1122, 5.1626", \
            "0.093695, 0.43805, 0.70254, 1.1471, 1.8822, 3.1131, 5.1628", \
            "0.098334, 0.43992, 0.70263, 1.1434, 1.8815, 3.1115, 5.1619", \
            "0.10303, 0.44081, 0.70326, 1.1437, 1.8828, 3.1127, 5.163" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.53448, 0.70607, 0.79218, 0.92484, 1.142, 1.5026, 2.1019", \
            "0.56224, 0.7338, 0.81995, 0.95285, 1.1693, 1.5303, 2.1297", \
            "0.59111, 0.76248, 0.84873, 0.98138, 1.198, 1.5584, 2.1585", \
            "0.64145, 0.81249, 0.89832, 1.0309, 1.2483, 1.6082, 2.2081", \
            "0.71966, 0.89109, 0.97697, 1.1098, 1.3265, 1.6863, 2.2868", \
            "0.83559, 1.0067, 1.0928, 1.2257, 1.4427, 1.803, 2.4028", \
            "1.0046, 1.1763, 1.2625, 1.3954, 1.6133, 1.973, 2.5729" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06789, 0.20995, 0.30273, 0.46306, 0.7429, 1.2196, 2.0141", \
            "0.069035, 0.21019, 0.30274, 0.46271, 0.7428, 1.2198, 2.0147", \
            "0.068373, 0.21001, 0.30323, 0.46276, 0.74274, 1.2196, 2.0145", \
            "0.067546, 0.20872, 0.30151, 0.46226, 0.74201, 1.2201, 2.0161", \
            "0.068555, 0.20898, 0.30199, 0.46267, 0.74155, 1.2168, 2.0144", \
            "0.068255, 0.21034, 0.30259, 0.46319, 0.74189, 1.2167, 2.0133", \
            "0.068296, 0.21057, 0.30349, 0.4638, 0.74385, 1.219, 2.0141" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16084, 0.15601, 0.15576, 0.15517, 0.15625, 0.15589, 0.15593", \
            "0.16411, 0.15868, 0.15838, 0.1578, 0.15728, 0.15848, 0.15857", \
            "0.17024, 0.16438, 0.16369, 0.16336, 0.16314, 0.16379, 0.16322", \
            "0.18525, 0.17816, 0.17707, 0.17625, 0.17616, 0.17485, 0.17635", \
            "0.21337, 0.20466, 0.20276, 0.20046, 0.20027, 0.19987, 0.19999", \
            "0.26129, 0.25117, 0.24857, 0.24606, 0.24373, 0.24266, 0.24182", \
            "0.33703, 0.326, 0.32278, 0.31964, 0.31665, 0.31405, 0.31235" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19265, 0.18714, 0.18688, 0.18613, 0.18539, 0.18499, 0.18468", \
            "0.18716, 0.1818, 0.18059, 0.1811, 0.18052, 0.17949, 0.17919", \
            "0.18551, 0.17992, 0.17941, 0.1788, 0.17866, 0.17825, 0.17769", \
            "0.18534, 0.17962, 0.179, 0.17844, 0.17803, 0.17854, 0.17727", \
            "0.18676, 0.18098, 0.18034, 0.17976, 0.17928, 0.17909, 0.17863", \
            "0.19092, 0.18496, 0.18433, 0.18383, 0.18339, 0.18307, 0.18306", \
            "0.2003, 0.19418, 0.19352, 0.19297, 0.19249, 0.19212, 0.19186" \
          );
        }
      }
    }
  }
}
