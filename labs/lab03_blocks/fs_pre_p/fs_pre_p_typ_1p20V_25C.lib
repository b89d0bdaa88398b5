library (fs_pre_p_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (fs_pre_p_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_pre_p_typ_1p20V_25C;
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
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 18447;
    leakage_power () {
      value : 221.26;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 73347;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 127.26;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 93.774;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0041053;
      rise_capacitance : 0.0039977;
      fall_capacitance : 0.0042128;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0027084;
      rise_capacitance : 0.0027737;
      fall_capacitance : 0.0026432;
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
            "0.066155, 0.10048, 0.12095, 0.15415, 0.20952, 0.30154, 0.4543", \
            "0.10268, 0.13765, 0.15808, 0.19125, 0.2463, 0.33803, 0.49126", \
            "0.12946, 0.16587, 0.1864, 0.21952, 0.27459, 0.36599, 0.518", \
            "0.16997, 0.20984, 0.23052, 0.26367, 0.31861, 0.40988, 0.56192", \
            "0.22794, 0.2742, 0.29563, 0.32886, 0.3835, 0.47471, 0.62656", \
            "0.30787, 0.36477, 0.38864, 0.42284, 0.47729, 0.56871, 0.71953", \
            "0.41969, 0.48977, 0.51867, 0.55664, 0.61244, 0.70293, 0.85454" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018045, 0.055942, 0.08369, 0.13179, 0.21116, 0.34388, 0.56667", \
            "0.020521, 0.056536, 0.083961, 0.13071, 0.21023, 0.34541, 0.56368", \
            "0.023651, 0.058015, 0.085055, 0.13139, 0.21016, 0.3428, 0.56755", \
            "0.030442, 0.061557, 0.087483, 0.13311, 0.21127, 0.34285, 0.5632", \
            "0.041073, 0.069803, 0.092976, 0.13678, 0.21343, 0.34429, 0.56402", \
            "0.056754, 0.08624, 0.10652, 0.14572, 0.21867, 0.34728, 0.56732", \
            "0.079699, 0.11245, 0.1306, 0.16373, 0.22973, 0.35303, 0.57354" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10637, 0.15093, 0.1741, 0.20942, 0.26618, 0.35989, 0.51458", \
            "0.1331, 0.17805, 0.20125, 0.23665, 0.29342, 0.38706, 0.54188", \
            "0.15361, 0.19957, 0.22298, 0.25859, 0.31552, 0.40866, 0.56309", \
            "0.18486, 0.23298, 0.25699, 0.29306, 0.3503, 0.44367, 0.59801", \
            "0.2287, 0.28095, 0.306, 0.34285, 0.40067, 0.4941, 0.64857", \
            "0.28474, 0.34519, 0.37239, 0.41096, 0.46939, 0.56315, 0.71694", \
            "0.35466, 0.42732, 0.45879, 0.50098, 0.56229, 0.6575, 0.81212" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027225, 0.065206, 0.090529, 0.13371, 0.20708, 0.3315, 0.5405", \
            "0.02834, 0.065699, 0.090958, 0.13378, 0.2072, 0.33118, 0.54045", \
            "0.03012, 0.067163, 0.092371, 0.13464, 0.20741, 0.33121, 0.54043", \
            "0.034443, 0.070595, 0.095232, 0.1369, 0.2092, 0.33221, 0.53951", \
            "0.042075, 0.077244, 0.10106, 0.14155, 0.21242, 0.33467, 0.54111", \
            "0.056145, 0.091313, 0.11346, 0.15048, 0.21877, 0.338, 0.54361", \
            "0.079483, 0.11503, 0.13597, 0.16998, 0.23319, 0.34791, 0.54955" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0089808, 0.009734, 0.0099025, 0.010029, 0.010117, 0.010158, 0.010142", \
            "0.0086843, 0.0092645, 0.0094517, 0.0096163, 0.0097416, 0.0098172, 0.0098136", \
            "0.0087313, 0.0091435, 0.0093311, 0.0095215, 0.0096744, 0.0097644, 0.0098004", \
            "0.009022, 0.0092416, 0.0093872, 0.0095795, 0.0097728, 0.009924, 0.0099024", \
            "0.0099467, 0.0098227, 0.0099176, 0.01005, 0.010238, 0.010464, 0.010603", \
            "0.012324, 0.011592, 0.011595, 0.011652, 0.011756, 0.011912, 0.012194", \
            "0.017148, 0.015634, 0.015503, 0.015439, 0.015455, 0.015541, 0.015685" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016013, 0.016735, 0.016994, 0.017177, 0.017296, 0.017485, 0.01751", \
            "0.015803, 0.016462, 0.016704, 0.016921, 0.017093, 0.017217, 0.017306", \
            "0.015788, 0.016341, 0.016574, 0.016801, 0.016992, 0.017134, 0.017236", \
            "0.015924, 0.01627, 0.016478, 0.016702, 0.016911, 0.017082, 0.017209", \
            "0.016556, 0.016556, 0.016713, 0.016912, 0.017123, 0.017311, 0.017466", \
            "0.018528, 0.017871, 0.017946, 0.018088, 0.018288, 0.018488, 0.018691", \
            "0.022832, 0.021519, 0.021453, 0.021467, 0.021542, 0.021674, 0.021828" \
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
            "0.10442, 0.14899, 0.17217, 0.2075, 0.26417, 0.35791, 0.51242", \
            "0.1364, 0.18126, 0.20448, 0.23989, 0.29664, 0.39029, 0.54468", \
            "0.16076, 0.20647, 0.22986, 0.26552, 0.32246, 0.41559, 0.56995", \
            "0.19527, 0.24317, 0.26699, 0.30288, 0.36012, 0.45361, 0.60793", \
            "0.23588, 0.28846, 0.313, 0.34926, 0.40678, 0.50018, 0.65483", \
            "0.26287, 0.32613, 0.35309, 0.39084, 0.44856, 0.54113, 0.69514", \
            "0.22724, 0.3059, 0.33929, 0.38195, 0.44187, 0.53405, 0.68749" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027583, 0.065202, 0.090582, 0.13366, 0.2071, 0.33141, 0.54048", \
            "0.028201, 0.065795, 0.091073, 0.13367, 0.2072, 0.33164, 0.54043", \
            "0.0314, 0.067737, 0.092659, 0.13475, 0.20758, 0.33119, 0.54032", \
            "0.036949, 0.07143, 0.095616, 0.13715, 0.20947, 0.33266, 0.53985", \
            "0.048938, 0.079708, 0.10223, 0.14209, 0.21302, 0.33534, 0.54196", \
            "0.068389, 0.09983, 0.11949, 0.15405, 0.22031, 0.3391, 0.54479", \
            "0.10753, 0.1387, 0.15619, 0.18512, 0.24179, 0.3505, 0.54982" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01405, 0.01487, 0.015097, 0.015327, 0.015483, 0.015585, 0.015702", \
            "0.01409, 0.014686, 0.014947, 0.015203, 0.015407, 0.015539, 0.015618", \
            "0.01414, 0.014563, 0.014804, 0.015074, 0.015312, 0.015473, 0.015571", \
            "0.014286, 0.014429, 0.014628, 0.014896, 0.015163, 0.015351, 0.015479", \
            "0.014752, 0.014354, 0.014478, 0.014725, 0.014991, 0.015178, 0.015324", \
            "0.015952, 0.014467, 0.014464, 0.014652, 0.014897, 0.015061, 0.01516", \
            "0.017847, 0.015159, 0.014915, 0.014886, 0.014939, 0.014945, 0.015008" \
          );
        }
      }
    }
  }
}
