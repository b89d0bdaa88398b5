library (fs_bit0_fast_1p32V_m40C) {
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
  operating_conditions (fs_bit0_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_bit0_fast_1p32V_m40C;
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
  cell (fs_bit0) {
    area : 217.73;
    cell_footprint : "fs_bit0";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1.0462e+08;
    leakage_power () {
      value : 730.38;
      when : "!CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 697.24;
      when : "!CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 695.84;
      when : "!CLK&PRE_N&CLR";
    }
    leakage_power () {
      value : 1.3342e+08;
      when : "CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8126e+08;
      when : "CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.8681e+07;
      when : "CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1298e+08;
      when : "CLK&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "!IQ";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0083843;
      rise_capacitance : 0.0085809;
      fall_capacitance : 0.0081877;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0055163;
      rise_capacitance : 0.0055164;
      fall_capacitance : 0.0055162;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0054218;
      rise_capacitance : 0.005421;
      fall_capacitance : 0.0054226;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11394, 0.15162, 0.17689, 0.21867, 0.28823, 0.4039, 0.59633", \
            "0.13781, 0.17616, 0.20176, 0.24355, 0.3132, 0.429, 0.62138", \
            "0.15275, 0.19168, 0.2174, 0.25932, 0.32897, 0.44461, 0.63715", \
            "0.17468, 0.21441, 0.24018, 0.28246, 0.35211, 0.46784, 0.66024", \
            "0.21219, 0.25313, 0.27949, 0.32164, 0.39155, 0.5073, 0.69972", \
            "0.27596, 0.32091, 0.34847, 0.39196, 0.46249, 0.57861, 0.77113", \
            "0.37773, 0.42939, 0.45954, 0.50605, 0.58046, 0.70042, 0.89531" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.071521, 0.12063, 0.15454, 0.21164, 0.30868, 0.474, 0.75075", \
            "0.072455, 0.12094, 0.15484, 0.21179, 0.30886, 0.47563, 0.75127", \
            "0.072954, 0.12135, 0.15503, 0.21195, 0.30919, 0.47622, 0.75204", \
            "0.074338, 0.12162, 0.15515, 0.21214, 0.30934, 0.47329, 0.75084", \
            "0.07943, 0.1238, 0.15634, 0.21198, 0.30905, 0.47297, 0.75017", \
            "0.089983, 0.13253, 0.1635, 0.21735, 0.31133, 0.47523, 0.74964", \
            "0.1131, 0.15177, 0.18238, 0.23625, 0.3312, 0.49287, 0.76041" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12827, 0.2562, 0.34148, 0.48185, 0.71194, 1.0842, 1.7089", \
            "0.16781, 0.29604, 0.38312, 0.52458, 0.75482, 1.1341, 1.766", \
            "0.20516, 0.33454, 0.42118, 0.56295, 0.79714, 1.1784, 1.8063", \
            "0.27073, 0.40878, 0.49711, 0.63936, 0.87233, 1.256, 1.8874", \
            "0.38081, 0.53817, 0.63408, 0.78483, 1.0231, 1.4065, 2.0377", \
            "0.55884, 0.75084, 0.86228, 1.0347, 1.2948, 1.6982, 2.3367", \
            "0.86725, 1.0957, 1.233, 1.4422, 1.7457, 2.2018, 2.8944" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17936, 0.33393, 0.43981, 0.61645, 0.9048, 1.3824, 2.185", \
            "0.19101, 0.34295, 0.45069, 0.62723, 0.92139, 1.4086, 2.2199", \
            "0.20901, 0.35248, 0.45749, 0.63284, 0.92895, 1.4216, 2.2288", \
            "0.24719, 0.38312, 0.48198, 0.65023, 0.9411, 1.4326, 2.2456", \
            "0.31574, 0.45129, 0.54705, 0.70619, 0.98111, 1.4557, 2.2607", \
            "0.42289, 0.57621, 0.67099, 0.83189, 1.0976, 1.5477, 2.3185", \
            "0.59334, 0.77345, 0.88513, 1.0599, 1.3308, 1.7793, 2.5186" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030759, 0.030765, 0.031236, 0.032158, 0.033956, 0.037192, 0.042971", \
            "0.029572, 0.029911, 0.030324, 0.03123, 0.033003, 0.036365, 0.042211", \
            "0.02959, 0.029974, 0.030417, 0.031309, 0.033091, 0.036363, 0.042086", \
            "0.030334, 0.030698, 0.031193, 0.032091, 0.033896, 0.037087, 0.042759", \
            "0.032818, 0.033212, 0.033674, 0.034558, 0.036283, 0.039568, 0.045287", \
            "0.038311, 0.039075, 0.03968, 0.040649, 0.042416, 0.04558, 0.051526", \
            "0.14753, 0.060712, 0.053203, 0.052379, 0.054509, 0.058064, 0.063728" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032261, 0.039142, 0.043494, 0.050664, 0.062167, 0.079732, 0.11033", \
            "0.033241, 0.03979, 0.04426, 0.051319, 0.062385, 0.080618, 0.11117", \
            "0.034897, 0.040991, 0.045186, 0.052101, 0.063773, 0.082079, 0.1118", \
            "0.038353, 0.043999, 0.047873, 0.054355, 0.065324, 0.083743, 0.11346", \
            "0.044791, 0.050312, 0.053888, 0.060044, 0.070218, 0.087388, 0.11648", \
            "0.055426, 0.06182, 0.065339, 0.07162, 0.081307, 0.097816, 0.1249", \
            "0.074605, 0.081681, 0.085813, 0.092843, 0.10277, 0.119, 0.14562" \
          );
        }
      }
      timing () {
        related_pin : "PRE_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13237, 0.2595, 0.34685, 0.491, 0.73104, 1.1296, 1.7918", \
            "0.18413, 0.30723, 0.39325, 0.53535, 0.77422, 1.1722, 1.8353", \
            "0.23933, 0.36067, 0.44494, 0.58534, 0.8213, 1.2165, 1.8782", \
            "0.34488, 0.47041, 0.55435, 0.69203, 0.9238, 1.3133, 1.9689", \
            "0.5421, 0.68023, 0.76917, 0.91047, 1.1409, 1.5233, 2.1673", \
            "0.90924, 1.0706, 1.1704, 1.3257, 1.5704, 1.9589, 2.593", \
            "1.6064, 1.7995, 1.918, 2.0995, 2.3742, 2.7983, 3.4603" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20558, 0.35846, 0.4631, 0.63558, 0.92268, 1.3953, 2.1721", \
            "0.22084, 0.36436, 0.46662, 0.6365, 0.92283, 1.3948, 2.1717", \
            "0.24671, 0.3813, 0.4791, 0.64403, 0.92495, 1.396, 2.1762", \
            "0.30252, 0.42921, 0.52005, 0.67486, 0.9461, 1.4021, 2.1753", \
            "0.40807, 0.53524, 0.62272, 0.76839, 1.018, 1.4562, 2.2022", \
            "0.59189, 0.7356, 0.82712, 0.97364, 1.2164, 1.6208, 2.3214", \
            "0.91803, 1.0907, 1.1969, 1.3604, 1.6119, 2.0229, 2.691" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062449, 0.083601, 0.097866, 0.12109, 0.15927, 0.22134, 0.32393", \
            "0.066476, 0.085844, 0.099587, 0.12214, 0.16011, 0.22199, 0.32481", \
            "0.071983, 0.090163, 0.10329, 0.12495, 0.16193, 0.22321, 0.32564", \
            "0.083715, 0.10071, 0.11278, 0.1332, 0.16844, 0.22755, 0.32844", \
            "0.10618, 0.12325, 0.13482, 0.15385, 0.1864, 0.24207, 0.33925", \
            "0.147, 0.16656, 0.1786, 0.19777, 0.2292, 0.28147, 0.37077", \
            "0.2222, 0.2459, 0.26022, 0.28199, 0.31476, 0.36695, 0.45274" \
          );
        }
      }
      timing () {
        related_pin : "CLR";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.075654, 0.14481, 0.19099, 0.2662, 0.3893, 0.58951, 0.91932", \
            "0.11901, 0.18934, 0.23571, 0.31067, 0.43341, 0.6345, 0.96522", \
            "0.15688, 0.23208, 0.27968, 0.35501, 0.47744, 0.67844, 1.0094", \
            "0.22187, 0.30802, 0.36045, 0.44018, 0.56578, 0.76702, 1.0973", \
            "0.33068, 0.43517, 0.49756, 0.58929, 0.72764, 0.94, 1.2748", \
            "0.51448, 0.64702, 0.72374, 0.83612, 1.0019, 1.2446, 1.6084", \
            "0.83315, 0.99686, 1.0933, 1.2374, 1.4488, 1.7483, 2.1791" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10471, 0.18541, 0.23719, 0.32031, 0.45597, 0.67752, 1.0431", \
            "0.11965, 0.1925, 0.24228, 0.32401, 0.45902, 0.68261, 1.0491", \
            "0.14074, 0.20824, 0.25493, 0.33223, 0.46334, 0.68462, 1.0514", \
            "0.18005, 0.24461, 0.28844, 0.36079, 0.48419, 0.69577, 1.056", \
            "0.24553, 0.31232, 0.3568, 0.42717, 0.5445, 0.74384, 1.0851", \
            "0.34758, 0.42761, 0.47421, 0.54929, 0.66952, 0.86434, 1.19", \
            "0.49944, 0.60151, 0.66023, 0.74893, 0.88716, 1.0954, 1.4245" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04121, 0.047171, 0.050963, 0.056973, 0.06673, 0.08213, 0.10701", \
            "0.043132, 0.048438, 0.052019, 0.057985, 0.067591, 0.083397, 0.10844", \
            "0.045364, 0.050403, 0.053753, 0.05934, 0.068627, 0.084123, 0.1096", \
            "0.049672, 0.054536, 0.057739, 0.063067, 0.071829, 0.086561, 0.11111", \
            "0.057385, 0.062406, 0.065764, 0.070961, 0.07939, 0.093431, 0.11678", \
            "0.070801, 0.076739, 0.080239, 0.085792, 0.094473, 0.10826, 0.13068", \
            "0.093668, 0.10092, 0.10506, 0.11159, 0.12161, 0.13639, 0.1592" \
          );
        }
      }
    }
    pin (BN) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14402, 0.17382, 0.18946, 0.21312, 0.25116, 0.3137, 0.4172", \
            "0.16806, 0.19798, 0.2136, 0.23729, 0.27521, 0.33757, 0.44094", \
            "0.1831, 0.21296, 0.22859, 0.25229, 0.29021, 0.35236, 0.45528", \
            "0.20498, 0.2348, 0.25032, 0.27404, 0.31197, 0.3742, 0.47714", \
            "0.2431, 0.27303, 0.28863, 0.31229, 0.35013, 0.41261, 0.51542", \
            "0.30867, 0.33923, 0.35499, 0.37879, 0.41672, 0.47858, 0.58159", \
            "0.41328, 0.44562, 0.46191, 0.48623, 0.5245, 0.58678, 0.69025" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02153, 0.046477, 0.063199, 0.091732, 0.14115, 0.2259, 0.36913", \
            "0.021061, 0.046485, 0.063064, 0.091478, 0.14131, 0.22625, 0.36865", \
            "0.021431, 0.046457, 0.063145, 0.091727, 0.14116, 0.22562, 0.36871", \
            "0.021508, 0.046494, 0.063302, 0.091853, 0.14173, 0.22614, 0.36831", \
            "0.02168, 0.046638, 0.063266, 0.091707, 0.14162, 0.22608, 0.36858", \
            "0.023236, 0.047785, 0.064161, 0.092363, 0.14172, 0.22621, 0.3691", \
            "0.026181, 0.050505, 0.066689, 0.094504, 0.14325, 0.2277, 0.37066" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16528, 0.2086, 0.22883, 0.2568, 0.2975, 0.35912, 0.45752", \
            "0.20475, 0.24828, 0.26846, 0.29649, 0.33739, 0.39929, 0.4979", \
            "0.24219, 0.2862, 0.3065, 0.33465, 0.37552, 0.43741, 0.53578", \
            "0.3088, 0.35397, 0.37465, 0.40316, 0.44429, 0.50654, 0.60491", \
            "0.42059, 0.46796, 0.48972, 0.51919, 0.56108, 0.62378, 0.72232", \
            "0.60067, 0.65396, 0.679, 0.70993, 0.7528, 0.81679, 0.91552", \
            "0.91102, 0.96905, 0.99454, 1.0264, 1.0716, 1.1356, 1.2351" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042852, 0.070702, 0.086971, 0.11386, 0.15924, 0.23934, 0.37635", \
            "0.042484, 0.071067, 0.087357, 0.11422, 0.15987, 0.24003, 0.37746", \
            "0.043578, 0.072251, 0.088257, 0.11497, 0.16014, 0.24014, 0.37582", \
            "0.047458, 0.075277, 0.090912, 0.11711, 0.16205, 0.23987, 0.37555", \
            "0.053523, 0.080168, 0.095803, 0.12085, 0.16564, 0.24228, 0.37671", \
            "0.060537, 0.087934, 0.10311, 0.12792, 0.17072, 0.24625, 0.37996", \
            "0.067676, 0.096613, 0.11271, 0.13735, 0.17868, 0.25284, 0.38276" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032502, 0.033065, 0.033451, 0.033702, 0.034138, 0.034542, 0.034924", \
            "0.031314, 0.031894, 0.032202, 0.032559, 0.032947, 0.033345, 0.033729", \
            "0.031333, 0.031877, 0.032182, 0.032532, 0.032888, 0.033247, 0.033597", \
            "0.032077, 0.032582, 0.032863, 0.033186, 0.033515, 0.03383, 0.034137", \
            "0.03456, 0.034967, 0.035225, 0.035532, 0.035848, 0.036136, 0.036401", \
            "0.040054, 0.040204, 0.040419, 0.040689, 0.040985, 0.041266, 0.041524", \
            "0.14927, 0.16461, 0.17321, 0.18708, 0.21033, 0.24868, 0.31522" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030519, 0.029177, 0.029012, 0.028921, 0.028846, 0.028698, 0.028519", \
            "0.031499, 0.030008, 0.029782, 0.029645, 0.029551, 0.029462, 0.029328", \
            "0.033154, 0.031515, 0.031245, 0.031078, 0.030958, 0.030844, 0.03073", \
            "0.03661, 0.034693, 0.034299, 0.034027, 0.033861, 0.033777, 0.033704", \
            "0.043049, 0.040634, 0.04013, 0.039741, 0.039378, 0.039205, 0.03922", \
            "0.053683, 0.050994, 0.050475, 0.049959, 0.049377, 0.049023, 0.048847", \
            "0.072863, 0.069672, 0.068855, 0.068074, 0.067329, 0.066673, 0.066288" \
          );
        }
      }
    }
  }
}
