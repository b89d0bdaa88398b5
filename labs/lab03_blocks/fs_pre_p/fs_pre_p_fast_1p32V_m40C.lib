library (fs_pre_p_fast_1p32V_m40C) {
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
  operating_conditions (fs_pre_p_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_pre_p_fast_1p32V_m40C;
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
  cell (fs_pre_p) {
    area : 54.432;
    cell_footprint : "fs_pre_p";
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
      value : 2.7715e+07;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 186.35;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 168.71;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0045659;
      rise_capacitance : 0.0044844;
      fall_capacitance : 0.0046473;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0028584;
      rise_capacitance : 0.00292;
      fall_capacitance : 0.0027968;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046884, 0.069702, 0.082846, 0.10398, 0.13928, 0.19746, 0.29412", \
            "0.076402, 0.10035, 0.11353, 0.13472, 0.16968, 0.22766, 0.3243", \
            "0.096143, 0.12162, 0.13492, 0.15607, 0.19104, 0.24905, 0.34551", \
            "0.12489, 0.15348, 0.16718, 0.1884, 0.22352, 0.28127, 0.37771", \
            "0.16557, 0.19939, 0.21423, 0.23584, 0.27079, 0.32849, 0.42497", \
            "0.2241, 0.26412, 0.28146, 0.30497, 0.34028, 0.39829, 0.49431", \
            "0.30845, 0.35667, 0.37826, 0.40603, 0.44429, 0.50318, 0.60069" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012337, 0.036802, 0.054532, 0.084831, 0.13548, 0.2208, 0.36411", \
            "0.01568, 0.037944, 0.055114, 0.084643, 0.13508, 0.22168, 0.36479", \
            "0.01879, 0.039982, 0.056465, 0.08557, 0.13567, 0.22002, 0.36147", \
            "0.024042, 0.04408, 0.059786, 0.087165, 0.13649, 0.2208, 0.36184", \
            "0.032991, 0.052455, 0.066106, 0.092, 0.13875, 0.2228, 0.36343", \
            "0.044266, 0.06567, 0.078349, 0.1015, 0.14584, 0.22692, 0.36491", \
            "0.064332, 0.08824, 0.10088, 0.12153, 0.16044, 0.23643, 0.37515" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070228, 0.099815, 0.11527, 0.13886, 0.17673, 0.23872, 0.34177", \
            "0.090684, 0.12085, 0.13643, 0.16009, 0.19794, 0.25989, 0.36302", \
            "0.10442, 0.13569, 0.15157, 0.17549, 0.21353, 0.27558, 0.3782", \
            "0.12458, 0.15771, 0.17406, 0.19836, 0.2366, 0.29882, 0.40165", \
            "0.15196, 0.18856, 0.20592, 0.23102, 0.26985, 0.33207, 0.43452", \
            "0.18625, 0.22832, 0.24766, 0.27466, 0.31484, 0.37819, 0.48105", \
            "0.22388, 0.27318, 0.29637, 0.32735, 0.37158, 0.43773, 0.5439" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018159, 0.04385, 0.061361, 0.090434, 0.14046, 0.2257, 0.36813", \
            "0.019576, 0.044949, 0.062097, 0.09096, 0.14076, 0.22579, 0.36801", \
            "0.021545, 0.046644, 0.063723, 0.092125, 0.14151, 0.22584, 0.36857", \
            "0.025543, 0.049896, 0.066457, 0.094446, 0.14325, 0.22679, 0.36833", \
            "0.03243, 0.056796, 0.072118, 0.099006, 0.14622, 0.22885, 0.37041", \
            "0.042725, 0.068437, 0.083473, 0.10887, 0.15368, 0.23412, 0.37255", \
            "0.060248, 0.088391, 0.1035, 0.1284, 0.17217, 0.24939, 0.3853" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011031, 0.011865, 0.012084, 0.012257, 0.01238, 0.012459, 0.012495", \
            "0.011037, 0.011441, 0.011661, 0.011881, 0.012065, 0.012177, 0.01223", \
            "0.011592, 0.011675, 0.011848, 0.012068, 0.012263, 0.012425, 0.012486", \
            "0.013105, 0.012632, 0.012713, 0.012873, 0.013093, 0.013324, 0.013468", \
            "0.016699, 0.015349, 0.015279, 0.015302, 0.015414, 0.015625, 0.015888", \
            "0.024206, 0.021638, 0.021276, 0.021082, 0.021028, 0.021074, 0.021263", \
            "0.039644, 0.034895, 0.034191, 0.033627, 0.033231, 0.033008, 0.032971" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02023, 0.02098, 0.021282, 0.021528, 0.021738, 0.021879, 0.021977", \
            "0.020179, 0.02062, 0.020902, 0.021178, 0.021412, 0.021589, 0.021713", \
            "0.020467, 0.020646, 0.020895, 0.021164, 0.021413, 0.021617, 0.021767", \
            "0.021607, 0.021288, 0.021461, 0.021687, 0.021938, 0.022157, 0.022338", \
            "0.024959, 0.023595, 0.023648, 0.023821, 0.023995, 0.024237, 0.024434", \
            "0.031709, 0.029421, 0.029231, 0.029157, 0.029192, 0.029316, 0.029469", \
            "0.046278, 0.041853, 0.041333, 0.040992, 0.04083, 0.040853, 0.040872" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06917, 0.098722, 0.11415, 0.13771, 0.17553, 0.23774, 0.34045", \
            "0.094943, 0.12498, 0.14056, 0.16427, 0.20212, 0.26406, 0.36669", \
            "0.1107, 0.1418, 0.15757, 0.1815, 0.21946, 0.28159, 0.38427", \
            "0.12841, 0.16153, 0.17767, 0.20174, 0.23982, 0.30206, 0.40501", \
            "0.136, 0.17401, 0.19124, 0.21601, 0.25408, 0.31587, 0.41886", \
            "0.10301, 0.14805, 0.16851, 0.19536, 0.23433, 0.29587, 0.39821", \
            "-0.046504, 0.0073667, 0.033108, 0.066868, 0.11079, 0.17326, 0.27337" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018323, 0.043781, 0.061197, 0.090666, 0.14083, 0.22586, 0.36871", \
            "0.019741, 0.045148, 0.062253, 0.091063, 0.14077, 0.2255, 0.36848", \
            "0.022775, 0.047061, 0.063764, 0.092418, 0.1418, 0.22591, 0.3684", \
            "0.029332, 0.051395, 0.067385, 0.094954, 0.14351, 0.22728, 0.36882", \
            "0.039709, 0.061756, 0.076037, 0.1011, 0.14746, 0.22992, 0.37061", \
            "0.059995, 0.081952, 0.094976, 0.11658, 0.15812, 0.23503, 0.37303", \
            "0.093222, 0.1184, 0.13285, 0.15204, 0.18477, 0.25227, 0.38068" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017718, 0.018483, 0.018802, 0.019085, 0.019295, 0.019436, 0.019543", \
            "0.017878, 0.018238, 0.018497, 0.018822, 0.019105, 0.019312, 0.01944", \
            "0.018128, 0.018156, 0.018335, 0.018651, 0.01895, 0.019193, 0.01935", \
            "0.018861, 0.018184, 0.01821, 0.018473, 0.018754, 0.019012, 0.019196", \
            "0.020585, 0.018588, 0.018324, 0.018478, 0.018667, 0.018905, 0.019035", \
            "0.024025, 0.020123, 0.019297, 0.019131, 0.019007, 0.01896, 0.018909", \
            "0.030252, 0.022928, 0.021282, 0.020579, 0.020118, 0.019615, 0.019241" \
          );
        }
      }
    }
  }
}
