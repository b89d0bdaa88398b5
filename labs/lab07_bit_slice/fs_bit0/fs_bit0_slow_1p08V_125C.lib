library (fs_bit0_slow_1p08V_125C) {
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
  operating_conditions (fs_bit0_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_bit0_slow_1p08V_125C;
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
    cell_leakage_power : 3.1101e+07;
    leakage_power () {
      value : 1962.3;
      when : "!CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5813e+07;
      when : "!CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1959.3;
      when : "!CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1314;
      when : "!CLK&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.9449e+07;
      when : "CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5869e+07;
      when : "CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.349e+06;
      when : "CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.232e+07;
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
      capacitance : 0.0076797;
      rise_capacitance : 0.0077463;
      fall_capacitance : 0.007613;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0053845;
      rise_capacitance : 0.0053846;
      fall_capacitance : 0.0053844;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.005339;
      rise_capacitance : 0.0053385;
      fall_capacitance : 0.0053396;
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
            "0.25658, 0.34841, 0.41063, 0.51387, 0.68571, 0.97166, 1.4482", \
            "0.29566, 0.38815, 0.45132, 0.55392, 0.72583, 1.0119, 1.4887", \
            "0.32665, 0.41974, 0.48248, 0.58574, 0.75781, 1.0436, 1.5206", \
            "0.37619, 0.4706, 0.53357, 0.63682, 0.80877, 1.0952, 1.5714", \
            "0.45014, 0.54642, 0.60977, 0.71338, 0.88576, 1.1719, 1.6481", \
            "0.55671, 0.6557, 0.71976, 0.82384, 0.99652, 1.2832, 1.7598", \
            "0.71863, 0.82326, 0.88855, 0.99362, 1.1661, 1.4527, 1.9288" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14788, 0.27768, 0.36231, 0.5008, 0.73538, 1.1318, 1.7954", \
            "0.14872, 0.27805, 0.36251, 0.50069, 0.73546, 1.1326, 1.7936", \
            "0.14965, 0.27847, 0.3627, 0.50108, 0.73478, 1.1311, 1.7949", \
            "0.15204, 0.27942, 0.36337, 0.5016, 0.73617, 1.13, 1.7951", \
            "0.15513, 0.28078, 0.36422, 0.50227, 0.73638, 1.1302, 1.7946", \
            "0.16331, 0.2839, 0.36573, 0.5027, 0.7368, 1.1313, 1.7924", \
            "0.19031, 0.29718, 0.37446, 0.50641, 0.73559, 1.1332, 1.7954" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.25995, 0.55051, 0.74642, 1.0675, 1.6014, 2.478, 3.9153", \
            "0.30217, 0.59831, 0.79854, 1.1239, 1.6677, 2.5592, 4.0215", \
            "0.34341, 0.64211, 0.84356, 1.1709, 1.715, 2.6117, 4.0834", \
            "0.42364, 0.72492, 0.92759, 1.2586, 1.8018, 2.7023, 4.1815", \
            "0.56671, 0.88577, 1.0915, 1.4227, 1.9686, 2.8699, 4.3526", \
            "0.80624, 1.1695, 1.3931, 1.7398, 2.2935, 3.1944, 4.6787", \
            "1.204, 1.643, 1.9016, 2.2963, 2.8957, 3.8296, 5.3225" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.38701, 0.73714, 0.98018, 1.3803, 2.0507, 3.1606, 4.9931", \
            "0.39813, 0.7553, 1.0045, 1.4098, 2.095, 3.2236, 5.0881", \
            "0.40909, 0.76545, 1.0137, 1.4243, 2.1105, 3.2467, 5.1228", \
            "0.44198, 0.7827, 1.0283, 1.4403, 2.1273, 3.2678, 5.1579", \
            "0.52003, 0.8387, 1.0723, 1.4701, 2.1511, 3.2921, 5.1898", \
            "0.66678, 0.97709, 1.1994, 1.5746, 2.2241, 3.3389, 5.2251", \
            "0.91804, 1.2449, 1.467, 1.8341, 2.4511, 3.5086, 5.3296" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020263, 0.019938, 0.020038, 0.020199, 0.020744, 0.021463, 0.023406", \
            "0.019555, 0.019418, 0.01947, 0.019675, 0.020118, 0.020849, 0.022782", \
            "0.019324, 0.019211, 0.019263, 0.019437, 0.019953, 0.020649, 0.022625", \
            "0.019132, 0.019106, 0.019155, 0.019342, 0.019805, 0.02043, 0.022597", \
            "0.019155, 0.019154, 0.019221, 0.019429, 0.019835, 0.020593, 0.022532", \
            "0.01956, 0.01959, 0.019652, 0.019878, 0.020396, 0.021379, 0.023126", \
            "0.020838, 0.020907, 0.021029, 0.02121, 0.021729, 0.022737, 0.024558" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018342, 0.021067, 0.022802, 0.025577, 0.030296, 0.037734, 0.049248", \
            "0.018346, 0.021093, 0.022911, 0.025657, 0.030458, 0.037901, 0.049616", \
            "0.018476, 0.021308, 0.023083, 0.0259, 0.030572, 0.038004, 0.049834", \
            "0.019043, 0.021664, 0.023462, 0.026326, 0.030793, 0.038214, 0.050007", \
            "0.020348, 0.022785, 0.02443, 0.027111, 0.031523, 0.038749, 0.050495", \
            "0.02294, 0.025259, 0.026812, 0.029308, 0.033406, 0.040232, 0.051543", \
            "0.027629, 0.02998, 0.031486, 0.033913, 0.037822, 0.044153, 0.054671" \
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
            "0.30553, 0.63144, 0.85512, 1.2223, 1.8374, 2.8584, 4.5527", \
            "0.35824, 0.68067, 0.9036, 1.2702, 1.8832, 2.9036, 4.6004", \
            "0.41705, 0.73494, 0.95491, 1.3196, 1.9323, 2.9527, 4.647", \
            "0.5419, 0.85237, 1.0694, 1.4286, 2.0357, 3.0524, 4.7429", \
            "0.78599, 1.1009, 1.3138, 1.6659, 2.2595, 3.2625, 4.944", \
            "1.243, 1.5864, 1.8071, 2.1603, 2.7444, 3.7223, 5.3741", \
            "2.1006, 2.4975, 2.7433, 3.1243, 3.7305, 4.7034, 6.3178" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.49283, 0.88196, 1.1479, 1.5811, 2.3057, 3.4983, 5.4707", \
            "0.49792, 0.88311, 1.1488, 1.5834, 2.3024, 3.4949, 5.4674", \
            "0.51346, 0.88826, 1.1495, 1.5832, 2.3047, 3.4953, 5.4675", \
            "0.55761, 0.91496, 1.1663, 1.5909, 2.3063, 3.4985, 5.4697", \
            "0.66343, 0.99688, 1.2343, 1.6396, 2.3321, 3.5057, 5.4713", \
            "0.8663, 1.1973, 1.4229, 1.7999, 2.4498, 3.5731, 5.4913", \
            "1.2222, 1.5862, 1.8176, 2.1899, 2.8058, 3.856, 5.6714" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039312, 0.052362, 0.061235, 0.075272, 0.098887, 0.13779, 0.2017", \
            "0.039877, 0.052626, 0.061457, 0.075532, 0.098917, 0.13766, 0.20167", \
            "0.041077, 0.053303, 0.061861, 0.075772, 0.099173, 0.138, 0.20177", \
            "0.043838, 0.055544, 0.063596, 0.077049, 0.10009, 0.13859, 0.2019", \
            "0.049969, 0.060913, 0.068568, 0.081333, 0.10306, 0.14064, 0.20329", \
            "0.061774, 0.072841, 0.080097, 0.09207, 0.11246, 0.14766, 0.20804", \
            "0.08385, 0.096036, 0.1036, 0.11555, 0.13494, 0.16763, 0.22393" \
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
            "0.16671, 0.34177, 0.46086, 0.65302, 0.9695, 1.4903, 2.3438", \
            "0.21471, 0.39094, 0.50965, 0.70353, 1.0178, 1.5371, 2.3902", \
            "0.26327, 0.4403, 0.5594, 0.75224, 1.0674, 1.5846, 2.4374", \
            "0.3534, 0.53917, 0.65915, 0.85224, 1.1687, 1.6828, 2.5329", \
            "0.5116, 0.72199, 0.85041, 1.0499, 1.3682, 1.8834, 2.7285", \
            "0.78397, 1.0369, 1.187, 1.4105, 1.7509, 2.2799, 3.1247", \
            "1.2586, 1.5726, 1.7601, 2.0273, 2.4247, 3.0126, 3.9019" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24214, 0.45631, 0.59525, 0.8089, 1.1569, 1.7247, 2.6509", \
            "0.24797, 0.46021, 0.5979, 0.81539, 1.1598, 1.7259, 2.6524", \
            "0.26397, 0.46664, 0.60276, 0.81706, 1.1625, 1.7257, 2.6509", \
            "0.30685, 0.4935, 0.6212, 0.82888, 1.1715, 1.7304, 2.6549", \
            "0.39525, 0.56805, 0.68605, 0.87859, 1.2021, 1.7478, 2.66", \
            "0.54724, 0.72129, 0.83289, 1.015, 1.3159, 1.8275, 2.7004", \
            "0.79125, 0.98149, 1.102, 1.284, 1.5807, 2.0694, 2.8859" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026395, 0.029562, 0.031608, 0.034657, 0.039642, 0.047873, 0.060755", \
            "0.026538, 0.029786, 0.031784, 0.035013, 0.039781, 0.047829, 0.060702", \
            "0.026915, 0.03003, 0.032114, 0.035175, 0.040022, 0.047941, 0.060827", \
            "0.027883, 0.030818, 0.032724, 0.035769, 0.040764, 0.048313, 0.060819", \
            "0.029896, 0.03271, 0.034538, 0.037384, 0.041999, 0.049497, 0.06172", \
            "0.033698, 0.036442, 0.038243, 0.040983, 0.045365, 0.052461, 0.063977", \
            "0.040448, 0.043258, 0.045163, 0.047918, 0.052264, 0.059125, 0.069998" \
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
            "0.33466, 0.40657, 0.44452, 0.50321, 0.59824, 0.75571, 1.0154", \
            "0.37422, 0.44615, 0.4842, 0.54284, 0.63783, 0.79488, 1.0549", \
            "0.40507, 0.47722, 0.51529, 0.574, 0.66928, 0.82644, 1.0862", \
            "0.45495, 0.52702, 0.56508, 0.6238, 0.71868, 0.87507, 1.1342", \
            "0.52923, 0.60131, 0.63958, 0.69812, 0.79329, 0.94947, 1.2088", \
            "0.63715, 0.70911, 0.74729, 0.80585, 0.901, 1.0575, 1.3173", \
            "0.80298, 0.87619, 0.91428, 0.97302, 1.0679, 1.2249, 1.4833" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050464, 0.11018, 0.15088, 0.22081, 0.3422, 0.5497, 0.89724", \
            "0.05001, 0.11019, 0.15088, 0.22099, 0.34276, 0.54931, 0.89754", \
            "0.049558, 0.11028, 0.15075, 0.22103, 0.3426, 0.54973, 0.89683", \
            "0.050285, 0.11053, 0.15098, 0.22097, 0.34236, 0.54922, 0.89781", \
            "0.05121, 0.11062, 0.15138, 0.22129, 0.34317, 0.54961, 0.89643", \
            "0.051642, 0.11063, 0.15143, 0.22145, 0.34353, 0.551, 0.89777", \
            "0.054727, 0.11193, 0.15206, 0.22174, 0.34338, 0.55082, 0.89794" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.36906, 0.47755, 0.52495, 0.59043, 0.68608, 0.83546, 1.0766", \
            "0.41373, 0.522, 0.56962, 0.63573, 0.73268, 0.88204, 1.1234", \
            "0.45479, 0.56365, 0.61162, 0.6778, 0.77482, 0.92431, 1.1651", \
            "0.53639, 0.64631, 0.69448, 0.76093, 0.85823, 1.0079, 1.2498", \
            "0.68293, 0.7977, 0.84667, 0.91378, 1.0122, 1.162, 1.4032", \
            "0.9303, 1.0532, 1.1046, 1.1746, 1.2744, 1.4255, 1.6673", \
            "1.3381, 1.474, 1.5288, 1.6026, 1.7052, 1.8577, 2.101" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10493, 0.16263, 0.19965, 0.26281, 0.37432, 0.56541, 0.90395", \
            "0.10341, 0.16525, 0.20162, 0.26484, 0.37462, 0.56804, 0.90508", \
            "0.1005, 0.16554, 0.20269, 0.26577, 0.37691, 0.56975, 0.90079", \
            "0.10424, 0.1675, 0.20403, 0.26594, 0.37568, 0.56815, 0.90421", \
            "0.11416, 0.1743, 0.2099, 0.27039, 0.37905, 0.5691, 0.89884", \
            "0.12828, 0.18838, 0.22283, 0.28122, 0.38917, 0.57344, 0.90329", \
            "0.15267, 0.21159, 0.24348, 0.2985, 0.40049, 0.58637, 0.91423" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021429, 0.021972, 0.022174, 0.022408, 0.022651, 0.022974, 0.023189", \
            "0.020722, 0.021267, 0.021475, 0.02171, 0.021943, 0.022259, 0.02246", \
            "0.020491, 0.021022, 0.021236, 0.021465, 0.021716, 0.021985, 0.022256", \
            "0.020299, 0.020834, 0.021041, 0.021265, 0.021499, 0.021743, 0.021988", \
            "0.020321, 0.020796, 0.021002, 0.02121, 0.021423, 0.021634, 0.021852", \
            "0.020727, 0.021169, 0.021352, 0.021548, 0.021754, 0.021943, 0.022131", \
            "0.022004, 0.022351, 0.022513, 0.022694, 0.022876, 0.023051, 0.023215" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017175, 0.017078, 0.017142, 0.017194, 0.017186, 0.017148, 0.016278", \
            "0.017179, 0.01703, 0.01708, 0.017142, 0.017181, 0.017137, 0.016403", \
            "0.017309, 0.017151, 0.017192, 0.01725, 0.017302, 0.017299, 0.016557", \
            "0.017877, 0.017649, 0.01768, 0.017722, 0.017769, 0.017771, 0.017099", \
            "0.019182, 0.018866, 0.01884, 0.018847, 0.018927, 0.018944, 0.018344", \
            "0.021773, 0.021252, 0.021167, 0.021135, 0.021159, 0.021244, 0.021335", \
            "0.026463, 0.025643, 0.025468, 0.025351, 0.025281, 0.025282, 0.025314" \
          );
        }
      }
    }
  }
}
