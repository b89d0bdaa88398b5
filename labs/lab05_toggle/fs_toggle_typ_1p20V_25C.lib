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
      value : 306.99;
      when : "!CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 313;
      when : "!CLK&CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 252.31;
      when : "CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4242e+08;
      when : "CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 952.82;
      when : "CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4663.5;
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
            "0.16126, 0.21969, 0.25945, 0.32497, 0.43447, 0.61674, 0.92035", \
            "0.1932, 0.25253, 0.29252, 0.35834, 0.46788, 0.65021, 0.95376", \
            "0.21644, 0.27648, 0.31651, 0.38225, 0.49186, 0.67429, 0.97789", \
            "0.2505, 0.31146, 0.35197, 0.41793, 0.52772, 0.71001, 1.0136", \
            "0.29936, 0.36156, 0.40237, 0.46857, 0.57856, 0.76125, 1.0647", \
            "0.37539, 0.44007, 0.48123, 0.5478, 0.65781, 0.84025, 1.1438", \
            "0.49718, 0.56893, 0.6119, 0.67988, 0.79076, 0.97368, 1.2771" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10059, 0.17992, 0.23339, 0.32271, 0.47452, 0.72898, 1.1643", \
            "0.10153, 0.18012, 0.23353, 0.32277, 0.47531, 0.73444, 1.1646", \
            "0.10242, 0.18047, 0.23369, 0.32302, 0.4757, 0.73376, 1.1661", \
            "0.10387, 0.18093, 0.23412, 0.32332, 0.47524, 0.73408, 1.1654", \
            "0.1064, 0.18172, 0.23433, 0.32332, 0.47485, 0.73062, 1.1596", \
            "0.11849, 0.18676, 0.23689, 0.32351, 0.47388, 0.73177, 1.1607", \
            "0.14238, 0.20223, 0.24949, 0.33184, 0.47744, 0.72892, 1.1589" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1597, 0.34092, 0.46298, 0.66158, 0.98449, 1.5276, 2.42", \
            "0.20117, 0.38522, 0.50928, 0.71139, 1.0419, 1.591, 2.4992", \
            "0.24143, 0.42605, 0.55088, 0.75348, 1.0869, 1.6358, 2.5483", \
            "0.3149, 0.50666, 0.63198, 0.83481, 1.1713, 1.722, 2.6329", \
            "0.44084, 0.65391, 0.78656, 0.99454, 1.3317, 1.8844, 2.7962", \
            "0.64961, 0.90265, 1.0546, 1.2836, 1.6396, 2.2028, 3.1136", \
            "0.99923, 1.315, 1.494, 1.7684, 2.1751, 2.7894, 3.7355" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23561, 0.45347, 0.60396, 0.84826, 1.2566, 1.9396, 3.0728", \
            "0.24659, 0.46552, 0.6183, 0.87029, 1.2866, 1.9816, 3.1318", \
            "0.26283, 0.47299, 0.62602, 0.87769, 1.2964, 1.9935, 3.15", \
            "0.30203, 0.49952, 0.64427, 0.89195, 1.3107, 2.0079, 3.1671", \
            "0.37775, 0.56781, 0.70569, 0.93777, 1.3415, 2.0318, 3.1869", \
            "0.50772, 0.70538, 0.8407, 1.0653, 1.4462, 2.1021, 3.2312", \
            "0.7131, 0.94746, 1.0887, 1.3205, 1.6965, 2.3287, 3.4" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024517, 0.024307, 0.024436, 0.024815, 0.025661, 0.027294, 0.029777", \
            "0.023509, 0.023488, 0.023618, 0.024025, 0.024952, 0.026576, 0.029058", \
            "0.023242, 0.023306, 0.023466, 0.023848, 0.024714, 0.026332, 0.028822", \
            "0.023115, 0.023253, 0.023455, 0.023878, 0.02473, 0.026302, 0.028691", \
            "0.023517, 0.02362, 0.023819, 0.024355, 0.025214, 0.026752, 0.02947", \
            "0.02497, 0.025148, 0.025313, 0.025752, 0.026688, 0.028337, 0.031429", \
            "0.028299, 0.0288, 0.029082, 0.029574, 0.030474, 0.032136, 0.035137" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023248, 0.027522, 0.030237, 0.03452, 0.040998, 0.052459, 0.070631", \
            "0.023511, 0.027759, 0.030474, 0.034848, 0.041586, 0.05304, 0.071201", \
            "0.024212, 0.028174, 0.030948, 0.035241, 0.042163, 0.053306, 0.071841", \
            "0.025844, 0.02948, 0.031997, 0.036156, 0.043139, 0.054189, 0.071869", \
            "0.029046, 0.032487, 0.034802, 0.038632, 0.045066, 0.055838, 0.073458", \
            "0.034699, 0.038237, 0.0406, 0.044213, 0.05022, 0.060268, 0.076993", \
            "0.044498, 0.048763, 0.050997, 0.05495, 0.060863, 0.070571, 0.086223" \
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
            "0.20468, 0.42625, 0.57802, 0.82717, 1.2423, 1.9322, 3.0798", \
            "0.26012, 0.47568, 0.62576, 0.87345, 1.2879, 1.9763, 3.1244", \
            "0.3216, 0.53187, 0.67927, 0.92413, 1.3359, 2.0236, 3.169", \
            "0.44559, 0.65306, 0.7967, 1.0364, 1.4413, 2.1225, 3.2636", \
            "0.68205, 0.89919, 1.043, 1.2779, 1.6724, 2.3375, 3.4648", \
            "1.1238, 1.3685, 1.5232, 1.7661, 2.1602, 2.8113, 3.9086", \
            "1.9627, 2.2498, 2.4265, 2.697, 3.1202, 3.7882, 4.8689" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.32894, 0.59015, 0.76747, 1.0598, 1.5456, 2.3444, 3.662", \
            "0.33933, 0.59231, 0.76819, 1.0603, 1.5442, 2.3426, 3.6621", \
            "0.36144, 0.60279, 0.77467, 1.0617, 1.544, 2.343, 3.6648", \
            "0.41675, 0.64199, 0.80511, 1.0809, 1.555, 2.3466, 3.666", \
            "0.52909, 0.74532, 0.89755, 1.1548, 1.6037, 2.3709, 3.6719", \
            "0.73007, 0.96019, 1.1108, 1.3573, 1.7728, 2.4909, 3.7395", \
            "1.0856, 1.3479, 1.5131, 1.7694, 2.1859, 2.8663, 4.0291" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04996, 0.068871, 0.081522, 0.1021, 0.13571, 0.1912, 0.28296", \
            "0.051839, 0.069725, 0.082129, 0.10257, 0.13598, 0.19142, 0.2831", \
            "0.054743, 0.071692, 0.083654, 0.1036, 0.13667, 0.19194, 0.28346", \
            "0.061365, 0.077174, 0.088508, 0.10738, 0.13937, 0.1937, 0.2846", \
            "0.074724, 0.089916, 0.10041, 0.118, 0.14803, 0.20006, 0.28878", \
            "0.099665, 0.11588, 0.12633, 0.14312, 0.17115, 0.21923, 0.30313", \
            "0.14567, 0.16457, 0.17615, 0.19363, 0.22177, 0.2674, 0.34461" \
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
            "0.095189, 0.19976, 0.26983, 0.38498, 0.57297, 0.87818, 1.3849", \
            "0.14293, 0.2475, 0.31817, 0.43271, 0.62029, 0.92726, 1.4302", \
            "0.1868, 0.29537, 0.36618, 0.4807, 0.66852, 0.97354, 1.4759", \
            "0.26424, 0.38504, 0.45953, 0.57636, 0.76465, 1.0712, 1.5729", \
            "0.39668, 0.54143, 0.62632, 0.75443, 0.95202, 1.2626, 1.7651", \
            "0.62881, 0.80553, 0.90955, 1.0609, 1.2864, 1.6239, 2.1437", \
            "1.0204, 1.2542, 1.3848, 1.5698, 1.8507, 2.2503, 2.8356" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1441, 0.27116, 0.35135, 0.47925, 0.6843, 1.0172, 1.5712", \
            "0.15627, 0.27575, 0.35572, 0.4824, 0.68777, 1.0228, 1.5715", \
            "0.1776, 0.28857, 0.36433, 0.48756, 0.69097, 1.0238, 1.5728", \
            "0.22171, 0.3246, 0.39487, 0.5102, 0.70454, 1.0327, 1.5784", \
            "0.30015, 0.40157, 0.46752, 0.57582, 0.75706, 1.0662, 1.5963", \
            "0.42995, 0.53634, 0.60522, 0.71338, 0.88811, 1.1804, 1.6784", \
            "0.6166, 0.75676, 0.8362, 0.94856, 1.1393, 1.4325, 1.9156" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033095, 0.037285, 0.039785, 0.044092, 0.050731, 0.060986, 0.078711", \
            "0.033921, 0.037828, 0.040497, 0.044622, 0.051196, 0.061752, 0.079015", \
            "0.035073, 0.038739, 0.041212, 0.045258, 0.051879, 0.062139, 0.079151", \
            "0.03736, 0.040853, 0.043197, 0.04698, 0.053252, 0.063681, 0.080398", \
            "0.041563, 0.045083, 0.047419, 0.051037, 0.056902, 0.066679, 0.082896", \
            "0.049255, 0.052864, 0.055195, 0.058845, 0.064682, 0.074076, 0.089442", \
            "0.061625, 0.066573, 0.069261, 0.072753, 0.079298, 0.088872, 0.10422" \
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
            "0.2073, 0.25192, 0.27505, 0.31032, 0.36707, 0.4605, 0.61522", \
            "0.23956, 0.28424, 0.30737, 0.3427, 0.39933, 0.49251, 0.64713", \
            "0.26281, 0.30752, 0.33065, 0.36593, 0.42256, 0.51562, 0.67033", \
            "0.29708, 0.34165, 0.36481, 0.40018, 0.45698, 0.55001, 0.70441", \
            "0.34604, 0.39063, 0.41378, 0.44895, 0.50575, 0.59903, 0.7536", \
            "0.42385, 0.46871, 0.49197, 0.52721, 0.584, 0.67709, 0.83234", \
            "0.54923, 0.59564, 0.61918, 0.65469, 0.71145, 0.80474, 0.95873" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03052, 0.067204, 0.091614, 0.13344, 0.20643, 0.33089, 0.53979", \
            "0.029929, 0.067186, 0.091706, 0.13361, 0.20678, 0.33048, 0.53989", \
            "0.030484, 0.067425, 0.091651, 0.13359, 0.20629, 0.331, 0.53921", \
            "0.030575, 0.067533, 0.092007, 0.1338, 0.2067, 0.3305, 0.53904", \
            "0.030882, 0.067318, 0.091805, 0.1339, 0.20691, 0.33161, 0.53931", \
            "0.031695, 0.067623, 0.091986, 0.1336, 0.2064, 0.33077, 0.53975", \
            "0.034371, 0.069818, 0.093449, 0.13479, 0.20682, 0.33095, 0.53958" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22073, 0.28689, 0.31646, 0.35769, 0.41879, 0.51355, 0.66762", \
            "0.26295, 0.32909, 0.35879, 0.40029, 0.46165, 0.55671, 0.71061", \
            "0.30358, 0.37019, 0.39992, 0.44145, 0.50281, 0.59835, 0.75266", \
            "0.3786, 0.44669, 0.47695, 0.51882, 0.58043, 0.67558, 0.82921", \
            "0.50738, 0.57912, 0.61004, 0.65265, 0.71529, 0.81091, 0.96488", \
            "0.72009, 0.80093, 0.83369, 0.8778, 0.94102, 1.0372, 1.191", \
            "1.0751, 1.1641, 1.2004, 1.2469, 1.3127, 1.412, 1.5666" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.059529, 0.10057, 0.12541, 0.16583, 0.23851, 0.36371, 0.58299", \
            "0.059638, 0.10173, 0.12571, 0.16739, 0.23947, 0.36347, 0.58302", \
            "0.061321, 0.10241, 0.12672, 0.16746, 0.24044, 0.36487, 0.58281", \
            "0.065959, 0.10563, 0.12891, 0.16936, 0.24028, 0.36456, 0.58086", \
            "0.072114, 0.11226, 0.13502, 0.17492, 0.24405, 0.36714, 0.58009", \
            "0.082684, 0.12264, 0.14469, 0.18257, 0.25018, 0.3728, 0.58319", \
            "0.098217, 0.13809, 0.15956, 0.19543, 0.26006, 0.37814, 0.58618" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025957, 0.026632, 0.026886, 0.027154, 0.02739, 0.027595, 0.027769", \
            "0.024949, 0.02564, 0.025912, 0.026179, 0.026422, 0.026628, 0.026804", \
            "0.024682, 0.025353, 0.025618, 0.025885, 0.026127, 0.02633, 0.026503", \
            "0.024555, 0.025201, 0.025456, 0.025718, 0.025957, 0.026157, 0.026325", \
            "0.024957, 0.025521, 0.025767, 0.026028, 0.026265, 0.026458, 0.026618", \
            "0.02641, 0.026896, 0.027119, 0.027377, 0.027682, 0.027821, 0.027995", \
            "0.029739, 0.030076, 0.030272, 0.030501, 0.030754, 0.030984, 0.031185" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021808, 0.021523, 0.021594, 0.021725, 0.021876, 0.02201, 0.022076", \
            "0.022071, 0.02169, 0.021738, 0.021849, 0.021997, 0.02213, 0.022208", \
            "0.022772, 0.022322, 0.022334, 0.022411, 0.022535, 0.022668, 0.02274", \
            "0.024404, 0.023783, 0.023757, 0.023806, 0.023916, 0.024044, 0.024094", \
            "0.027606, 0.02672, 0.026594, 0.026537, 0.026626, 0.026765, 0.026807", \
            "0.033259, 0.032221, 0.031984, 0.031811, 0.031718, 0.031715, 0.031913", \
            "0.043058, 0.04158, 0.041272, 0.040966, 0.04075, 0.040748, 0.040778" \
          );
        }
      }
    }
  }
}
