library (fs_bit1_slow_1p08V_125C) {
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
  operating_conditions (fs_bit1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_bit1_slow_1p08V_125C;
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
    cell_leakage_power : 3.0888e+07;
    leakage_power () {
      value : 2668.4;
      when : "!CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 2962.9;
      when : "!CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2959.9;
      when : "!CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2337.7;
      when : "!CLK&A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5842e+07;
      when : "CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.339e+06;
      when : "CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
      when : "CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7776e+07;
      when : "CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5842e+07;
      when : "CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3386e+06;
      when : "CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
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
      capacitance : 0.01277;
      rise_capacitance : 0.012717;
      fall_capacitance : 0.012823;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0041106;
      rise_capacitance : 0.0041752;
      fall_capacitance : 0.004046;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0055281;
      rise_capacitance : 0.0055281;
      fall_capacitance : 0.005528;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0054538;
      rise_capacitance : 0.0054532;
      fall_capacitance : 0.0054543;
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
            "0.24387, 0.33547, 0.39784, 0.50108, 0.67334, 0.95982, 1.4366", \
            "0.28996, 0.38272, 0.44529, 0.54877, 0.72075, 1.0077, 1.4849", \
            "0.3231, 0.41641, 0.47931, 0.58272, 0.75537, 1.0418, 1.5196", \
            "0.37351, 0.46837, 0.53152, 0.63505, 0.8074, 1.0941, 1.5713", \
            "0.44652, 0.54319, 0.60692, 0.71099, 0.8837, 1.1704, 1.6474", \
            "0.55207, 0.65175, 0.71585, 0.82051, 0.9934, 1.2804, 1.7574", \
            "0.71812, 0.82232, 0.88807, 0.99296, 1.166, 1.4524, 1.9285" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14934, 0.27981, 0.36474, 0.50321, 0.73796, 1.1363, 1.7966", \
            "0.15081, 0.2804, 0.36494, 0.50339, 0.73743, 1.1343, 1.799", \
            "0.15209, 0.28118, 0.36532, 0.50352, 0.73928, 1.132, 1.7987", \
            "0.15463, 0.28218, 0.36603, 0.50421, 0.7394, 1.1338, 1.7994", \
            "0.15769, 0.28378, 0.36708, 0.50499, 0.73908, 1.1334, 1.7998", \
            "0.16611, 0.28693, 0.36872, 0.50561, 0.73969, 1.1351, 1.7975", \
            "0.19327, 0.30012, 0.37739, 0.50935, 0.73919, 1.1362, 1.8009" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23239, 0.49122, 0.6655, 0.94986, 1.4243, 2.2048, 3.4861", \
            "0.28794, 0.56265, 0.74881, 1.0475, 1.5512, 2.3772, 3.7323", \
            "0.33531, 0.61596, 0.80544, 1.1132, 1.6237, 2.4673, 3.8498", \
            "0.42142, 0.70861, 0.90104, 1.2159, 1.7314, 2.5839, 3.9877", \
            "0.56801, 0.87542, 1.0721, 1.3873, 1.9049, 2.7602, 4.165", \
            "0.80802, 1.1609, 1.3747, 1.705, 2.2294, 3.0766, 4.4691", \
            "1.2048, 1.635, 1.8868, 2.2678, 2.8423, 3.7279, 5.1316" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35482, 0.67439, 0.897, 1.2597, 1.8738, 2.8866, 4.5608", \
            "0.38281, 0.72059, 0.95666, 1.3409, 1.9885, 3.0593, 4.8312", \
            "0.39975, 0.73922, 0.9788, 1.3743, 2.0317, 3.1243, 4.9325", \
            "0.43905, 0.76624, 1.0063, 1.4014, 2.0682, 3.1764, 5.0117", \
            "0.5193, 0.82581, 1.0514, 1.4377, 2.0926, 3.1979, 5.0384", \
            "0.66716, 0.96314, 1.1743, 1.5322, 2.1506, 3.2142, 5.0215", \
            "0.91579, 1.234, 1.4485, 1.801, 2.389, 3.3916, 5.1202" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017665, 0.017447, 0.017448, 0.017661, 0.018185, 0.018879, 0.0208", \
            "0.016501, 0.016428, 0.016452, 0.016713, 0.017153, 0.017932, 0.019926", \
            "0.016127, 0.016098, 0.016085, 0.016366, 0.016807, 0.017566, 0.019554", \
            "0.015818, 0.015923, 0.015847, 0.01621, 0.016534, 0.017282, 0.019453", \
            "0.015776, 0.015974, 0.015788, 0.016331, 0.016465, 0.017414, 0.019368", \
            "0.016186, 0.016527, 0.016103, 0.016895, 0.016911, 0.018219, 0.020015", \
            "0.017584, 0.017972, 0.017573, 0.018314, 0.018328, 0.019658, 0.021516" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015121, 0.017622, 0.019194, 0.021627, 0.025828, 0.032446, 0.04275", \
            "0.014834, 0.017414, 0.019144, 0.021558, 0.026025, 0.032961, 0.04385", \
            "0.014902, 0.01752, 0.019258, 0.021866, 0.026209, 0.033216, 0.044361", \
            "0.015479, 0.017928, 0.01966, 0.022321, 0.026492, 0.033581, 0.04484", \
            "0.016901, 0.019146, 0.020755, 0.023153, 0.027201, 0.034098, 0.045193", \
            "0.019681, 0.021806, 0.023305, 0.02542, 0.029043, 0.035495, 0.046136", \
            "0.024452, 0.026619, 0.028117, 0.030162, 0.033594, 0.039536, 0.049304" \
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
            "0.30923, 0.63527, 0.85874, 1.2258, 1.8404, 2.8617, 4.5564", \
            "0.36145, 0.68419, 0.90712, 1.2738, 1.8867, 2.9077, 4.6032", \
            "0.42065, 0.73836, 0.95865, 1.3234, 1.9356, 2.9567, 4.6501", \
            "0.54553, 0.85595, 1.073, 1.4322, 2.0379, 3.0559, 4.7467", \
            "0.78997, 1.1045, 1.3174, 1.6695, 2.263, 3.2664, 4.9477", \
            "1.2476, 1.59, 1.8108, 2.1639, 2.748, 3.7259, 5.3778", \
            "2.1049, 2.5022, 2.7476, 3.1283, 3.7342, 4.707, 6.3215" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.49802, 0.88794, 1.1523, 1.5872, 2.3071, 3.5013, 5.4747", \
            "0.50333, 0.88963, 1.154, 1.588, 2.3099, 3.5001, 5.476", \
            "0.51867, 0.89331, 1.1553, 1.5883, 2.3101, 3.5003, 5.4745", \
            "0.56271, 0.92015, 1.1712, 1.5968, 2.3125, 3.5019, 5.474", \
            "0.66826, 1.0017, 1.239, 1.644, 2.3333, 3.5093, 5.4762", \
            "0.87234, 1.2012, 1.4274, 1.8041, 2.4543, 3.5781, 5.4955", \
            "1.2264, 1.5912, 1.8221, 2.1951, 2.8115, 3.8619, 5.6762" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039776, 0.052876, 0.061672, 0.075736, 0.099309, 0.13819, 0.20212", \
            "0.040351, 0.053162, 0.061921, 0.075948, 0.099355, 0.13813, 0.20221", \
            "0.041543, 0.053793, 0.062364, 0.07627, 0.099616, 0.13846, 0.20226", \
            "0.044302, 0.056032, 0.064058, 0.077597, 0.10037, 0.13903, 0.20234", \
            "0.050419, 0.061369, 0.06902, 0.08178, 0.1035, 0.141, 0.20373", \
            "0.06231, 0.073257, 0.080558, 0.092524, 0.11291, 0.14813, 0.20849", \
            "0.084223, 0.096507, 0.10407, 0.11601, 0.13539, 0.16811, 0.22438" \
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
            "0.16971, 0.34467, 0.46364, 0.65589, 0.97243, 1.493, 2.3465", \
            "0.21757, 0.39378, 0.51208, 0.70611, 1.0191, 1.5399, 2.3932", \
            "0.26616, 0.44307, 0.56218, 0.7549, 1.0706, 1.5873, 2.4401", \
            "0.35647, 0.54192, 0.66187, 0.85495, 1.1714, 1.6855, 2.5354", \
            "0.51526, 0.72491, 0.85325, 1.0526, 1.3709, 1.8861, 2.7311", \
            "0.78813, 1.0403, 1.1902, 1.4134, 1.7536, 2.2825, 3.1272", \
            "1.2635, 1.5767, 1.7637, 2.0307, 2.4277, 3.0153, 3.9043" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24491, 0.45881, 0.59787, 0.8112, 1.1584, 1.7265, 2.6558", \
            "0.25097, 0.46317, 0.5995, 0.8173, 1.1602, 1.728, 2.6548", \
            "0.26663, 0.46933, 0.60508, 0.81937, 1.1654, 1.7275, 2.6559", \
            "0.30924, 0.49595, 0.6234, 0.83078, 1.173, 1.7321, 2.6561", \
            "0.39768, 0.57022, 0.68796, 0.88037, 1.2037, 1.7488, 2.6599", \
            "0.54969, 0.72316, 0.83462, 1.0166, 1.3173, 1.8289, 2.7031", \
            "0.79358, 0.98349, 1.1037, 1.2854, 1.5821, 2.069, 2.8874" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026276, 0.029451, 0.031488, 0.034544, 0.039514, 0.047732, 0.060621", \
            "0.026417, 0.029673, 0.031585, 0.034865, 0.039517, 0.047664, 0.060546", \
            "0.026787, 0.0299, 0.031972, 0.035063, 0.039932, 0.04781, 0.060675", \
            "0.027749, 0.030682, 0.032576, 0.035621, 0.040611, 0.04816, 0.060763", \
            "0.029752, 0.032559, 0.034366, 0.037219, 0.041843, 0.04936, 0.06159", \
            "0.033543, 0.03628, 0.038066, 0.040812, 0.045202, 0.052297, 0.063817", \
            "0.040283, 0.043102, 0.044984, 0.047737, 0.052097, 0.05896, 0.069838" \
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
            "0.32289, 0.39508, 0.43302, 0.49167, 0.58641, 0.74356, 1.0035", \
            "0.36952, 0.44181, 0.47991, 0.5386, 0.6335, 0.7908, 1.0509", \
            "0.40265, 0.47494, 0.51308, 0.57187, 0.6671, 0.82431, 1.0842", \
            "0.45327, 0.52564, 0.56375, 0.62251, 0.71749, 0.87395, 1.1335", \
            "0.52649, 0.59889, 0.63719, 0.69584, 0.79114, 0.94747, 1.2071", \
            "0.63319, 0.70569, 0.74389, 0.8026, 0.89761, 1.0541, 1.3141", \
            "0.80359, 0.87704, 0.91521, 0.97399, 1.0688, 1.225, 1.484" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051218, 0.111, 0.15175, 0.22153, 0.34296, 0.54971, 0.89773", \
            "0.051225, 0.11093, 0.15148, 0.2216, 0.34304, 0.54977, 0.89778", \
            "0.050212, 0.111, 0.15159, 0.22162, 0.34312, 0.55008, 0.89759", \
            "0.050838, 0.11128, 0.15167, 0.22152, 0.34281, 0.54967, 0.89816", \
            "0.051933, 0.11131, 0.15187, 0.22157, 0.34338, 0.5499, 0.89676", \
            "0.053694, 0.11134, 0.15192, 0.22158, 0.34345, 0.55096, 0.89777", \
            "0.055571, 0.11272, 0.15262, 0.22208, 0.34349, 0.5506, 0.89746" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33879, 0.44397, 0.49054, 0.55512, 0.65118, 0.8001, 1.0415", \
            "0.39894, 0.50535, 0.55287, 0.61886, 0.7158, 0.8652, 1.1068", \
            "0.44669, 0.55474, 0.60261, 0.66904, 0.76655, 0.91654, 1.1583", \
            "0.53488, 0.64458, 0.69291, 0.7597, 0.8574, 1.0074, 1.2497", \
            "0.68551, 0.80026, 0.84928, 0.91705, 1.0156, 1.1659, 1.407", \
            "0.93372, 1.0564, 1.1079, 1.1778, 1.2776, 1.4285, 1.6696", \
            "1.3406, 1.4761, 1.5309, 1.6047, 1.7072, 1.8591, 2.101" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.097019, 0.15818, 0.19575, 0.25901, 0.37148, 0.56385, 0.90307", \
            "0.099711, 0.16276, 0.2009, 0.26373, 0.37546, 0.56858, 0.89906", \
            "0.099704, 0.16507, 0.20216, 0.26551, 0.37601, 0.56931, 0.90639", \
            "0.1046, 0.16764, 0.20483, 0.26718, 0.37657, 0.57216, 0.9055", \
            "0.11405, 0.17505, 0.21113, 0.27175, 0.38094, 0.57043, 0.90012", \
            "0.12899, 0.18847, 0.22359, 0.28231, 0.39047, 0.57496, 0.90455", \
            "0.15347, 0.21216, 0.24479, 0.2998, 0.40256, 0.58825, 0.91584" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018832, 0.019377, 0.019562, 0.019762, 0.019949, 0.020108, 0.020222", \
            "0.017667, 0.018239, 0.018416, 0.018646, 0.018848, 0.019012, 0.019148", \
            "0.017293, 0.017864, 0.018017, 0.018267, 0.018491, 0.018624, 0.018771", \
            "0.016985, 0.017578, 0.017688, 0.017959, 0.018204, 0.01829, 0.018417", \
            "0.016942, 0.017563, 0.017576, 0.017903, 0.0182, 0.018198, 0.018289", \
            "0.017352, 0.018051, 0.017922, 0.018334, 0.018705, 0.018571, 0.018612", \
            "0.018751, 0.019366, 0.019202, 0.019594, 0.019953, 0.019814, 0.019859" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013954, 0.013966, 0.014054, 0.014167, 0.014287, 0.014343, 0.013605", \
            "0.013668, 0.013558, 0.013605, 0.013729, 0.013849, 0.013888, 0.01314", \
            "0.013736, 0.013609, 0.013626, 0.013751, 0.01389, 0.013917, 0.013204", \
            "0.014313, 0.014112, 0.014074, 0.0142, 0.014339, 0.014345, 0.013611", \
            "0.015735, 0.015423, 0.015249, 0.015399, 0.015591, 0.015488, 0.014942", \
            "0.018515, 0.017986, 0.017635, 0.017799, 0.018001, 0.017824, 0.018004", \
            "0.023286, 0.022442, 0.021993, 0.02207, 0.022162, 0.021873, 0.02195" \
          );
        }
      }
    }
  }
}
