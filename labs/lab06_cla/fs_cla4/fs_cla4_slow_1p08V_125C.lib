library (fs_cla4_slow_1p08V_125C) {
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
  operating_conditions (fs_cla4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_cla4_slow_1p08V_125C;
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
  cell (fs_cla4) {
    area : 116.12;
    cell_footprint : "fs_cla4";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1142.5;
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&!A0&A1&A2&A3";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 834.16;
      when : "!CLK&A0&A1&A2&A3";
    }
    leakage_power () {
      value : 1540;
      when : "CLK&!A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 1531.6;
      when : "CLK&!A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 1531.6;
      when : "CLK&!A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 1519.6;
      when : "CLK&!A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 1531.6;
      when : "CLK&!A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 1519.6;
      when : "CLK&!A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 1519.6;
      when : "CLK&!A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 1499;
      when : "CLK&!A0&A1&A2&A3";
    }
    leakage_power () {
      value : 1531.6;
      when : "CLK&A0&!A1&!A2&!A3";
    }
    leakage_power () {
      value : 1519.6;
      when : "CLK&A0&!A1&!A2&A3";
    }
    leakage_power () {
      value : 1519.6;
      when : "CLK&A0&!A1&A2&!A3";
    }
    leakage_power () {
      value : 1499;
      when : "CLK&A0&!A1&A2&A3";
    }
    leakage_power () {
      value : 1519.6;
      when : "CLK&A0&A1&!A2&!A3";
    }
    leakage_power () {
      value : 1499;
      when : "CLK&A0&A1&!A2&A3";
    }
    leakage_power () {
      value : 1499;
      when : "CLK&A0&A1&A2&!A3";
    }
    leakage_power () {
      value : 849.69;
      when : "CLK&A0&A1&A2&A3";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2&A3";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0067963;
      rise_capacitance : 0.006698;
      fall_capacitance : 0.0068947;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0043436;
      rise_capacitance : 0.0043855;
      fall_capacitance : 0.0043017;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0053014;
      rise_capacitance : 0.0053435;
      fall_capacitance : 0.0052594;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0062085;
      rise_capacitance : 0.0062509;
      fall_capacitance : 0.0061661;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0048136;
      rise_capacitance : 0.0048553;
      fall_capacitance : 0.004772;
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
            "0.064522, 0.23527, 0.35466, 0.55298, 0.88709, 1.4436, 2.373", \
            "0.098331, 0.27714, 0.39874, 0.60073, 0.93962, 1.505, 2.4505", \
            "0.12158, 0.31601, 0.43825, 0.64112, 0.98231, 1.5523, 2.5034", \
            "0.15288, 0.38462, 0.51388, 0.72042, 1.0638, 1.6374, 2.5937", \
            "0.18632, 0.49198, 0.6417, 0.86553, 1.219, 1.7962, 2.7567", \
            "0.20362, 0.63917, 0.83208, 1.1006, 1.4938, 2.0964, 3.0655", \
            "0.15014, 0.80979, 1.0813, 1.437, 1.9239, 2.614, 3.6447" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051785, 0.29501, 0.46418, 0.74867, 1.2147, 1.9955, 3.3008", \
            "0.060673, 0.30191, 0.47397, 0.76117, 1.2382, 2.0297, 3.354", \
            "0.073474, 0.30908, 0.4809, 0.76407, 1.2465, 2.0431, 3.3739", \
            "0.098442, 0.33762, 0.49918, 0.77835, 1.2555, 2.0545, 3.3916", \
            "0.14176, 0.40383, 0.56145, 0.8248, 1.2814, 2.0707, 3.4076", \
            "0.22042, 0.53316, 0.69644, 0.95754, 1.391, 2.1398, 3.4405", \
            "0.37144, 0.76523, 0.95125, 1.2315, 1.6586, 2.3753, 3.6007" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20399, 0.31779, 0.38703, 0.49993, 0.68704, 0.99721, 1.5135", \
            "0.23739, 0.35162, 0.42136, 0.53402, 0.72126, 1.0325, 1.5484", \
            "0.26479, 0.38033, 0.45018, 0.56302, 0.75032, 1.0623, 1.5783", \
            "0.31013, 0.42898, 0.49937, 0.6126, 0.80007, 1.1112, 1.6289", \
            "0.37794, 0.50376, 0.57537, 0.6894, 0.87738, 1.1886, 1.7059", \
            "0.46981, 0.60834, 0.68189, 0.79719, 0.98542, 1.2973, 1.8148", \
            "0.57585, 0.7418, 0.81956, 0.93801, 1.1271, 1.4369, 1.9547" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056472, 0.17837, 0.2655, 0.41273, 0.6622, 1.08, 1.7759", \
            "0.054665, 0.17838, 0.26566, 0.41308, 0.66178, 1.0793, 1.7756", \
            "0.056147, 0.17858, 0.26562, 0.4129, 0.66172, 1.0795, 1.7735", \
            "0.059096, 0.18042, 0.26636, 0.41249, 0.66247, 1.0802, 1.776", \
            "0.064947, 0.18322, 0.26868, 0.4139, 0.6619, 1.0776, 1.776", \
            "0.078361, 0.19152, 0.27407, 0.41685, 0.66333, 1.078, 1.772", \
            "0.10287, 0.21413, 0.29008, 0.42558, 0.66578, 1.0793, 1.7735" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010397, 0.010285, 0.010153, 0.010025, 0.0099544, 0.0099198, 0.0098744", \
            "0.010293, 0.010183, 0.010056, 0.0099298, 0.0098539, 0.0098215, 0.0097729", \
            "0.010258, 0.01015, 0.010019, 0.0098933, 0.0098064, 0.0097967, 0.0097427", \
            "0.010224, 0.010122, 0.0099925, 0.009861, 0.0097189, 0.0097438, 0.00972", \
            "0.010215, 0.010104, 0.0099906, 0.009838, 0.009666, 0.0096984, 0.0097124", \
            "0.010256, 0.010097, 0.0099996, 0.0099076, 0.0098258, 0.0096995, 0.0097092", \
            "0.010371, 0.01014, 0.010028, 0.0099258, 0.0098539, 0.0097967, 0.0097708" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016396, 0.015846, 0.015863, 0.015869, 0.015954, 0.016021, 0.016052", \
            "0.016061, 0.015503, 0.015556, 0.015627, 0.015703, 0.015786, 0.015865", \
            "0.015836, 0.015299, 0.015376, 0.015468, 0.015556, 0.015652, 0.015739", \
            "0.015566, 0.015054, 0.015159, 0.01528, 0.015383, 0.015488, 0.015589", \
            "0.015354, 0.014838, 0.014972, 0.01512, 0.015235, 0.015355, 0.015466", \
            "0.015417, 0.014828, 0.01498, 0.015146, 0.015262, 0.015389, 0.015507", \
            "0.016267, 0.015528, 0.015664, 0.015823, 0.015952, 0.016101, 0.016209" \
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
            "0.18268, 0.29724, 0.36645, 0.47884, 0.66562, 0.97514, 1.491", \
            "0.21868, 0.33314, 0.40236, 0.51494, 0.70205, 1.0112, 1.5271", \
            "0.24988, 0.36499, 0.43428, 0.54639, 0.73306, 1.0439, 1.5585", \
            "0.29959, 0.41646, 0.48613, 0.59853, 0.78493, 1.095, 1.6114", \
            "0.3694, 0.48976, 0.56009, 0.67285, 0.85972, 1.1698, 1.6856", \
            "0.44973, 0.57877, 0.64996, 0.76283, 0.94976, 1.2602, 1.7764", \
            "0.50341, 0.65354, 0.72752, 0.84024, 1.0264, 1.3367, 1.8508" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054971, 0.17789, 0.26525, 0.41277, 0.66236, 1.0801, 1.776", \
            "0.0541, 0.17821, 0.26528, 0.41249, 0.66233, 1.08, 1.775", \
            "0.056139, 0.1784, 0.26584, 0.4123, 0.66169, 1.0789, 1.7747", \
            "0.059941, 0.18052, 0.26697, 0.41329, 0.66277, 1.0803, 1.776", \
            "0.068259, 0.18441, 0.26983, 0.41578, 0.66364, 1.0787, 1.7743", \
            "0.083456, 0.19319, 0.27612, 0.41953, 0.66722, 1.0814, 1.7745", \
            "0.11586, 0.21761, 0.29443, 0.42844, 0.67077, 1.0848, 1.7782" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011018, 0.011255, 0.011269, 0.011357, 0.011346, 0.011373, 0.011253", \
            "0.011005, 0.011249, 0.011279, 0.011319, 0.01135, 0.011378, 0.011396", \
            "0.010988, 0.011234, 0.011257, 0.011308, 0.011346, 0.011375, 0.0114", \
            "0.010972, 0.011206, 0.011213, 0.011284, 0.011334, 0.011365, 0.011404", \
            "0.011, 0.011182, 0.011143, 0.011246, 0.011319, 0.01136, 0.011419", \
            "0.011053, 0.01117, 0.011053, 0.011195, 0.011301, 0.011351, 0.011442", \
            "0.011311, 0.011183, 0.01105, 0.011199, 0.011295, 0.011344, 0.011432" \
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
            "0.18285, 0.29731, 0.36661, 0.47894, 0.66583, 0.97461, 1.491", \
            "0.21868, 0.33318, 0.40245, 0.51473, 0.7017, 1.0117, 1.5268", \
            "0.2498, 0.36501, 0.43431, 0.54642, 0.73373, 1.0436, 1.5589", \
            "0.29969, 0.41652, 0.48621, 0.59861, 0.78504, 1.095, 1.611", \
            "0.36946, 0.48976, 0.56012, 0.67288, 0.85978, 1.1698, 1.6857", \
            "0.44978, 0.57882, 0.65001, 0.76289, 0.94982, 1.2603, 1.7764", \
            "0.50346, 0.6536, 0.72758, 0.8403, 1.0265, 1.3367, 1.8509" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.055239, 0.17774, 0.265, 0.41272, 0.66256, 1.0803, 1.7759", \
            "0.054263, 0.17816, 0.26539, 0.41279, 0.66247, 1.0795, 1.7732", \
            "0.055705, 0.17839, 0.26572, 0.413, 0.6626, 1.0798, 1.7759", \
            "0.059889, 0.18053, 0.26696, 0.4134, 0.66251, 1.0791, 1.7756", \
            "0.068625, 0.18443, 0.26996, 0.41583, 0.66366, 1.0787, 1.7748", \
            "0.083458, 0.19319, 0.27612, 0.41953, 0.66722, 1.0814, 1.7745", \
            "0.11585, 0.21761, 0.29443, 0.42865, 0.67078, 1.0848, 1.7782" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011026, 0.011264, 0.01129, 0.011297, 0.011354, 0.011381, 0.011315", \
            "0.011012, 0.011257, 0.011287, 0.011328, 0.011359, 0.011386, 0.011405", \
            "0.010996, 0.011242, 0.011265, 0.011316, 0.011354, 0.011382, 0.011408", \
            "0.01098, 0.011215, 0.011223, 0.011293, 0.011344, 0.011375, 0.011414", \
            "0.011011, 0.011191, 0.011152, 0.011256, 0.01133, 0.011369, 0.011428", \
            "0.011061, 0.011178, 0.011061, 0.011203, 0.011309, 0.011359, 0.011451", \
            "0.011319, 0.011191, 0.011058, 0.011208, 0.011303, 0.011352, 0.011441" \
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
            "0.18294, 0.29741, 0.36671, 0.47905, 0.66596, 0.97467, 1.4911", \
            "0.21877, 0.33328, 0.40256, 0.5148, 0.70168, 1.0119, 1.5268", \
            "0.24991, 0.36511, 0.43442, 0.54653, 0.73391, 1.0436, 1.5591", \
            "0.2998, 0.41664, 0.48633, 0.59873, 0.78515, 1.0951, 1.6112", \
            "0.36959, 0.48989, 0.56027, 0.67301, 0.85992, 1.17, 1.6858", \
            "0.44995, 0.57897, 0.65017, 0.76304, 0.94999, 1.2605, 1.7766", \
            "0.50366, 0.65379, 0.72777, 0.84051, 1.0267, 1.337, 1.8511" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.055311, 0.17775, 0.26502, 0.41272, 0.66259, 1.0803, 1.7758", \
            "0.054246, 0.17816, 0.26539, 0.41283, 0.66265, 1.0794, 1.7736", \
            "0.05566, 0.17838, 0.26571, 0.41299, 0.66259, 1.0799, 1.776", \
            "0.059902, 0.18053, 0.26696, 0.41322, 0.66261, 1.0792, 1.7757", \
            "0.068718, 0.18444, 0.26995, 0.41579, 0.66367, 1.0787, 1.7748", \
            "0.083461, 0.19319, 0.27613, 0.41954, 0.66723, 1.0814, 1.7745", \
            "0.11583, 0.2176, 0.29442, 0.42846, 0.67079, 1.0849, 1.7782" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011048, 0.011287, 0.011314, 0.011321, 0.011378, 0.011405, 0.011349", \
            "0.011034, 0.01128, 0.011311, 0.011352, 0.011383, 0.01141, 0.011429", \
            "0.011018, 0.011265, 0.011288, 0.01134, 0.011378, 0.011406, 0.011433", \
            "0.011002, 0.011237, 0.011246, 0.011317, 0.011368, 0.0114, 0.011439", \
            "0.011033, 0.011214, 0.011175, 0.011279, 0.011354, 0.011393, 0.011452", \
            "0.011083, 0.011201, 0.011084, 0.011226, 0.011332, 0.011383, 0.011475", \
            "0.011341, 0.011214, 0.011081, 0.011231, 0.011326, 0.011375, 0.011465" \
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
            "0.18277, 0.29719, 0.36648, 0.47882, 0.66573, 0.97443, 1.4909", \
            "0.21857, 0.33305, 0.40232, 0.51454, 0.70141, 1.0116, 1.5266", \
            "0.24967, 0.36487, 0.43417, 0.54627, 0.73363, 1.0433, 1.5588", \
            "0.29955, 0.41637, 0.48605, 0.59844, 0.78485, 1.0948, 1.6109", \
            "0.36932, 0.48958, 0.55995, 0.6727, 0.85957, 1.1696, 1.6854", \
            "0.44955, 0.5786, 0.64979, 0.76266, 0.94957, 1.26, 1.7762", \
            "0.50318, 0.65332, 0.72729, 0.84, 1.0262, 1.3364, 1.8505" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.055343, 0.17777, 0.26506, 0.41271, 0.66259, 1.0803, 1.7758", \
            "0.054268, 0.17817, 0.2654, 0.41285, 0.66267, 1.0794, 1.7736", \
            "0.055709, 0.1784, 0.26571, 0.41298, 0.66259, 1.0799, 1.776", \
            "0.059903, 0.18053, 0.26695, 0.41321, 0.66261, 1.0792, 1.7757", \
            "0.068756, 0.18443, 0.26995, 0.41582, 0.66365, 1.0786, 1.774", \
            "0.083454, 0.19319, 0.27612, 0.41953, 0.66719, 1.0814, 1.7744", \
            "0.11589, 0.21762, 0.29445, 0.42875, 0.67076, 1.0848, 1.7782" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011329, 0.011562, 0.011586, 0.011593, 0.011649, 0.011675, 0.01162", \
            "0.011315, 0.011556, 0.011584, 0.011624, 0.011654, 0.011681, 0.011699", \
            "0.011297, 0.011541, 0.011563, 0.011613, 0.011649, 0.011677, 0.011703", \
            "0.011281, 0.011514, 0.011521, 0.011591, 0.011641, 0.011671, 0.011709", \
            "0.011311, 0.01149, 0.01145, 0.011553, 0.011627, 0.011665, 0.011722", \
            "0.01136, 0.011477, 0.011358, 0.0115, 0.011606, 0.011655, 0.011746", \
            "0.011618, 0.011489, 0.011356, 0.011505, 0.0116, 0.011648, 0.011737" \
          );
        }
      }
    }
  }
}
