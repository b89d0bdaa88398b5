library (fs_nblock_fast_1p32V_m40C) {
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
  operating_conditions (fs_nblock_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_nblock_fast_1p32V_m40C;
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
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
    index_2 ("0.0186, 0.51636, 1.263");
  }
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  cell (fs_nblock) {
    area : 54.432;
    cell_footprint : "fs_nblock";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1.4979e+06;
    leakage_power () {
      value : 184.41;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 186.14;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 5.9913e+06;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 110.04;
      when : "CLK&D";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0058555;
      rise_capacitance : 0.0059448;
      fall_capacitance : 0.0057663;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0024768;
      rise_capacitance : 0.0026441;
      fall_capacitance : 0.0023095;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.043474, 0.10218, 0.052374", \
            "0.13765, 0.18363, 0.145", \
            "0.24234, 0.31426, 0.33771" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.043378, -0.10203, -0.052152", \
            "-0.13751, -0.18344, -0.14473", \
            "-0.24212, -0.31399, -0.33736" \
          );
        }
      }
    }
    pin (Y) {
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
            "0.060765, 0.10148, 0.12709, 0.16872, 0.23901, 0.35531, 0.54799", \
            "0.08118, 0.12321, 0.14888, 0.19068, 0.26032, 0.3769, 0.56964", \
            "0.096, 0.13955, 0.1653, 0.20721, 0.27685, 0.39268, 0.58582", \
            "0.11922, 0.16538, 0.19147, 0.23354, 0.30327, 0.41906, 0.61184", \
            "0.15459, 0.20664, 0.23315, 0.2755, 0.34541, 0.46136, 0.65438", \
            "0.20899, 0.27031, 0.29884, 0.34251, 0.41359, 0.53013, 0.72323", \
            "0.29037, 0.3684, 0.40121, 0.44845, 0.52277, 0.64341, 0.83984" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018144, 0.068771, 0.10514, 0.16638, 0.26835, 0.43946, 0.72632", \
            "0.019349, 0.068798, 0.1047, 0.16502, 0.26691, 0.4395, 0.72594", \
            "0.021337, 0.069755, 0.10494, 0.16533, 0.26683, 0.44028, 0.72659", \
            "0.025134, 0.07128, 0.10563, 0.16569, 0.26697, 0.43652, 0.71964", \
            "0.030489, 0.075096, 0.10848, 0.16648, 0.26753, 0.43679, 0.71956", \
            "0.040011, 0.083945, 0.11609, 0.17204, 0.27339, 0.43971, 0.72026", \
            "0.056035, 0.10244, 0.13264, 0.186, 0.28376, 0.44999, 0.73084" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026957, 0.096785, 0.14414, 0.22264, 0.35472, 0.57582, 0.93937", \
            "0.047182, 0.13395, 0.18368, 0.26432, 0.39936, 0.62561, 0.9993", \
            "0.056383, 0.16315, 0.21743, 0.30133, 0.43787, 0.66468, 1.0423", \
            "0.06329, 0.20663, 0.27172, 0.36582, 0.51005, 0.74047, 1.1207", \
            "0.054492, 0.26254, 0.34847, 0.46516, 0.63157, 0.87981, 1.2697", \
            "-0.0022227, 0.31712, 0.44022, 0.59856, 0.81108, 1.1061, 1.5361", \
            "-0.18678, 0.32642, 0.51359, 0.74237, 1.0404, 1.4279, 1.9538" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017551, 0.11263, 0.17875, 0.28934, 0.47417, 0.7811, 1.2932", \
            "0.029243, 0.12239, 0.18735, 0.29802, 0.48635, 0.80378, 1.3268", \
            "0.039576, 0.13743, 0.20049, 0.30745, 0.49256, 0.80977, 1.337", \
            "0.058486, 0.16871, 0.23236, 0.33575, 0.51367, 0.82442, 1.3505", \
            "0.092927, 0.22682, 0.29525, 0.40129, 0.57326, 0.86802, 1.3788", \
            "0.15323, 0.33255, 0.41067, 0.52681, 0.70367, 0.99298, 1.4785", \
            "0.2634, 0.51303, 0.61261, 0.75493, 0.94927, 1.2522, 1.7358" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0074518, 0.0078779, 0.0079563, 0.008023, 0.0080705, 0.0080824, 0.0079583", \
            "0.0066533, 0.0072244, 0.0073663, 0.007467, 0.0075412, 0.0075768, 0.0074606", \
            "0.0066811, 0.007227, 0.0073985, 0.0075359, 0.0076217, 0.0076586, 0.0075451", \
            "0.0074022, 0.0078673, 0.0080479, 0.0082295, 0.0083741, 0.0084348, 0.0082632", \
            "0.0099154, 0.010114, 0.010274, 0.01044, 0.010648, 0.010798, 0.010742", \
            "0.015743, 0.015608, 0.015713, 0.01585, 0.016023, 0.016225, 0.016442", \
            "0.02837, 0.027681, 0.027635, 0.027703, 0.027841, 0.028018, 0.028231" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0012455, -0.0014425, -0.0014611, -0.0014719, -0.0014786, -0.0014818, -0.0014836", \
            "-0.0014494, -0.0017103, -0.0017352, -0.0017481, -0.0017569, -0.0017617, -0.0017628", \
            "-0.0014019, -0.0017595, -0.0017944, -0.0018117, -0.0018246, -0.0018318, -0.0018348", \
            "-0.0012019, -0.0017622, -0.0018202, -0.0018502, -0.0018731, -0.0018864, -0.0018922", \
            "-0.00080188, -0.0016803, -0.0017856, -0.0018417, -0.0018882, -0.0019163, -0.0019338", \
            "-0.00067099, -0.0014555, -0.0016459, -0.0017535, -0.0018458, -0.0019077, -0.0019458", \
            "-0.00072467, -0.0010815, -0.0013323, -0.0015407, -0.0017121, -0.0018312, -0.0019091" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.057828, 0.098896, 0.12439, 0.16634, 0.23572, 0.35278, 0.54627", \
            "0.083196, 0.12522, 0.15081, 0.19255, 0.2621, 0.37853, 0.57184", \
            "0.098245, 0.14142, 0.16705, 0.20899, 0.27858, 0.39428, 0.5871", \
            "0.11469, 0.16075, 0.18649, 0.22853, 0.29811, 0.41397, 0.60673", \
            "0.12276, 0.17505, 0.20111, 0.24272, 0.31244, 0.42836, 0.6211", \
            "0.091837, 0.1585, 0.18668, 0.22839, 0.29731, 0.41334, 0.60569", \
            "-0.046647, 0.039893, 0.075566, 0.12254, 0.19164, 0.30577, 0.49629" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018198, 0.068847, 0.10466, 0.16612, 0.2693, 0.43923, 0.72642", \
            "0.020223, 0.069213, 0.10501, 0.16523, 0.26736, 0.44044, 0.72537", \
            "0.023282, 0.070788, 0.10584, 0.1661, 0.26737, 0.44074, 0.72233", \
            "0.029538, 0.073196, 0.10728, 0.16677, 0.26849, 0.43735, 0.71985", \
            "0.039839, 0.079749, 0.11167, 0.16912, 0.26903, 0.43867, 0.72106", \
            "0.057459, 0.097541, 0.12392, 0.17591, 0.2721, 0.44162, 0.72336", \
            "0.082673, 0.13388, 0.1581, 0.19962, 0.28631, 0.44404, 0.72379" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010282, 0.010602, 0.010632, 0.010654, 0.010664, 0.010658, 0.010547", \
            "0.010202, 0.010553, 0.010629, 0.01065, 0.010664, 0.010639, 0.01049", \
            "0.010234, 0.010497, 0.010611, 0.010658, 0.010692, 0.010635, 0.010445", \
            "0.010371, 0.010447, 0.010574, 0.010648, 0.010708, 0.01072, 0.010482", \
            "0.010706, 0.010436, 0.010582, 0.010597, 0.010704, 0.01079, 0.010643", \
            "0.011727, 0.010694, 0.010788, 0.010664, 0.010699, 0.010759, 0.010813", \
            "0.01398, 0.011503, 0.011352, 0.011024, 0.010889, 0.010823, 0.010788" \
          );
        }
      }
    }
  }
}
