library (fs_ls_down_en_typ_1p20V_25C) {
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
  operating_conditions (fs_ls_down_en_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_ls_down_en_typ_1p20V_25C;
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
  cell (fs_ls_down_en) {
    area : 79.834;
    cell_footprint : "fs_ls_down_en";
    is_level_shifter : true;
    level_shifter_type : HL;
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 254.22;
    leakage_power () {
      value : 267.45;
      when : "!A&!ISO";
    }
    leakage_power () {
      value : 233.11;
      when : "!A&ISO";
    }
    leakage_power () {
      value : 237.04;
      when : "A&!ISO";
    }
    leakage_power () {
      value : 279.27;
      when : "A&ISO";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0048683;
      rise_capacitance : 0.0050188;
      fall_capacitance : 0.0047177;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.00438;
      rise_capacitance : 0.004668;
      fall_capacitance : 0.0040921;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A & !ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16796, 0.20262, 0.22299, 0.25623, 0.31144, 0.40345, 0.55544", \
            "0.17476, 0.20944, 0.2298, 0.26283, 0.31788, 0.40993, 0.56326", \
            "0.16851, 0.20331, 0.22365, 0.25668, 0.31157, 0.40283, 0.55486", \
            "0.14326, 0.17791, 0.19839, 0.23138, 0.28646, 0.37751, 0.52943", \
            "0.070731, 0.10544, 0.12583, 0.15917, 0.21423, 0.30535, 0.45698", \
            "-0.11172, -0.076922, -0.056475, -0.023277, 0.031392, 0.12291, 0.2749", \
            "-0.53963, -0.50472, -0.48427, -0.45131, -0.39595, -0.30422, -0.15197" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019985, 0.056088, 0.084028, 0.13155, 0.21138, 0.34327, 0.56815", \
            "0.019397, 0.055932, 0.083532, 0.13155, 0.21146, 0.34344, 0.56407", \
            "0.019579, 0.055866, 0.083741, 0.13034, 0.20948, 0.34178, 0.56803", \
            "0.019958, 0.056199, 0.083608, 0.13043, 0.20985, 0.34216, 0.5624", \
            "0.019843, 0.056459, 0.084343, 0.13051, 0.20992, 0.34217, 0.56279", \
            "0.020083, 0.056378, 0.084082, 0.13195, 0.21049, 0.34258, 0.56397", \
            "0.020599, 0.05651, 0.083966, 0.13159, 0.20987, 0.34428, 0.56357" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.49801, 0.53422, 0.55526, 0.58907, 0.64494, 0.73732, 0.89227", \
            "0.53536, 0.57152, 0.59258, 0.62635, 0.68243, 0.77542, 0.92983", \
            "0.60973, 0.64595, 0.667, 0.70081, 0.75675, 0.84919, 1.0041", \
            "0.76865, 0.80484, 0.82583, 0.85949, 0.91524, 1.008, 1.1627", \
            "1.0754, 1.1117, 1.1327, 1.1663, 1.2223, 1.3147, 1.4685", \
            "1.6386, 1.6751, 1.6961, 1.73, 1.7861, 1.8783, 2.0324", \
            "2.6663, 2.703, 2.7241, 2.7578, 2.8138, 2.9069, 3.0612" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018847, 0.054712, 0.08091, 0.12526, 0.20029, 0.32587, 0.53513", \
            "0.018848, 0.054708, 0.080945, 0.12524, 0.20026, 0.32592, 0.5351", \
            "0.018786, 0.054726, 0.080952, 0.12523, 0.20034, 0.32592, 0.53518", \
            "0.018641, 0.054692, 0.080978, 0.12524, 0.20005, 0.32568, 0.53505", \
            "0.018997, 0.054906, 0.080964, 0.12524, 0.20016, 0.32517, 0.53372", \
            "0.019583, 0.054972, 0.081094, 0.12526, 0.20012, 0.32514, 0.5341", \
            "0.020701, 0.055487, 0.081361, 0.12541, 0.20028, 0.32584, 0.53463" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014517, 0.015216, 0.0154, 0.015507, 0.015605, 0.015649, 0.015612", \
            "0.014078, 0.014778, 0.014954, 0.015095, 0.015191, 0.015238, 0.015199", \
            "0.013883, 0.014587, 0.014789, 0.014948, 0.015049, 0.015077, 0.01501", \
            "0.013708, 0.01436, 0.014544, 0.014705, 0.014827, 0.01489, 0.014852", \
            "0.013461, 0.014129, 0.014316, 0.014476, 0.014604, 0.014687, 0.014726", \
            "0.013265, 0.0139, 0.01409, 0.014243, 0.014368, 0.014473, 0.014633", \
            "0.013217, 0.013805, 0.013984, 0.014138, 0.014261, 0.014346, 0.01449" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031722, 0.032575, 0.032786, 0.032963, 0.033105, 0.033194, 0.033267", \
            "0.030589, 0.031416, 0.031628, 0.031718, 0.031936, 0.032029, 0.032032", \
            "0.030285, 0.031101, 0.031311, 0.031533, 0.031613, 0.031703, 0.031766", \
            "0.030079, 0.030916, 0.031126, 0.0313, 0.031432, 0.031524, 0.031587", \
            "0.03006, 0.030868, 0.031077, 0.031251, 0.031382, 0.031475, 0.031539", \
            "0.030393, 0.031177, 0.031391, 0.031576, 0.031719, 0.031822, 0.031894", \
            "0.030831, 0.031506, 0.031727, 0.031917, 0.03207, 0.032181, 0.032259" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13002, 0.16471, 0.1851, 0.21834, 0.27317, 0.36494, 0.51709", \
            "0.15815, 0.19293, 0.21329, 0.24634, 0.30132, 0.39347, 0.54588", \
            "0.17924, 0.21414, 0.23448, 0.2676, 0.32245, 0.41373, 0.56579", \
            "0.21055, 0.24554, 0.26604, 0.29897, 0.35394, 0.44524, 0.5971", \
            "0.25272, 0.28856, 0.30897, 0.34197, 0.39707, 0.48827, 0.64021", \
            "0.30788, 0.34531, 0.36578, 0.39896, 0.45366, 0.54549, 0.69695", \
            "0.37746, 0.41828, 0.43897, 0.47202, 0.52737, 0.61844, 0.77003" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019507, 0.05619, 0.084127, 0.13147, 0.21149, 0.34534, 0.56793", \
            "0.019658, 0.055955, 0.083563, 0.13155, 0.21046, 0.34404, 0.56687", \
            "0.020221, 0.05623, 0.083756, 0.13039, 0.20947, 0.34477, 0.56469", \
            "0.020845, 0.056509, 0.084101, 0.13077, 0.20959, 0.34196, 0.56246", \
            "0.022567, 0.057214, 0.084286, 0.13152, 0.21009, 0.34226, 0.56282", \
            "0.025971, 0.058849, 0.085397, 0.13126, 0.21151, 0.34313, 0.5645", \
            "0.031431, 0.062181, 0.088066, 0.1334, 0.21152, 0.34483, 0.5687" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.096347, 0.1325, 0.15351, 0.18723, 0.2432, 0.33574, 0.4903", \
            "0.12829, 0.16441, 0.18537, 0.21901, 0.27472, 0.36734, 0.52231", \
            "0.151, 0.18712, 0.2081, 0.24179, 0.29747, 0.38996, 0.54389", \
            "0.18527, 0.22152, 0.24247, 0.2762, 0.33196, 0.42444, 0.57837", \
            "0.23476, 0.2714, 0.29248, 0.32617, 0.38205, 0.47447, 0.62854", \
            "0.30304, 0.34102, 0.36226, 0.39618, 0.45185, 0.54481, 0.69835", \
            "0.39556, 0.43639, 0.458, 0.49209, 0.54787, 0.64023, 0.79432" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017915, 0.05441, 0.080728, 0.12514, 0.20027, 0.32526, 0.53466", \
            "0.017842, 0.054363, 0.080658, 0.12488, 0.20014, 0.32536, 0.53514", \
            "0.017933, 0.054521, 0.080745, 0.12504, 0.19976, 0.32546, 0.53437", \
            "0.018867, 0.054696, 0.080935, 0.1251, 0.19997, 0.32486, 0.53371", \
            "0.019766, 0.055363, 0.081281, 0.12521, 0.19997, 0.32551, 0.53374", \
            "0.023127, 0.056956, 0.082228, 0.1258, 0.20025, 0.32544, 0.5342", \
            "0.029188, 0.060429, 0.084838, 0.12754, 0.20102, 0.32545, 0.53429" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020723, 0.021607, 0.021709, 0.021936, 0.022115, 0.022099, 0.022004", \
            "0.020557, 0.021247, 0.021432, 0.021575, 0.021685, 0.021751, 0.021756", \
            "0.020614, 0.021228, 0.021421, 0.021603, 0.021715, 0.021773, 0.021738", \
            "0.020879, 0.021459, 0.021648, 0.021836, 0.021977, 0.022093, 0.02205", \
            "0.021621, 0.02211, 0.022287, 0.022461, 0.022624, 0.022808, 0.022852", \
            "0.023553, 0.023902, 0.024066, 0.024244, 0.024414, 0.024578, 0.024793", \
            "0.027927, 0.027994, 0.028128, 0.028288, 0.02845, 0.028619, 0.02877" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012291, 0.013299, 0.013487, 0.013625, 0.013699, 0.013794, 0.013827", \
            "0.011744, 0.012683, 0.012878, 0.013025, 0.013128, 0.013199, 0.013247", \
            "0.011665, 0.01257, 0.012771, 0.012927, 0.013039, 0.013116, 0.013169", \
            "0.011843, 0.012686, 0.012894, 0.013066, 0.013193, 0.013281, 0.013342", \
            "0.012569, 0.013298, 0.013519, 0.01371, 0.013859, 0.013965, 0.014037", \
            "0.014507, 0.015096, 0.015314, 0.015521, 0.015694, 0.015825, 0.015918", \
            "0.018796, 0.019078, 0.019283, 0.019507, 0.019697, 0.019849, 0.019967" \
          );
        }
      }
    }
  }
}
