library (fs_cla5_typ_1p20V_25C) {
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
  operating_conditions (fs_cla5_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_cla5_typ_1p20V_25C;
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
  cell (fs_cla5) {
    area : 119.75;
    cell_footprint : "fs_cla5";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 127.81;
    leakage_power () {
      value : 225.06;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&!A0&A1&A2&A3&A4";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 127.19;
      when : "!CLK&A0&A1&A2&A3&A4";
    }
    leakage_power () {
      value : 89.67;
      when : "CLK&!A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 89.54;
      when : "CLK&!A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 89.54;
      when : "CLK&!A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&!A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 89.54;
      when : "CLK&!A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&!A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&!A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&!A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 89.54;
      when : "CLK&!A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&!A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&!A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&!A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&!A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&!A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&!A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 88.155;
      when : "CLK&!A0&A1&A2&A3&A4";
    }
    leakage_power () {
      value : 89.54;
      when : "CLK&A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 88.155;
      when : "CLK&A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 89.319;
      when : "CLK&A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 88.155;
      when : "CLK&A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 88.933;
      when : "CLK&A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 88.155;
      when : "CLK&A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 88.155;
      when : "CLK&A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 58.623;
      when : "CLK&A0&A1&A2&A3&A4";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2&A3&A4";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0071405;
      rise_capacitance : 0.0070819;
      fall_capacitance : 0.0071991;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0044883;
      rise_capacitance : 0.0045316;
      fall_capacitance : 0.0044451;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0054523;
      rise_capacitance : 0.0054957;
      fall_capacitance : 0.005409;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0063588;
      rise_capacitance : 0.0064026;
      fall_capacitance : 0.0063151;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0064236;
      rise_capacitance : 0.0064683;
      fall_capacitance : 0.0063789;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0050433;
      rise_capacitance : 0.0050884;
      fall_capacitance : 0.0049982;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CO) {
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
            "0.044468, 0.15576, 0.23307, 0.36165, 0.57783, 0.93622, 1.5372", \
            "0.071232, 0.19366, 0.2719, 0.40244, 0.62239, 0.98736, 1.5971", \
            "0.08646, 0.22714, 0.30823, 0.43958, 0.65992, 1.0285, 1.6401", \
            "0.1032, 0.28126, 0.37175, 0.51023, 0.73349, 1.1026, 1.7175", \
            "0.11159, 0.35744, 0.46926, 0.62877, 0.86896, 1.2465, 1.8633", \
            "0.083852, 0.44691, 0.59857, 0.80201, 1.0879, 1.5036, 2.1425", \
            "-0.047896, 0.51588, 0.73441, 1.0204, 1.3972, 1.9081, 2.634" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033595, 0.19392, 0.30547, 0.4903, 0.79723, 1.311, 2.1605", \
            "0.045347, 0.19929, 0.31158, 0.49731, 0.81168, 1.3313, 2.1938", \
            "0.057795, 0.21177, 0.31837, 0.50322, 0.81281, 1.3357, 2.2037", \
            "0.07979, 0.24353, 0.34674, 0.52062, 0.82651, 1.3431, 2.2107", \
            "0.11944, 0.30843, 0.41267, 0.58057, 0.86785, 1.3643, 2.22", \
            "0.1939, 0.42574, 0.54042, 0.71433, 0.99295, 1.4635, 2.2756", \
            "0.32443, 0.63466, 0.77253, 0.96654, 1.2651, 1.7275, 2.5023" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14095, 0.21264, 0.25476, 0.32233, 0.43421, 0.6201, 0.92731", \
            "0.16921, 0.24168, 0.28409, 0.35186, 0.4645, 0.65082, 0.95736", \
            "0.19103, 0.26515, 0.30788, 0.37579, 0.48765, 0.6734, 0.98295", \
            "0.22469, 0.30243, 0.34584, 0.41407, 0.52632, 0.71185, 1.0203", \
            "0.27106, 0.35594, 0.40053, 0.46982, 0.58238, 0.76851, 1.0769", \
            "0.32853, 0.42635, 0.47337, 0.54449, 0.65804, 0.84419, 1.1528", \
            "0.39474, 0.51447, 0.56668, 0.64144, 0.7568, 0.94366, 1.2528" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036706, 0.11066, 0.16263, 0.24973, 0.39937, 0.65033, 1.0689", \
            "0.037366, 0.1112, 0.16267, 0.2502, 0.39913, 0.64998, 1.0689", \
            "0.038407, 0.11199, 0.16313, 0.24993, 0.3993, 0.64941, 1.0678", \
            "0.04093, 0.11347, 0.16438, 0.25073, 0.39899, 0.64961, 1.0677", \
            "0.045815, 0.11779, 0.16747, 0.25229, 0.39995, 0.6491, 1.0659", \
            "0.058728, 0.12868, 0.17575, 0.25698, 0.40154, 0.64936, 1.0667", \
            "0.077876, 0.14869, 0.19261, 0.27047, 0.40902, 0.65269, 1.0667" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013685, 0.013621, 0.013467, 0.013312, 0.012922, 0.013117, 0.013128", \
            "0.013546, 0.013484, 0.013328, 0.013177, 0.012781, 0.012978, 0.012988", \
            "0.013509, 0.013456, 0.013292, 0.013136, 0.012742, 0.012926, 0.012943", \
            "0.01349, 0.013435, 0.013273, 0.013123, 0.012709, 0.012806, 0.012899", \
            "0.013538, 0.013442, 0.013285, 0.013157, 0.012942, 0.012695, 0.012838", \
            "0.013673, 0.013491, 0.013309, 0.013197, 0.013094, 0.012995, 0.012863", \
            "0.013832, 0.013576, 0.013364, 0.013236, 0.01311, 0.013036, 0.013024" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022111, 0.021348, 0.02137, 0.021419, 0.02148, 0.021551, 0.021631", \
            "0.02154, 0.020783, 0.020856, 0.020965, 0.021069, 0.021172, 0.021268", \
            "0.021187, 0.020477, 0.020581, 0.020726, 0.020853, 0.020977, 0.021081", \
            "0.020859, 0.020177, 0.020303, 0.020491, 0.020642, 0.020788, 0.020892", \
            "0.02084, 0.020099, 0.020219, 0.020442, 0.020605, 0.020772, 0.020867", \
            "0.02178, 0.020866, 0.020943, 0.021185, 0.021335, 0.021509, 0.021581", \
            "0.024716, 0.023668, 0.023659, 0.023872, 0.02403, 0.024224, 0.024307" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12553, 0.19772, 0.23987, 0.30707, 0.41884, 0.6045, 0.91148", \
            "0.15821, 0.23062, 0.27273, 0.34003, 0.45199, 0.63762, 0.94471", \
            "0.18359, 0.25696, 0.29932, 0.36674, 0.47804, 0.66347, 0.97215", \
            "0.22043, 0.29599, 0.33881, 0.40655, 0.51815, 0.7032, 1.0109", \
            "0.26548, 0.34527, 0.38863, 0.45676, 0.56871, 0.75412, 1.0618", \
            "0.29965, 0.39053, 0.43558, 0.50422, 0.61638, 0.80216, 1.1103", \
            "0.27285, 0.38578, 0.43586, 0.50685, 0.61919, 0.80467, 1.1136" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03692, 0.11045, 0.16236, 0.24989, 0.39936, 0.65033, 1.0689", \
            "0.036416, 0.11071, 0.16248, 0.24987, 0.39954, 0.65039, 1.0688", \
            "0.03824, 0.11175, 0.16304, 0.25007, 0.3988, 0.6499, 1.0677", \
            "0.041793, 0.11395, 0.16493, 0.25151, 0.3996, 0.64896, 1.0674", \
            "0.05006, 0.1189, 0.16853, 0.25396, 0.40204, 0.65092, 1.067", \
            "0.066536, 0.13114, 0.17792, 0.25912, 0.40447, 0.6523, 1.0697", \
            "0.094093, 0.15821, 0.19972, 0.27528, 0.41274, 0.65592, 1.0722" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014665, 0.014971, 0.015023, 0.015059, 0.015091, 0.015119, 0.015148", \
            "0.014646, 0.014952, 0.015012, 0.015046, 0.015089, 0.01512, 0.015156", \
            "0.014634, 0.014924, 0.014991, 0.015024, 0.01508, 0.015113, 0.015157", \
            "0.014647, 0.014891, 0.014962, 0.014984, 0.015062, 0.015103, 0.015156", \
            "0.014764, 0.014888, 0.014942, 0.014925, 0.015043, 0.015088, 0.015169", \
            "0.015158, 0.014965, 0.014998, 0.014916, 0.015056, 0.015097, 0.015214", \
            "0.01545, 0.015072, 0.015032, 0.014899, 0.015028, 0.015068, 0.015194" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12554, 0.19775, 0.23989, 0.30711, 0.41886, 0.60455, 0.91157", \
            "0.15824, 0.23064, 0.27275, 0.34025, 0.4514, 0.63688, 0.94547", \
            "0.18359, 0.257, 0.29936, 0.36679, 0.4781, 0.6632, 0.97174", \
            "0.22062, 0.29608, 0.33892, 0.40664, 0.51817, 0.7032, 1.0109", \
            "0.26553, 0.34535, 0.38864, 0.45678, 0.56854, 0.75407, 1.0619", \
            "0.29968, 0.39056, 0.43561, 0.50425, 0.61641, 0.8022, 1.1104", \
            "0.27289, 0.38582, 0.4359, 0.50688, 0.61923, 0.80471, 1.1136" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036895, 0.11056, 0.16235, 0.24983, 0.39935, 0.65035, 1.0689", \
            "0.036562, 0.11069, 0.16236, 0.25018, 0.39933, 0.65013, 1.0684", \
            "0.038145, 0.11173, 0.16305, 0.2501, 0.39949, 0.64997, 1.069", \
            "0.041798, 0.11393, 0.16491, 0.25148, 0.39957, 0.65029, 1.0679", \
            "0.050065, 0.11882, 0.1685, 0.25397, 0.40205, 0.65091, 1.067", \
            "0.066537, 0.13114, 0.17794, 0.25912, 0.40447, 0.65231, 1.0696", \
            "0.09409, 0.15821, 0.19972, 0.27528, 0.41274, 0.65593, 1.0722" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014673, 0.014981, 0.015032, 0.015069, 0.015101, 0.015129, 0.015159", \
            "0.014657, 0.014962, 0.015022, 0.015055, 0.0151, 0.01513, 0.015168", \
            "0.014642, 0.014934, 0.015001, 0.015034, 0.015091, 0.015124, 0.01517", \
            "0.014661, 0.014905, 0.014975, 0.014998, 0.015073, 0.015113, 0.015167", \
            "0.014764, 0.014893, 0.01495, 0.014938, 0.015057, 0.0151, 0.015183", \
            "0.015167, 0.014974, 0.015007, 0.014926, 0.015066, 0.015107, 0.015224", \
            "0.01546, 0.015082, 0.015042, 0.014909, 0.015038, 0.015078, 0.015204" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12561, 0.19783, 0.23997, 0.30719, 0.41894, 0.60464, 0.91166", \
            "0.15831, 0.23072, 0.27283, 0.34034, 0.45153, 0.63702, 0.94554", \
            "0.18367, 0.25708, 0.29945, 0.36688, 0.47819, 0.66332, 0.9718", \
            "0.2206, 0.29618, 0.33902, 0.40673, 0.51831, 0.70325, 1.011", \
            "0.26564, 0.34547, 0.38875, 0.45689, 0.56866, 0.75422, 1.062", \
            "0.29983, 0.39069, 0.43574, 0.50439, 0.61657, 0.80235, 1.1105", \
            "0.27308, 0.386, 0.43607, 0.50706, 0.61941, 0.8049, 1.1138" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036881, 0.11059, 0.16236, 0.24981, 0.39935, 0.65035, 1.0689", \
            "0.036547, 0.11069, 0.16235, 0.25017, 0.39931, 0.65006, 1.0684", \
            "0.038147, 0.11172, 0.16305, 0.2501, 0.39949, 0.64995, 1.069", \
            "0.041751, 0.11393, 0.16492, 0.25148, 0.3996, 0.64992, 1.0676", \
            "0.05006, 0.11898, 0.16851, 0.25397, 0.40206, 0.65094, 1.067", \
            "0.06654, 0.13115, 0.17802, 0.25911, 0.40449, 0.65232, 1.0697", \
            "0.09407, 0.15821, 0.19969, 0.27527, 0.41275, 0.65595, 1.0722" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147, 0.01501, 0.015062, 0.015099, 0.015132, 0.01516, 0.015189", \
            "0.014684, 0.014991, 0.015052, 0.015085, 0.01513, 0.015161, 0.015198", \
            "0.01467, 0.014963, 0.01503, 0.015064, 0.01512, 0.015154, 0.0152", \
            "0.014686, 0.014933, 0.015005, 0.015027, 0.015105, 0.015143, 0.015197", \
            "0.014792, 0.014922, 0.014979, 0.014967, 0.015087, 0.015131, 0.015214", \
            "0.015195, 0.015003, 0.015037, 0.014955, 0.015096, 0.015137, 0.015254", \
            "0.015489, 0.01511, 0.015071, 0.014938, 0.015067, 0.015108, 0.015234" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12595, 0.19797, 0.24011, 0.30733, 0.41926, 0.60468, 0.91153", \
            "0.15846, 0.23088, 0.27299, 0.34052, 0.45239, 0.63778, 0.94573", \
            "0.18388, 0.25726, 0.29961, 0.36705, 0.47836, 0.66354, 0.97252", \
            "0.22098, 0.29636, 0.33921, 0.40692, 0.51852, 0.70351, 1.0111", \
            "0.26585, 0.34569, 0.38898, 0.45713, 0.5689, 0.75441, 1.0623", \
            "0.3001, 0.39093, 0.43598, 0.50465, 0.61684, 0.80264, 1.1108", \
            "0.27343, 0.38633, 0.43639, 0.50738, 0.61974, 0.80524, 1.1142" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037192, 0.11082, 0.16234, 0.2502, 0.39942, 0.65023, 1.069", \
            "0.036464, 0.11072, 0.16241, 0.25004, 0.39964, 0.65055, 1.0676", \
            "0.038261, 0.11174, 0.16307, 0.25006, 0.39929, 0.64955, 1.068", \
            "0.041875, 0.11394, 0.16492, 0.25148, 0.39956, 0.65044, 1.0677", \
            "0.050052, 0.11891, 0.16851, 0.25399, 0.40208, 0.65094, 1.067", \
            "0.066541, 0.13117, 0.17792, 0.25909, 0.40452, 0.65235, 1.0697", \
            "0.094035, 0.15824, 0.19964, 0.27526, 0.41275, 0.65599, 1.0722" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014788, 0.015059, 0.01515, 0.015186, 0.015217, 0.015245, 0.015276", \
            "0.01477, 0.015077, 0.015138, 0.015172, 0.015215, 0.015247, 0.015284", \
            "0.014757, 0.015049, 0.015118, 0.015149, 0.015206, 0.01524, 0.015284", \
            "0.014777, 0.015019, 0.015093, 0.015115, 0.015193, 0.015232, 0.015285", \
            "0.014879, 0.015009, 0.015067, 0.015055, 0.015175, 0.01522, 0.015302", \
            "0.015281, 0.01509, 0.015124, 0.015041, 0.015182, 0.015223, 0.01534", \
            "0.015574, 0.015196, 0.015157, 0.015024, 0.015154, 0.015194, 0.015321" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12601, 0.19801, 0.24014, 0.30735, 0.41927, 0.60469, 0.91154", \
            "0.15853, 0.23093, 0.27304, 0.34055, 0.45242, 0.6378, 0.94575", \
            "0.18395, 0.25731, 0.29966, 0.3671, 0.4784, 0.66358, 0.97255", \
            "0.2211, 0.29644, 0.33928, 0.40697, 0.51855, 0.70346, 1.0111", \
            "0.26595, 0.34579, 0.38908, 0.45722, 0.56901, 0.75449, 1.0623", \
            "0.30024, 0.39102, 0.4361, 0.50477, 0.61697, 0.80268, 1.1109", \
            "0.27362, 0.38652, 0.43656, 0.50756, 0.61992, 0.80541, 1.1143" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037183, 0.11082, 0.16235, 0.2502, 0.39942, 0.65024, 1.069", \
            "0.036466, 0.11073, 0.16242, 0.25005, 0.39964, 0.65054, 1.0675", \
            "0.038269, 0.11172, 0.16307, 0.25006, 0.39929, 0.64956, 1.068", \
            "0.041938, 0.11394, 0.16492, 0.25149, 0.39963, 0.64945, 1.0683", \
            "0.050051, 0.11879, 0.16851, 0.25399, 0.40208, 0.65094, 1.067", \
            "0.06654, 0.13133, 0.17787, 0.25907, 0.40453, 0.65236, 1.0697", \
            "0.094016, 0.15824, 0.19961, 0.27525, 0.41274, 0.65599, 1.0723" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015089, 0.015351, 0.01544, 0.015474, 0.015504, 0.015531, 0.015561", \
            "0.01507, 0.015372, 0.015431, 0.015462, 0.015504, 0.015534, 0.01557", \
            "0.015056, 0.015344, 0.015411, 0.01544, 0.015495, 0.015527, 0.01557", \
            "0.015074, 0.015313, 0.015385, 0.015406, 0.015482, 0.01552, 0.015572", \
            "0.015175, 0.015303, 0.01536, 0.015347, 0.015466, 0.015509, 0.01559", \
            "0.015574, 0.015383, 0.015417, 0.015333, 0.015473, 0.015513, 0.015629", \
            "0.015867, 0.015489, 0.015449, 0.015316, 0.015445, 0.015485, 0.01561" \
          );
        }
      }
    }
  }
}
