library (fs_pre_n_typ_1p20V_25C) {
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
  operating_conditions (fs_pre_n_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_pre_n_typ_1p20V_25C;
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
    cell_leakage_power : 18450;
    leakage_power () {
      value : 185.92;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 196.05;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 73280;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 136.76;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0041252;
      rise_capacitance : 0.0042576;
      fall_capacitance : 0.0039927;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0020201;
      rise_capacitance : 0.0020032;
      fall_capacitance : 0.0020369;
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
            "0.092802, 0.13308, 0.15477, 0.18863, 0.24423, 0.33597, 0.48825", \
            "0.12202, 0.16286, 0.18453, 0.21843, 0.27379, 0.36566, 0.51929", \
            "0.14551, 0.18754, 0.2095, 0.24345, 0.29889, 0.39041, 0.54258", \
            "0.18298, 0.22763, 0.24996, 0.28435, 0.3398, 0.43142, 0.58357", \
            "0.23864, 0.28861, 0.312, 0.34685, 0.40261, 0.49427, 0.64646", \
            "0.31909, 0.37872, 0.40459, 0.44107, 0.49743, 0.58915, 0.74085", \
            "0.44035, 0.51204, 0.54275, 0.58357, 0.64231, 0.73464, 0.88683" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025185, 0.062851, 0.090175, 0.13603, 0.21418, 0.34907, 0.57173", \
            "0.026208, 0.063339, 0.090061, 0.13574, 0.21562, 0.34885, 0.57013", \
            "0.028285, 0.064804, 0.091282, 0.13641, 0.21414, 0.34732, 0.5701", \
            "0.033502, 0.068565, 0.093974, 0.1383, 0.21542, 0.34671, 0.56646", \
            "0.042151, 0.076334, 0.10005, 0.14273, 0.21886, 0.34797, 0.56804", \
            "0.05818, 0.091461, 0.11259, 0.15244, 0.22508, 0.35267, 0.57036", \
            "0.08012, 0.11576, 0.13656, 0.17287, 0.23899, 0.35996, 0.57746" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066876, 0.10327, 0.12434, 0.15819, 0.21423, 0.30686, 0.4613", \
            "0.10038, 0.13739, 0.15855, 0.1924, 0.24829, 0.34098, 0.49644", \
            "0.12382, 0.16205, 0.18344, 0.21729, 0.27325, 0.36588, 0.51985", \
            "0.1577, 0.19842, 0.22008, 0.25404, 0.31006, 0.40282, 0.55678", \
            "0.20169, 0.24782, 0.27007, 0.30432, 0.36031, 0.4528, 0.60662", \
            "0.25411, 0.30899, 0.33317, 0.36853, 0.42432, 0.51637, 0.66974", \
            "0.31115, 0.37852, 0.40664, 0.4449, 0.5025, 0.59489, 0.74845" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018023, 0.054716, 0.081104, 0.12547, 0.20061, 0.32576, 0.53479", \
            "0.019786, 0.055709, 0.081702, 0.12563, 0.20045, 0.32613, 0.53528", \
            "0.023251, 0.057314, 0.08283, 0.12638, 0.20068, 0.32585, 0.53513", \
            "0.028608, 0.060785, 0.085349, 0.12828, 0.20187, 0.3265, 0.53445", \
            "0.03974, 0.068748, 0.091239, 0.1318, 0.20413, 0.32789, 0.53575", \
            "0.052858, 0.082924, 0.10312, 0.13986, 0.20928, 0.33082, 0.53821", \
            "0.077434, 0.10765, 0.12589, 0.15864, 0.22285, 0.33832, 0.54362" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0085813, 0.0092518, 0.0094602, 0.0096061, 0.0097188, 0.0097536, 0.0097044", \
            "0.0083128, 0.0088538, 0.0090504, 0.0092135, 0.0093408, 0.0094188, 0.0094092", \
            "0.008273, 0.0087017, 0.0088972, 0.00909, 0.0092292, 0.0093168, 0.0092964", \
            "0.00842, 0.0086486, 0.0088115, 0.0090106, 0.009198, 0.0093312, 0.0093288", \
            "0.0091152, 0.0089747, 0.0090826, 0.009227, 0.0094164, 0.0096552, 0.0097488", \
            "0.011122, 0.0104, 0.010407, 0.010477, 0.010609, 0.010765, 0.01106", \
            "0.015547, 0.014052, 0.013952, 0.013925, 0.013978, 0.014086, 0.01423" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015417, 0.016395, 0.016589, 0.016732, 0.016833, 0.016904, 0.016955", \
            "0.01516, 0.015922, 0.016151, 0.01635, 0.016507, 0.01662, 0.016699", \
            "0.015209, 0.0158, 0.016028, 0.016248, 0.016432, 0.016573, 0.016674", \
            "0.015543, 0.015903, 0.016098, 0.016312, 0.016516, 0.016688, 0.016818", \
            "0.016464, 0.01652, 0.016664, 0.016849, 0.017051, 0.017241, 0.0174", \
            "0.018747, 0.018236, 0.018306, 0.018437, 0.018622, 0.018827, 0.018998", \
            "0.023713, 0.022387, 0.022311, 0.022308, 0.022383, 0.022515, 0.022676" \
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
            "0.090921, 0.13132, 0.15298, 0.18691, 0.24245, 0.3343, 0.48763", \
            "0.1255, 0.1664, 0.18809, 0.22199, 0.27744, 0.3693, 0.52275", \
            "0.15214, 0.19427, 0.21606, 0.25004, 0.30559, 0.39714, 0.54923", \
            "0.19145, 0.23668, 0.25882, 0.29294, 0.34857, 0.44011, 0.59215", \
            "0.24182, 0.29378, 0.31691, 0.35136, 0.407, 0.49819, 0.65021", \
            "0.29034, 0.35487, 0.38153, 0.41785, 0.47314, 0.56445, 0.71525", \
            "0.29915, 0.38018, 0.41466, 0.45836, 0.51714, 0.607, 0.75728" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024812, 0.062999, 0.090138, 0.13621, 0.21567, 0.34852, 0.56952", \
            "0.026451, 0.063398, 0.090173, 0.13569, 0.21499, 0.34751, 0.57028", \
            "0.029398, 0.065108, 0.091341, 0.13652, 0.21423, 0.34598, 0.57169", \
            "0.035924, 0.069342, 0.094254, 0.13851, 0.21537, 0.34678, 0.5665", \
            "0.048134, 0.079443, 0.10152, 0.14395, 0.21954, 0.348, 0.56815", \
            "0.069473, 0.10189, 0.12058, 0.15751, 0.22706, 0.35234, 0.5714", \
            "0.1072, 0.14354, 0.16169, 0.19136, 0.24931, 0.36529, 0.57749" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010572, 0.011257, 0.011488, 0.011676, 0.011814, 0.011908, 0.011896", \
            "0.010583, 0.011108, 0.011337, 0.011537, 0.011711, 0.011828, 0.011834", \
            "0.01061, 0.011006, 0.011242, 0.011456, 0.011647, 0.011777, 0.011779", \
            "0.01076, 0.010916, 0.011125, 0.011314, 0.011531, 0.01173, 0.011736", \
            "0.011169, 0.010883, 0.01106, 0.011151, 0.011318, 0.011621, 0.011734", \
            "0.012176, 0.011066, 0.01119, 0.01113, 0.011177, 0.011393, 0.011638", \
            "0.014256, 0.011671, 0.011566, 0.011312, 0.011209, 0.011314, 0.011426" \
          );
        }
      }
    }
  }
}
