library (fs_cla3_fast_1p32V_m40C) {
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
  operating_conditions (fs_cla3_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_cla3_fast_1p32V_m40C;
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
  cell (fs_cla3) {
    area : 112.49;
    cell_footprint : "fs_cla3";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 3062.9;
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&!A2";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&!A1&A2";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&!A2";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&!A0&A1&A2";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&!A2";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&!A1&A2";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&!A2";
    }
    leakage_power () {
      value : 45828;
      when : "!CLK&A0&A1&A2";
    }
    leakage_power () {
      value : 105.55;
      when : "CLK&!A0&!A1&!A2";
    }
    leakage_power () {
      value : 105.64;
      when : "CLK&!A0&!A1&A2";
    }
    leakage_power () {
      value : 105.64;
      when : "CLK&!A0&A1&!A2";
    }
    leakage_power () {
      value : 105.53;
      when : "CLK&!A0&A1&A2";
    }
    leakage_power () {
      value : 105.64;
      when : "CLK&A0&!A1&!A2";
    }
    leakage_power () {
      value : 105.53;
      when : "CLK&A0&!A1&A2";
    }
    leakage_power () {
      value : 105.53;
      when : "CLK&A0&A1&!A2";
    }
    leakage_power () {
      value : 88.987;
      when : "CLK&A0&A1&A2";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0075084;
      rise_capacitance : 0.0075336;
      fall_capacitance : 0.0074833;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.004596;
      rise_capacitance : 0.0046471;
      fall_capacitance : 0.0045448;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0055468;
      rise_capacitance : 0.0055981;
      fall_capacitance : 0.0054955;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0050088;
      rise_capacitance : 0.0050602;
      fall_capacitance : 0.0049573;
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
            "0.030556, 0.10007, 0.1484, 0.22867, 0.36332, 0.59118, 0.96554", \
            "0.048359, 0.13368, 0.18375, 0.26539, 0.40303, 0.63169, 1.0144", \
            "0.054502, 0.15938, 0.21399, 0.29871, 0.43693, 0.66686, 1.0507", \
            "0.054337, 0.19546, 0.26103, 0.35603, 0.5016, 0.73422, 1.1182", \
            "0.03101, 0.2358, 0.3226, 0.44098, 0.60935, 0.8597, 1.2524", \
            "-0.055763, 0.25766, 0.38148, 0.54381, 0.76065, 1.06, 1.4939", \
            "-0.29472, 0.20058, 0.38719, 0.62402, 0.92912, 1.3246, 1.8592" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02175, 0.12264, 0.19396, 0.31113, 0.50452, 0.83622, 1.3762", \
            "0.034922, 0.13183, 0.1999, 0.31535, 0.51615, 0.84503, 1.3979", \
            "0.046227, 0.14765, 0.21306, 0.32441, 0.52211, 0.84806, 1.4012", \
            "0.067149, 0.18146, 0.24617, 0.35298, 0.53711, 0.85834, 1.4058", \
            "0.10746, 0.24284, 0.31306, 0.422, 0.59891, 0.90201, 1.4272", \
            "0.17008, 0.35475, 0.43788, 0.55493, 0.73972, 1.0325, 1.5326", \
            "0.29002, 0.55055, 0.65338, 0.79557, 0.99898, 1.3105, 1.8026" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.080334, 0.12572, 0.15329, 0.19793, 0.27243, 0.3955, 0.60096", \
            "0.099741, 0.14668, 0.17457, 0.21943, 0.29368, 0.41705, 0.62368", \
            "0.11251, 0.16131, 0.18954, 0.23459, 0.30893, 0.43223, 0.63755", \
            "0.13056, 0.18241, 0.21123, 0.25657, 0.33115, 0.45454, 0.65947", \
            "0.15385, 0.21143, 0.24111, 0.2869, 0.36179, 0.48537, 0.6904", \
            "0.18209, 0.24936, 0.28122, 0.32908, 0.40515, 0.52911, 0.73424", \
            "0.20839, 0.29313, 0.32986, 0.38181, 0.46161, 0.58956, 0.79757" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022817, 0.073503, 0.10934, 0.17014, 0.27275, 0.44421, 0.73099", \
            "0.023886, 0.074057, 0.1096, 0.16976, 0.27214, 0.4433, 0.73113", \
            "0.024913, 0.074652, 0.11008, 0.16997, 0.27191, 0.44406, 0.73062", \
            "0.027438, 0.076295, 0.11096, 0.17057, 0.27185, 0.44284, 0.72784", \
            "0.033389, 0.080914, 0.11394, 0.17189, 0.27281, 0.44281, 0.72814", \
            "0.04297, 0.090165, 0.12165, 0.17704, 0.27537, 0.44473, 0.72818", \
            "0.057354, 0.10888, 0.13981, 0.19244, 0.28889, 0.4547, 0.73582" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015731, 0.015581, 0.015385, 0.015202, 0.015014, 0.014422, 0.014834", \
            "0.015568, 0.015411, 0.015207, 0.015014, 0.014818, 0.014061, 0.014634", \
            "0.015578, 0.01539, 0.015192, 0.014998, 0.014822, 0.014195, 0.014549", \
            "0.015676, 0.0154, 0.015194, 0.015011, 0.014846, 0.014038, 0.014387", \
            "0.015888, 0.015441, 0.015216, 0.015043, 0.014894, 0.014635, 0.014228", \
            "0.015995, 0.015531, 0.015249, 0.015047, 0.014917, 0.014861, 0.014717", \
            "0.015977, 0.0157, 0.015379, 0.015137, 0.014931, 0.014829, 0.014759" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024322, 0.023053, 0.023133, 0.023237, 0.023239, 0.023249, 0.023417", \
            "0.023244, 0.022166, 0.022296, 0.02245, 0.022574, 0.022693, 0.02279", \
            "0.022905, 0.021863, 0.02204, 0.02224, 0.022396, 0.022535, 0.022652", \
            "0.02319, 0.022065, 0.02227, 0.022495, 0.022676, 0.022841, 0.022974", \
            "0.025185, 0.023747, 0.023938, 0.024214, 0.024376, 0.024557, 0.024708", \
            "0.030529, 0.028784, 0.028857, 0.029081, 0.029223, 0.029439, 0.029629", \
            "0.042393, 0.040263, 0.040168, 0.040272, 0.040383, 0.040625, 0.040882" \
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
            "0.074139, 0.11986, 0.14739, 0.19184, 0.26619, 0.38978, 0.59441", \
            "0.098835, 0.14541, 0.17308, 0.21768, 0.29166, 0.41574, 0.62115", \
            "0.11349, 0.16104, 0.18895, 0.23375, 0.30792, 0.43089, 0.63621", \
            "0.12913, 0.17846, 0.2067, 0.25156, 0.32598, 0.44914, 0.65393", \
            "0.133, 0.18704, 0.21568, 0.26067, 0.33504, 0.45798, 0.66317", \
            "0.091534, 0.15625, 0.18647, 0.23175, 0.30637, 0.42975, 0.63415", \
            "-0.075713, 0.0079764, 0.043968, 0.093124, 0.16757, 0.28944, 0.49326" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022832, 0.073453, 0.10932, 0.1701, 0.27275, 0.44474, 0.73094", \
            "0.023705, 0.07416, 0.1097, 0.17031, 0.2721, 0.44403, 0.73112", \
            "0.025719, 0.07531, 0.11082, 0.17063, 0.2724, 0.44436, 0.73066", \
            "0.029973, 0.077639, 0.11255, 0.17216, 0.27334, 0.44411, 0.72976", \
            "0.038626, 0.082843, 0.11584, 0.17386, 0.27468, 0.44503, 0.72979", \
            "0.053719, 0.096115, 0.12624, 0.17977, 0.27742, 0.44658, 0.73219", \
            "0.077527, 0.12723, 0.15278, 0.19815, 0.28754, 0.45059, 0.73231" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015961, 0.016341, 0.016404, 0.016443, 0.016478, 0.016507, 0.016525", \
            "0.015894, 0.016267, 0.016365, 0.016405, 0.016452, 0.016478, 0.016493", \
            "0.015888, 0.016213, 0.016334, 0.01637, 0.01643, 0.016456, 0.016465", \
            "0.01598, 0.016169, 0.016316, 0.016324, 0.016394, 0.016419, 0.016415", \
            "0.016297, 0.016209, 0.01638, 0.01631, 0.016389, 0.016385, 0.016344", \
            "0.017249, 0.016493, 0.016661, 0.016501, 0.016491, 0.016392, 0.016265", \
            "0.018825, 0.017108, 0.017089, 0.016716, 0.016662, 0.016485, 0.016318" \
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
            "0.074096, 0.1199, 0.14748, 0.19212, 0.26625, 0.38984, 0.5954", \
            "0.098845, 0.14542, 0.1731, 0.21769, 0.29167, 0.41519, 0.61979", \
            "0.11352, 0.16105, 0.18896, 0.23375, 0.30792, 0.43089, 0.63624", \
            "0.12914, 0.17846, 0.2067, 0.25156, 0.32598, 0.44914, 0.65394", \
            "0.13302, 0.18706, 0.21571, 0.26072, 0.33511, 0.45803, 0.66314", \
            "0.091556, 0.15627, 0.1865, 0.23177, 0.3064, 0.42977, 0.63418", \
            "-0.075664, 0.0080059, 0.043999, 0.093154, 0.1676, 0.28947, 0.49329" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022943, 0.073589, 0.10948, 0.17002, 0.27208, 0.44424, 0.7297", \
            "0.023661, 0.074171, 0.10971, 0.17027, 0.27237, 0.44424, 0.73047", \
            "0.025722, 0.075299, 0.1108, 0.17064, 0.2724, 0.44443, 0.73065", \
            "0.029984, 0.07764, 0.11255, 0.17216, 0.27335, 0.44411, 0.72977", \
            "0.038627, 0.082854, 0.11584, 0.17386, 0.27468, 0.445, 0.72981", \
            "0.053717, 0.096124, 0.12624, 0.17977, 0.27742, 0.44658, 0.7322", \
            "0.077518, 0.12723, 0.15277, 0.19815, 0.28763, 0.45046, 0.73231" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015972, 0.016353, 0.016416, 0.016451, 0.016491, 0.016521, 0.016537", \
            "0.01591, 0.01628, 0.016379, 0.016422, 0.016469, 0.016495, 0.01651", \
            "0.015905, 0.016226, 0.016349, 0.016384, 0.016439, 0.016467, 0.016477", \
            "0.015991, 0.016181, 0.016328, 0.016336, 0.016408, 0.016432, 0.016428", \
            "0.016304, 0.016221, 0.01639, 0.01632, 0.016397, 0.016402, 0.01636", \
            "0.01726, 0.016504, 0.016673, 0.016512, 0.016502, 0.016404, 0.016277", \
            "0.018836, 0.01712, 0.017101, 0.016728, 0.016673, 0.016497, 0.01633" \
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
            "0.074118, 0.11991, 0.14749, 0.19214, 0.26627, 0.38986, 0.59542", \
            "0.098873, 0.14545, 0.17313, 0.21771, 0.29169, 0.41516, 0.61977", \
            "0.11356, 0.16109, 0.18899, 0.23377, 0.30795, 0.43092, 0.63626", \
            "0.12918, 0.17851, 0.20675, 0.25161, 0.32603, 0.44918, 0.65397", \
            "0.13309, 0.18712, 0.21577, 0.26077, 0.33516, 0.45806, 0.6632", \
            "0.091642, 0.15635, 0.18658, 0.23185, 0.30648, 0.42987, 0.63421", \
            "-0.075467, 0.0081281, 0.044125, 0.093272, 0.16771, 0.28959, 0.49341" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022943, 0.073591, 0.10948, 0.17003, 0.2721, 0.44426, 0.72969", \
            "0.023661, 0.074146, 0.10972, 0.17032, 0.27237, 0.44417, 0.73034", \
            "0.025721, 0.075294, 0.1108, 0.17066, 0.2724, 0.44443, 0.73065", \
            "0.029981, 0.07764, 0.11255, 0.17216, 0.27335, 0.44411, 0.72977", \
            "0.038616, 0.082854, 0.11584, 0.17386, 0.27468, 0.44502, 0.72981", \
            "0.053705, 0.096155, 0.12624, 0.17977, 0.27742, 0.44659, 0.73224", \
            "0.077482, 0.12721, 0.15275, 0.19816, 0.28758, 0.45045, 0.7323" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016347, 0.016725, 0.016787, 0.016821, 0.016861, 0.01689, 0.016907", \
            "0.016284, 0.016653, 0.016751, 0.016793, 0.016839, 0.016865, 0.01688", \
            "0.016279, 0.016599, 0.016721, 0.016755, 0.01681, 0.016837, 0.016846", \
            "0.016364, 0.016553, 0.0167, 0.016707, 0.016778, 0.016802, 0.016798", \
            "0.016676, 0.016593, 0.016761, 0.016691, 0.016768, 0.016772, 0.01673", \
            "0.017633, 0.016876, 0.017045, 0.016883, 0.016873, 0.016774, 0.016647", \
            "0.019206, 0.017491, 0.017472, 0.0171, 0.017044, 0.016867, 0.016701" \
          );
        }
      }
    }
  }
}
