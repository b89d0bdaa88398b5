library (fs_pre_n_fast_1p32V_m40C) {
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
  operating_conditions (fs_pre_n_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_pre_n_fast_1p32V_m40C;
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
  cell (fs_pre_n) {
    area : 54.432;
    cell_footprint : "fs_pre_n";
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
      value : 346.57;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 348.3;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 2.7715e+07;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 192.68;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0046312;
      rise_capacitance : 0.0046956;
      fall_capacitance : 0.0045669;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0021596;
      rise_capacitance : 0.0021834;
      fall_capacitance : 0.0021358;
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
            "0.064486, 0.091692, 0.1059, 0.12778, 0.16305, 0.2218, 0.31892", \
            "0.087491, 0.11538, 0.12972, 0.1517, 0.18704, 0.24521, 0.34213", \
            "0.10436, 0.13347, 0.14809, 0.17023, 0.20577, 0.26395, 0.36051", \
            "0.13087, 0.16217, 0.1773, 0.19985, 0.23547, 0.2938, 0.39042", \
            "0.17175, 0.20717, 0.22344, 0.24668, 0.28271, 0.34098, 0.43773", \
            "0.23447, 0.27571, 0.2944, 0.31991, 0.35741, 0.41662, 0.51348", \
            "0.33129, 0.38003, 0.40281, 0.43269, 0.47406, 0.53619, 0.63607" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017409, 0.042192, 0.059501, 0.088981, 0.13852, 0.2241, 0.3668", \
            "0.019155, 0.043332, 0.060062, 0.088837, 0.13829, 0.22422, 0.3661", \
            "0.021459, 0.045015, 0.061765, 0.089796, 0.139, 0.2228, 0.36487", \
            "0.025645, 0.04878, 0.064465, 0.092081, 0.14062, 0.22367, 0.36431", \
            "0.033107, 0.056202, 0.070901, 0.097176, 0.1435, 0.22539, 0.36577", \
            "0.045365, 0.068724, 0.08295, 0.1075, 0.15203, 0.2328, 0.36871", \
            "0.063901, 0.090323, 0.10487, 0.12824, 0.16912, 0.24525, 0.38243" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046066, 0.070379, 0.084393, 0.10697, 0.1442, 0.20607, 0.30872", \
            "0.072121, 0.097327, 0.11149, 0.13411, 0.1713, 0.23292, 0.33548", \
            "0.088052, 0.11448, 0.12877, 0.15149, 0.18866, 0.25035, 0.35281", \
            "0.10905, 0.13798, 0.15259, 0.17529, 0.2127, 0.27432, 0.3767", \
            "0.13413, 0.16733, 0.18278, 0.20598, 0.24302, 0.30493, 0.40691", \
            "0.16113, 0.20033, 0.21781, 0.24219, 0.28003, 0.34157, 0.44405", \
            "0.1818, 0.22875, 0.24985, 0.27791, 0.31801, 0.38135, 0.48525" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011842, 0.037182, 0.055141, 0.085346, 0.1365, 0.22208, 0.3653", \
            "0.014781, 0.038472, 0.055965, 0.085813, 0.13655, 0.22265, 0.36465", \
            "0.017767, 0.040221, 0.057232, 0.08669, 0.13721, 0.22228, 0.36506", \
            "0.023022, 0.043799, 0.059835, 0.088429, 0.13822, 0.22346, 0.36528", \
            "0.030132, 0.05129, 0.065527, 0.092261, 0.14044, 0.22484, 0.36646", \
            "0.042994, 0.063566, 0.076708, 0.1011, 0.14678, 0.22812, 0.36922", \
            "0.062414, 0.084716, 0.098163, 0.12018, 0.16062, 0.23947, 0.37702" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01078, 0.011354, 0.011591, 0.011802, 0.011926, 0.012016, 0.012034", \
            "0.010614, 0.010894, 0.011116, 0.011327, 0.011489, 0.011607, 0.011646", \
            "0.010933, 0.010935, 0.011118, 0.011337, 0.011565, 0.011703, 0.011739", \
            "0.012222, 0.011602, 0.011702, 0.011867, 0.0121, 0.012304, 0.012458", \
            "0.015307, 0.014032, 0.013984, 0.014023, 0.014153, 0.014344, 0.014607", \
            "0.022944, 0.019848, 0.019602, 0.019475, 0.019467, 0.019557, 0.019743", \
            "0.037509, 0.032931, 0.03228, 0.031815, 0.03152, 0.031383, 0.031419" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019273, 0.020402, 0.020669, 0.020876, 0.021024, 0.021126, 0.021197", \
            "0.019305, 0.019965, 0.02025, 0.020522, 0.020751, 0.020922, 0.021046", \
            "0.019903, 0.020217, 0.020466, 0.020748, 0.020998, 0.021199, 0.021338", \
            "0.021396, 0.021238, 0.021406, 0.02163, 0.021876, 0.022107, 0.022298", \
            "0.025065, 0.024073, 0.024098, 0.024213, 0.024386, 0.0246, 0.024806", \
            "0.032975, 0.030396, 0.030221, 0.030173, 0.030236, 0.030402, 0.030543", \
            "0.048251, 0.043948, 0.043393, 0.043007, 0.042795, 0.042691, 0.042713" \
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
            "0.063656, 0.090907, 0.10513, 0.12698, 0.16239, 0.22113, 0.31817", \
            "0.092468, 0.1204, 0.13474, 0.15666, 0.19209, 0.2503, 0.34716", \
            "0.11139, 0.14074, 0.15518, 0.17736, 0.21277, 0.27104, 0.36761", \
            "0.13534, 0.16774, 0.18272, 0.20506, 0.24051, 0.29874, 0.39536", \
            "0.15675, 0.19474, 0.21131, 0.23444, 0.26996, 0.32793, 0.42448", \
            "0.15214, 0.19769, 0.218, 0.24449, 0.28148, 0.33886, 0.43469", \
            "0.059078, 0.11409, 0.14018, 0.17445, 0.21868, 0.27835, 0.37242" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017423, 0.042264, 0.059567, 0.088613, 0.13875, 0.22314, 0.36705", \
            "0.019588, 0.043382, 0.060221, 0.088775, 0.13836, 0.22473, 0.36718", \
            "0.022908, 0.045559, 0.061651, 0.089943, 0.13908, 0.22296, 0.3648", \
            "0.028919, 0.050754, 0.065694, 0.092634, 0.14069, 0.22377, 0.36441", \
            "0.03996, 0.062027, 0.07543, 0.099579, 0.14419, 0.22553, 0.36641", \
            "0.059379, 0.083123, 0.096088, 0.11677, 0.15563, 0.23099, 0.36825", \
            "0.095159, 0.1207, 0.13629, 0.1568, 0.18781, 0.25257, 0.38063" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0134, 0.014007, 0.014273, 0.014516, 0.014703, 0.014825, 0.014868", \
            "0.013652, 0.013832, 0.014057, 0.014328, 0.014557, 0.014719, 0.014793", \
            "0.013967, 0.01379, 0.013938, 0.014204, 0.014487, 0.014693, 0.014768", \
            "0.014761, 0.013876, 0.013887, 0.014074, 0.014337, 0.014595, 0.014814", \
            "0.016785, 0.014339, 0.014092, 0.014126, 0.014231, 0.014458, 0.014756", \
            "0.019841, 0.01565, 0.014937, 0.014663, 0.014498, 0.014486, 0.01471", \
            "0.026385, 0.019042, 0.017421, 0.016442, 0.015683, 0.015218, 0.01501" \
          );
        }
      }
    }
  }
}
