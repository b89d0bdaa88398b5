library (fs_ls_down2_typ_1p20V_25C) {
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
  operating_conditions (fs_ls_down2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_ls_down2_typ_1p20V_25C;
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
  cell (fs_ls_down2) {
    area : 50.803;
    cell_footprint : "fs_ls_down2";
    is_level_shifter : true;
    level_shifter_type : HL;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 118.85;
    leakage_power () {
      value : 158.69;
      when : "!A0&!A1";
    }
    leakage_power () {
      value : 118.85;
      when : "!A0&A1";
    }
    leakage_power () {
      value : 118.85;
      when : "A0&!A1";
    }
    leakage_power () {
      value : 79.014;
      when : "A0&A1";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0053831;
      rise_capacitance : 0.0055155;
      fall_capacitance : 0.0052507;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0052781;
      rise_capacitance : 0.0054245;
      fall_capacitance : 0.0051317;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (Y0) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A0";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054011, 0.11576, 0.15527, 0.221, 0.33044, 0.51363, 0.81814", \
            "0.059806, 0.12478, 0.16518, 0.23089, 0.34064, 0.52435, 0.82871", \
            "0.05279, 0.11976, 0.16092, 0.22749, 0.33741, 0.51973, 0.82571", \
            "0.025856, 0.09503, 0.13664, 0.20419, 0.31534, 0.49856, 0.80244", \
            "-0.049474, 0.023612, 0.065375, 0.13268, 0.24442, 0.42919, 0.73433", \
            "-0.23914, -0.15695, -0.11471, -0.047453, 0.06389, 0.24816, 0.5544", \
            "-0.67874, -0.5809, -0.53625, -0.46873, -0.35777, -0.17331, 0.13085" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02112, 0.1022, 0.16014, 0.25554, 0.41633, 0.68421, 1.1257", \
            "0.024315, 0.10384, 0.16015, 0.25723, 0.41635, 0.68284, 1.1259", \
            "0.026781, 0.10662, 0.16276, 0.25639, 0.41461, 0.68071, 1.1256", \
            "0.032063, 0.10969, 0.16567, 0.25964, 0.41729, 0.68005, 1.1258", \
            "0.0397, 0.11316, 0.16823, 0.26272, 0.42066, 0.68439, 1.1236", \
            "0.054968, 0.12223, 0.17472, 0.26827, 0.42352, 0.68793, 1.1285", \
            "0.078437, 0.14279, 0.18913, 0.27567, 0.42915, 0.69381, 1.1338" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.38354, 0.48311, 0.53075, 0.60118, 0.71497, 0.90072, 1.2093", \
            "0.42362, 0.52241, 0.56985, 0.6409, 0.75429, 0.94026, 1.2489", \
            "0.49807, 0.59731, 0.64468, 0.71565, 0.82888, 1.015, 1.323", \
            "0.65649, 0.75689, 0.80437, 0.87529, 0.98814, 1.1742, 1.4822", \
            "0.9585, 1.0643, 1.1128, 1.1846, 1.2976, 1.4828, 1.7905", \
            "1.5135, 1.6293, 1.6802, 1.7533, 1.8672, 2.0527, 2.3604", \
            "2.5276, 2.6605, 2.717, 2.7934, 2.9093, 3.0948, 3.4023" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070723, 0.1415, 0.18751, 0.2697, 0.4128, 0.65895, 1.0752", \
            "0.071453, 0.14093, 0.18763, 0.26942, 0.4127, 0.65943, 1.0751", \
            "0.070412, 0.1409, 0.18783, 0.26937, 0.41231, 0.65843, 1.0757", \
            "0.074828, 0.14331, 0.18921, 0.2701, 0.41284, 0.65928, 1.0766", \
            "0.085233, 0.1521, 0.1965, 0.27476, 0.41598, 0.65976, 1.075", \
            "0.1039, 0.17061, 0.21234, 0.28681, 0.42426, 0.66553, 1.0775", \
            "0.13729, 0.204, 0.24183, 0.31003, 0.44079, 0.67552, 1.0843" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0016057, -0.0011276, -0.00113, -0.0011561, -0.0012, -0.001296, -0.0014364", \
            "-0.0019979, -0.0015052, -0.0014412, -0.0014186, -0.00144, -0.0015084, -0.0017088", \
            "-0.0021676, -0.0017119, -0.0016194, -0.001567, -0.001572, -0.0016236, -0.0019008", \
            "-0.0023021, -0.0019747, -0.0018674, -0.0017833, -0.00174, -0.0018048, -0.0023112", \
            "-0.0024327, -0.0022128, -0.0021154, -0.0020028, -0.0019128, -0.0018792, -0.0021348", \
            "-0.0023621, -0.0024002, -0.0023324, -0.002241, -0.0021228, -0.0020004, -0.0019224", \
            "-0.0020419, -0.0024775, -0.0024613, -0.0024109, -0.0023364, -0.002214, -0.0021072" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017975, 0.017898, 0.018051, 0.018305, 0.018338, 0.018416, 0.018372", \
            "0.01682, 0.016803, 0.016923, 0.017054, 0.017155, 0.017218, 0.01722", \
            "0.016589, 0.016527, 0.016637, 0.016761, 0.016865, 0.016928, 0.016957", \
            "0.016462, 0.016313, 0.016401, 0.016513, 0.016619, 0.016694, 0.016736", \
            "0.016521, 0.016168, 0.016218, 0.016306, 0.016405, 0.016486, 0.016545", \
            "0.017011, 0.016152, 0.016161, 0.016227, 0.016284, 0.016352, 0.016413", \
            "0.01781, 0.016354, 0.016246, 0.016196, 0.016201, 0.016246, 0.016303" \
          );
        }
      }
    }
    pin (Y1) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054811, 0.11657, 0.15639, 0.22224, 0.33212, 0.51365, 0.81938", \
            "0.06096, 0.126, 0.16642, 0.23215, 0.34171, 0.52547, 0.83018", \
            "0.054097, 0.12117, 0.1624, 0.22901, 0.33894, 0.52127, 0.82729", \
            "0.027498, 0.09673, 0.13847, 0.20607, 0.31725, 0.50052, 0.80439", \
            "-0.047546, 0.025737, 0.067619, 0.13498, 0.24685, 0.43178, 0.73693", \
            "-0.23606, -0.15398, -0.11171, -0.044404, 0.066926, 0.2515, 0.55779", \
            "-0.67507, -0.57696, -0.53227, -0.46465, -0.35389, -0.1686, 0.13518" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021344, 0.10239, 0.15986, 0.25484, 0.4155, 0.68392, 1.1257", \
            "0.024354, 0.104, 0.16025, 0.25757, 0.41531, 0.68355, 1.1253", \
            "0.026999, 0.10668, 0.16294, 0.25652, 0.41457, 0.68373, 1.1256", \
            "0.032122, 0.10989, 0.1659, 0.2599, 0.41747, 0.68018, 1.1222", \
            "0.040028, 0.11311, 0.16815, 0.26302, 0.42102, 0.68473, 1.1237", \
            "0.053563, 0.12223, 0.17488, 0.26845, 0.42416, 0.68845, 1.1287", \
            "0.077917, 0.14287, 0.18894, 0.27588, 0.43004, 0.69572, 1.1343" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.39119, 0.49137, 0.53908, 0.60994, 0.72358, 0.90926, 1.218", \
            "0.42937, 0.52894, 0.57647, 0.64755, 0.76082, 0.94698, 1.2558", \
            "0.50365, 0.60328, 0.65083, 0.72191, 0.8352, 1.0205, 1.3289", \
            "0.66185, 0.76271, 0.81028, 0.88131, 0.99431, 1.1804, 1.4882", \
            "0.96398, 1.0704, 1.1192, 1.191, 1.3042, 1.4894, 1.7971", \
            "1.5198, 1.6363, 1.6872, 1.7607, 1.8748, 2.0603, 2.3681", \
            "2.536, 2.6694, 2.7259, 2.8028, 2.9185, 3.1042, 3.4124" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072709, 0.14169, 0.18803, 0.26975, 0.41275, 0.65901, 1.0748", \
            "0.071097, 0.14198, 0.18793, 0.26978, 0.41283, 0.65942, 1.0747", \
            "0.07112, 0.14138, 0.18792, 0.2701, 0.41246, 0.6595, 1.076", \
            "0.074523, 0.14344, 0.18946, 0.27058, 0.41316, 0.65932, 1.0759", \
            "0.084982, 0.153, 0.19735, 0.27527, 0.41616, 0.65964, 1.0747", \
            "0.10426, 0.17067, 0.21252, 0.28693, 0.42431, 0.66597, 1.0775", \
            "0.13803, 0.20425, 0.24281, 0.31091, 0.44041, 0.67566, 1.0839" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0013694, -0.00087804, -0.00087936, -0.00090552, -0.0009528, -0.0010584, -0.0011808", \
            "-0.0017571, -0.001267, -0.0012005, -0.0011768, -0.0011916, -0.0012744, -0.0014592", \
            "-0.0019331, -0.001479, -0.0013866, -0.0013312, -0.0013272, -0.0014172, -0.0016608", \
            "-0.0020799, -0.0017438, -0.0016358, -0.0015541, -0.0015108, -0.0015612, -0.0021036", \
            "-0.0022118, -0.001987, -0.0018892, -0.001776, -0.0016932, -0.0016428, -0.00192", \
            "-0.0021953, -0.0021918, -0.0021182, -0.0020279, -0.00192, -0.0017796, -0.0017196", \
            "-0.0018277, -0.0022531, -0.0022388, -0.0021887, -0.002106, -0.001998, -0.0018852" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017982, 0.01786, 0.018007, 0.018259, 0.018325, 0.018395, 0.018352", \
            "0.016755, 0.016725, 0.016844, 0.016976, 0.017081, 0.017149, 0.017174", \
            "0.016498, 0.016436, 0.016544, 0.016669, 0.016776, 0.016843, 0.016877", \
            "0.016369, 0.016215, 0.016302, 0.016414, 0.016521, 0.016599, 0.016644", \
            "0.016412, 0.016063, 0.016113, 0.0162, 0.016299, 0.016383, 0.016443", \
            "0.016874, 0.016051, 0.016089, 0.016113, 0.01617, 0.016239, 0.016303", \
            "0.01767, 0.016234, 0.016126, 0.016079, 0.016085, 0.01613, 0.016188" \
          );
        }
      }
    }
  }
}
