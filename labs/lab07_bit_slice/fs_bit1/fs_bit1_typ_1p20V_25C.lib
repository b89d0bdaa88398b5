library (fs_bit1_typ_1p20V_25C) {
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
  operating_conditions (fs_bit1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_bit1_typ_1p20V_25C;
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
  cell (fs_bit1) {
    area : 217.73;
    cell_footprint : "fs_bit1";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 5.603e+07;
    leakage_power () {
      value : 439.21;
      when : "!CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 4195.4;
      when : "!CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 4185;
      when : "!CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4191;
      when : "!CLK&A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&!IQ)|(!(A0)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.013562;
      rise_capacitance : 0.013433;
      fall_capacitance : 0.013692;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0042384;
      rise_capacitance : 0.0043044;
      fall_capacitance : 0.0041724;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0055898;
      rise_capacitance : 0.0055899;
      fall_capacitance : 0.0055897;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0055912;
      rise_capacitance : 0.0055903;
      fall_capacitance : 0.0055922;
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
            "0.15857, 0.21666, 0.25647, 0.32211, 0.43169, 0.61418, 0.91792", \
            "0.19481, 0.25406, 0.29411, 0.35999, 0.46961, 0.65208, 0.95578", \
            "0.21864, 0.27872, 0.31884, 0.38466, 0.49434, 0.67686, 0.98075", \
            "0.25293, 0.31402, 0.35447, 0.42053, 0.53041, 0.71285, 1.0167", \
            "0.30214, 0.36428, 0.40513, 0.47134, 0.5814, 0.76423, 1.0678", \
            "0.38067, 0.4449, 0.48609, 0.55263, 0.66256, 0.84533, 1.1489", \
            "0.50634, 0.57684, 0.61967, 0.68746, 0.79847, 0.9811, 1.2846" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10361, 0.18431, 0.238, 0.32766, 0.48058, 0.73922, 1.1711", \
            "0.10509, 0.18459, 0.23796, 0.32761, 0.47986, 0.7374, 1.1716", \
            "0.10605, 0.18507, 0.23835, 0.32783, 0.47978, 0.73834, 1.1722", \
            "0.10734, 0.18556, 0.23888, 0.32821, 0.48023, 0.73923, 1.1691", \
            "0.1106, 0.18641, 0.2391, 0.32822, 0.48014, 0.73653, 1.1669", \
            "0.1209, 0.19137, 0.24168, 0.32861, 0.4791, 0.73788, 1.1687", \
            "0.14362, 0.20647, 0.254, 0.33677, 0.4831, 0.73483, 1.1666" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15574, 0.3202, 0.43019, 0.6124, 0.90426, 1.4001, 2.2142", \
            "0.20625, 0.3806, 0.49817, 0.68946, 1.0032, 1.5236, 2.3847", \
            "0.25004, 0.42673, 0.54608, 0.73999, 1.0587, 1.5834, 2.4565", \
            "0.32679, 0.51105, 0.63116, 0.82537, 1.1466, 1.6733, 2.5446", \
            "0.45502, 0.65956, 0.78628, 0.98446, 1.3042, 1.8269, 2.6892", \
            "0.66782, 0.91099, 1.0576, 1.2772, 1.6172, 2.15, 3.0077", \
            "1.0248, 1.3326, 1.5072, 1.7742, 2.169, 2.7611, 3.6648" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23007, 0.43213, 0.57128, 0.80122, 1.1757, 1.8185, 2.8726", \
            "0.25109, 0.46209, 0.60975, 0.85182, 1.2558, 1.9277, 3.0416", \
            "0.27009, 0.4748, 0.62214, 0.86703, 1.2756, 1.9548, 3.0843", \
            "0.31008, 0.50197, 0.64216, 0.88272, 1.2894, 1.9706, 3.1005", \
            "0.38523, 0.56798, 0.69983, 0.92218, 1.3082, 1.9717, 3.0863", \
            "0.51745, 0.70726, 0.83687, 1.0509, 1.4143, 2.0383, 3.1125", \
            "0.72808, 0.95596, 1.0949, 1.3188, 1.6813, 2.288, 3.311" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02158, 0.021366, 0.021476, 0.021856, 0.022703, 0.024281, 0.026754", \
            "0.020067, 0.019972, 0.020187, 0.020551, 0.021475, 0.022985, 0.025474", \
            "0.019733, 0.019632, 0.019963, 0.020246, 0.021132, 0.022644, 0.025127", \
            "0.019679, 0.019515, 0.020037, 0.020272, 0.021203, 0.022673, 0.024974", \
            "0.020389, 0.019866, 0.020694, 0.02084, 0.021871, 0.0232, 0.025651", \
            "0.022318, 0.02138, 0.022624, 0.022449, 0.023663, 0.024938, 0.027718", \
            "0.025681, 0.025018, 0.026407, 0.026302, 0.027514, 0.028819, 0.031519" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019574, 0.023548, 0.02595, 0.03009, 0.035925, 0.046697, 0.063376", \
            "0.019497, 0.023562, 0.026208, 0.03039, 0.036902, 0.047926, 0.065338", \
            "0.020171, 0.023979, 0.026596, 0.030832, 0.037533, 0.048298, 0.066305", \
            "0.021888, 0.025371, 0.027648, 0.031772, 0.038562, 0.049162, 0.066342", \
            "0.025311, 0.028531, 0.030456, 0.03432, 0.040506, 0.050634, 0.06774", \
            "0.031268, 0.034561, 0.036297, 0.040063, 0.045917, 0.055111, 0.070847", \
            "0.041207, 0.045312, 0.046952, 0.051114, 0.056918, 0.065949, 0.080663" \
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
            "0.22002, 0.44045, 0.59181, 0.84128, 1.2562, 1.9465, 3.0947", \
            "0.27358, 0.48937, 0.63937, 0.88746, 1.3017, 1.9911, 3.1375", \
            "0.33464, 0.54519, 0.69298, 0.93711, 1.3487, 2.0378, 3.1822", \
            "0.45873, 0.66584, 0.80961, 1.0493, 1.4545, 2.1358, 3.2774", \
            "0.69587, 0.91196, 1.0556, 1.2905, 1.6853, 2.3508, 3.4771", \
            "1.1412, 1.3823, 1.536, 1.7787, 2.1729, 2.8238, 3.9217", \
            "1.9817, 2.2658, 2.4409, 2.711, 3.1337, 3.8005, 4.8811" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34354, 0.60394, 0.78153, 1.0737, 1.5592, 2.355, 3.6776", \
            "0.35303, 0.60582, 0.7827, 1.0745, 1.5589, 2.3573, 3.6778", \
            "0.37432, 0.61633, 0.78913, 1.075, 1.5592, 2.3544, 3.6733", \
            "0.42853, 0.65445, 0.81832, 1.094, 1.5679, 2.359, 3.6786", \
            "0.54101, 0.75699, 0.90954, 1.1672, 1.6143, 2.3844, 3.6818", \
            "0.74451, 0.97201, 1.1217, 1.3685, 1.7846, 2.5036, 3.7522", \
            "1.1015, 1.3612, 1.5256, 1.7817, 2.1972, 2.8801, 4.0413" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053096, 0.071981, 0.084636, 0.10527, 0.13874, 0.19434, 0.286", \
            "0.054879, 0.072768, 0.085248, 0.10572, 0.13903, 0.1945, 0.28617", \
            "0.057719, 0.074697, 0.086807, 0.10646, 0.13958, 0.19501, 0.28623", \
            "0.064253, 0.080099, 0.091486, 0.11026, 0.14229, 0.19671, 0.28763", \
            "0.077647, 0.092759, 0.10328, 0.12087, 0.15095, 0.20295, 0.2913", \
            "0.10277, 0.11875, 0.12903, 0.14594, 0.17396, 0.22207, 0.30601", \
            "0.14892, 0.16758, 0.17901, 0.19653, 0.22456, 0.27014, 0.34743" \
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
            "0.10714, 0.21194, 0.28235, 0.39786, 0.58566, 0.89271, 1.3992", \
            "0.15406, 0.25924, 0.33019, 0.44513, 0.63322, 0.93971, 1.4444", \
            "0.19815, 0.30679, 0.3779, 0.4928, 0.68116, 0.98751, 1.4902", \
            "0.27665, 0.39664, 0.47119, 0.58819, 0.77686, 1.0842, 1.5868", \
            "0.41198, 0.55378, 0.63871, 0.76646, 0.96418, 1.2754, 1.7784", \
            "0.64658, 0.82066, 0.92328, 1.0743, 1.2993, 1.6367, 2.1569", \
            "1.0407, 1.274, 1.4023, 1.5868, 1.8655, 2.2649, 2.8494" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15139, 0.27816, 0.35839, 0.48627, 0.69092, 1.0267, 1.5798", \
            "0.16212, 0.28264, 0.3626, 0.48934, 0.69489, 1.029, 1.5795", \
            "0.1825, 0.2945, 0.37064, 0.49422, 0.69821, 1.032, 1.58", \
            "0.22679, 0.3298, 0.40039, 0.51603, 0.71113, 1.0393, 1.5847", \
            "0.30536, 0.40627, 0.47243, 0.58105, 0.76295, 1.0729, 1.6038", \
            "0.43705, 0.54223, 0.60977, 0.71876, 0.89348, 1.1859, 1.6845", \
            "0.62309, 0.76407, 0.84336, 0.95574, 1.1449, 1.4384, 1.9209" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033399, 0.03765, 0.040203, 0.044573, 0.051142, 0.061709, 0.079389", \
            "0.03399, 0.038118, 0.040819, 0.044988, 0.051653, 0.062131, 0.079447", \
            "0.035034, 0.038893, 0.04144, 0.045603, 0.052277, 0.06273, 0.079926", \
            "0.037268, 0.040905, 0.043326, 0.047199, 0.053557, 0.064101, 0.08089", \
            "0.041455, 0.044992, 0.047404, 0.051101, 0.057112, 0.067032, 0.083344", \
            "0.049152, 0.052851, 0.055169, 0.05886, 0.064782, 0.074261, 0.089763", \
            "0.061466, 0.066712, 0.069307, 0.072865, 0.079346, 0.089103, 0.10444" \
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
            "0.20675, 0.25196, 0.27528, 0.31075, 0.36757, 0.46128, 0.61517", \
            "0.24349, 0.28855, 0.31196, 0.3474, 0.40429, 0.49812, 0.65197", \
            "0.26727, 0.31247, 0.33586, 0.37125, 0.42808, 0.52124, 0.67655", \
            "0.30175, 0.34686, 0.37018, 0.40573, 0.46252, 0.55576, 0.7103", \
            "0.35106, 0.39603, 0.41933, 0.45469, 0.51167, 0.60476, 0.7596", \
            "0.43133, 0.47666, 0.50001, 0.53545, 0.59239, 0.68525, 0.84056", \
            "0.56031, 0.60712, 0.63082, 0.66651, 0.72355, 0.81666, 0.97073" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033174, 0.06896, 0.093208, 0.1349, 0.20718, 0.33144, 0.53951", \
            "0.031841, 0.068889, 0.093147, 0.13492, 0.20734, 0.33128, 0.53987", \
            "0.031856, 0.068848, 0.093162, 0.13472, 0.20746, 0.3311, 0.53985", \
            "0.032684, 0.068943, 0.093224, 0.13483, 0.20758, 0.33119, 0.53965", \
            "0.033197, 0.068894, 0.093099, 0.13489, 0.20765, 0.33208, 0.53968", \
            "0.034201, 0.069335, 0.093295, 0.13497, 0.20735, 0.33127, 0.53985", \
            "0.036817, 0.071109, 0.095047, 0.1358, 0.20788, 0.33154, 0.53951" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21808, 0.28349, 0.31312, 0.35452, 0.41591, 0.51133, 0.66529", \
            "0.27037, 0.3371, 0.36731, 0.40944, 0.47148, 0.5673, 0.7216", \
            "0.31489, 0.3821, 0.41246, 0.45476, 0.51696, 0.61307, 0.76713", \
            "0.39309, 0.46195, 0.49272, 0.53541, 0.59787, 0.69382, 0.84772", \
            "0.52417, 0.59655, 0.62808, 0.67154, 0.73452, 0.83078, 0.98504", \
            "0.74082, 0.82173, 0.85526, 0.9001, 0.96421, 1.0614, 1.2155", \
            "1.1039, 1.1937, 1.2297, 1.2793, 1.3462, 1.4444, 1.5994" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060194, 0.10104, 0.12595, 0.16733, 0.2395, 0.36618, 0.58109", \
            "0.06133, 0.10403, 0.129, 0.17019, 0.24255, 0.36819, 0.58299", \
            "0.063007, 0.10515, 0.1293, 0.17105, 0.243, 0.36718, 0.58273", \
            "0.066523, 0.10856, 0.13221, 0.17304, 0.24311, 0.36645, 0.58475", \
            "0.074043, 0.11462, 0.13745, 0.17662, 0.24654, 0.36888, 0.58157", \
            "0.084325, 0.12527, 0.14746, 0.18578, 0.25378, 0.37618, 0.58546", \
            "0.09876, 0.14109, 0.1626, 0.19824, 0.26444, 0.38008, 0.5899" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02302, 0.023654, 0.023889, 0.024165, 0.024387, 0.024587, 0.024752", \
            "0.021507, 0.022118, 0.022323, 0.02263, 0.022879, 0.02306, 0.023225", \
            "0.021173, 0.021744, 0.021898, 0.022224, 0.022488, 0.022645, 0.022795", \
            "0.021119, 0.021646, 0.021699, 0.022077, 0.022361, 0.022473, 0.022581", \
            "0.021829, 0.022206, 0.022067, 0.022565, 0.022883, 0.02289, 0.022931", \
            "0.023758, 0.023932, 0.023495, 0.024157, 0.024531, 0.024399, 0.024353", \
            "0.027121, 0.027138, 0.026677, 0.027324, 0.027689, 0.027565, 0.027527" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018134, 0.017916, 0.01799, 0.018117, 0.018239, 0.018367, 0.018376", \
            "0.018057, 0.01762, 0.017681, 0.017806, 0.0179, 0.018048, 0.018056", \
            "0.018731, 0.018151, 0.018201, 0.018316, 0.018356, 0.018503, 0.018534", \
            "0.020448, 0.019587, 0.019631, 0.019767, 0.019746, 0.019888, 0.019913", \
            "0.023871, 0.022544, 0.02258, 0.022731, 0.022513, 0.022747, 0.022608", \
            "0.029828, 0.027967, 0.028037, 0.028202, 0.027676, 0.027883, 0.027922", \
            "0.039767, 0.037539, 0.03748, 0.03761, 0.036955, 0.037009, 0.036886" \
          );
        }
      }
    }
  }
}
