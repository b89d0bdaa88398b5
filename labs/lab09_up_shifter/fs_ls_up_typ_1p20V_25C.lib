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
    cell_leakage_power : 32.936;
    leakage_power () {
      value : 29.549;
      when : "!A";
    }
    leakage_power () {
      value : 36.323;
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
            "0.27207, 0.55553, 0.74388, 1.0557, 1.5774, 2.4458, 3.8935", \
            "0.33058, 0.61323, 0.80161, 1.1133, 1.6349, 2.5029, 3.9508", \
            "0.39433, 0.67508, 0.86281, 1.1748, 1.6948, 2.5641, 4.0121", \
            "0.52101, 0.79907, 0.98528, 1.2973, 1.8174, 2.6856, 4.1333", \
            "0.75424, 1.03, 1.2142, 1.5226, 2.0424, 2.9101, 4.3578", \
            "1.1711, 1.4457, 1.6279, 1.9338, 2.4515, 3.3174, 4.7642", \
            "1.9023, 2.1773, 2.3594, 2.6647, 3.178, 4.0422, 5.4865" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.087942, 0.44176, 0.70739, 1.1464, 1.8848, 3.1134, 5.1629", \
            "0.087355, 0.4418, 0.70956, 1.1456, 1.8835, 3.1134, 5.163", \
            "0.086743, 0.44164, 0.70796, 1.15, 1.8848, 3.1112, 5.1626", \
            "0.089826, 0.43874, 0.70864, 1.1499, 1.8817, 3.1136, 5.1626", \
            "0.093677, 0.4381, 0.70255, 1.1467, 1.8826, 3.1133, 5.1629", \
            "0.09825, 0.43993, 0.70253, 1.1434, 1.881, 3.1132, 5.1619", \
            "0.10292, 0.44296, 0.70328, 1.1438, 1.8828, 3.1127, 5.163" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.53465, 0.70624, 0.7924, 0.92502, 1.1424, 1.5026, 2.1021", \
            "0.56207, 0.73384, 0.81995, 0.95284, 1.1693, 1.5303, 2.1297", \
            "0.59111, 0.76249, 0.84871, 0.98132, 1.1979, 1.5584, 2.1585", \
            "0.64145, 0.81256, 0.89839, 1.031, 1.2483, 1.6085, 2.2082", \
            "0.7195, 0.89091, 0.97678, 1.1096, 1.3263, 1.6861, 2.2865", \
            "0.83591, 1.0074, 1.0935, 1.2265, 1.4435, 1.8036, 2.4034", \
            "1.0042, 1.176, 1.2623, 1.3951, 1.613, 1.9727, 2.5728" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.068947, 0.21015, 0.3024, 0.46303, 0.74332, 1.2179, 2.0156", \
            "0.068663, 0.20968, 0.30274, 0.46271, 0.74279, 1.2199, 2.0147", \
            "0.068365, 0.21, 0.30317, 0.46259, 0.74264, 1.2196, 2.0146", \
            "0.067544, 0.20872, 0.3019, 0.46226, 0.74202, 1.2197, 2.0153", \
            "0.068522, 0.20899, 0.30202, 0.46273, 0.74153, 1.2171, 2.0159", \
            "0.068211, 0.21004, 0.30271, 0.46329, 0.74192, 1.2166, 2.0133", \
            "0.068634, 0.21048, 0.30361, 0.46384, 0.74388, 1.219, 2.0141" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16105, 0.15598, 0.15564, 0.15511, 0.15628, 0.15584, 0.15589", \
            "0.16389, 0.15867, 0.15815, 0.15792, 0.15727, 0.15847, 0.15857", \
            "0.17021, 0.16433, 0.16393, 0.16324, 0.16311, 0.16375, 0.16385", \
            "0.18525, 0.17815, 0.17706, 0.17618, 0.17612, 0.17482, 0.17632", \
            "0.21329, 0.20461, 0.20268, 0.20038, 0.20019, 0.19979, 0.19993", \
            "0.26146, 0.25129, 0.24871, 0.24608, 0.24382, 0.24277, 0.24196", \
            "0.33698, 0.32594, 0.32299, 0.31968, 0.31655, 0.31403, 0.31231" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19256, 0.18705, 0.18606, 0.18607, 0.18535, 0.18493, 0.18498", \
            "0.18716, 0.18157, 0.18059, 0.1811, 0.18051, 0.17948, 0.1792", \
            "0.18551, 0.17991, 0.17941, 0.17878, 0.17867, 0.17826, 0.17771", \
            "0.18529, 0.17958, 0.17896, 0.17839, 0.17799, 0.17851, 0.17723", \
            "0.18681, 0.18103, 0.18039, 0.17981, 0.17934, 0.17914, 0.17869", \
            "0.191, 0.18506, 0.18445, 0.18392, 0.18349, 0.18315, 0.18313", \
            "0.20039, 0.19435, 0.19371, 0.19316, 0.19268, 0.19233, 0.19208" \
          );
        }
      }
    }
  }
}
