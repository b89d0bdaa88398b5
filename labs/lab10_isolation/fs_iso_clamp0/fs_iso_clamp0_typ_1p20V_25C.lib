library (forge_slices_typ_1p20V_25C) {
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
  operating_conditions (forge_slices_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : forge_slices_typ_1p20V_25C;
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
  cell (fs_iso_clamp0) {
    area : 43.546;
    cell_footprint : "fs_iso_clamp0";
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 189.19;
    leakage_power () {
      value : 178.22;
      when : "!D&!ISO";
    }
    leakage_power () {
      value : 187.8;
      when : "!D&ISO";
    }
    leakage_power () {
      value : 216.05;
      when : "D&!ISO";
    }
    leakage_power () {
      value : 174.69;
      when : "D&ISO";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0048669;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.0047579;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
    }
    pin (Q) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "D & !ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.077199, 0.14118, 0.181, 0.24643, 0.35582, 0.53805, 0.84174", \
            "0.1063, 0.17009, 0.21001, 0.27555, 0.385, 0.56727, 0.87098", \
            "0.13279, 0.19784, 0.23779, 0.30337, 0.41286, 0.59516, 0.89888", \
            "0.17141, 0.23986, 0.28035, 0.34601, 0.45546, 0.63774, 0.94145", \
            "0.22568, 0.30062, 0.34092, 0.40681, 0.51693, 0.69932, 1.0029", \
            "0.30279, 0.39059, 0.43155, 0.49717, 0.60673, 0.78939, 1.0938", \
            "0.41616, 0.52591, 0.57079, 0.63792, 0.7481, 0.93089, 1.2349" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022999, 0.10058, 0.15718, 0.25167, 0.4104, 0.67509, 1.1163", \
            "0.023132, 0.10065, 0.15719, 0.25167, 0.4104, 0.67509, 1.1163", \
            "0.026266, 0.10115, 0.15731, 0.25168, 0.41039, 0.6751, 1.1163", \
            "0.032556, 0.10398, 0.15923, 0.25273, 0.41062, 0.6751, 1.1163", \
            "0.042527, 0.10807, 0.16173, 0.25483, 0.41253, 0.67638, 1.1165", \
            "0.056911, 0.11862, 0.16786, 0.25751, 0.41419, 0.67832, 1.1186", \
            "0.078311, 0.14273, 0.1859, 0.26883, 0.42052, 0.68186, 1.1212" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056057, 0.1173, 0.1574, 0.22357, 0.3343, 0.51868, 0.81409", \
            "0.086703, 0.14849, 0.18877, 0.25505, 0.36584, 0.55033, 0.85066", \
            "0.10788, 0.1715, 0.21179, 0.2781, 0.38891, 0.57345, 0.87659", \
            "0.13601, 0.20224, 0.24297, 0.30964, 0.42035, 0.60485, 0.91073", \
            "0.16983, 0.24153, 0.28216, 0.34876, 0.46004, 0.64478, 0.95188", \
            "0.20516, 0.28843, 0.32975, 0.39634, 0.50733, 0.69213, 1.0001", \
            "0.23206, 0.33599, 0.38078, 0.44918, 0.56149, 0.74704, 1.0548" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01764, 0.093236, 0.1473, 0.23694, 0.38717, 0.63755, 1.0549", \
            "0.018901, 0.093323, 0.14732, 0.23697, 0.38717, 0.63755, 1.0549", \
            "0.021898, 0.094213, 0.14764, 0.23697, 0.38717, 0.63755, 1.0549", \
            "0.027285, 0.096436, 0.14942, 0.23817, 0.38767, 0.63756, 1.0549", \
            "0.036433, 0.10015, 0.15159, 0.23995, 0.38938, 0.63889, 1.0553", \
            "0.050573, 0.10994, 0.15772, 0.2432, 0.39138, 0.64096, 1.0571", \
            "0.071757, 0.13231, 0.175, 0.25534, 0.39959, 0.64615, 1.0606" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0050762, 0.0054787, 0.0054962, 0.0054941, 0.005484, 0.0054336, 0.0015312", \
            "0.0047005, 0.0050382, 0.0050934, 0.0051247, 0.0051372, 0.0051156, 0.0023472", \
            "0.0047227, 0.005015, 0.0050846, 0.0051353, 0.0051636, 0.0051636, 0.003204", \
            "0.0050375, 0.005249, 0.0053242, 0.0053899, 0.0054372, 0.0054612, 0.0045168", \
            "0.0059494, 0.0060338, 0.0061012, 0.0061712, 0.0062328, 0.0062772, 0.0060876", \
            "0.0081274, 0.0080178, 0.0080626, 0.0081222, 0.0081864, 0.0082428, 0.008274", \
            "0.012994, 0.012553, 0.012556, 0.012586, 0.012635, 0.012691, 0.012742" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010935, 0.011309, 0.011311, 0.011305, 0.011299, 0.011298, 0.011574", \
            "0.010441, 0.010888, 0.010943, 0.010972, 0.010985, 0.010998, 0.011616", \
            "0.01044, 0.010858, 0.010937, 0.010989, 0.011018, 0.011039, 0.0117", \
            "0.010725, 0.011076, 0.01117, 0.011246, 0.011297, 0.011329, 0.011823", \
            "0.011647, 0.011871, 0.011967, 0.012058, 0.012131, 0.01218, 0.01236", \
            "0.013875, 0.013905, 0.013983, 0.014073, 0.014158, 0.014227, 0.014282", \
            "0.018824, 0.018523, 0.018558, 0.018621, 0.0187, 0.018777, 0.018841" \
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
            "0.10954, 0.17366, 0.21359, 0.27914, 0.38861, 0.5709, 0.87191", \
            "0.13904, 0.2031, 0.24304, 0.3086, 0.41808, 0.60039, 0.90283", \
            "0.15895, 0.22308, 0.26303, 0.3286, 0.43809, 0.62039, 0.92351", \
            "0.18587, 0.25008, 0.29004, 0.35563, 0.46514, 0.64745, 0.95105", \
            "0.22027, 0.28476, 0.32474, 0.39034, 0.49986, 0.68219, 0.98594", \
            "0.26071, 0.32615, 0.36619, 0.43182, 0.54136, 0.72369, 1.0274", \
            "0.30118, 0.36897, 0.40918, 0.47486, 0.58441, 0.76676, 1.0705" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022983, 0.10061, 0.15715, 0.25166, 0.41039, 0.67509, 1.1163", \
            "0.023004, 0.10061, 0.15716, 0.25166, 0.41039, 0.6751, 1.1163", \
            "0.023177, 0.10064, 0.15716, 0.25166, 0.41039, 0.67509, 1.1163", \
            "0.023307, 0.10069, 0.15724, 0.2517, 0.41042, 0.6751, 1.1163", \
            "0.023946, 0.10088, 0.15728, 0.25168, 0.41041, 0.6751, 1.1163", \
            "0.025731, 0.10142, 0.15754, 0.25179, 0.41042, 0.67509, 1.1163", \
            "0.029184, 0.10287, 0.15839, 0.25218, 0.41057, 0.67515, 1.1163" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.088553, 0.15076, 0.19109, 0.25744, 0.36831, 0.55293, 0.86053", \
            "0.12107, 0.18328, 0.22363, 0.29, 0.40088, 0.5855, 0.8931", \
            "0.14548, 0.20778, 0.24815, 0.31454, 0.42543, 0.61006, 0.91766", \
            "0.18136, 0.2438, 0.28421, 0.35063, 0.46154, 0.64619, 0.9538", \
            "0.23275, 0.29565, 0.3361, 0.40255, 0.51348, 0.69816, 1.0058", \
            "0.30538, 0.36937, 0.40988, 0.47637, 0.58733, 0.77202, 1.0796", \
            "0.40843, 0.47455, 0.51527, 0.5818, 0.69277, 0.87746, 1.1851" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01818, 0.09362, 0.1476, 0.23719, 0.38738, 0.63774, 1.0551", \
            "0.018383, 0.093621, 0.1476, 0.2372, 0.38738, 0.63773, 1.0551", \
            "0.018551, 0.093652, 0.14761, 0.2372, 0.38737, 0.63774, 1.0551", \
            "0.018961, 0.093739, 0.14766, 0.23723, 0.38739, 0.63775, 1.0551", \
            "0.019864, 0.093946, 0.14774, 0.23725, 0.3874, 0.63775, 1.0551", \
            "0.022141, 0.09459, 0.14807, 0.23738, 0.38744, 0.63776, 1.0551", \
            "0.026269, 0.096176, 0.14909, 0.23796, 0.38766, 0.63785, 1.0551" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015899, 0.016352, 0.016406, 0.016437, 0.016453, 0.016415, 0.011441", \
            "0.015526, 0.015965, 0.016022, 0.016057, 0.016076, 0.016061, 0.012719", \
            "0.01557, 0.016, 0.016061, 0.016099, 0.016122, 0.01612, 0.013873", \
            "0.015883, 0.016298, 0.016364, 0.016408, 0.016435, 0.016446, 0.015437", \
            "0.016813, 0.017203, 0.017275, 0.017327, 0.017362, 0.017382, 0.017184", \
            "0.019056, 0.01941, 0.01949, 0.019552, 0.019596, 0.019624, 0.019632", \
            "0.024066, 0.024358, 0.024443, 0.024516, 0.02457, 0.024608, 0.024632" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010913, 0.011414, 0.011459, 0.011489, 0.011507, 0.011518, 0.011518", \
            "0.010479, 0.010973, 0.011023, 0.011055, 0.011075, 0.011087, 0.01109", \
            "0.010493, 0.010995, 0.011054, 0.011092, 0.011117, 0.011131, 0.011137", \
            "0.010788, 0.011275, 0.011345, 0.011393, 0.011425, 0.011444, 0.011454", \
            "0.011704, 0.012176, 0.012259, 0.012321, 0.012362, 0.012389, 0.012405", \
            "0.013974, 0.014409, 0.014505, 0.014581, 0.014636, 0.014673, 0.014695", \
            "0.019075, 0.019439, 0.019543, 0.019633, 0.019702, 0.019751, 0.019783" \
          );
        }
      }
    }
  }
}
