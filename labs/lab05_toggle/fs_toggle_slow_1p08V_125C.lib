library (fs_toggle_slow_1p08V_125C) {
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
  operating_conditions (fs_toggle_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_toggle_slow_1p08V_125C;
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
    cell_leakage_power : 2.4842e+07;
    leakage_power () {
      value : 1869.7;
      when : "!CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5813e+07;
      when : "!CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1866.6;
      when : "!CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1244.5;
      when : "!CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 1956.4;
      when : "!CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5813e+07;
      when : "!CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1953.4;
      when : "!CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1310.5;
      when : "!CLK&CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 1524.4;
      when : "CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.2846e+07;
      when : "CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 3771.8;
      when : "CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1596.4;
      when : "CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.9449e+07;
      when : "CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5869e+07;
      when : "CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.349e+06;
      when : "CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.232e+07;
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
      capacitance : 0.0088266;
      rise_capacitance : 0.0088929;
      fall_capacitance : 0.0087604;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.0055634;
      rise_capacitance : 0.0056033;
      fall_capacitance : 0.0055234;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0045871;
      rise_capacitance : 0.0045871;
      fall_capacitance : 0.004587;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0036293;
      rise_capacitance : 0.0036287;
      fall_capacitance : 0.0036298;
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
            "0.25163, 0.34364, 0.4062, 0.50904, 0.68057, 0.96663, 1.4429", \
            "0.29069, 0.38373, 0.4463, 0.54913, 0.72085, 1.0067, 1.4831", \
            "0.32163, 0.41495, 0.47767, 0.58086, 0.75269, 1.0385, 1.5149", \
            "0.37065, 0.46552, 0.52854, 0.63165, 0.8035, 1.0896, 1.5658", \
            "0.4436, 0.53993, 0.60335, 0.7071, 0.87951, 1.1653, 1.6414", \
            "0.54816, 0.64761, 0.71159, 0.8158, 0.98857, 1.275, 1.7515", \
            "0.70671, 0.81289, 0.87842, 0.98304, 1.1559, 1.4423, 1.9186" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14442, 0.27336, 0.35766, 0.49568, 0.73048, 1.1273, 1.7856", \
            "0.14489, 0.2737, 0.35783, 0.49606, 0.73073, 1.1261, 1.7865", \
            "0.14608, 0.27416, 0.3579, 0.49598, 0.73094, 1.1229, 1.7875", \
            "0.14826, 0.27523, 0.35861, 0.49656, 0.73176, 1.1259, 1.7895", \
            "0.15167, 0.27644, 0.3596, 0.49756, 0.73108, 1.1243, 1.7854", \
            "0.15924, 0.27956, 0.36096, 0.49772, 0.73139, 1.1259, 1.7855", \
            "0.18716, 0.29313, 0.37, 0.50144, 0.7306, 1.1279, 1.7898" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24402, 0.53401, 0.72766, 1.0482, 1.5812, 2.4556, 3.8893", \
            "0.28591, 0.58229, 0.78171, 1.1057, 1.6476, 2.5377, 3.9971", \
            "0.3272, 0.62523, 0.8262, 1.1508, 1.6947, 2.5907, 4.0594", \
            "0.40675, 0.70805, 0.91017, 1.2403, 1.7815, 2.6804, 4.1576", \
            "0.54766, 0.86802, 1.0738, 1.4044, 1.9493, 2.8483, 4.3286", \
            "0.78213, 1.1498, 1.3739, 1.7202, 2.2733, 3.1728, 4.6541", \
            "1.1718, 1.6171, 1.8777, 2.2726, 2.8732, 3.8066, 5.2973" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.37046, 0.72114, 0.96186, 1.3607, 2.034, 3.1392, 4.9683", \
            "0.38213, 0.73974, 0.98649, 1.3912, 2.0755, 3.2024, 5.0643", \
            "0.39319, 0.74887, 0.99681, 1.4042, 2.088, 3.2247, 5.1006", \
            "0.4278, 0.7653, 1.0106, 1.4233, 2.1066, 3.2468, 5.1354", \
            "0.5062, 0.82275, 1.0557, 1.4545, 2.1319, 3.2707, 5.166", \
            "0.65155, 0.962, 1.1831, 1.557, 2.2049, 3.3173, 5.2004", \
            "0.89839, 1.2281, 1.4502, 1.817, 2.434, 3.4877, 5.305" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019759, 0.019553, 0.019563, 0.019808, 0.020325, 0.021089, 0.023057", \
            "0.019052, 0.018946, 0.019011, 0.019246, 0.019731, 0.020503, 0.022543", \
            "0.018814, 0.018744, 0.018812, 0.019017, 0.019553, 0.020276, 0.022287", \
            "0.01862, 0.018629, 0.018705, 0.018923, 0.019404, 0.020085, 0.02227", \
            "0.018576, 0.018626, 0.018734, 0.01899, 0.019441, 0.020242, 0.022215", \
            "0.01895, 0.019016, 0.019114, 0.019381, 0.019963, 0.020997, 0.02283", \
            "0.020121, 0.020299, 0.020423, 0.020654, 0.021207, 0.022292, 0.024187" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017879, 0.020599, 0.022233, 0.024991, 0.029659, 0.036993, 0.048408", \
            "0.017893, 0.020643, 0.022399, 0.025139, 0.029792, 0.037207, 0.048769", \
            "0.01803, 0.020795, 0.022561, 0.025283, 0.029926, 0.037292, 0.048981", \
            "0.018629, 0.021171, 0.022912, 0.025757, 0.030195, 0.037497, 0.049262", \
            "0.02, 0.022322, 0.02392, 0.026556, 0.030941, 0.038077, 0.049579", \
            "0.0226, 0.024819, 0.026298, 0.028743, 0.032776, 0.039532, 0.050727", \
            "0.027233, 0.029522, 0.030986, 0.033365, 0.037189, 0.043437, 0.053834" \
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
            "0.28724, 0.61432, 0.83809, 1.2056, 1.8199, 2.8406, 4.5357", \
            "0.34121, 0.66363, 0.88676, 1.2537, 1.8668, 2.888, 4.5829", \
            "0.40083, 0.71776, 0.93867, 1.3035, 1.9155, 2.9338, 4.6294", \
            "0.52612, 0.83641, 1.0533, 1.413, 2.0193, 3.0352, 4.726", \
            "0.76968, 1.0854, 1.2983, 1.6502, 2.2438, 3.2455, 4.9275", \
            "1.2249, 1.5699, 1.7911, 2.1454, 2.7291, 3.7066, 5.3576", \
            "2.0813, 2.4803, 2.7266, 3.1081, 3.7151, 4.6887, 6.302" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.47605, 0.86735, 1.1326, 1.5676, 2.2901, 3.4779, 5.4539", \
            "0.48194, 0.86905, 1.1339, 1.5671, 2.2908, 3.48, 5.4524", \
            "0.49802, 0.87206, 1.135, 1.5673, 2.291, 3.4796, 5.4546", \
            "0.54354, 0.8996, 1.1514, 1.5761, 2.2903, 3.4831, 5.4542", \
            "0.65053, 0.98296, 1.2202, 1.6237, 2.3171, 3.4871, 5.4546", \
            "0.85401, 1.1849, 1.409, 1.7865, 2.4354, 3.557, 5.4754", \
            "1.2093, 1.5739, 1.8043, 2.1745, 2.7938, 3.8434, 5.6557" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037268, 0.050458, 0.059311, 0.073405, 0.096894, 0.13561, 0.19967", \
            "0.037931, 0.05078, 0.059561, 0.073615, 0.097022, 0.13575, 0.1997", \
            "0.039153, 0.051349, 0.060039, 0.07388, 0.097268, 0.13579, 0.19988", \
            "0.041972, 0.053641, 0.061709, 0.075237, 0.098126, 0.13656, 0.2", \
            "0.048126, 0.059076, 0.066727, 0.079438, 0.10127, 0.13857, 0.20133", \
            "0.060044, 0.070978, 0.078249, 0.090264, 0.11065, 0.14576, 0.20616", \
            "0.082142, 0.094301, 0.10178, 0.11368, 0.13321, 0.16582, 0.22207" \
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
            "0.1492, 0.32317, 0.44248, 0.63335, 0.94984, 1.4697, 2.3219", \
            "0.19851, 0.37344, 0.49171, 0.68505, 0.9988, 1.5166, 2.3688", \
            "0.24746, 0.42332, 0.54186, 0.73431, 1.0496, 1.5642, 2.4154", \
            "0.33699, 0.52265, 0.64215, 0.83452, 1.15, 1.6631, 2.5115", \
            "0.4931, 0.70505, 0.83346, 1.0326, 1.3501, 1.8642, 2.7081", \
            "0.76136, 1.0187, 1.1689, 1.3928, 1.7326, 2.2607, 3.1047", \
            "1.2314, 1.5486, 1.7374, 2.0062, 2.4047, 2.9927, 3.8815" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23262, 0.44702, 0.58536, 0.7986, 1.1462, 1.7143, 2.6419", \
            "0.23987, 0.45117, 0.58821, 0.80568, 1.1497, 1.7147, 2.642", \
            "0.25715, 0.45787, 0.5934, 0.80756, 1.1539, 1.716, 2.642", \
            "0.30113, 0.4862, 0.613, 0.81951, 1.1611, 1.7194, 2.6439", \
            "0.38925, 0.56209, 0.67897, 0.87088, 1.1925, 1.7372, 2.6498", \
            "0.54005, 0.71527, 0.8258, 1.0078, 1.3079, 1.8179, 2.6907", \
            "0.78355, 0.97215, 1.0933, 1.2747, 1.5719, 2.0608, 2.8765" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025915, 0.029023, 0.031123, 0.03409, 0.039072, 0.047135, 0.06003", \
            "0.026276, 0.029382, 0.031336, 0.03455, 0.039223, 0.047175, 0.060023", \
            "0.026745, 0.029689, 0.031681, 0.034766, 0.039612, 0.047335, 0.060115", \
            "0.027792, 0.030562, 0.032409, 0.035375, 0.04026, 0.047742, 0.060178", \
            "0.029861, 0.032541, 0.034299, 0.037072, 0.041582, 0.049001, 0.061043", \
            "0.033624, 0.036338, 0.038063, 0.040756, 0.045037, 0.051993, 0.063412", \
            "0.040355, 0.043075, 0.045006, 0.047672, 0.051934, 0.058724, 0.069507" \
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
            "0.32707, 0.39844, 0.43617, 0.49438, 0.58904, 0.74594, 1.0038", \
            "0.3666, 0.43797, 0.47568, 0.53397, 0.62853, 0.78521, 1.0443", \
            "0.39731, 0.46883, 0.50656, 0.56477, 0.65966, 0.81542, 1.075", \
            "0.44653, 0.51821, 0.55601, 0.61424, 0.70872, 0.86445, 1.1236", \
            "0.51934, 0.59122, 0.62897, 0.68732, 0.78214, 0.93793, 1.1968", \
            "0.62564, 0.69734, 0.73517, 0.79362, 0.8883, 1.0445, 1.304", \
            "0.78844, 0.86125, 0.89918, 0.95751, 1.0525, 1.2087, 1.4673" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048629, 0.1083, 0.14927, 0.21947, 0.34122, 0.54864, 0.89703", \
            "0.047571, 0.10838, 0.14931, 0.2196, 0.34194, 0.54902, 0.89625", \
            "0.047927, 0.10823, 0.14917, 0.21967, 0.3419, 0.54926, 0.897", \
            "0.048107, 0.10884, 0.1495, 0.21962, 0.34137, 0.5489, 0.8968", \
            "0.049023, 0.10854, 0.14975, 0.2199, 0.34225, 0.54907, 0.8958", \
            "0.049985, 0.10868, 0.14969, 0.21986, 0.34258, 0.55048, 0.89697", \
            "0.052864, 0.10995, 0.15025, 0.21991, 0.34184, 0.55003, 0.89719" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34959, 0.45595, 0.50232, 0.56697, 0.66264, 0.81124, 1.0528", \
            "0.39377, 0.50009, 0.5471, 0.61225, 0.70851, 0.85767, 1.0992", \
            "0.43455, 0.54194, 0.58902, 0.65436, 0.75065, 0.89984, 1.1409", \
            "0.51546, 0.62435, 0.67171, 0.73723, 0.83371, 0.98285, 1.2254", \
            "0.66109, 0.77378, 0.82209, 0.88858, 0.98566, 1.1353, 1.3763", \
            "0.90345, 1.0258, 1.0766, 1.145, 1.2435, 1.3938, 1.6353", \
            "1.3018, 1.4372, 1.4917, 1.5635, 1.6648, 1.8161, 2.0582" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.097828, 0.15913, 0.19586, 0.25854, 0.36875, 0.56362, 0.90295", \
            "0.098657, 0.16033, 0.19816, 0.26137, 0.372, 0.56694, 0.89815", \
            "0.096671, 0.16134, 0.19839, 0.26163, 0.37319, 0.567, 0.9001", \
            "0.10086, 0.16358, 0.2001, 0.2623, 0.37309, 0.56781, 0.89783", \
            "0.10944, 0.17064, 0.20552, 0.26739, 0.37535, 0.567, 0.89729", \
            "0.12629, 0.18427, 0.21849, 0.27753, 0.38318, 0.5728, 0.90084", \
            "0.14692, 0.20865, 0.23936, 0.29498, 0.39705, 0.58166, 0.91216" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020926, 0.021506, 0.021723, 0.021929, 0.022126, 0.022279, 0.022458", \
            "0.020218, 0.020797, 0.021027, 0.021242, 0.02143, 0.021619, 0.021772", \
            "0.019981, 0.020554, 0.020772, 0.020986, 0.021184, 0.02136, 0.021517", \
            "0.019786, 0.02034, 0.020551, 0.020762, 0.020955, 0.021124, 0.021277", \
            "0.019742, 0.020262, 0.02046, 0.020667, 0.020855, 0.021022, 0.021169", \
            "0.020117, 0.020574, 0.020764, 0.020965, 0.021151, 0.021318, 0.021461", \
            "0.021288, 0.021677, 0.021847, 0.022046, 0.022233, 0.022408, 0.022564" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016713, 0.016654, 0.016747, 0.01687, 0.016986, 0.017068, 0.016352", \
            "0.016727, 0.016604, 0.016685, 0.016805, 0.016933, 0.017027, 0.016371", \
            "0.016864, 0.016742, 0.016812, 0.016923, 0.017052, 0.017163, 0.016414", \
            "0.017463, 0.017276, 0.01733, 0.017419, 0.017526, 0.017603, 0.016989", \
            "0.018833, 0.018512, 0.018511, 0.018573, 0.01869, 0.018775, 0.018285", \
            "0.021434, 0.02091, 0.020853, 0.020832, 0.020882, 0.021029, 0.021199", \
            "0.026067, 0.025211, 0.025066, 0.02496, 0.024912, 0.024927, 0.02505" \
          );
        }
      }
    }
  }
}
