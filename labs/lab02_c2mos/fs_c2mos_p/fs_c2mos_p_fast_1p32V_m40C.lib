library (fs_c2mos_p_fast_1p32V_m40C) {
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
  operating_conditions (fs_c2mos_p_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_c2mos_p_fast_1p32V_m40C;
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
  cell (fs_c2mos_p) {
    area : 54.432;
    cell_footprint : "fs_c2mos_p";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 6.929e+06;
    leakage_power () {
      value : 424.31;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 186.35;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 2.7715e+07;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 168.71;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0028139;
      rise_capacitance : 0.0028664;
      fall_capacitance : 0.0027614;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0046894;
      rise_capacitance : 0.0046141;
      fall_capacitance : 0.0047648;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047285, 0.070095, 0.083243, 0.10432, 0.13948, 0.19795, 0.29481", \
            "0.076762, 0.1007, 0.11387, 0.13506, 0.16999, 0.22798, 0.32449", \
            "0.096515, 0.12197, 0.13528, 0.15642, 0.1914, 0.24941, 0.34585", \
            "0.12526, 0.15383, 0.16753, 0.18873, 0.2239, 0.28176, 0.37804", \
            "0.16596, 0.19977, 0.21461, 0.23622, 0.27117, 0.3289, 0.42542", \
            "0.22435, 0.2645, 0.28184, 0.30534, 0.34068, 0.39868, 0.4947", \
            "0.30887, 0.35706, 0.37868, 0.40643, 0.44469, 0.50358, 0.6011" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012336, 0.036815, 0.054698, 0.084611, 0.13633, 0.22036, 0.36328", \
            "0.01563, 0.037922, 0.055135, 0.0847, 0.13509, 0.22073, 0.362", \
            "0.018787, 0.040015, 0.056518, 0.085628, 0.13554, 0.21999, 0.36142", \
            "0.023918, 0.044097, 0.05979, 0.087187, 0.13654, 0.22108, 0.36199", \
            "0.032967, 0.052514, 0.065975, 0.092044, 0.13879, 0.2228, 0.36344", \
            "0.044929, 0.0657, 0.078386, 0.10163, 0.14587, 0.22699, 0.36495", \
            "0.064483, 0.088269, 0.10085, 0.12159, 0.16046, 0.23639, 0.37517" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070912, 0.10051, 0.11595, 0.13952, 0.17735, 0.23942, 0.3424", \
            "0.091206, 0.12138, 0.13696, 0.16062, 0.19847, 0.2604, 0.36351", \
            "0.10488, 0.13617, 0.15206, 0.17599, 0.21404, 0.27609, 0.37871", \
            "0.12503, 0.15815, 0.17452, 0.19882, 0.23709, 0.29932, 0.40217", \
            "0.15234, 0.18898, 0.20635, 0.23146, 0.27031, 0.3324, 0.43508", \
            "0.18669, 0.22876, 0.24808, 0.27508, 0.31532, 0.37865, 0.48155", \
            "0.22433, 0.27361, 0.2968, 0.32778, 0.37202, 0.43819, 0.54437" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018212, 0.043912, 0.061387, 0.090456, 0.1405, 0.22597, 0.36844", \
            "0.01976, 0.044996, 0.062172, 0.090999, 0.1408, 0.2258, 0.36866", \
            "0.021568, 0.046701, 0.06379, 0.092199, 0.14161, 0.22589, 0.36862", \
            "0.025718, 0.049933, 0.066514, 0.094561, 0.14334, 0.2269, 0.36842", \
            "0.032447, 0.0568, 0.072111, 0.099143, 0.14632, 0.22896, 0.37055", \
            "0.042817, 0.068431, 0.083491, 0.10891, 0.15372, 0.2342, 0.37267", \
            "0.060363, 0.088423, 0.10354, 0.12843, 0.17223, 0.24946, 0.38541" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011049, 0.011865, 0.012067, 0.012216, 0.012316, 0.012375, 0.01239", \
            "0.010983, 0.011377, 0.011589, 0.011799, 0.011968, 0.012063, 0.012095", \
            "0.011514, 0.011589, 0.011756, 0.011971, 0.012176, 0.012301, 0.012347", \
            "0.012987, 0.012532, 0.012607, 0.012755, 0.012973, 0.013203, 0.013321", \
            "0.016596, 0.015232, 0.015159, 0.015184, 0.015291, 0.015498, 0.015754", \
            "0.024048, 0.021513, 0.021155, 0.020958, 0.020902, 0.020946, 0.021128", \
            "0.039505, 0.034769, 0.034059, 0.033498, 0.0331, 0.032876, 0.032838" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020537, 0.021281, 0.02157, 0.021794, 0.021977, 0.022094, 0.022173", \
            "0.020424, 0.020853, 0.021128, 0.021393, 0.021611, 0.021768, 0.021875", \
            "0.020693, 0.020863, 0.021106, 0.021367, 0.021605, 0.021794, 0.021927", \
            "0.021818, 0.02149, 0.021658, 0.021887, 0.022125, 0.022335, 0.022502", \
            "0.02519, 0.023794, 0.023843, 0.02401, 0.024183, 0.024471, 0.024599", \
            "0.031889, 0.029604, 0.029415, 0.02934, 0.029373, 0.029494, 0.029642", \
            "0.046451, 0.042034, 0.041513, 0.041172, 0.04101, 0.041029, 0.041046" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06909, 0.098676, 0.11412, 0.13772, 0.17557, 0.23776, 0.34042", \
            "0.094919, 0.12496, 0.14054, 0.16426, 0.20214, 0.2641, 0.36674", \
            "0.11076, 0.14186, 0.15762, 0.18154, 0.21952, 0.28166, 0.38436", \
            "0.12866, 0.16172, 0.17784, 0.20191, 0.24007, 0.3023, 0.40516", \
            "0.13638, 0.17446, 0.19163, 0.21639, 0.25448, 0.31659, 0.41922", \
            "0.10393, 0.14897, 0.16935, 0.19617, 0.23518, 0.29678, 0.39908", \
            "-0.044813, 0.0090796, 0.034687, 0.068422, 0.11236, 0.1748, 0.27491" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01834, 0.043795, 0.061223, 0.090675, 0.14084, 0.22587, 0.36874", \
            "0.019724, 0.045129, 0.062235, 0.091048, 0.14077, 0.22563, 0.36849", \
            "0.022758, 0.047018, 0.063721, 0.092379, 0.14177, 0.22589, 0.36841", \
            "0.029303, 0.051334, 0.067312, 0.094926, 0.14349, 0.22721, 0.36871", \
            "0.03958, 0.061628, 0.075922, 0.10097, 0.14744, 0.22989, 0.3705", \
            "0.05946, 0.081654, 0.094718, 0.11644, 0.15792, 0.23493, 0.37298", \
            "0.092103, 0.11797, 0.13239, 0.15147, 0.18442, 0.25196, 0.38053" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017438, 0.018231, 0.018588, 0.018931, 0.019241, 0.019456, 0.019576", \
            "0.017626, 0.017991, 0.018299, 0.018667, 0.01905, 0.019382, 0.019617", \
            "0.017885, 0.017905, 0.018154, 0.018495, 0.018887, 0.019258, 0.019551", \
            "0.018633, 0.017926, 0.01806, 0.018328, 0.018688, 0.019075, 0.019405", \
            "0.020298, 0.018305, 0.01824, 0.018333, 0.018608, 0.018945, 0.019319", \
            "0.023837, 0.019772, 0.019299, 0.019001, 0.01895, 0.019073, 0.019266", \
            "0.03003, 0.022581, 0.021291, 0.02048, 0.020032, 0.019688, 0.019569" \
          );
        }
      }
    }
  }
}
