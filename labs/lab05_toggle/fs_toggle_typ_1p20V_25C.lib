library (fs_toggle_typ_1p20V_25C) {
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
  operating_conditions (fs_toggle_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_toggle_typ_1p20V_25C;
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
  cell (fs_toggle) {
    area : 101.61;
    cell_footprint : "fs_toggle";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 4.7446e+07;
    leakage_power () {
      value : 307.14;
      when : "!CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 302.78;
      when : "!CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 302.78;
      when : "!CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 317.42;
      when : "!CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 306.98;
      when : "!CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 312.99;
      when : "!CLK&CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 252.3;
      when : "CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4242e+08;
      when : "CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 380.37;
      when : "CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4663.4;
      when : "CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 9.4252e+07;
      when : "CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4746e+08;
      when : "CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.2355e+07;
      when : "CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7498e+07;
      when : "CLK&CI&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(CI&!IQ)|(!CI&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0091419;
      rise_capacitance : 0.0092507;
      fall_capacitance : 0.0090331;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.005666;
      rise_capacitance : 0.0057178;
      fall_capacitance : 0.0056142;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0046488;
      rise_capacitance : 0.0046488;
      fall_capacitance : 0.0046487;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0037667;
      rise_capacitance : 0.0037658;
      fall_capacitance : 0.0037677;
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
            "0.16115, 0.21969, 0.25945, 0.32494, 0.43448, 0.6167, 0.92027", \
            "0.1932, 0.25253, 0.29252, 0.35834, 0.4679, 0.65021, 0.95372", \
            "0.21638, 0.27648, 0.31651, 0.38225, 0.49186, 0.67428, 0.97788", \
            "0.25034, 0.31146, 0.35197, 0.41793, 0.52772, 0.71001, 1.0136", \
            "0.29933, 0.36156, 0.40235, 0.46857, 0.57856, 0.76126, 1.0647", \
            "0.37524, 0.44007, 0.48123, 0.5478, 0.65775, 0.84028, 1.1438", \
            "0.49735, 0.56893, 0.6119, 0.67984, 0.79079, 0.97368, 1.2771" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10057, 0.17992, 0.23328, 0.3227, 0.47427, 0.73136, 1.1629", \
            "0.10153, 0.18013, 0.23351, 0.32271, 0.47477, 0.73265, 1.1657", \
            "0.10238, 0.18048, 0.23373, 0.32312, 0.47578, 0.7315, 1.1637", \
            "0.10357, 0.18094, 0.23413, 0.32334, 0.47525, 0.73419, 1.165", \
            "0.10654, 0.18172, 0.23432, 0.3234, 0.47484, 0.73071, 1.1597", \
            "0.11699, 0.18678, 0.23688, 0.32367, 0.4739, 0.73178, 1.1605", \
            "0.13898, 0.20224, 0.24957, 0.33186, 0.47739, 0.72941, 1.1592" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15964, 0.34079, 0.46298, 0.66158, 0.98448, 1.5276, 2.42", \
            "0.20117, 0.38522, 0.50928, 0.71139, 1.0419, 1.591, 2.4992", \
            "0.24143, 0.42605, 0.55088, 0.75348, 1.0869, 1.6358, 2.5483", \
            "0.3149, 0.50666, 0.63198, 0.83481, 1.1713, 1.722, 2.6329", \
            "0.44084, 0.65391, 0.78656, 0.99454, 1.3317, 1.8844, 2.7962", \
            "0.65096, 0.90265, 1.0546, 1.2836, 1.6396, 2.2028, 3.1136", \
            "1.0008, 1.315, 1.494, 1.7684, 2.1751, 2.7894, 3.7355" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23541, 0.4531, 0.60351, 0.84991, 1.2536, 1.943, 3.0743", \
            "0.2468, 0.46513, 0.6175, 0.8687, 1.2851, 1.9805, 3.1309", \
            "0.26283, 0.47359, 0.62501, 0.8766, 1.2986, 1.9914, 3.1494", \
            "0.30215, 0.49952, 0.64425, 0.89076, 1.3099, 2.0093, 3.1687", \
            "0.37771, 0.56781, 0.70498, 0.93799, 1.3411, 2.0285, 3.1887", \
            "0.50915, 0.70543, 0.84062, 1.0657, 1.4461, 2.1021, 3.2312", \
            "0.71428, 0.94744, 1.0886, 1.3206, 1.6963, 2.3288, 3.4" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024497, 0.024306, 0.024442, 0.024814, 0.025652, 0.027277, 0.029808", \
            "0.023513, 0.023487, 0.023618, 0.024026, 0.02493, 0.026594, 0.029076", \
            "0.023245, 0.023306, 0.023466, 0.02385, 0.024713, 0.026332, 0.028812", \
            "0.023092, 0.023253, 0.023454, 0.023876, 0.02473, 0.026311, 0.02869", \
            "0.023494, 0.02362, 0.023818, 0.024341, 0.025218, 0.02677, 0.029484", \
            "0.025007, 0.025149, 0.025314, 0.025751, 0.026683, 0.028322, 0.031417", \
            "0.028267, 0.0288, 0.029081, 0.029574, 0.030472, 0.032117, 0.035131" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023233, 0.02751, 0.030196, 0.03452, 0.040971, 0.052514, 0.070597", \
            "0.023511, 0.027747, 0.030473, 0.034842, 0.041588, 0.053023, 0.071196", \
            "0.024212, 0.028175, 0.030948, 0.03528, 0.04216, 0.053298, 0.071833", \
            "0.025844, 0.029481, 0.031997, 0.036155, 0.043147, 0.054162, 0.071893", \
            "0.029045, 0.03249, 0.034802, 0.038632, 0.045067, 0.055821, 0.073495", \
            "0.034784, 0.038242, 0.040601, 0.044212, 0.050221, 0.060266, 0.076989", \
            "0.044557, 0.048766, 0.050997, 0.054951, 0.060868, 0.070572, 0.086222" \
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
            "0.20591, 0.42625, 0.57803, 0.82737, 1.2425, 1.9323, 3.0798", \
            "0.26012, 0.47568, 0.62579, 0.87349, 1.2879, 1.9764, 3.1244", \
            "0.3216, 0.53187, 0.67925, 0.92427, 1.3359, 2.0238, 3.1691", \
            "0.44559, 0.65306, 0.7967, 1.0364, 1.4414, 2.1224, 3.2637", \
            "0.68205, 0.89919, 1.043, 1.2779, 1.6724, 2.3381, 3.4652", \
            "1.125, 1.3685, 1.5232, 1.7661, 2.1602, 2.8113, 3.9086", \
            "1.9629, 2.2498, 2.4263, 2.6973, 3.1206, 3.7881, 4.8689" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.32943, 0.59002, 0.76763, 1.0602, 1.5463, 2.3432, 3.6619", \
            "0.3393, 0.59231, 0.76849, 1.0603, 1.5455, 2.3428, 3.6621", \
            "0.36144, 0.60279, 0.77465, 1.0628, 1.5462, 2.3442, 3.6642", \
            "0.41679, 0.64202, 0.80495, 1.0809, 1.5545, 2.346, 3.6654", \
            "0.52905, 0.74543, 0.89754, 1.1548, 1.6049, 2.3694, 3.6705", \
            "0.73126, 0.95999, 1.1107, 1.3569, 1.7729, 2.4907, 3.7384", \
            "1.0861, 1.348, 1.513, 1.7702, 2.1836, 2.8651, 4.0291" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049946, 0.068859, 0.081527, 0.10215, 0.13569, 0.19127, 0.28292", \
            "0.051837, 0.069725, 0.082146, 0.10257, 0.136, 0.19142, 0.28309", \
            "0.054744, 0.071692, 0.08365, 0.10368, 0.13669, 0.19196, 0.28345", \
            "0.061371, 0.077173, 0.088506, 0.10738, 0.13935, 0.19374, 0.2846", \
            "0.074731, 0.089923, 0.10041, 0.11801, 0.14802, 0.2, 0.28879", \
            "0.099767, 0.11589, 0.12634, 0.14313, 0.17116, 0.21921, 0.30307", \
            "0.14574, 0.16458, 0.17611, 0.19375, 0.22178, 0.26734, 0.34462" \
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
            "0.095189, 0.19942, 0.26967, 0.38491, 0.57297, 0.87818, 1.3849", \
            "0.14293, 0.2475, 0.31817, 0.43271, 0.62029, 0.92726, 1.4302", \
            "0.1868, 0.29537, 0.36618, 0.4807, 0.66852, 0.97354, 1.4759", \
            "0.26424, 0.38504, 0.45953, 0.57636, 0.76465, 1.0712, 1.5729", \
            "0.39669, 0.54143, 0.62632, 0.75443, 0.95202, 1.2626, 1.7651", \
            "0.62833, 0.80554, 0.90955, 1.0609, 1.2864, 1.6239, 2.1437", \
            "1.0244, 1.2542, 1.3848, 1.5698, 1.8507, 2.2503, 2.8356" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14403, 0.27067, 0.35116, 0.4792, 0.68437, 1.0168, 1.5723", \
            "0.15627, 0.27578, 0.3557, 0.48239, 0.68774, 1.0225, 1.5726", \
            "0.17757, 0.28859, 0.36435, 0.48763, 0.69121, 1.0239, 1.5729", \
            "0.22172, 0.32459, 0.39489, 0.51019, 0.70447, 1.0329, 1.5788", \
            "0.3002, 0.40157, 0.46753, 0.57579, 0.7571, 1.0663, 1.5959", \
            "0.42853, 0.5363, 0.60525, 0.71338, 0.88807, 1.1804, 1.6784", \
            "0.62007, 0.75676, 0.83623, 0.94855, 1.1391, 1.4325, 1.9152" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033093, 0.03722, 0.039805, 0.044081, 0.050727, 0.060986, 0.07871", \
            "0.03391, 0.037815, 0.040498, 0.044615, 0.051195, 0.061746, 0.079012", \
            "0.035055, 0.038738, 0.041212, 0.045259, 0.051874, 0.062142, 0.079146", \
            "0.037328, 0.040853, 0.043197, 0.046975, 0.053252, 0.063675, 0.080383", \
            "0.041513, 0.045083, 0.047418, 0.051027, 0.056903, 0.06667, 0.08287", \
            "0.049142, 0.052859, 0.055195, 0.058827, 0.064677, 0.074061, 0.089397", \
            "0.061804, 0.066572, 0.06926, 0.072735, 0.079297, 0.088861, 0.10418" \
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
            "0.20728, 0.25196, 0.27507, 0.31033, 0.36699, 0.46015, 0.61523", \
            "0.23956, 0.28424, 0.30737, 0.3427, 0.39933, 0.49284, 0.6479", \
            "0.26281, 0.30753, 0.33065, 0.36593, 0.42255, 0.5156, 0.67025", \
            "0.29691, 0.34157, 0.36475, 0.40018, 0.45688, 0.54998, 0.70438", \
            "0.34606, 0.39064, 0.41379, 0.44903, 0.50583, 0.59912, 0.75372", \
            "0.42359, 0.46857, 0.49181, 0.52706, 0.58366, 0.67675, 0.83202", \
            "0.54926, 0.59584, 0.61933, 0.65484, 0.71171, 0.80479, 0.95905" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030529, 0.067265, 0.091686, 0.13352, 0.20665, 0.33072, 0.53979", \
            "0.03018, 0.06719, 0.091706, 0.13361, 0.20678, 0.33069, 0.53998", \
            "0.030469, 0.067418, 0.091645, 0.13359, 0.20627, 0.33052, 0.53923", \
            "0.030774, 0.067448, 0.091983, 0.13382, 0.20658, 0.33055, 0.53899", \
            "0.030792, 0.067294, 0.091754, 0.13385, 0.20685, 0.33158, 0.53928", \
            "0.032399, 0.067641, 0.092027, 0.13371, 0.20642, 0.33099, 0.5397", \
            "0.034976, 0.069774, 0.093573, 0.13466, 0.20705, 0.33103, 0.54009" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22074, 0.28689, 0.31646, 0.35769, 0.41879, 0.51355, 0.66762", \
            "0.26295, 0.32909, 0.35879, 0.40029, 0.46165, 0.55671, 0.71061", \
            "0.30358, 0.37019, 0.39992, 0.44145, 0.50281, 0.59835, 0.75266", \
            "0.37865, 0.44669, 0.47695, 0.51882, 0.58043, 0.67558, 0.82921", \
            "0.50738, 0.57912, 0.61004, 0.65265, 0.71529, 0.81091, 0.96488", \
            "0.72155, 0.80093, 0.83369, 0.8778, 0.94102, 1.0372, 1.191", \
            "1.0767, 1.1641, 1.2004, 1.2469, 1.3127, 1.412, 1.5666" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060396, 0.10057, 0.12541, 0.16583, 0.23851, 0.36371, 0.58299", \
            "0.059638, 0.10173, 0.12571, 0.16739, 0.23947, 0.36347, 0.58302", \
            "0.061321, 0.10241, 0.12672, 0.16746, 0.24044, 0.36487, 0.58281", \
            "0.066032, 0.10563, 0.12891, 0.16936, 0.24028, 0.36456, 0.58086", \
            "0.072114, 0.11226, 0.13502, 0.17492, 0.24405, 0.36714, 0.58009", \
            "0.083506, 0.12264, 0.14469, 0.18257, 0.25018, 0.3728, 0.58319", \
            "0.09641, 0.13809, 0.15956, 0.19543, 0.26006, 0.37814, 0.58618" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025937, 0.026611, 0.026894, 0.027151, 0.027389, 0.027596, 0.027771", \
            "0.024953, 0.02564, 0.025912, 0.026179, 0.026422, 0.026628, 0.026804", \
            "0.024685, 0.025356, 0.025622, 0.025889, 0.026129, 0.026334, 0.026506", \
            "0.024532, 0.025183, 0.025444, 0.025712, 0.025952, 0.026156, 0.026327", \
            "0.024934, 0.025504, 0.025756, 0.026025, 0.026262, 0.026462, 0.026624", \
            "0.026447, 0.026911, 0.027133, 0.027384, 0.027682, 0.02783, 0.028003", \
            "0.029707, 0.030026, 0.030225, 0.030464, 0.030707, 0.030934, 0.031121" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021793, 0.021523, 0.021594, 0.021725, 0.021876, 0.02201, 0.022076", \
            "0.022071, 0.021692, 0.021738, 0.021849, 0.021997, 0.02213, 0.022208", \
            "0.022772, 0.022322, 0.022334, 0.022411, 0.022535, 0.022668, 0.02274", \
            "0.024404, 0.023783, 0.023757, 0.023806, 0.023916, 0.024044, 0.024094", \
            "0.027605, 0.02672, 0.026594, 0.026537, 0.026626, 0.026765, 0.026807", \
            "0.033344, 0.032221, 0.031984, 0.031811, 0.031718, 0.031715, 0.031913", \
            "0.043117, 0.04158, 0.041272, 0.040966, 0.04075, 0.040748, 0.040778" \
          );
        }
      }
    }
  }
}
