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
    cell_leakage_power : 634.31;
    leakage_power () {
      value : 1039.7;
      when : "!A0&!A1";
    }
    leakage_power () {
      value : 634.31;
      when : "!A0&A1";
    }
    leakage_power () {
      value : 634.31;
      when : "A0&!A1";
    }
    leakage_power () {
      value : 228.97;
      when : "A0&A1";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0051558;
      rise_capacitance : 0.0052079;
      fall_capacitance : 0.0051036;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0050435;
      rise_capacitance : 0.005104;
      fall_capacitance : 0.0049829;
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
            "0.0807, 0.17652, 0.23869, 0.34145, 0.51378, 0.80006, 1.2759", \
            "0.096499, 0.19536, 0.25801, 0.36101, 0.53304, 0.82043, 1.296", \
            "0.098623, 0.20108, 0.26463, 0.36784, 0.53957, 0.82759, 1.3029", \
            "0.087863, 0.19383, 0.25883, 0.36353, 0.53626, 0.82241, 1.3", \
            "0.039655, 0.15057, 0.21597, 0.32199, 0.49679, 0.78482, 1.2617", \
            "-0.099656, 0.019299, 0.085323, 0.19113, 0.36634, 0.65627, 1.1357", \
            "-0.45763, -0.31959, -0.25177, -0.1454, 0.028609, 0.31986, 0.79875" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033094, 0.15763, 0.24798, 0.39647, 0.6439, 1.0532, 1.7344", \
            "0.035644, 0.15868, 0.2483, 0.39609, 0.64452, 1.0546, 1.7343", \
            "0.039146, 0.162, 0.24906, 0.39576, 0.64163, 1.0549, 1.7343", \
            "0.044591, 0.16646, 0.25416, 0.3988, 0.64164, 1.0507, 1.7348", \
            "0.053398, 0.17155, 0.2586, 0.40526, 0.64855, 1.0546, 1.7368", \
            "0.069013, 0.18057, 0.26455, 0.409, 0.65408, 1.0628, 1.7411", \
            "0.10112, 0.20074, 0.27926, 0.41813, 0.66248, 1.0671, 1.7494" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.63615, 0.80126, 0.88032, 0.99923, 1.1885, 1.5003, 2.016", \
            "0.64654, 0.8097, 0.88848, 1.0071, 1.1967, 1.5069, 2.023", \
            "0.70902, 0.87285, 0.95164, 1.0703, 1.2599, 1.5714, 2.0876", \
            "0.862, 1.0259, 1.1045, 1.2227, 1.4121, 1.7231, 2.239", \
            "1.1754, 1.3431, 1.4222, 1.5407, 1.7298, 2.0407, 2.5569", \
            "1.7624, 1.9412, 2.0225, 2.1425, 2.332, 2.6429, 3.159", \
            "2.8319, 3.0332, 3.1195, 3.2433, 3.4356, 3.7449, 4.2629" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12256, 0.23331, 0.31091, 0.44745, 0.68673, 1.097, 1.7909", \
            "0.11837, 0.23306, 0.31089, 0.44745, 0.68561, 1.0978, 1.7908", \
            "0.12025, 0.23337, 0.31092, 0.44692, 0.68632, 1.0973, 1.7904", \
            "0.11785, 0.23292, 0.3111, 0.44771, 0.68646, 1.0974, 1.7894", \
            "0.12951, 0.23935, 0.31581, 0.44982, 0.68784, 1.0977, 1.7889", \
            "0.14775, 0.25684, 0.33013, 0.46083, 0.69555, 1.1002, 1.7906", \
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
            "-0.0011533, -0.00082145, -0.00083862, -0.00087264, -0.00091368, -0.0010152, -0.0009828", \
            "-0.0014143, -0.0010356, -0.0010066, -0.0010039, -0.00104, -0.001161, -0.0011124", \
            "-0.0015481, -0.0011714, -0.0011205, -0.0011047, -0.0011383, -0.0012787, -0.0011988", \
            "-0.0016944, -0.0013578, -0.0012844, -0.0012439, -0.0012506, -0.0015617, -0.0013392", \
            "-0.00183, -0.0015713, -0.0014879, -0.0014124, -0.0013651, -0.0014785, -0.0015811", \
            "-0.0019312, -0.0017572, -0.0016797, -0.0015985, -0.0015098, -0.0014483, -0.0014764", \
            "-0.0018337, -0.0018503, -0.0018036, -0.0017563, -0.0016891, -0.0016027, -0.0015584" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014666, 0.014446, 0.01452, 0.014688, 0.0148, 0.014835, 0.01483", \
            "0.013581, 0.013546, 0.013648, 0.01376, 0.013849, 0.013897, 0.013911", \
            "0.013239, 0.013283, 0.013379, 0.013484, 0.013575, 0.013624, 0.013644", \
            "0.01305, 0.013062, 0.013146, 0.013245, 0.013332, 0.01339, 0.01342", \
            "0.012965, 0.012891, 0.01296, 0.013045, 0.013132, 0.013199, 0.013242", \
            "0.013068, 0.012791, 0.012829, 0.012896, 0.012974, 0.013045, 0.013099", \
            "0.013374, 0.012802, 0.012802, 0.012833, 0.012879, 0.01294, 0.012999" \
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
            "0.081839, 0.17779, 0.2397, 0.34255, 0.51461, 0.80179, 1.277", \
            "0.098062, 0.19698, 0.25962, 0.36242, 0.53536, 0.82144, 1.2963", \
            "0.10044, 0.20301, 0.26662, 0.3698, 0.54158, 0.82925, 1.3043", \
            "0.090085, 0.19619, 0.26118, 0.36606, 0.53886, 0.82501, 1.3027", \
            "0.042506, 0.1535, 0.21913, 0.32532, 0.50018, 0.78828, 1.2653", \
            "-0.096072, 0.023183, 0.089303, 0.19585, 0.37151, 0.66078, 1.1404", \
            "-0.45211, -0.31412, -0.24617, -0.13991, 0.034405, 0.32468, 0.80517" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033552, 0.15839, 0.24805, 0.39629, 0.64493, 1.0548, 1.7345", \
            "0.036007, 0.15882, 0.24849, 0.39604, 0.64161, 1.0526, 1.7316", \
            "0.039191, 0.1622, 0.24912, 0.39591, 0.64202, 1.0538, 1.733", \
            "0.044746, 0.16711, 0.2543, 0.39897, 0.64188, 1.053, 1.7349", \
            "0.053888, 0.17191, 0.25903, 0.40557, 0.64902, 1.0548, 1.7359", \
            "0.068928, 0.1803, 0.26487, 0.41126, 0.65477, 1.0625, 1.7416", \
            "0.10082, 0.20127, 0.27902, 0.41819, 0.66135, 1.0676, 1.7498" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.65127, 0.81636, 0.89555, 1.0146, 1.2045, 1.5156, 2.031", \
            "0.6567, 0.82177, 0.90074, 1.0198, 1.2093, 1.5193, 2.0357", \
            "0.71884, 0.88387, 0.9628, 1.0816, 1.2715, 1.5836, 2.0989", \
            "0.87129, 1.0362, 1.115, 1.2333, 1.423, 1.7343, 2.25", \
            "1.1847, 1.3533, 1.4325, 1.5512, 1.7403, 2.0517, 2.5677", \
            "1.7719, 1.9521, 2.0336, 2.1537, 2.3437, 2.6546, 3.1706", \
            "2.8435, 3.0462, 3.1331, 3.2567, 3.4487, 3.7595, 4.2774" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11833, 0.23367, 0.31143, 0.44786, 0.68649, 1.0975, 1.788", \
            "0.12186, 0.23441, 0.31139, 0.44795, 0.68588, 1.0978, 1.7902", \
            "0.12153, 0.23368, 0.31157, 0.44785, 0.686, 1.0959, 1.7883", \
            "0.11883, 0.23362, 0.31168, 0.44817, 0.68579, 1.0968, 1.7901", \
            "0.13058, 0.23924, 0.31606, 0.45027, 0.68771, 1.097, 1.7887", \
            "0.14748, 0.25663, 0.33045, 0.46157, 0.69546, 1.1, 1.7898", \
            "0.18866, 0.29463, 0.36271, 0.48615, 0.7123, 1.112, 1.7965" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00096347, -0.00061657, -0.0006331, -0.00066269, -0.00071604, -0.00080784, -0.00077868", \
            "-0.0012214, -0.00084067, -0.00080795, -0.00080536, -0.00085104, -0.0009666, -0.00090936", \
            "-0.0013572, -0.00098118, -0.00092934, -0.00091217, -0.000945, -0.0010886, -0.0010022", \
            "-0.0015062, -0.0011712, -0.0010963, -0.0010597, -0.0010508, -0.0013565, -0.001147", \
            "-0.0016402, -0.0013807, -0.0013018, -0.0012274, -0.0011815, -0.0012766, -0.0013889", \
            "-0.0017405, -0.0015698, -0.0014976, -0.0014215, -0.0013262, -0.0012679, -0.0012906", \
            "-0.0016607, -0.001671, -0.0016239, -0.0015625, -0.0015001, -0.0014213, -0.0013781" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014369, 0.014384, 0.014534, 0.014642, 0.014748, 0.014795, 0.014812", \
            "0.013485, 0.013492, 0.013595, 0.013709, 0.0138, 0.013855, 0.013869", \
            "0.01318, 0.013221, 0.013315, 0.013421, 0.013508, 0.013564, 0.013589", \
            "0.012982, 0.012989, 0.013073, 0.013172, 0.013261, 0.013321, 0.013354", \
            "0.012889, 0.012814, 0.012879, 0.012965, 0.013051, 0.013122, 0.013166", \
            "0.012987, 0.012707, 0.012746, 0.012816, 0.01289, 0.012961, 0.013016", \
            "0.013276, 0.012723, 0.012727, 0.012745, 0.01279, 0.012852, 0.012911" \
          );
        }
      }
    }
  }
}
