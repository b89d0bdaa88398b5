library (fs_ls_down2_slow_1p08V_125C) {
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
  operating_conditions (fs_ls_down2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_ls_down2_slow_1p08V_125C;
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
  voltage_map (VDDH, 3);
  cell (fs_ls_down2) {
    area : 50.803;
    cell_footprint : "fs_ls_down2";
    is_level_shifter : true;
    level_shifter_type : HL;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 634.3;
    leakage_power () {
      value : 1039.6;
      when : "!A0&!A1";
    }
    leakage_power () {
      value : 634.3;
      when : "!A0&A1";
    }
    leakage_power () {
      value : 634.3;
      when : "A0&!A1";
    }
    leakage_power () {
      value : 228.95;
      when : "A0&A1";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0051477;
      rise_capacitance : 0.0051981;
      fall_capacitance : 0.0050973;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0050355;
      rise_capacitance : 0.0050943;
      fall_capacitance : 0.0049767;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (Y0) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A0";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.080774, 0.17644, 0.23894, 0.34199, 0.51342, 0.80034, 1.276", \
            "0.096494, 0.19538, 0.258, 0.36118, 0.5334, 0.8204, 1.2958", \
            "0.098665, 0.20103, 0.26459, 0.36779, 0.53954, 0.82767, 1.3027", \
            "0.087867, 0.19384, 0.25874, 0.3635, 0.53629, 0.82244, 1.2994", \
            "0.039663, 0.15046, 0.21591, 0.32195, 0.4967, 0.78467, 1.2617", \
            "-0.099928, 0.019142, 0.085206, 0.19095, 0.36655, 0.65599, 1.1355", \
            "-0.45763, -0.31959, -0.25177, -0.1454, 0.028609, 0.31986, 0.79875" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032993, 0.15796, 0.24743, 0.3952, 0.6443, 1.0542, 1.7343", \
            "0.035887, 0.1587, 0.24733, 0.39344, 0.6442, 1.0545, 1.7345", \
            "0.039262, 0.16197, 0.24906, 0.39563, 0.6429, 1.0554, 1.734", \
            "0.044595, 0.16656, 0.25383, 0.39851, 0.64165, 1.056, 1.7335", \
            "0.053476, 0.17145, 0.25861, 0.40453, 0.64811, 1.0545, 1.7341", \
            "0.06859, 0.18052, 0.26447, 0.40904, 0.65395, 1.0626, 1.7409", \
            "0.10112, 0.20074, 0.27926, 0.41813, 0.66248, 1.0671, 1.7494" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.63673, 0.80111, 0.88038, 0.99912, 1.1887, 1.4998, 2.0154", \
            "0.64559, 0.80969, 0.88836, 1.0065, 1.1965, 1.5083, 2.0239", \
            "0.70902, 0.8729, 0.95159, 1.0704, 1.2597, 1.5707, 2.0882", \
            "0.86206, 1.0261, 1.1046, 1.2228, 1.4123, 1.7232, 2.2385", \
            "1.1757, 1.3432, 1.4223, 1.5408, 1.7299, 2.0407, 2.5573", \
            "1.7629, 1.9415, 2.0228, 2.1429, 2.3325, 2.6436, 3.1596", \
            "2.8319, 3.0332, 3.1195, 3.2433, 3.4356, 3.7449, 4.2629" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1198, 0.23322, 0.31084, 0.44762, 0.68664, 1.0977, 1.7879", \
            "0.12116, 0.23364, 0.31117, 0.44768, 0.68569, 1.097, 1.7908", \
            "0.12028, 0.23308, 0.3108, 0.44754, 0.68673, 1.0978, 1.7902", \
            "0.11784, 0.23302, 0.31103, 0.44695, 0.68595, 1.0966, 1.7894", \
            "0.12853, 0.2393, 0.3158, 0.44965, 0.68775, 1.0982, 1.7908", \
            "0.14875, 0.25682, 0.33013, 0.4604, 0.69536, 1.1002, 1.7906", \
            "0.18738, 0.29495, 0.36058, 0.48487, 0.71246, 1.1116, 1.797" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0011579, -0.00082156, -0.00083916, -0.00086789, -0.00091476, -0.001013, -0.0009828", \
            "-0.0014161, -0.0010369, -0.0010088, -0.0010127, -0.0010411, -0.0011642, -0.0011146", \
            "-0.0015552, -0.0011767, -0.0011243, -0.0011078, -0.0011448, -0.0012787, -0.0011999", \
            "-0.0016986, -0.0013656, -0.0012916, -0.0012504, -0.001255, -0.001593, -0.0013554", \
            "-0.0018273, -0.0015728, -0.0014914, -0.0014241, -0.0013824, -0.0015131, -0.0015703", \
            "-0.0019236, -0.0017567, -0.0016833, -0.0016039, -0.0015185, -0.0014688, -0.0014764", \
            "-0.0018337, -0.0018503, -0.0018036, -0.0017582, -0.001688, -0.0016027, -0.0015584" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014375, 0.014469, 0.014515, 0.014663, 0.014765, 0.014808, 0.014819", \
            "0.013592, 0.013553, 0.013662, 0.013774, 0.013852, 0.013894, 0.0139", \
            "0.013244, 0.013286, 0.013379, 0.013487, 0.013573, 0.013622, 0.013646", \
            "0.013052, 0.013066, 0.01315, 0.013248, 0.013336, 0.013396, 0.013425", \
            "0.012963, 0.012894, 0.01296, 0.013045, 0.013132, 0.0132, 0.013243", \
            "0.01306, 0.012792, 0.01283, 0.012896, 0.012976, 0.013047, 0.013101", \
            "0.013374, 0.012802, 0.012802, 0.012833, 0.012879, 0.01294, 0.012998" \
          );
        }
      }
    }
    pin (Y1) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081922, 0.17777, 0.24004, 0.34261, 0.5152, 0.80085, 1.2773", \
            "0.098087, 0.19698, 0.25964, 0.36282, 0.53482, 0.82207, 1.2975", \
            "0.10049, 0.20307, 0.26661, 0.36983, 0.5416, 0.82972, 1.3048", \
            "0.090009, 0.19625, 0.26128, 0.36614, 0.53896, 0.82511, 1.3019", \
            "0.042524, 0.15351, 0.2191, 0.32523, 0.50017, 0.7883, 1.2653", \
            "-0.096341, 0.02296, 0.089084, 0.19556, 0.37126, 0.66055, 1.1402", \
            "-0.45211, -0.31412, -0.24617, -0.13991, 0.034405, 0.32468, 0.80517" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032958, 0.15768, 0.24807, 0.3963, 0.64379, 1.0515, 1.7343", \
            "0.036117, 0.15879, 0.24746, 0.39397, 0.64449, 1.0552, 1.7331", \
            "0.039571, 0.16215, 0.24915, 0.39578, 0.64306, 1.0555, 1.7341", \
            "0.044238, 0.167, 0.25425, 0.39874, 0.64184, 1.0561, 1.7332", \
            "0.053965, 0.17189, 0.25903, 0.405, 0.64875, 1.0547, 1.7337", \
            "0.068429, 0.1804, 0.26487, 0.41105, 0.65477, 1.0633, 1.7415", \
            "0.10082, 0.20127, 0.27902, 0.41819, 0.66135, 1.0676, 1.7498" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6503, 0.81657, 0.8956, 1.0147, 1.2046, 1.5156, 2.0308", \
            "0.65763, 0.8217, 0.90073, 1.0193, 1.2089, 1.521, 2.0365", \
            "0.71879, 0.88385, 0.96288, 1.0818, 1.2712, 1.5823, 2.0997", \
            "0.87147, 1.0363, 1.115, 1.2333, 1.4224, 1.7333, 2.25", \
            "1.1848, 1.3534, 1.4326, 1.5513, 1.7404, 2.0511, 2.568", \
            "1.7728, 1.9524, 2.0339, 2.1539, 2.3439, 2.6549, 3.1709", \
            "2.8435, 3.0462, 3.1331, 3.2567, 3.4487, 3.7595, 4.2772" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12337, 0.23473, 0.31148, 0.4472, 0.68624, 1.0975, 1.7891", \
            "0.11861, 0.2341, 0.31148, 0.44785, 0.68673, 1.0964, 1.7902", \
            "0.12368, 0.23364, 0.3115, 0.44724, 0.68654, 1.0977, 1.7904", \
            "0.11881, 0.23355, 0.31136, 0.44813, 0.68732, 1.0978, 1.7901", \
            "0.1307, 0.23933, 0.31605, 0.45027, 0.68763, 1.0984, 1.7897", \
            "0.14793, 0.25647, 0.33043, 0.46158, 0.69544, 1.1, 1.7898", \
            "0.18866, 0.29463, 0.36271, 0.48615, 0.7123, 1.112, 1.7964" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0009676, -0.00061733, -0.0006345, -0.00066647, -0.00070848, -0.00081216, -0.00077976", \
            "-0.0012192, -0.00084445, -0.00081086, -0.00080795, -0.0008424, -0.00095364, -0.00091692", \
            "-0.0013585, -0.00098107, -0.00093042, -0.00091314, -0.00094932, -0.0010822, -0.0010044", \
            "-0.0015083, -0.0011726, -0.0011015, -0.0010582, -0.0010595, -0.0013954, -0.0011588", \
            "-0.001635, -0.0013847, -0.0013087, -0.0012384, -0.0011988, -0.0013295, -0.0013824", \
            "-0.00174, -0.0015751, -0.0015008, -0.0014265, -0.001337, -0.0012895, -0.001296", \
            "-0.0016607, -0.0016703, -0.0016239, -0.0015616, -0.0015001, -0.0014213, -0.0013781" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01465, 0.014408, 0.014498, 0.01466, 0.014749, 0.014792, 0.014809", \
            "0.013539, 0.013509, 0.013617, 0.013721, 0.013802, 0.013846, 0.013857", \
            "0.013188, 0.013223, 0.013318, 0.013424, 0.013514, 0.013567, 0.013592", \
            "0.012987, 0.012992, 0.013076, 0.013175, 0.013263, 0.013322, 0.013358", \
            "0.012891, 0.012816, 0.012881, 0.012966, 0.013053, 0.013122, 0.013167", \
            "0.012968, 0.01271, 0.012748, 0.012816, 0.01289, 0.012962, 0.013017", \
            "0.013276, 0.012723, 0.012727, 0.012745, 0.01279, 0.012852, 0.01291" \
          );
        }
      }
    }
  }
}
