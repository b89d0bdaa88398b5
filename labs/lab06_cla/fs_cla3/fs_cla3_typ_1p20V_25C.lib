library (fs_cla3_typ_1p20V_25C) {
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
  operating_conditions (fs_cla3_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_cla3_typ_1p20V_25C;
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
    cell_leakage_power : 116.67;
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&!A2";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&!A1&A2";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&!A2";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&!A0&A1&A2";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&!A2";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&!A1&A2";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&!A2";
    }
    leakage_power () {
      value : 151.42;
      when : "!CLK&A0&A1&A2";
    }
    leakage_power () {
      value : 88.849;
      when : "CLK&!A0&!A1&!A2";
    }
    leakage_power () {
      value : 88.468;
      when : "CLK&!A0&!A1&A2";
    }
    leakage_power () {
      value : 88.468;
      when : "CLK&!A0&A1&!A2";
    }
    leakage_power () {
      value : 87.697;
      when : "CLK&!A0&A1&A2";
    }
    leakage_power () {
      value : 88.468;
      when : "CLK&A0&!A1&!A2";
    }
    leakage_power () {
      value : 87.697;
      when : "CLK&A0&!A1&A2";
    }
    leakage_power () {
      value : 87.697;
      when : "CLK&A0&A1&!A2";
    }
    leakage_power () {
      value : 57.28;
      when : "CLK&A0&A1&A2";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0071629;
      rise_capacitance : 0.0071559;
      fall_capacitance : 0.0071698;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0044495;
      rise_capacitance : 0.0045031;
      fall_capacitance : 0.0043959;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0054003;
      rise_capacitance : 0.0054541;
      fall_capacitance : 0.0053465;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0048621;
      rise_capacitance : 0.0049161;
      fall_capacitance : 0.0048081;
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
            "0.044235, 0.15354, 0.22926, 0.35625, 0.57032, 0.9242, 1.5156", \
            "0.071157, 0.19193, 0.26918, 0.39781, 0.6153, 0.97507, 1.5771", \
            "0.086445, 0.22558, 0.30578, 0.43559, 0.65349, 1.0172, 1.6216", \
            "0.10323, 0.27982, 0.36958, 0.5067, 0.72747, 1.0921, 1.7", \
            "0.11155, 0.35607, 0.46737, 0.62584, 0.86397, 1.2376, 1.8473", \
            "0.084058, 0.44552, 0.597, 0.80012, 1.0848, 1.4982, 2.1323", \
            "-0.045434, 0.51442, 0.73312, 1.0191, 1.3961, 1.9063, 2.6302" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032934, 0.19107, 0.30063, 0.48325, 0.79071, 1.2918, 2.135", \
            "0.044753, 0.19677, 0.30759, 0.49018, 0.80329, 1.3157, 2.1701", \
            "0.057312, 0.20991, 0.31521, 0.49779, 0.80815, 1.3208, 2.1816", \
            "0.078968, 0.24209, 0.34393, 0.516, 0.81783, 1.3297, 2.1881", \
            "0.11788, 0.308, 0.41087, 0.57699, 0.86107, 1.3527, 2.1999", \
            "0.19004, 0.42556, 0.53984, 0.71247, 0.98949, 1.4571, 2.2632", \
            "0.3195, 0.63533, 0.77575, 0.96713, 1.2652, 1.7257, 2.498" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12297, 0.19119, 0.23257, 0.29993, 0.41124, 0.59693, 0.90462", \
            "0.14918, 0.21847, 0.26017, 0.32745, 0.43958, 0.62551, 0.93289", \
            "0.16881, 0.24004, 0.28204, 0.34954, 0.46121, 0.64699, 0.95484", \
            "0.19894, 0.2736, 0.31623, 0.38418, 0.49604, 0.68141, 0.9896", \
            "0.24012, 0.3207, 0.36427, 0.43294, 0.54524, 0.7309, 1.0391", \
            "0.29053, 0.383, 0.42873, 0.49801, 0.61115, 0.79679, 1.1051", \
            "0.34873, 0.46225, 0.51216, 0.58498, 0.69936, 0.88588, 1.1961" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034177, 0.10782, 0.16008, 0.24876, 0.3986, 0.64902, 1.0687", \
            "0.034227, 0.10803, 0.16035, 0.24884, 0.39881, 0.65003, 1.0686", \
            "0.035475, 0.1087, 0.1607, 0.2485, 0.39859, 0.64968, 1.069", \
            "0.037484, 0.11029, 0.16166, 0.24903, 0.39808, 0.64819, 1.0666", \
            "0.043196, 0.11374, 0.16373, 0.25024, 0.39859, 0.64828, 1.0655", \
            "0.054855, 0.12338, 0.17096, 0.25359, 0.39973, 0.64845, 1.0663", \
            "0.074184, 0.14196, 0.18656, 0.26448, 0.40598, 0.65171, 1.0672" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012611, 0.012469, 0.012301, 0.012143, 0.011711, 0.011921, 0.011918", \
            "0.012465, 0.012327, 0.012156, 0.011997, 0.01158, 0.011761, 0.011771", \
            "0.012427, 0.012298, 0.012125, 0.011946, 0.011546, 0.011711, 0.011729", \
            "0.012418, 0.012278, 0.012108, 0.011938, 0.011508, 0.011654, 0.011688", \
            "0.012464, 0.012287, 0.012122, 0.011959, 0.011764, 0.011501, 0.01162", \
            "0.012605, 0.012324, 0.012138, 0.011974, 0.01188, 0.011797, 0.011629", \
            "0.012732, 0.012393, 0.012174, 0.011993, 0.011873, 0.011813, 0.011765" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019413, 0.01863, 0.01864, 0.018675, 0.018724, 0.018777, 0.01884", \
            "0.018746, 0.018017, 0.018102, 0.018191, 0.018286, 0.018375, 0.018458", \
            "0.018375, 0.017705, 0.017833, 0.01795, 0.018078, 0.018177, 0.01827", \
            "0.018051, 0.017408, 0.017576, 0.01772, 0.01789, 0.018008, 0.018103", \
            "0.01809, 0.01739, 0.017583, 0.017729, 0.017944, 0.018078, 0.018173", \
            "0.019161, 0.018283, 0.018487, 0.018616, 0.018879, 0.01904, 0.019136", \
            "0.02246, 0.021388, 0.021518, 0.021614, 0.021892, 0.022062, 0.022178" \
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
            "0.1131, 0.18184, 0.22323, 0.2904, 0.40191, 0.5874, 0.89462", \
            "0.14458, 0.21379, 0.25523, 0.32214, 0.43385, 0.61895, 0.92749", \
            "0.16799, 0.23828, 0.27997, 0.34704, 0.45826, 0.64366, 0.95211", \
            "0.20135, 0.2733, 0.31533, 0.38279, 0.49427, 0.67928, 0.98693", \
            "0.2395, 0.31521, 0.35767, 0.42544, 0.53692, 0.72217, 1.0302", \
            "0.26243, 0.34805, 0.39164, 0.45919, 0.57062, 0.75537, 1.064", \
            "0.21576, 0.32236, 0.3697, 0.4391, 0.55108, 0.73661, 1.0444" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033459, 0.10774, 0.16001, 0.24874, 0.39837, 0.64992, 1.0687", \
            "0.033659, 0.10777, 0.16022, 0.2487, 0.39888, 0.64992, 1.0674", \
            "0.035956, 0.10889, 0.16099, 0.24879, 0.39896, 0.64991, 1.0682", \
            "0.03938, 0.11106, 0.16276, 0.25023, 0.39913, 0.64954, 1.0678", \
            "0.048113, 0.1152, 0.16581, 0.25223, 0.40106, 0.65036, 1.0668", \
            "0.062171, 0.12688, 0.17303, 0.25666, 0.40363, 0.65368, 1.0692", \
            "0.088382, 0.15333, 0.19396, 0.26926, 0.40894, 0.65561, 1.0731" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012947, 0.013292, 0.013309, 0.013341, 0.013372, 0.013398, 0.013427", \
            "0.01289, 0.013237, 0.013296, 0.013326, 0.013368, 0.013397, 0.013433", \
            "0.012842, 0.013204, 0.013273, 0.013302, 0.013357, 0.013389, 0.013432", \
            "0.012801, 0.013164, 0.013237, 0.013257, 0.013338, 0.013377, 0.013432", \
            "0.012798, 0.013146, 0.013211, 0.013197, 0.013314, 0.013362, 0.013444", \
            "0.012911, 0.013194, 0.013227, 0.013144, 0.013308, 0.013368, 0.013489", \
            "0.013369, 0.01335, 0.01331, 0.013172, 0.013301, 0.013343, 0.013468" \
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
            "0.1131, 0.18185, 0.22329, 0.29041, 0.40199, 0.58746, 0.89441", \
            "0.1446, 0.21381, 0.25525, 0.32219, 0.43377, 0.61861, 0.92751", \
            "0.16803, 0.23832, 0.28001, 0.34709, 0.45832, 0.64332, 0.95214", \
            "0.20138, 0.27331, 0.31536, 0.3828, 0.49425, 0.67922, 0.98691", \
            "0.23958, 0.31525, 0.35773, 0.42548, 0.53736, 0.72252, 1.0305", \
            "0.26247, 0.34808, 0.39167, 0.45922, 0.57065, 0.75541, 1.0641", \
            "0.2158, 0.3224, 0.36974, 0.43914, 0.55112, 0.73665, 1.0444" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033342, 0.10772, 0.15997, 0.24874, 0.39841, 0.65007, 1.0686", \
            "0.033641, 0.10777, 0.16014, 0.24879, 0.39871, 0.64982, 1.0678", \
            "0.035949, 0.10888, 0.16099, 0.24879, 0.39844, 0.64985, 1.0686", \
            "0.039389, 0.11108, 0.16276, 0.25021, 0.39913, 0.64933, 1.0681", \
            "0.047965, 0.11523, 0.16582, 0.25222, 0.40095, 0.65027, 1.0669", \
            "0.062164, 0.12688, 0.17303, 0.25666, 0.40364, 0.65369, 1.0692", \
            "0.088389, 0.15333, 0.19396, 0.26926, 0.40894, 0.65561, 1.0731" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012966, 0.013298, 0.013319, 0.013352, 0.013382, 0.013408, 0.013437", \
            "0.012898, 0.013247, 0.013305, 0.013337, 0.013377, 0.013407, 0.013444", \
            "0.012852, 0.013215, 0.013284, 0.013313, 0.013368, 0.0134, 0.013445", \
            "0.012816, 0.013177, 0.01325, 0.013271, 0.013349, 0.013387, 0.01344", \
            "0.012814, 0.013163, 0.013227, 0.013212, 0.01333, 0.013378, 0.013461", \
            "0.01292, 0.013203, 0.013237, 0.013154, 0.013318, 0.013377, 0.013499", \
            "0.013378, 0.013359, 0.01332, 0.013181, 0.01331, 0.013353, 0.013478" \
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
            "0.11313, 0.18188, 0.22331, 0.29043, 0.40201, 0.58747, 0.89442", \
            "0.14464, 0.21385, 0.25529, 0.32222, 0.4338, 0.61864, 0.92753", \
            "0.16808, 0.23837, 0.28005, 0.34713, 0.45836, 0.64336, 0.95217", \
            "0.20145, 0.27337, 0.31542, 0.38286, 0.49431, 0.67927, 0.98695", \
            "0.23966, 0.31533, 0.3578, 0.42555, 0.53744, 0.72256, 1.0305", \
            "0.26259, 0.3482, 0.39179, 0.45934, 0.57076, 0.75553, 1.0642", \
            "0.21598, 0.32256, 0.36989, 0.4393, 0.55127, 0.7368, 1.0446" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033342, 0.10772, 0.15998, 0.24874, 0.39841, 0.65007, 1.0686", \
            "0.033643, 0.10778, 0.16014, 0.2488, 0.39871, 0.64982, 1.0678", \
            "0.035946, 0.10889, 0.16099, 0.24879, 0.39844, 0.64985, 1.0686", \
            "0.039385, 0.11108, 0.16276, 0.2502, 0.39913, 0.64934, 1.0685", \
            "0.047985, 0.11522, 0.16582, 0.25222, 0.40092, 0.65035, 1.0668", \
            "0.062134, 0.12688, 0.17304, 0.25666, 0.40364, 0.65368, 1.0691", \
            "0.088413, 0.15333, 0.19396, 0.26927, 0.40895, 0.65561, 1.0731" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013275, 0.013605, 0.013626, 0.013657, 0.013687, 0.013713, 0.013742", \
            "0.013208, 0.013555, 0.013613, 0.013644, 0.013683, 0.013712, 0.013749", \
            "0.013162, 0.013523, 0.013591, 0.013619, 0.013674, 0.013706, 0.01375", \
            "0.013125, 0.013484, 0.013557, 0.013578, 0.013656, 0.013693, 0.013746", \
            "0.013122, 0.013471, 0.013534, 0.013519, 0.013637, 0.013684, 0.013766", \
            "0.013228, 0.013511, 0.013544, 0.013461, 0.013625, 0.013683, 0.013805", \
            "0.013685, 0.013666, 0.013626, 0.013488, 0.013617, 0.01366, 0.013784" \
          );
        }
      }
    }
  }
}
