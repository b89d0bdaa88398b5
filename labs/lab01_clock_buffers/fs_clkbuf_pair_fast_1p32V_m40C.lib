library (fs_clkbuf_pair_fast_1p32V_m40C) {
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
  operating_conditions (fs_clkbuf_pair_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_clkbuf_pair_fast_1p32V_m40C;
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
  cell (fs_clkbuf_pair) {
    area : 101.61;
    cell_footprint : "fs_clkbuf_pair";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 3461.3;
    leakage_power () {
      value : 3785.3;
      when : "!B7&!CLK";
    }
    leakage_power () {
      value : 3342;
      when : "!B7&CLK";
    }
    leakage_power () {
      value : 3714.1;
      when : "B7&!CLK";
    }
    leakage_power () {
      value : 3003.6;
      when : "B7&CLK";
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.0047795;
      rise_capacitance : 0.0048012;
      fall_capacitance : 0.0047578;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0092193;
      rise_capacitance : 0.0088709;
      fall_capacitance : 0.0095678;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLKB) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK & B7";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15993, 0.16755, 0.17166, 0.17774, 0.18713, 0.20206, 0.22638", \
            "0.18571, 0.19331, 0.19743, 0.20352, 0.21286, 0.22774, 0.2521", \
            "0.20393, 0.21155, 0.21567, 0.22173, 0.2311, 0.24598, 0.27045", \
            "0.23203, 0.23964, 0.24375, 0.24984, 0.25923, 0.27416, 0.29841", \
            "0.27495, 0.28257, 0.28668, 0.29275, 0.30214, 0.31706, 0.34143", \
            "0.34086, 0.34848, 0.35259, 0.35867, 0.36805, 0.38295, 0.40746", \
            "0.44501, 0.45261, 0.45672, 0.46281, 0.47219, 0.48713, 0.51158" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01108, 0.016926, 0.021019, 0.027843, 0.040041, 0.060831, 0.096188", \
            "0.011113, 0.016951, 0.020948, 0.028082, 0.039838, 0.060304, 0.095619", \
            "0.011058, 0.016899, 0.021093, 0.02799, 0.039761, 0.060498, 0.095313", \
            "0.011007, 0.01695, 0.021024, 0.027873, 0.040036, 0.060482, 0.095525", \
            "0.011105, 0.016985, 0.020989, 0.027919, 0.040071, 0.060387, 0.095648", \
            "0.011088, 0.01697, 0.021037, 0.027994, 0.040077, 0.06045, 0.095393", \
            "0.011085, 0.016939, 0.021052, 0.027837, 0.040029, 0.060902, 0.096157" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14315, 0.1511, 0.1555, 0.16204, 0.17209, 0.18803, 0.21403", \
            "0.16502, 0.17295, 0.17734, 0.18387, 0.1939, 0.20981, 0.23572", \
            "0.17774, 0.18568, 0.19006, 0.1966, 0.20667, 0.22253, 0.24846", \
            "0.19431, 0.20223, 0.20663, 0.21316, 0.22321, 0.23909, 0.26504", \
            "0.21305, 0.22097, 0.22536, 0.23188, 0.24197, 0.25789, 0.28382", \
            "0.22902, 0.23695, 0.24135, 0.2479, 0.25797, 0.27391, 0.29986", \
            "0.23035, 0.23829, 0.24269, 0.24921, 0.25921, 0.27507, 0.30101" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010645, 0.016842, 0.021132, 0.02832, 0.040532, 0.06137, 0.09673", \
            "0.010536, 0.01685, 0.021141, 0.028296, 0.040413, 0.061214, 0.096435", \
            "0.010588, 0.01683, 0.021106, 0.028309, 0.04046, 0.061226, 0.09666", \
            "0.010631, 0.016842, 0.021146, 0.028325, 0.040468, 0.061344, 0.096726", \
            "0.010654, 0.016875, 0.021143, 0.028292, 0.040507, 0.061312, 0.096573", \
            "0.01053, 0.016821, 0.021138, 0.028303, 0.040477, 0.061368, 0.096483", \
            "0.010593, 0.016837, 0.02109, 0.028151, 0.040305, 0.061087, 0.096623" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16817, 0.17031, 0.17104, 0.17141, 0.17238, 0.17371, 0.17425", \
            "0.16847, 0.16963, 0.17037, 0.1713, 0.17229, 0.17311, 0.17361", \
            "0.1691, 0.17029, 0.17102, 0.17196, 0.17292, 0.17377, 0.17442", \
            "0.17134, 0.17251, 0.17325, 0.17417, 0.17513, 0.17597, 0.17661", \
            "0.17745, 0.17863, 0.17936, 0.18028, 0.18125, 0.18205, 0.18262", \
            "0.19096, 0.19212, 0.19285, 0.19376, 0.19471, 0.19551, 0.1961", \
            "0.2202, 0.22138, 0.22212, 0.223, 0.22395, 0.22471, 0.22524" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17671, 0.17861, 0.17957, 0.17997, 0.181, 0.18275, 0.18283", \
            "0.17604, 0.17778, 0.17875, 0.17987, 0.18098, 0.1819, 0.18256", \
            "0.17672, 0.17845, 0.17941, 0.18053, 0.18164, 0.18257, 0.18325", \
            "0.17915, 0.18083, 0.18175, 0.18286, 0.18398, 0.18492, 0.18562", \
            "0.18502, 0.18666, 0.18759, 0.18871, 0.18986, 0.19083, 0.19155", \
            "0.19837, 0.2001, 0.20108, 0.20225, 0.20343, 0.20445, 0.2052", \
            "0.22819, 0.2298, 0.23072, 0.23179, 0.23294, 0.23387, 0.23455" \
          );
        }
      }
      timing () {
        related_pin : "B7";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16221, 0.16982, 0.17393, 0.18002, 0.18941, 0.20435, 0.22873", \
            "0.18425, 0.19187, 0.19598, 0.20206, 0.21142, 0.22632, 0.25066", \
            "0.20029, 0.20789, 0.212, 0.21809, 0.22748, 0.2424, 0.26669", \
            "0.22521, 0.23284, 0.23695, 0.24302, 0.2524, 0.26729, 0.29165", \
            "0.26424, 0.27186, 0.27597, 0.28206, 0.29144, 0.30638, 0.33081", \
            "0.3244, 0.33203, 0.33615, 0.34222, 0.35161, 0.36649, 0.39086", \
            "0.41674, 0.42436, 0.42847, 0.43456, 0.44393, 0.4588, 0.48338" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011104, 0.016974, 0.021026, 0.027977, 0.039997, 0.060798, 0.096236", \
            "0.011065, 0.016921, 0.02104, 0.028018, 0.03985, 0.060318, 0.095913", \
            "0.011157, 0.016901, 0.02098, 0.027971, 0.039834, 0.060746, 0.095366", \
            "0.011084, 0.016907, 0.021028, 0.027984, 0.039844, 0.060375, 0.095334", \
            "0.011083, 0.016969, 0.021031, 0.027913, 0.039952, 0.060543, 0.096412", \
            "0.01108, 0.016988, 0.020961, 0.027994, 0.039842, 0.060402, 0.096002", \
            "0.011108, 0.016967, 0.021023, 0.027878, 0.040192, 0.060823, 0.095719" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14543, 0.15337, 0.15778, 0.16432, 0.17438, 0.19031, 0.21628", \
            "0.16909, 0.17702, 0.18142, 0.18797, 0.19802, 0.21394, 0.23985", \
            "0.18325, 0.19119, 0.19558, 0.20214, 0.21221, 0.22811, 0.25404", \
            "0.20222, 0.21017, 0.21458, 0.22111, 0.23117, 0.24717, 0.27317", \
            "0.22478, 0.23272, 0.23712, 0.24367, 0.25376, 0.26973, 0.29577", \
            "0.24796, 0.2559, 0.26029, 0.26683, 0.27693, 0.2929, 0.31895", \
            "0.26356, 0.2715, 0.2759, 0.28244, 0.2925, 0.30844, 0.33442" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010583, 0.016816, 0.021131, 0.028307, 0.04054, 0.061341, 0.096675", \
            "0.010529, 0.016875, 0.021087, 0.028262, 0.040497, 0.061173, 0.096386", \
            "0.010553, 0.016821, 0.021128, 0.028268, 0.040471, 0.061203, 0.096701", \
            "0.010613, 0.016847, 0.021125, 0.028324, 0.040494, 0.061351, 0.096599", \
            "0.010599, 0.016841, 0.021144, 0.028262, 0.040481, 0.061338, 0.096502", \
            "0.01059, 0.01682, 0.021091, 0.028226, 0.040439, 0.061253, 0.096644", \
            "0.010616, 0.016846, 0.02116, 0.028319, 0.040533, 0.061356, 0.09671" \
          );
        }
      }
      internal_power () {
        related_pin : "B7";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.089186, 0.091107, 0.091844, 0.092532, 0.09354, 0.094587, 0.095208", \
            "0.08959, 0.090767, 0.091504, 0.092445, 0.093459, 0.094319, 0.094907", \
            "0.089758, 0.090911, 0.091649, 0.092569, 0.093566, 0.094475, 0.095168", \
            "0.090459, 0.091638, 0.092368, 0.093294, 0.094289, 0.095157, 0.095914", \
            "0.093087, 0.094257, 0.094991, 0.095918, 0.0969, 0.097783, 0.098448", \
            "0.098912, 0.1001, 0.10083, 0.10175, 0.10273, 0.10358, 0.10424", \
            "0.11194, 0.11311, 0.11385, 0.11477, 0.11573, 0.11655, 0.11716" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.097132, 0.098679, 0.099667, 0.10006, 0.10204, 0.10307, 0.10382", \
            "0.096757, 0.098502, 0.099481, 0.10065, 0.10185, 0.10287, 0.10364", \
            "0.097111, 0.098876, 0.099853, 0.10103, 0.10223, 0.10326, 0.10402", \
            "0.098331, 0.10009, 0.10108, 0.10225, 0.10345, 0.1045, 0.10523", \
            "0.10123, 0.10297, 0.10395, 0.10513, 0.10633, 0.10734, 0.1081", \
            "0.10754, 0.10933, 0.11024, 0.11144, 0.11265, 0.11367, 0.11442", \
            "0.12077, 0.12258, 0.12351, 0.12469, 0.12588, 0.12688, 0.12761" \
          );
        }
      }
    }
    pin (CLKSTA) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.098825, 0.10645, 0.11056, 0.11665, 0.12603, 0.14093, 0.1653", \
            "0.12776, 0.13539, 0.1395, 0.14559, 0.15495, 0.16988, 0.19418", \
            "0.14769, 0.15532, 0.15943, 0.16552, 0.17487, 0.18976, 0.21414", \
            "0.1777, 0.18536, 0.18948, 0.19556, 0.20495, 0.21987, 0.24417", \
            "0.22199, 0.2297, 0.23383, 0.23992, 0.2493, 0.26422, 0.28858", \
            "0.28644, 0.29426, 0.29844, 0.30456, 0.31396, 0.32886, 0.35343", \
            "0.38178, 0.38991, 0.39419, 0.40038, 0.40984, 0.42482, 0.4492" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011093, 0.016982, 0.021011, 0.027846, 0.040077, 0.060685, 0.095957", \
            "0.011059, 0.017005, 0.020987, 0.02785, 0.03977, 0.060425, 0.095263", \
            "0.011163, 0.016984, 0.021015, 0.028017, 0.03985, 0.060371, 0.095517", \
            "0.011305, 0.017135, 0.021098, 0.028003, 0.040045, 0.060349, 0.095342", \
            "0.011513, 0.017301, 0.021273, 0.028219, 0.040089, 0.06061, 0.095768", \
            "0.012084, 0.017695, 0.021705, 0.02847, 0.040137, 0.060591, 0.095801", \
            "0.013041, 0.018634, 0.022501, 0.029081, 0.040785, 0.060809, 0.096286" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099811, 0.10776, 0.11216, 0.1187, 0.12877, 0.14476, 0.17081", \
            "0.12569, 0.13365, 0.13804, 0.14458, 0.15464, 0.17058, 0.19648", \
            "0.14212, 0.15006, 0.15446, 0.16099, 0.17106, 0.187, 0.21302", \
            "0.16487, 0.17282, 0.17721, 0.18375, 0.19383, 0.20977, 0.23572", \
            "0.194, 0.20197, 0.20638, 0.21292, 0.22302, 0.23893, 0.26503", \
            "0.22814, 0.23618, 0.24061, 0.24718, 0.25729, 0.27328, 0.29933", \
            "0.26073, 0.26902, 0.27352, 0.28015, 0.29031, 0.3063, 0.33237" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01061, 0.016842, 0.021133, 0.028315, 0.04053, 0.061301, 0.096546", \
            "0.010516, 0.016863, 0.021168, 0.028254, 0.040398, 0.061326, 0.096415", \
            "0.010553, 0.016877, 0.021194, 0.028331, 0.040465, 0.061203, 0.096421", \
            "0.010721, 0.016949, 0.021202, 0.028356, 0.040488, 0.061282, 0.096759", \
            "0.010894, 0.017101, 0.021392, 0.028417, 0.040543, 0.061416, 0.096706", \
            "0.011394, 0.017455, 0.021629, 0.028665, 0.040738, 0.061447, 0.096676", \
            "0.012316, 0.01828, 0.022373, 0.029305, 0.04113, 0.061695, 0.096774" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072983, 0.074837, 0.075578, 0.076516, 0.077378, 0.078363, 0.078999", \
            "0.073146, 0.074326, 0.075074, 0.07601, 0.077047, 0.077937, 0.078619", \
            "0.073447, 0.074584, 0.075309, 0.076234, 0.077225, 0.078174, 0.078957", \
            "0.074564, 0.075613, 0.076304, 0.077184, 0.078174, 0.079081, 0.07986", \
            "0.078011, 0.078905, 0.079534, 0.080362, 0.081299, 0.082203, 0.082986", \
            "0.085344, 0.085934, 0.086484, 0.087247, 0.088135, 0.089033, 0.08986", \
            "0.10144, 0.10164, 0.10206, 0.10271, 0.10354, 0.10442, 0.1052" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.085826, 0.087747, 0.088722, 0.089897, 0.090865, 0.092106, 0.092849", \
            "0.085512, 0.087263, 0.088223, 0.089397, 0.090594, 0.091616, 0.092379", \
            "0.085946, 0.087616, 0.088575, 0.089724, 0.09091, 0.091937, 0.092713", \
            "0.087355, 0.088958, 0.089872, 0.090982, 0.092158, 0.093196, 0.093997", \
            "0.090365, 0.09182, 0.092674, 0.093757, 0.094921, 0.095988, 0.096827", \
            "0.097864, 0.099031, 0.099802, 0.10081, 0.10194, 0.10304, 0.10395", \
            "0.1139, 0.11469, 0.11535, 0.11626, 0.11734, 0.11844, 0.1194" \
          );
        }
      }
    }
  }
}
