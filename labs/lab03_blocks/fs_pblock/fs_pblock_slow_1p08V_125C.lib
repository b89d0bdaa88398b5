library (fs_pblock_slow_1p08V_125C) {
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
  operating_conditions (fs_pblock_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_pblock_slow_1p08V_125C;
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
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
    index_2 ("0.0186, 0.51636, 1.263");
  }
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  cell (fs_pblock) {
    area : 54.432;
    cell_footprint : "fs_pblock";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 762.11;
    leakage_power () {
      value : 798.69;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 1093.2;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 786.11;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 370.39;
      when : "CLK&D";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0050367;
      rise_capacitance : 0.0049397;
      fall_capacitance : 0.0051338;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0026789;
      rise_capacitance : 0.0027895;
      fall_capacitance : 0.0025682;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.12289, 0.27487, 0.35486", \
            "0.23604, 0.3417, 0.38676", \
            "0.34842, 0.43555, 0.48269" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.12279, -0.27472, -0.35463", \
            "-0.23589, -0.34151, -0.38649", \
            "-0.3482, -0.43528, -0.48234" \
          );
        }
      }
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056456, 0.23051, 0.35086, 0.55078, 0.88604, 1.4439, 2.3748", \
            "0.088743, 0.27126, 0.39332, 0.59724, 0.93694, 1.5029, 2.4487", \
            "0.11014, 0.30982, 0.43315, 0.637, 0.97924, 1.5495, 2.4992", \
            "0.1382, 0.37783, 0.50838, 0.71596, 1.06, 1.6332, 2.5886", \
            "0.16663, 0.48414, 0.63579, 0.86103, 1.2157, 1.7935, 2.7539", \
            "0.17407, 0.62995, 0.82554, 1.0966, 1.4923, 2.0976, 3.0702", \
            "0.10589, 0.79934, 1.0735, 1.4341, 1.9254, 2.6213, 3.6608" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046164, 0.29363, 0.46576, 0.75172, 1.2214, 2.0112, 3.3301", \
            "0.056225, 0.29787, 0.47127, 0.76395, 1.2449, 2.0439, 3.3815", \
            "0.06911, 0.30644, 0.47882, 0.7649, 1.2525, 2.0564, 3.4", \
            "0.092768, 0.33516, 0.49805, 0.77966, 1.2622, 2.0673, 3.418", \
            "0.13756, 0.40124, 0.56037, 0.82697, 1.289, 2.086, 3.4363", \
            "0.21211, 0.53079, 0.69532, 0.96, 1.4009, 2.1614, 3.4797", \
            "0.35624, 0.76103, 0.94977, 1.2333, 1.6716, 2.405, 3.6592" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1588, 0.26645, 0.33482, 0.44716, 0.63357, 0.94405, 1.4595", \
            "0.18851, 0.29723, 0.3659, 0.47861, 0.66604, 0.97509, 1.4916", \
            "0.2122, 0.32271, 0.39149, 0.50363, 0.69126, 1.0018, 1.5178", \
            "0.25076, 0.36437, 0.43358, 0.54604, 0.73292, 1.0433, 1.5598", \
            "0.30613, 0.426, 0.49592, 0.60881, 0.79599, 1.1064, 1.6225", \
            "0.3785, 0.50941, 0.58054, 0.69406, 0.88224, 1.193, 1.7092", \
            "0.46569, 0.61707, 0.6908, 0.80535, 0.9936, 1.3047, 1.8212" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047373, 0.17179, 0.26073, 0.40944, 0.66021, 1.078, 1.7718", \
            "0.046662, 0.17189, 0.26077, 0.40971, 0.66089, 1.0781, 1.7718", \
            "0.048549, 0.17193, 0.26055, 0.40959, 0.66001, 1.0778, 1.7738", \
            "0.049982, 0.17281, 0.26101, 0.4092, 0.65954, 1.0775, 1.7727", \
            "0.056611, 0.17534, 0.2619, 0.40941, 0.6589, 1.0755, 1.7721", \
            "0.070447, 0.18211, 0.26518, 0.41052, 0.65925, 1.0755, 1.771", \
            "0.092404, 0.19779, 0.27708, 0.4171, 0.66116, 1.0767, 1.7705" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0073795, 0.0074225, 0.0073486, 0.0072647, 0.0072166, 0.0072014, 0.007128", \
            "0.007297, 0.0073403, 0.0072672, 0.007191, 0.0071356, 0.0071129, 0.007047", \
            "0.0072715, 0.0073144, 0.0072413, 0.0071564, 0.0070978, 0.0070848, 0.0070254", \
            "0.0072572, 0.0072948, 0.0072213, 0.0070083, 0.0070232, 0.0070589, 0.0070124", \
            "0.0072686, 0.0072764, 0.0072141, 0.0071225, 0.0069638, 0.007006, 0.0070081", \
            "0.0073339, 0.0072615, 0.0072108, 0.0071619, 0.0071096, 0.0070016, 0.0069952", \
            "0.0074852, 0.0072896, 0.0072209, 0.0071613, 0.0071129, 0.0070686, 0.0070286" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012494, 0.012165, 0.012186, 0.012192, 0.012219, 0.012257, 0.012262", \
            "0.012135, 0.011875, 0.011918, 0.011968, 0.012014, 0.012066, 0.012109", \
            "0.0119, 0.0117, 0.011761, 0.011828, 0.011883, 0.011943, 0.011992", \
            "0.011654, 0.011505, 0.011586, 0.011676, 0.011743, 0.011807, 0.011863", \
            "0.01152, 0.01137, 0.011462, 0.011577, 0.011654, 0.011726, 0.011785", \
            "0.011714, 0.011534, 0.011629, 0.011767, 0.011853, 0.011936, 0.011993", \
            "0.012815, 0.012518, 0.012604, 0.012755, 0.012851, 0.01295, 0.013018" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15907, 0.26812, 0.33644, 0.44841, 0.63567, 0.94506, 1.4606", \
            "0.19391, 0.3034, 0.3722, 0.48422, 0.67135, 0.98045, 1.4963", \
            "0.22276, 0.33332, 0.40186, 0.51365, 0.70091, 1.01, 1.5264", \
            "0.26659, 0.37924, 0.44837, 0.56066, 0.74718, 1.0571, 1.5736", \
            "0.32546, 0.44138, 0.51093, 0.6236, 0.81063, 1.1213, 1.637", \
            "0.38719, 0.51005, 0.57961, 0.69271, 0.88029, 1.1915, 1.7078", \
            "0.40847, 0.54957, 0.62027, 0.7325, 0.91858, 1.229, 1.7445" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046642, 0.1717, 0.26046, 0.40904, 0.66049, 1.0777, 1.7738", \
            "0.046291, 0.17179, 0.26079, 0.40959, 0.66089, 1.0775, 1.7728", \
            "0.048109, 0.17222, 0.26074, 0.40928, 0.65959, 1.0785, 1.7741", \
            "0.051578, 0.17454, 0.26266, 0.41033, 0.65976, 1.0785, 1.7744", \
            "0.059014, 0.17831, 0.26597, 0.41332, 0.66186, 1.0776, 1.7747", \
            "0.078258, 0.18724, 0.27076, 0.41639, 0.6656, 1.0809, 1.7747", \
            "0.10846, 0.20678, 0.28361, 0.4238, 0.66941, 1.0843, 1.7783" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.009876, 0.010113, 0.010135, 0.010158, 0.010175, 0.0102, 0.010215", \
            "0.0098371, 0.010109, 0.010146, 0.010165, 0.010181, 0.010206, 0.010225", \
            "0.009802, 0.01009, 0.010138, 0.01016, 0.010175, 0.010203, 0.010228", \
            "0.00977, 0.010053, 0.010117, 0.010144, 0.010162, 0.010199, 0.010233", \
            "0.0097721, 0.010009, 0.010092, 0.010121, 0.010142, 0.010198, 0.01025", \
            "0.0098302, 0.0099699, 0.010061, 0.010078, 0.010101, 0.010191, 0.010271", \
            "0.0099479, 0.0099382, 0.010013, 0.01003, 0.010064, 0.010173, 0.010271" \
          );
        }
      }
    }
  }
}
