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
  cell (fs_iso_clamp0) {
    area : 43.546;
    cell_footprint : "fs_iso_clamp0";
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1046.4;
    leakage_power () {
      value : 740.74;
      when : "!D&!ISO";
    }
    leakage_power () {
      value : 1067.6;
      when : "!D&ISO";
    }
    leakage_power () {
      value : 1249.1;
      when : "D&!ISO";
    }
    leakage_power () {
      value : 1128.3;
      when : "D&ISO";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0046769;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.004568;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
    }
    pin (Q) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "D & !ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12328, 0.2234, 0.28582, 0.38844, 0.56001, 0.84586, 1.3223", \
            "0.15147, 0.25134, 0.31385, 0.41656, 0.58819, 0.87406, 1.3505", \
            "0.18254, 0.2824, 0.34501, 0.4478, 0.6195, 0.90542, 1.3818", \
            "0.23633, 0.33919, 0.4018, 0.50463, 0.67637, 0.96232, 1.4388", \
            "0.31337, 0.42315, 0.48652, 0.59005, 0.76163, 1.0475, 1.5238", \
            "0.41954, 0.54432, 0.6077, 0.71083, 0.88324, 1.17, 1.646", \
            "0.56787, 0.72105, 0.78695, 0.89014, 1.0619, 1.3481, 1.8253" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03602, 0.15617, 0.24366, 0.38982, 0.63531, 1.0447, 1.727", \
            "0.036054, 0.15618, 0.24367, 0.38982, 0.63531, 1.0447, 1.727", \
            "0.036648, 0.15625, 0.24367, 0.38982, 0.63531, 1.0447, 1.727", \
            "0.043088, 0.15766, 0.24412, 0.3899, 0.63531, 1.0447, 1.727", \
            "0.055943, 0.16301, 0.24815, 0.39235, 0.63644, 1.0447, 1.727", \
            "0.076475, 0.17308, 0.25375, 0.39608, 0.6399, 1.0477, 1.7283", \
            "0.10593, 0.19828, 0.26995, 0.40433, 0.64397, 1.0515, 1.7321" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.085051, 0.18653, 0.25371, 0.36464, 0.55027, 0.85251, 1.1914", \
            "0.1186, 0.22051, 0.28787, 0.3989, 0.5846, 0.89014, 1.2803", \
            "0.149, 0.25151, 0.31902, 0.43016, 0.61594, 0.92322, 1.3484", \
            "0.19265, 0.29838, 0.36586, 0.47702, 0.66283, 0.97162, 1.4406", \
            "0.24975, 0.36036, 0.42839, 0.54029, 0.72594, 1.0352, 1.5389", \
            "0.31697, 0.43911, 0.50703, 0.61847, 0.80477, 1.1148, 1.6293", \
            "0.38592, 0.53206, 0.60158, 0.71313, 0.89913, 1.2088, 1.7249" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028243, 0.15487, 0.2449, 0.39407, 0.64395, 1.0604, 1.7546", \
            "0.028402, 0.15487, 0.2449, 0.39407, 0.64395, 1.0604, 1.7546", \
            "0.030768, 0.15495, 0.2449, 0.39408, 0.64396, 1.0604, 1.7546", \
            "0.036556, 0.15672, 0.24572, 0.39414, 0.64395, 1.0604, 1.7546", \
            "0.04759, 0.16063, 0.24885, 0.39643, 0.64515, 1.0605, 1.7546", \
            "0.066256, 0.16871, 0.25328, 0.39962, 0.64826, 1.0631, 1.7558", \
            "0.094971, 0.18964, 0.26679, 0.40722, 0.65266, 1.067, 1.7592" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0042483, 0.0045557, 0.0045636, 0.0045576, 0.0045392, 0.0033782, -0.02339", \
            "0.0039273, 0.0041956, 0.0042225, 0.0042311, 0.004225, 0.0034409, -0.018129", \
            "0.0038393, 0.004094, 0.0041364, 0.0041608, 0.0041677, 0.0036374, -0.013768", \
            "0.0038702, 0.0040914, 0.0041454, 0.0041861, 0.0042098, 0.0039776, -0.0071323", \
            "0.0041534, 0.0043152, 0.0043724, 0.0044244, 0.0044636, 0.004441, 0.00021492", \
            "0.0049532, 0.0050189, 0.0050691, 0.0051232, 0.0051721, 0.0052088, 0.0046775", \
            "0.0068324, 0.0067477, 0.0067802, 0.0068247, 0.0068742, 0.0069196, 0.0069466" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0087616, 0.0090293, 0.0090261, 0.0090193, 0.0090137, 0.0091186, 0.010469", \
            "0.0083735, 0.0086973, 0.0087208, 0.0087286, 0.0087298, 0.0089391, 0.01241", \
            "0.0082528, 0.0085896, 0.0086343, 0.0086588, 0.0086702, 0.0088843, 0.013215", \
            "0.0082406, 0.0085533, 0.0086171, 0.0086621, 0.0086885, 0.0088403, 0.013198", \
            "0.0084827, 0.0087331, 0.0088077, 0.0088707, 0.0089155, 0.0089783, 0.011504", \
            "0.0092387, 0.0093861, 0.0094577, 0.0095292, 0.0095903, 0.0096353, 0.010109", \
            "0.011081, 0.011072, 0.011125, 0.011191, 0.011258, 0.011316, 0.011365" \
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
            "0.17269, 0.27304, 0.33564, 0.43843, 0.61014, 0.89401, 1.2365", \
            "0.20582, 0.30612, 0.36872, 0.47152, 0.64324, 0.92826, 1.3195", \
            "0.23433, 0.3346, 0.3972, 0.50002, 0.67174, 0.95728, 1.3798", \
            "0.27545, 0.37583, 0.43846, 0.54129, 0.71303, 0.99891, 1.4542", \
            "0.33035, 0.43087, 0.49352, 0.59639, 0.76816, 1.0541, 1.5274", \
            "0.39922, 0.50038, 0.56309, 0.66597, 0.83776, 1.1238, 1.6002", \
            "0.47848, 0.58178, 0.64459, 0.7475, 0.91931, 1.2053, 1.6818" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036059, 0.15615, 0.24364, 0.38982, 0.63531, 1.0447, 1.727", \
            "0.035968, 0.15613, 0.24366, 0.38982, 0.63531, 1.0447, 1.727", \
            "0.035937, 0.15614, 0.24366, 0.38982, 0.63531, 1.0447, 1.727", \
            "0.036312, 0.15621, 0.24368, 0.38982, 0.63531, 1.0447, 1.727", \
            "0.036699, 0.15632, 0.24375, 0.38986, 0.63534, 1.0447, 1.727", \
            "0.03808, 0.1567, 0.24389, 0.38989, 0.63533, 1.0447, 1.727", \
            "0.041585, 0.15791, 0.24451, 0.39011, 0.63538, 1.0447, 1.727" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13769, 0.24073, 0.30829, 0.41954, 0.60547, 0.9151, 1.431", \
            "0.17236, 0.27539, 0.34296, 0.45421, 0.64014, 0.94977, 1.4656", \
            "0.20476, 0.30779, 0.37539, 0.48666, 0.6726, 0.98224, 1.4981", \
            "0.25503, 0.35821, 0.42586, 0.53716, 0.72313, 1.0328, 1.5487", \
            "0.32805, 0.43153, 0.49924, 0.61061, 0.79662, 1.1063, 1.6222", \
            "0.43095, 0.53536, 0.60314, 0.71456, 0.90062, 1.2104, 1.7263", \
            "0.57401, 0.68068, 0.74855, 0.86, 1.0461, 1.3558, 1.8718" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029156, 0.15541, 0.24536, 0.39449, 0.64434, 1.0608, 1.755", \
            "0.029172, 0.1554, 0.24536, 0.39449, 0.64434, 1.0608, 1.755", \
            "0.029346, 0.1554, 0.24536, 0.39449, 0.64433, 1.0608, 1.755", \
            "0.029723, 0.15545, 0.24539, 0.3945, 0.64434, 1.0608, 1.755", \
            "0.030468, 0.15559, 0.24545, 0.39454, 0.64436, 1.0608, 1.755", \
            "0.032891, 0.15605, 0.24563, 0.39459, 0.64438, 1.0608, 1.755", \
            "0.037728, 0.15751, 0.24643, 0.39492, 0.64449, 1.0609, 1.755" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012677, 0.013026, 0.013065, 0.013086, 0.013087, 0.011478, -0.0331", \
            "0.012347, 0.012688, 0.012728, 0.012751, 0.012758, 0.011736, -0.022162", \
            "0.012281, 0.012616, 0.012657, 0.012682, 0.012693, 0.012036, -0.013699", \
            "0.012303, 0.012631, 0.012675, 0.012703, 0.012719, 0.01245, -0.0021956", \
            "0.012556, 0.012871, 0.01292, 0.012954, 0.012974, 0.012937, 0.0081961", \
            "0.013304, 0.0136, 0.013655, 0.013696, 0.013722, 0.013738, 0.013218", \
            "0.015134, 0.015401, 0.015462, 0.015511, 0.015547, 0.015569, 0.015576" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0088529, 0.0092273, 0.0092606, 0.0092815, 0.0092938, 0.0092963, 0.0091502", \
            "0.0084856, 0.0088591, 0.0088934, 0.0089149, 0.0089276, 0.0089319, 0.008821", \
            "0.008399, 0.0087708, 0.0088088, 0.008833, 0.0088473, 0.0088538, 0.0087712", \
            "0.008417, 0.0087895, 0.008835, 0.0088652, 0.0088838, 0.008894, 0.0088526", \
            "0.0086824, 0.00905, 0.009106, 0.0091455, 0.0091712, 0.009187, 0.0091832", \
            "0.0094846, 0.0098365, 0.0099039, 0.0099554, 0.0099908, 0.010013, 0.010026", \
            "0.011425, 0.011742, 0.011819, 0.011882, 0.011928, 0.01196, 0.01198" \
          );
        }
      }
    }
  }
}
