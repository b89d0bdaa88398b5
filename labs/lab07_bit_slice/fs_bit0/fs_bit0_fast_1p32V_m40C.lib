library (fs_bit0_fast_1p32V_m40C) {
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
  operating_conditions (fs_bit0_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_bit0_fast_1p32V_m40C;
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
    cell_leakage_power : 1.0462e+08;
    leakage_power () {
      value : 730.37;
      when : "!CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 697.24;
      when : "!CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 695.84;
      when : "!CLK&PRE_N&CLR";
    }
    leakage_power () {
      value : 1.3342e+08;
      when : "CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8126e+08;
      when : "CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.8681e+07;
      when : "CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1298e+08;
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
      capacitance : 0.0083843;
      rise_capacitance : 0.0085809;
      fall_capacitance : 0.0081877;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0055163;
      rise_capacitance : 0.0055164;
      fall_capacitance : 0.0055162;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0054218;
      rise_capacitance : 0.005421;
      fall_capacitance : 0.0054226;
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
            "0.11384, 0.15156, 0.17689, 0.21858, 0.28813, 0.40384, 0.59626", \
            "0.13781, 0.17616, 0.20176, 0.24355, 0.3132, 0.42897, 0.62138", \
            "0.15277, 0.19168, 0.2174, 0.25932, 0.32897, 0.44461, 0.63711", \
            "0.17463, 0.21441, 0.24018, 0.28241, 0.35211, 0.46784, 0.66024", \
            "0.21215, 0.25311, 0.27949, 0.32163, 0.39146, 0.50726, 0.69972", \
            "0.27621, 0.3209, 0.34847, 0.39188, 0.46249, 0.57859, 0.77113", \
            "0.3778, 0.42939, 0.45954, 0.50607, 0.58042, 0.70034, 0.89531" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.071468, 0.1206, 0.15444, 0.21161, 0.30889, 0.47418, 0.75244", \
            "0.072391, 0.12095, 0.15482, 0.21174, 0.30953, 0.47425, 0.75355", \
            "0.073045, 0.12134, 0.15502, 0.21196, 0.3092, 0.47489, 0.75356", \
            "0.073876, 0.1216, 0.15513, 0.21219, 0.30916, 0.47332, 0.74927", \
            "0.078721, 0.12376, 0.1563, 0.2122, 0.30871, 0.47401, 0.74983", \
            "0.089686, 0.13255, 0.1635, 0.21728, 0.31103, 0.4744, 0.74949", \
            "0.11206, 0.15173, 0.18226, 0.2362, 0.33138, 0.49243, 0.76208" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12848, 0.25604, 0.34123, 0.48151, 0.71135, 1.0842, 1.709", \
            "0.16781, 0.29604, 0.38295, 0.52396, 0.75479, 1.134, 1.766", \
            "0.20516, 0.33454, 0.42118, 0.56293, 0.79682, 1.1785, 1.8063", \
            "0.27075, 0.40878, 0.49711, 0.63932, 0.87233, 1.2559, 1.8874", \
            "0.38099, 0.53812, 0.63408, 0.78481, 1.023, 1.4065, 2.0377", \
            "0.56069, 0.75084, 0.86221, 1.0347, 1.2948, 1.6982, 2.3367", \
            "0.86827, 1.0958, 1.2328, 1.4422, 1.7457, 2.2018, 2.8942" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17945, 0.33327, 0.43909, 0.61587, 0.90617, 1.3812, 2.1834", \
            "0.19101, 0.34265, 0.44967, 0.62759, 0.92163, 1.4061, 2.2184", \
            "0.20882, 0.35251, 0.45802, 0.63283, 0.92952, 1.4197, 2.2297", \
            "0.24704, 0.38313, 0.48196, 0.65022, 0.93966, 1.4327, 2.2434", \
            "0.31589, 0.4515, 0.54705, 0.70633, 0.98101, 1.4587, 2.2584", \
            "0.4247, 0.57649, 0.67145, 0.83182, 1.0972, 1.5482, 2.3185", \
            "0.59472, 0.77323, 0.88494, 1.0599, 1.3307, 1.7788, 2.5187" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030731, 0.030837, 0.031238, 0.032142, 0.033961, 0.037318, 0.043082", \
            "0.029574, 0.029906, 0.030324, 0.03123, 0.033016, 0.036392, 0.042203", \
            "0.029583, 0.029976, 0.030418, 0.031308, 0.033098, 0.036373, 0.042084", \
            "0.030305, 0.030695, 0.031183, 0.032097, 0.033903, 0.03712, 0.042687", \
            "0.032833, 0.03321, 0.033662, 0.034572, 0.036303, 0.039591, 0.045211", \
            "0.038219, 0.039087, 0.039672, 0.040649, 0.042408, 0.045565, 0.051522", \
            "0.15103, 0.060723, 0.053212, 0.052375, 0.054507, 0.058073, 0.063712" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032293, 0.039133, 0.043454, 0.050618, 0.06204, 0.079734, 0.11025", \
            "0.033241, 0.0399, 0.044257, 0.051281, 0.062395, 0.080601, 0.11125", \
            "0.034896, 0.04099, 0.045192, 0.052129, 0.0637, 0.082056, 0.11188", \
            "0.03835, 0.044, 0.047876, 0.054354, 0.06532, 0.083683, 0.1136", \
            "0.044798, 0.050311, 0.053892, 0.060042, 0.070213, 0.087385, 0.11644", \
            "0.055629, 0.061821, 0.065347, 0.07161, 0.081294, 0.0978, 0.12489", \
            "0.07473, 0.081684, 0.085804, 0.092839, 0.10273, 0.11898, 0.14565" \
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
            "0.13196, 0.2595, 0.34685, 0.49103, 0.73124, 1.1298, 1.7939", \
            "0.18413, 0.30723, 0.39337, 0.53535, 0.77435, 1.1723, 1.8361", \
            "0.23933, 0.36067, 0.44494, 0.58537, 0.82184, 1.2169, 1.8783", \
            "0.34488, 0.47041, 0.55435, 0.69203, 0.9238, 1.3136, 1.9694", \
            "0.54205, 0.68034, 0.76927, 0.91047, 1.1409, 1.5233, 2.1678", \
            "0.91027, 1.0709, 1.1704, 1.3268, 1.5702, 1.9589, 2.5933", \
            "1.6067, 1.7995, 1.9179, 2.0997, 2.3748, 2.7985, 3.4611" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20594, 0.35822, 0.46289, 0.63526, 0.9221, 1.395, 2.1731", \
            "0.22084, 0.36421, 0.46652, 0.6364, 0.92279, 1.3955, 2.1744", \
            "0.24669, 0.38128, 0.47909, 0.64333, 0.92588, 1.3968, 2.1758", \
            "0.30258, 0.42925, 0.52008, 0.67477, 0.94516, 1.406, 2.1795", \
            "0.40791, 0.53542, 0.62308, 0.76843, 1.018, 1.4562, 2.2038", \
            "0.59335, 0.73591, 0.82659, 0.97439, 1.217, 1.6206, 2.3218", \
            "0.91827, 1.091, 1.1967, 1.3609, 1.6109, 2.0233, 2.6918" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062538, 0.083541, 0.09787, 0.12113, 0.15935, 0.22145, 0.32454", \
            "0.066474, 0.085834, 0.099615, 0.12216, 0.16015, 0.22208, 0.32514", \
            "0.071983, 0.090161, 0.10329, 0.12496, 0.1621, 0.22343, 0.32572", \
            "0.083724, 0.10073, 0.11279, 0.1332, 0.16843, 0.22767, 0.32873", \
            "0.10612, 0.12334, 0.13484, 0.15385, 0.18642, 0.24204, 0.33921", \
            "0.14738, 0.16666, 0.17864, 0.19802, 0.22917, 0.28145, 0.37093", \
            "0.22226, 0.24597, 0.26001, 0.28211, 0.31484, 0.36707, 0.45291" \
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
            "0.07562, 0.14481, 0.19073, 0.26605, 0.38928, 0.58915, 0.91932", \
            "0.11901, 0.18934, 0.23571, 0.31065, 0.43338, 0.6339, 0.96516", \
            "0.15688, 0.23208, 0.27968, 0.35501, 0.47744, 0.67843, 1.0093", \
            "0.22192, 0.30802, 0.36043, 0.44018, 0.56575, 0.76702, 1.0972", \
            "0.33101, 0.43519, 0.49754, 0.58929, 0.72764, 0.94, 1.2748", \
            "0.51538, 0.64694, 0.72372, 0.83603, 1.0019, 1.2446, 1.6083", \
            "0.83432, 0.99684, 1.0932, 1.2374, 1.4487, 1.7484, 2.1791" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10472, 0.18541, 0.23685, 0.32017, 0.45583, 0.67736, 1.043", \
            "0.11966, 0.19251, 0.24232, 0.3239, 0.45896, 0.68183, 1.0474", \
            "0.14072, 0.20819, 0.25488, 0.33224, 0.46328, 0.68431, 1.0515", \
            "0.18007, 0.2446, 0.28847, 0.36082, 0.48414, 0.69605, 1.0543", \
            "0.24594, 0.31219, 0.35673, 0.42713, 0.54451, 0.74451, 1.0851", \
            "0.34834, 0.42757, 0.47413, 0.54924, 0.66975, 0.86488, 1.1902", \
            "0.50048, 0.60154, 0.66024, 0.74896, 0.88718, 1.0943, 1.4246" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041453, 0.047338, 0.05086, 0.05692, 0.066696, 0.082035, 0.10702", \
            "0.04313, 0.048438, 0.052035, 0.058013, 0.067582, 0.08314, 0.10846", \
            "0.045355, 0.05039, 0.053755, 0.05934, 0.068622, 0.084135, 0.10961", \
            "0.049681, 0.054527, 0.057779, 0.063073, 0.071821, 0.08656, 0.11112", \
            "0.05744, 0.062385, 0.065756, 0.070964, 0.079391, 0.093424, 0.11679", \
            "0.070904, 0.076713, 0.080243, 0.085775, 0.09446, 0.10828, 0.13075", \
            "0.093802, 0.10092, 0.10505, 0.11159, 0.12161, 0.1364, 0.15923" \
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
            "0.14405, 0.17383, 0.18943, 0.21315, 0.25105, 0.31359, 0.41631", \
            "0.1681, 0.19797, 0.21359, 0.23727, 0.27521, 0.33774, 0.44094", \
            "0.18313, 0.21297, 0.22856, 0.25229, 0.29022, 0.35236, 0.45528", \
            "0.20503, 0.23476, 0.25032, 0.27405, 0.31198, 0.3742, 0.47716", \
            "0.24308, 0.27298, 0.28858, 0.31222, 0.35006, 0.41267, 0.51536", \
            "0.30884, 0.33945, 0.35524, 0.37896, 0.41689, 0.47883, 0.58219", \
            "0.41313, 0.44562, 0.46185, 0.48601, 0.52427, 0.58651, 0.6896" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021399, 0.046436, 0.063182, 0.091707, 0.1413, 0.22614, 0.36866", \
            "0.021086, 0.046487, 0.063065, 0.09148, 0.14131, 0.22629, 0.36911", \
            "0.021438, 0.046442, 0.063144, 0.09171, 0.14117, 0.22562, 0.36864", \
            "0.021397, 0.046513, 0.063249, 0.09184, 0.14172, 0.22612, 0.36831", \
            "0.021636, 0.046619, 0.063257, 0.091651, 0.14162, 0.22614, 0.36858", \
            "0.023732, 0.047707, 0.064138, 0.092416, 0.14175, 0.22647, 0.36892", \
            "0.026647, 0.050396, 0.066636, 0.094638, 0.14332, 0.2278, 0.37123" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16519, 0.2086, 0.22883, 0.2568, 0.2975, 0.35912, 0.45752", \
            "0.20475, 0.24828, 0.26846, 0.29649, 0.33739, 0.39929, 0.4979", \
            "0.2423, 0.2862, 0.3065, 0.33465, 0.37552, 0.43741, 0.53578", \
            "0.30883, 0.35397, 0.37465, 0.40316, 0.44429, 0.50654, 0.60491", \
            "0.42104, 0.46796, 0.48972, 0.51919, 0.56108, 0.62378, 0.72232", \
            "0.60254, 0.65396, 0.679, 0.70993, 0.7528, 0.81679, 0.91553", \
            "0.91267, 0.96905, 0.99454, 1.0264, 1.0716, 1.1356, 1.235" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043123, 0.070702, 0.086971, 0.11386, 0.15924, 0.23934, 0.37635", \
            "0.042484, 0.071067, 0.087357, 0.11422, 0.15987, 0.24003, 0.37746", \
            "0.043551, 0.072251, 0.088257, 0.11497, 0.16014, 0.24014, 0.37582", \
            "0.04719, 0.075277, 0.090912, 0.11711, 0.16205, 0.23987, 0.37555", \
            "0.053096, 0.080168, 0.095803, 0.12085, 0.16564, 0.24228, 0.37671", \
            "0.059817, 0.087934, 0.10311, 0.12792, 0.17072, 0.24625, 0.38005", \
            "0.067501, 0.096613, 0.11271, 0.13735, 0.17868, 0.25271, 0.38277" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032474, 0.033049, 0.033403, 0.033693, 0.034037, 0.034467, 0.035029", \
            "0.031316, 0.031899, 0.032209, 0.032564, 0.03295, 0.033348, 0.03373", \
            "0.031326, 0.031874, 0.032179, 0.032532, 0.032887, 0.033247, 0.033596", \
            "0.032047, 0.032567, 0.032856, 0.033178, 0.033509, 0.033827, 0.034132", \
            "0.034575, 0.034982, 0.035247, 0.035546, 0.035855, 0.036141, 0.036398", \
            "0.039961, 0.040164, 0.040386, 0.040643, 0.040937, 0.041218, 0.041464", \
            "0.15278, 0.16457, 0.17408, 0.19073, 0.21388, 0.25289, 0.3199" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030551, 0.029194, 0.029024, 0.028921, 0.028846, 0.028698, 0.028561", \
            "0.031499, 0.030008, 0.029779, 0.029645, 0.029551, 0.029462, 0.029328", \
            "0.033154, 0.031515, 0.031245, 0.031078, 0.030958, 0.030844, 0.030731", \
            "0.036608, 0.034693, 0.034299, 0.034027, 0.033861, 0.033777, 0.033704", \
            "0.043055, 0.040634, 0.040131, 0.039741, 0.039378, 0.039205, 0.03922", \
            "0.053886, 0.050995, 0.050477, 0.049959, 0.049377, 0.049023, 0.048906", \
            "0.072988, 0.069672, 0.068853, 0.068074, 0.067329, 0.066669, 0.066289" \
          );
        }
      }
    }
  }
}
