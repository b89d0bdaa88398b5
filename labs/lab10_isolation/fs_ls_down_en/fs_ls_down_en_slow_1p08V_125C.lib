library (forge_slices_slow_1p08V_125C) {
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
  operating_conditions (forge_slices_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : forge_slices_slow_1p08V_125C;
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
  voltage_map (VDDH, 3);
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
    cell_leakage_power : 1466.4;
    leakage_power () {
      value : 1827.5;
      when : "!A&!ISO";
    }
    leakage_power () {
      value : 1411.4;
      when : "!A&ISO";
    }
    leakage_power () {
      value : 962.06;
      when : "A&!ISO";
    }
    leakage_power () {
      value : 1664.7;
      when : "A&ISO";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0050429;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.0048478;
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
            "0.25661, 0.31068, 0.34251, 0.39425, 0.48033, 0.62344, 0.86175", \
            "0.27562, 0.32968, 0.36153, 0.41327, 0.49934, 0.64245, 0.88075", \
            "0.2799, 0.33396, 0.36581, 0.41755, 0.50363, 0.64674, 0.88504", \
            "0.26758, 0.32167, 0.35353, 0.40528, 0.49136, 0.63446, 0.87276", \
            "0.21541, 0.26952, 0.30137, 0.35312, 0.4392, 0.5823, 0.82061", \
            "0.066111, 0.12026, 0.15211, 0.20386, 0.28994, 0.43306, 0.67136", \
            "-0.30575, -0.25146, -0.21961, -0.16786, -0.081769, 0.061351, 0.29966" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029733, 0.086456, 0.12929, 0.20161, 0.32406, 0.52865, 0.86978", \
            "0.029788, 0.086477, 0.12929, 0.20172, 0.32413, 0.5287, 0.8698", \
            "0.029811, 0.08649, 0.12929, 0.20172, 0.32413, 0.5287, 0.8698", \
            "0.029729, 0.086562, 0.12933, 0.20175, 0.32415, 0.5287, 0.86981", \
            "0.029979, 0.086566, 0.12931, 0.20174, 0.32414, 0.52869, 0.86981", \
            "0.030083, 0.086629, 0.12935, 0.20176, 0.32415, 0.5287, 0.86979", \
            "0.030505, 0.086782, 0.12941, 0.20179, 0.32416, 0.5287, 0.8698" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.7996, 0.85846, 0.89329, 0.94958, 1.043, 1.198, 1.4558", \
            "0.77235, 0.83122, 0.86604, 0.92233, 1.0157, 1.1708, 1.4287", \
            "0.80514, 0.86402, 0.89884, 0.95513, 1.0485, 1.2036, 1.4616", \
            "0.89937, 0.95824, 0.99306, 1.0494, 1.1427, 1.2978, 1.5559", \
            "1.1115, 1.1704, 1.2052, 1.2615, 1.3549, 1.51, 1.768", \
            "1.5531, 1.612, 1.6468, 1.7031, 1.7965, 1.9515, 2.2096", \
            "2.4492, 2.5081, 2.5429, 2.5992, 2.6926, 2.8477, 3.1057" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028805, 0.089362, 0.13315, 0.20688, 0.33142, 0.53956, 0.8866", \
            "0.028758, 0.089331, 0.13314, 0.20686, 0.33143, 0.53955, 0.8866", \
            "0.028854, 0.089343, 0.13316, 0.20685, 0.33142, 0.53957, 0.8866", \
            "0.02885, 0.08935, 0.13317, 0.20686, 0.33142, 0.53957, 0.8866", \
            "0.028735, 0.08935, 0.13315, 0.20686, 0.33143, 0.53957, 0.88661", \
            "0.028849, 0.089329, 0.13317, 0.20685, 0.33142, 0.53957, 0.88661", \
            "0.028847, 0.089353, 0.13317, 0.20686, 0.33141, 0.53957, 0.88661" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011315, 0.011871, 0.012005, 0.012104, 0.012175, 0.012216, 0.011535", \
            "0.011076, 0.011632, 0.011767, 0.011871, 0.01194, 0.01198, 0.011577", \
            "0.010972, 0.011524, 0.011659, 0.011764, 0.011835, 0.011876, 0.01165", \
            "0.010825, 0.011377, 0.011512, 0.011618, 0.011689, 0.011732, 0.011676", \
            "0.010656, 0.011201, 0.011337, 0.011444, 0.011518, 0.011565, 0.011582", \
            "0.010458, 0.010997, 0.011132, 0.011239, 0.011313, 0.011359, 0.011389", \
            "0.010275, 0.010799, 0.010934, 0.011045, 0.011124, 0.011173, 0.011202" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025229, 0.025888, 0.026044, 0.026168, 0.026258, 0.026319, 0.026958", \
            "0.024239, 0.024898, 0.025054, 0.025178, 0.025269, 0.025328, 0.025737", \
            "0.023998, 0.024657, 0.024812, 0.024936, 0.025027, 0.025086, 0.025346", \
            "0.023798, 0.024457, 0.024612, 0.024737, 0.024827, 0.024886, 0.024996", \
            "0.02366, 0.02432, 0.024475, 0.024599, 0.02469, 0.024749, 0.024791", \
            "0.023564, 0.024224, 0.024379, 0.024503, 0.024594, 0.024653, 0.024688", \
            "0.023503, 0.024162, 0.024317, 0.024441, 0.024532, 0.024591, 0.024626" \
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
            "0.20001, 0.25408, 0.28595, 0.33771, 0.42381, 0.56695, 0.80505", \
            "0.2267, 0.28076, 0.31261, 0.36438, 0.45048, 0.59362, 0.83186", \
            "0.2558, 0.30985, 0.3417, 0.39347, 0.47957, 0.62271, 0.86102", \
            "0.30618, 0.36044, 0.39229, 0.44406, 0.53016, 0.67331, 0.91165", \
            "0.37349, 0.42846, 0.46036, 0.51212, 0.59824, 0.74138, 0.97971", \
            "0.46163, 0.51822, 0.55012, 0.60187, 0.68791, 0.83104, 1.0694", \
            "0.56991, 0.63071, 0.66282, 0.71451, 0.80044, 0.94342, 1.1817" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029772, 0.086487, 0.12929, 0.20172, 0.32413, 0.52869, 0.86979", \
            "0.029728, 0.08646, 0.12932, 0.20172, 0.32414, 0.52869, 0.86981", \
            "0.029792, 0.086465, 0.12932, 0.20172, 0.32413, 0.52869, 0.86981", \
            "0.030626, 0.086728, 0.12943, 0.20177, 0.32415, 0.52869, 0.86981", \
            "0.032299, 0.087545, 0.12992, 0.20206, 0.32429, 0.52877, 0.86982", \
            "0.035912, 0.089061, 0.13078, 0.20242, 0.32443, 0.52882, 0.86989", \
            "0.04338, 0.093072, 0.1332, 0.20361, 0.32492, 0.52893, 0.8699" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14588, 0.20467, 0.23942, 0.29565, 0.38898, 0.54402, 0.80207", \
            "0.18011, 0.23883, 0.27359, 0.32981, 0.42315, 0.57819, 0.83625", \
            "0.21337, 0.27202, 0.30679, 0.36303, 0.45638, 0.61143, 0.8695", \
            "0.26651, 0.32521, 0.36, 0.41627, 0.50965, 0.66472, 0.9228", \
            "0.34364, 0.40264, 0.43749, 0.49381, 0.58724, 0.74234, 1.0005", \
            "0.45157, 0.51186, 0.54681, 0.60314, 0.69657, 0.8517, 1.1099", \
            "0.5979, 0.66162, 0.69693, 0.75337, 0.8467, 1.0017, 1.2598" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027635, 0.088875, 0.13291, 0.20678, 0.33139, 0.53954, 0.88658", \
            "0.027622, 0.088898, 0.13292, 0.2068, 0.33141, 0.53956, 0.8866", \
            "0.027586, 0.088914, 0.13291, 0.2068, 0.33142, 0.53956, 0.8866", \
            "0.028053, 0.089059, 0.13299, 0.20682, 0.33142, 0.53956, 0.8866", \
            "0.029277, 0.08957, 0.13328, 0.20697, 0.33148, 0.53959, 0.8866", \
            "0.032786, 0.090998, 0.13412, 0.20732, 0.33155, 0.53962, 0.88665", \
            "0.040079, 0.095064, 0.13679, 0.2088, 0.33217, 0.53973, 0.88667" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016518, 0.017077, 0.017215, 0.017325, 0.017404, 0.017456, 0.016815", \
            "0.016219, 0.016775, 0.016911, 0.017019, 0.017097, 0.017151, 0.016786", \
            "0.016131, 0.016678, 0.016813, 0.016923, 0.017002, 0.017058, 0.01685", \
            "0.016131, 0.016649, 0.016787, 0.016902, 0.016989, 0.01705, 0.017001", \
            "0.016366, 0.016834, 0.016971, 0.017092, 0.017188, 0.017257, 0.017293", \
            "0.017078, 0.017475, 0.017609, 0.017737, 0.017845, 0.017927, 0.017986", \
            "0.01884, 0.019138, 0.019263, 0.019393, 0.019513, 0.019608, 0.019681" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0099434, 0.01072, 0.010859, 0.01096, 0.011029, 0.011074, 0.0111", \
            "0.0094977, 0.01026, 0.010399, 0.0105, 0.010571, 0.010618, 0.010647", \
            "0.0093448, 0.010085, 0.010227, 0.010333, 0.010407, 0.010457, 0.01049", \
            "0.0092972, 0.0099991, 0.010151, 0.010269, 0.010354, 0.010411, 0.01045", \
            "0.0095041, 0.010137, 0.0103, 0.010435, 0.010537, 0.010608, 0.010656", \
            "0.010227, 0.01077, 0.010938, 0.011092, 0.011215, 0.011307, 0.011369", \
            "0.01205, 0.012469, 0.012633, 0.012798, 0.012943, 0.013055, 0.013135" \
          );
        }
      }
    }
  }
}
