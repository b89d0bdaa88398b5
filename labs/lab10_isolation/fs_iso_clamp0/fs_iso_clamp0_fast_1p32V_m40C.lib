library (fs_iso_clamp0_fast_1p32V_m40C) {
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
  operating_conditions (fs_iso_clamp0_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_iso_clamp0_fast_1p32V_m40C;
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
    cell_leakage_power : 321.41;
    leakage_power () {
      value : 396.98;
      when : "!D&!ISO";
    }
    leakage_power () {
      value : 317.14;
      when : "!D&ISO";
    }
    leakage_power () {
      value : 327.08;
      when : "D&!ISO";
    }
    leakage_power () {
      value : 244.44;
      when : "D&ISO";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0050574;
      rise_capacitance : 0.0046998;
      fall_capacitance : 0.005415;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.0051808;
      rise_capacitance : 0.0051406;
      fall_capacitance : 0.005221;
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
            "0.054707, 0.096767, 0.12227, 0.16392, 0.23355, 0.34934, 0.5431", \
            "0.079463, 0.12256, 0.14819, 0.1899, 0.25943, 0.37586, 0.56896", \
            "0.096593, 0.14091, 0.16666, 0.2086, 0.27819, 0.39391, 0.58678", \
            "0.1224, 0.16938, 0.19508, 0.23703, 0.30682, 0.4227, 0.61553", \
            "0.16125, 0.21383, 0.23986, 0.28198, 0.35145, 0.46738, 0.66049", \
            "0.22187, 0.28344, 0.3111, 0.35396, 0.42425, 0.54046, 0.7334", \
            "0.31677, 0.3937, 0.42578, 0.47149, 0.54449, 0.66402, 0.85881" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015825, 0.065896, 0.10204, 0.1634, 0.26569, 0.43713, 0.72418", \
            "0.018174, 0.066297, 0.10201, 0.16208, 0.26422, 0.43707, 0.72191", \
            "0.021019, 0.067879, 0.10274, 0.16291, 0.2641, 0.43714, 0.72323", \
            "0.025825, 0.069316, 0.10391, 0.16395, 0.26516, 0.43416, 0.71726", \
            "0.03266, 0.074894, 0.10755, 0.16533, 0.2658, 0.43494, 0.7175", \
            "0.043044, 0.084478, 0.11532, 0.17068, 0.27089, 0.43782, 0.7188", \
            "0.060719, 0.10569, 0.1342, 0.18488, 0.28202, 0.44719, 0.72652" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03984, 0.08095, 0.10784, 0.15197, 0.22572, 0.34896, 0.55418", \
            "0.060812, 0.10316, 0.13013, 0.17429, 0.24804, 0.37089, 0.5772", \
            "0.072514, 0.11601, 0.14308, 0.18731, 0.26106, 0.38386, 0.58868", \
            "0.087094, 0.13289, 0.15996, 0.20423, 0.27814, 0.40101, 0.60561", \
            "0.10259, 0.15301, 0.18029, 0.22455, 0.29879, 0.42158, 0.62613", \
            "0.1125, 0.17265, 0.20127, 0.24666, 0.32176, 0.44486, 0.64932", \
            "0.10614, 0.18026, 0.21273, 0.26083, 0.3381, 0.46478, 0.67365" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011806, 0.063833, 0.10083, 0.16199, 0.26527, 0.43648, 0.72371", \
            "0.014471, 0.064288, 0.10089, 0.16192, 0.26527, 0.43707, 0.72342", \
            "0.016981, 0.065196, 0.10153, 0.1624, 0.26474, 0.43622, 0.72292", \
            "0.021493, 0.066838, 0.10261, 0.16328, 0.26542, 0.43631, 0.72092", \
            "0.028755, 0.070842, 0.10498, 0.16479, 0.26671, 0.43776, 0.72168", \
            "0.039347, 0.080659, 0.11258, 0.17037, 0.27005, 0.43963, 0.72542", \
            "0.055271, 0.10077, 0.12967, 0.18516, 0.28211, 0.4507, 0.73364" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0059705, 0.0064197, 0.0064572, 0.0064692, 0.006468, 0.0064376, 0.0063017", \
            "0.0058651, 0.0061913, 0.0062738, 0.0063171, 0.0063347, 0.0062964, 0.0061604", \
            "0.0063478, 0.0065187, 0.0066148, 0.0066912, 0.0067267, 0.0067109, 0.0064891", \
            "0.0075334, 0.0075324, 0.007619, 0.0077229, 0.0078091, 0.0078078, 0.0075636", \
            "0.010462, 0.010149, 0.010182, 0.010257, 0.010369, 0.010424, 0.010361", \
            "0.016876, 0.01607, 0.016036, 0.016033, 0.016078, 0.016215, 0.016353", \
            "0.030491, 0.028659, 0.028481, 0.02838, 0.028351, 0.028405, 0.028538" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013379, 0.013937, 0.013966, 0.013974, 0.013975, 0.013974, 0.013973", \
            "0.01315, 0.013679, 0.013775, 0.013839, 0.013876, 0.013895, 0.013904", \
            "0.013581, 0.014014, 0.014128, 0.014217, 0.014276, 0.01431, 0.014327", \
            "0.014921, 0.015114, 0.01523, 0.015327, 0.015407, 0.015458, 0.015486", \
            "0.017919, 0.017813, 0.01792, 0.018012, 0.0181, 0.018177, 0.018228", \
            "0.024404, 0.023859, 0.023879, 0.023934, 0.024015, 0.02411, 0.024182", \
            "0.038185, 0.036796, 0.036658, 0.036575, 0.036562, 0.03659, 0.036659" \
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
            "0.075846, 0.11794, 0.14343, 0.18551, 0.25526, 0.37156, 0.56565", \
            "0.095401, 0.13751, 0.16298, 0.20467, 0.27418, 0.391, 0.58343", \
            "0.10669, 0.1488, 0.17431, 0.21603, 0.2855, 0.40126, 0.5941", \
            "0.12163, 0.16378, 0.18929, 0.23104, 0.30052, 0.41623, 0.60902", \
            "0.13996, 0.18231, 0.20798, 0.24956, 0.31948, 0.43542, 0.62777", \
            "0.15823, 0.20171, 0.22728, 0.26942, 0.33879, 0.45457, 0.64745", \
            "0.16947, 0.2151, 0.24093, 0.28298, 0.35251, 0.46821, 0.66167" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01612, 0.065906, 0.1015, 0.16278, 0.26621, 0.43766, 0.723", \
            "0.015858, 0.065339, 0.10137, 0.1618, 0.26361, 0.43432, 0.72363", \
            "0.016588, 0.065735, 0.10145, 0.16202, 0.26343, 0.43761, 0.71709", \
            "0.016816, 0.06619, 0.10161, 0.16229, 0.26403, 0.43321, 0.7164", \
            "0.01717, 0.066169, 0.10259, 0.16199, 0.26372, 0.4335, 0.71608", \
            "0.018817, 0.066471, 0.10277, 0.16289, 0.26415, 0.43395, 0.71771", \
            "0.021995, 0.067996, 0.10333, 0.16393, 0.26489, 0.43719, 0.71896" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062264, 0.10396, 0.13074, 0.17502, 0.24891, 0.37215, 0.57772", \
            "0.086403, 0.12799, 0.15487, 0.19903, 0.27282, 0.39613, 0.60209", \
            "0.102, 0.14379, 0.17061, 0.21481, 0.28857, 0.41142, 0.61645", \
            "0.12563, 0.1675, 0.19442, 0.2386, 0.31241, 0.43527, 0.63996", \
            "0.1603, 0.20262, 0.22958, 0.27399, 0.34762, 0.47053, 0.67521", \
            "0.21162, 0.25489, 0.28191, 0.32605, 0.4003, 0.52291, 0.72748", \
            "0.28701, 0.3322, 0.35951, 0.40372, 0.47747, 0.60129, 0.80599" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012571, 0.063802, 0.10086, 0.1625, 0.26556, 0.43632, 0.72264", \
            "0.012763, 0.063798, 0.1006, 0.16184, 0.26535, 0.43659, 0.72383", \
            "0.012913, 0.0639, 0.10065, 0.16183, 0.26453, 0.43716, 0.72338", \
            "0.01314, 0.063941, 0.10078, 0.16237, 0.26495, 0.43559, 0.72141", \
            "0.014652, 0.064239, 0.10088, 0.16217, 0.26482, 0.43572, 0.72082", \
            "0.016315, 0.064834, 0.1015, 0.16253, 0.26513, 0.4373, 0.72171", \
            "0.020348, 0.066319, 0.10233, 0.16324, 0.26553, 0.4375, 0.72374" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019612, 0.020156, 0.020271, 0.020279, 0.02035, 0.020279, 0.020084", \
            "0.019564, 0.020093, 0.020178, 0.020218, 0.020241, 0.020216, 0.020105", \
            "0.020068, 0.020547, 0.020642, 0.020716, 0.020746, 0.020698, 0.020548", \
            "0.021397, 0.021827, 0.021924, 0.022019, 0.022074, 0.022095, 0.021944", \
            "0.024523, 0.024899, 0.024992, 0.025075, 0.025188, 0.025257, 0.025184", \
            "0.031304, 0.031535, 0.031634, 0.031729, 0.031805, 0.031953, 0.0321", \
            "0.045546, 0.045681, 0.045739, 0.045819, 0.045899, 0.045978, 0.04615" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013234, 0.013882, 0.013957, 0.01401, 0.01405, 0.01408, 0.014106", \
            "0.013105, 0.013735, 0.01382, 0.013881, 0.013925, 0.013958, 0.013985", \
            "0.013532, 0.014159, 0.014254, 0.014322, 0.014371, 0.014407, 0.014436", \
            "0.014852, 0.015432, 0.015536, 0.015613, 0.015668, 0.015708, 0.01574", \
            "0.018003, 0.018519, 0.018635, 0.018729, 0.018798, 0.018847, 0.018883", \
            "0.024958, 0.025329, 0.025459, 0.025565, 0.025651, 0.025723, 0.025765", \
            "0.039338, 0.039577, 0.039661, 0.039767, 0.039858, 0.039943, 0.040039" \
          );
        }
      }
    }
  }
}
