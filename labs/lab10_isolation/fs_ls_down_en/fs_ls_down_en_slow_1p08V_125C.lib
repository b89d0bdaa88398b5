library (fs_ls_down_en_slow_1p08V_125C) {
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
  operating_conditions (fs_ls_down_en_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_ls_down_en_slow_1p08V_125C;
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
      value : 1411.5;
      when : "!A&ISO";
    }
    leakage_power () {
      value : 962.07;
      when : "A&!ISO";
    }
    leakage_power () {
      value : 1664.7;
      when : "A&ISO";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004645;
      rise_capacitance : 0.0047207;
      fall_capacitance : 0.0045693;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.0039041;
      rise_capacitance : 0.0041073;
      fall_capacitance : 0.0037008;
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
            "0.26064, 0.31456, 0.34651, 0.39851, 0.48531, 0.62912, 0.86687", \
            "0.27722, 0.33139, 0.36327, 0.41539, 0.50132, 0.64468, 0.88479", \
            "0.2809, 0.33512, 0.36694, 0.41864, 0.50469, 0.64809, 0.88901", \
            "0.27204, 0.32621, 0.358, 0.40987, 0.49584, 0.63899, 0.87725", \
            "0.22749, 0.28153, 0.31348, 0.36519, 0.4513, 0.59433, 0.83261", \
            "0.094109, 0.14814, 0.18003, 0.23177, 0.31864, 0.4611, 0.69935", \
            "-0.24926, -0.19496, -0.16305, -0.11122, -0.02451, 0.11858, 0.35898" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03006, 0.086614, 0.13043, 0.20375, 0.32597, 0.53222, 0.87877", \
            "0.030064, 0.086899, 0.13026, 0.20344, 0.32759, 0.53444, 0.8776", \
            "0.030531, 0.086602, 0.12937, 0.20212, 0.32682, 0.53348, 0.87521", \
            "0.031048, 0.086869, 0.12963, 0.20237, 0.32443, 0.52884, 0.87715", \
            "0.03073, 0.087177, 0.13009, 0.20219, 0.32506, 0.53015, 0.87033", \
            "0.030446, 0.08705, 0.12992, 0.20294, 0.32501, 0.52942, 0.87062", \
            "0.031986, 0.087272, 0.13061, 0.20224, 0.32567, 0.53256, 0.87518" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.82403, 0.88295, 0.91783, 0.97451, 1.0687, 1.224, 1.4821", \
            "0.82805, 0.88689, 0.92182, 0.97832, 1.0722, 1.2283, 1.485", \
            "0.88992, 0.94877, 0.98369, 1.0402, 1.134, 1.2902, 1.5467", \
            "1.0419, 1.1007, 1.1356, 1.1923, 1.286, 1.4421, 1.6999", \
            "1.358, 1.4169, 1.4518, 1.508, 1.6015, 1.7565, 2.0145", \
            "1.9545, 2.0134, 2.0483, 2.1048, 2.1986, 2.3534, 2.6114", \
            "3.0432, 3.1023, 3.1374, 3.1936, 3.2871, 3.4432, 3.7005" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029937, 0.089552, 0.13353, 0.20727, 0.33214, 0.54064, 0.88853", \
            "0.029933, 0.089504, 0.13347, 0.20747, 0.33225, 0.5409, 0.88917", \
            "0.029937, 0.089505, 0.13346, 0.20749, 0.33223, 0.54082, 0.88917", \
            "0.029989, 0.089562, 0.13351, 0.2072, 0.33223, 0.54123, 0.88897", \
            "0.029833, 0.089601, 0.1334, 0.20713, 0.33185, 0.54002, 0.88889", \
            "0.029816, 0.089694, 0.13347, 0.20729, 0.3322, 0.54107, 0.88751", \
            "0.031349, 0.090109, 0.13372, 0.20749, 0.33225, 0.54135, 0.8881" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011374, 0.011929, 0.012063, 0.012261, 0.012232, 0.012235, 0.011993", \
            "0.011101, 0.011653, 0.01179, 0.011896, 0.011965, 0.011983, 0.011672", \
            "0.010968, 0.011533, 0.011675, 0.011775, 0.011834, 0.011848, 0.011399", \
            "0.010823, 0.011364, 0.011509, 0.011627, 0.011705, 0.0117, 0.010891", \
            "0.010652, 0.011192, 0.011334, 0.011453, 0.01156, 0.011608, 0.011425", \
            "0.010484, 0.011011, 0.011151, 0.011259, 0.011362, 0.011466, 0.011527", \
            "0.010353, 0.010861, 0.011002, 0.011118, 0.011204, 0.011272, 0.011353" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025414, 0.026085, 0.02622, 0.026384, 0.026438, 0.026642, 0.026637", \
            "0.024488, 0.025145, 0.025305, 0.025446, 0.02557, 0.025646, 0.025697", \
            "0.024175, 0.024878, 0.025042, 0.025174, 0.025209, 0.025288, 0.025408", \
            "0.023955, 0.024616, 0.024772, 0.024903, 0.025004, 0.025086, 0.025131", \
            "0.023841, 0.024485, 0.024643, 0.024777, 0.02488, 0.024955, 0.025012", \
            "0.023849, 0.02447, 0.024629, 0.024764, 0.024869, 0.024946, 0.025005", \
            "0.024076, 0.02466, 0.024823, 0.024965, 0.025075, 0.025157, 0.025219" \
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
            "0.20249, 0.25656, 0.28862, 0.3405, 0.42704, 0.57113, 0.81013", \
            "0.23397, 0.28806, 0.32008, 0.3722, 0.45833, 0.60197, 0.84028", \
            "0.26137, 0.31559, 0.34745, 0.39924, 0.48535, 0.62853, 0.86977", \
            "0.30414, 0.35858, 0.39054, 0.44225, 0.52834, 0.67148, 0.90982", \
            "0.36545, 0.42054, 0.45247, 0.50438, 0.5903, 0.7335, 0.97182", \
            "0.44781, 0.5042, 0.53601, 0.5881, 0.67409, 0.81776, 1.0561", \
            "0.55054, 0.61069, 0.64269, 0.69454, 0.78114, 0.92355, 1.1632" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031055, 0.087112, 0.13052, 0.20299, 0.3271, 0.53247, 0.87744", \
            "0.030014, 0.087038, 0.1302, 0.20307, 0.32757, 0.53404, 0.87877", \
            "0.030595, 0.087007, 0.12948, 0.20191, 0.32703, 0.53312, 0.87386", \
            "0.031728, 0.087181, 0.13049, 0.20204, 0.32434, 0.52896, 0.87302", \
            "0.032992, 0.087707, 0.13075, 0.20294, 0.3248, 0.52947, 0.87064", \
            "0.03701, 0.089095, 0.13098, 0.203, 0.32692, 0.53079, 0.87056", \
            "0.043266, 0.092964, 0.13337, 0.20426, 0.3264, 0.53395, 0.87645" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14884, 0.20749, 0.24238, 0.29899, 0.39275, 0.54804, 0.80577", \
            "0.18657, 0.24527, 0.28003, 0.33649, 0.43045, 0.58584, 0.84407", \
            "0.21637, 0.27507, 0.30988, 0.36611, 0.45949, 0.61493, 0.8741", \
            "0.26339, 0.3222, 0.35692, 0.41328, 0.50667, 0.6617, 0.91979", \
            "0.33364, 0.39262, 0.42759, 0.48378, 0.57722, 0.73235, 0.99042", \
            "0.43342, 0.49357, 0.52864, 0.58494, 0.67853, 0.83399, 1.0918", \
            "0.57022, 0.63331, 0.66862, 0.72514, 0.81842, 0.9735, 1.2327" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028392, 0.089036, 0.1332, 0.20717, 0.33241, 0.54068, 0.88932", \
            "0.027801, 0.089044, 0.13316, 0.20726, 0.33239, 0.54079, 0.88898", \
            "0.028581, 0.089125, 0.13297, 0.20687, 0.33206, 0.54081, 0.88907", \
            "0.028973, 0.089344, 0.13318, 0.20709, 0.3318, 0.53969, 0.8882", \
            "0.029976, 0.089849, 0.13361, 0.20729, 0.33184, 0.54002, 0.8874", \
            "0.034046, 0.091138, 0.13439, 0.20758, 0.33226, 0.54092, 0.88768", \
            "0.039387, 0.094613, 0.13661, 0.20915, 0.33289, 0.541, 0.88836" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016565, 0.017101, 0.017257, 0.017362, 0.017441, 0.017481, 0.01708", \
            "0.016271, 0.016816, 0.016952, 0.017062, 0.017141, 0.017176, 0.016904", \
            "0.01621, 0.01674, 0.01688, 0.016988, 0.017066, 0.017088, 0.016358", \
            "0.016201, 0.016716, 0.016865, 0.016996, 0.017089, 0.017101, 0.016265", \
            "0.016442, 0.01689, 0.01703, 0.017156, 0.017304, 0.017394, 0.017173", \
            "0.017122, 0.017448, 0.017586, 0.017718, 0.017848, 0.017996, 0.018126", \
            "0.018674, 0.018985, 0.019111, 0.019247, 0.019371, 0.0195, 0.019645" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0098609, 0.01068, 0.010824, 0.010917, 0.011002, 0.011046, 0.011077", \
            "0.0094623, 0.010213, 0.010357, 0.010465, 0.01054, 0.010594, 0.010635", \
            "0.0093212, 0.010055, 0.010203, 0.010315, 0.010395, 0.010453, 0.010497", \
            "0.0092961, 0.0099805, 0.010132, 0.010253, 0.010341, 0.010405, 0.010453", \
            "0.0094778, 0.010105, 0.010266, 0.010402, 0.010505, 0.01058, 0.010636", \
            "0.010176, 0.010713, 0.010881, 0.011032, 0.011155, 0.011247, 0.011315", \
            "0.011819, 0.012221, 0.012387, 0.01255, 0.012692, 0.012804, 0.012889" \
          );
        }
      }
    }
  }
}
