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
    cell_leakage_power : 18461;
    leakage_power () {
      value : 185.92;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 196.06;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 73323;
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
            "0.09278, 0.13308, 0.15477, 0.18863, 0.24423, 0.33597, 0.48827", \
            "0.12203, 0.16286, 0.18453, 0.21843, 0.27379, 0.36566, 0.51929", \
            "0.14551, 0.18754, 0.2095, 0.24345, 0.29889, 0.39041, 0.54258", \
            "0.18299, 0.22762, 0.24995, 0.28434, 0.33978, 0.43141, 0.58348", \
            "0.23868, 0.28861, 0.31199, 0.34685, 0.40272, 0.49427, 0.64646", \
            "0.31876, 0.37863, 0.40453, 0.44101, 0.49738, 0.58912, 0.74085", \
            "0.4408, 0.51205, 0.54278, 0.58358, 0.64238, 0.73473, 0.88687" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025217, 0.062851, 0.090175, 0.13603, 0.21418, 0.34907, 0.57183", \
            "0.026362, 0.063339, 0.090061, 0.13574, 0.21562, 0.34885, 0.57013", \
            "0.028282, 0.064804, 0.091282, 0.13641, 0.21414, 0.34732, 0.5701", \
            "0.033848, 0.068566, 0.093972, 0.13831, 0.21542, 0.34672, 0.56645", \
            "0.0417, 0.076338, 0.10003, 0.14272, 0.21854, 0.34797, 0.56804", \
            "0.058837, 0.091232, 0.11262, 0.15226, 0.22507, 0.3527, 0.57036", \
            "0.080753, 0.11609, 0.13664, 0.17201, 0.23891, 0.35997, 0.57752" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066876, 0.10327, 0.12434, 0.15819, 0.21424, 0.30716, 0.4615", \
            "0.10039, 0.13739, 0.15855, 0.19241, 0.2483, 0.34097, 0.49521", \
            "0.1238, 0.16202, 0.18336, 0.21726, 0.27329, 0.36597, 0.51997", \
            "0.15749, 0.1984, 0.22007, 0.25408, 0.31008, 0.40282, 0.55682", \
            "0.20182, 0.24774, 0.27001, 0.30432, 0.36018, 0.45304, 0.60684", \
            "0.25414, 0.30882, 0.33297, 0.36822, 0.42428, 0.51661, 0.67014", \
            "0.31084, 0.37791, 0.40602, 0.44454, 0.50162, 0.59389, 0.74838" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018005, 0.054716, 0.081104, 0.12547, 0.20065, 0.32612, 0.53533", \
            "0.019853, 0.055706, 0.081703, 0.12561, 0.20033, 0.32615, 0.5351", \
            "0.023194, 0.057322, 0.082867, 0.12638, 0.20069, 0.32587, 0.53468", \
            "0.029037, 0.060809, 0.08534, 0.12826, 0.20186, 0.32648, 0.53446", \
            "0.039893, 0.06852, 0.091133, 0.13176, 0.20414, 0.32795, 0.53569", \
            "0.053408, 0.082978, 0.10337, 0.13984, 0.20929, 0.33083, 0.53821", \
            "0.076179, 0.10772, 0.12603, 0.15872, 0.22175, 0.33894, 0.54358" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0085814, 0.0092518, 0.0094602, 0.0096061, 0.0097188, 0.0097536, 0.0097056", \
            "0.0083135, 0.0088538, 0.0090504, 0.0092135, 0.0093408, 0.0094188, 0.0094092", \
            "0.0082735, 0.0087017, 0.0088972, 0.00909, 0.0092292, 0.0093168, 0.0092964", \
            "0.0084186, 0.0086477, 0.0088104, 0.0090092, 0.0091968, 0.0093312, 0.0092928", \
            "0.0091052, 0.0089747, 0.0090824, 0.0092269, 0.0094056, 0.0096552, 0.00975", \
            "0.011096, 0.010427, 0.01042, 0.010483, 0.010612, 0.010765, 0.01106", \
            "0.015831, 0.014022, 0.013923, 0.013892, 0.013949, 0.014064, 0.014215" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015421, 0.016395, 0.016589, 0.016732, 0.016834, 0.016903, 0.016955", \
            "0.015159, 0.015921, 0.016149, 0.01635, 0.016508, 0.016621, 0.016701", \
            "0.015206, 0.015802, 0.016028, 0.016246, 0.016431, 0.016572, 0.016674", \
            "0.01555, 0.01591, 0.016105, 0.016318, 0.016523, 0.016692, 0.016823", \
            "0.016443, 0.016489, 0.016639, 0.016829, 0.017036, 0.01723, 0.017394", \
            "0.01879, 0.018301, 0.018352, 0.018461, 0.018625, 0.018803, 0.018979", \
            "0.024016, 0.022345, 0.022279, 0.022298, 0.022403, 0.022569, 0.022701" \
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
            "0.090956, 0.13133, 0.15298, 0.18693, 0.24245, 0.33433, 0.48764", \
            "0.12551, 0.1664, 0.18809, 0.22199, 0.27744, 0.3693, 0.52275", \
            "0.15215, 0.19427, 0.21606, 0.25004, 0.30559, 0.39714, 0.54923", \
            "0.19151, 0.23666, 0.2588, 0.29292, 0.34855, 0.44009, 0.59213", \
            "0.24173, 0.29368, 0.31689, 0.35131, 0.40693, 0.49812, 0.65015", \
            "0.29006, 0.3548, 0.38144, 0.41777, 0.4731, 0.56439, 0.71521", \
            "0.29907, 0.38016, 0.41464, 0.45834, 0.51709, 0.60695, 0.75654" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025246, 0.062984, 0.090086, 0.13629, 0.21567, 0.34847, 0.56972", \
            "0.026301, 0.063398, 0.090173, 0.13558, 0.21499, 0.34751, 0.57028", \
            "0.029531, 0.065089, 0.091361, 0.13652, 0.21423, 0.34598, 0.57169", \
            "0.037231, 0.069337, 0.094252, 0.13851, 0.21538, 0.34678, 0.56649", \
            "0.048032, 0.079512, 0.10154, 0.14392, 0.21952, 0.348, 0.56815", \
            "0.069559, 0.1019, 0.12063, 0.15743, 0.22705, 0.35259, 0.57141", \
            "0.10848, 0.14352, 0.1617, 0.1916, 0.24986, 0.36574, 0.57776" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010494, 0.011258, 0.011488, 0.011676, 0.011814, 0.011906, 0.011898", \
            "0.010583, 0.011108, 0.011337, 0.011539, 0.011711, 0.011827, 0.011834", \
            "0.010611, 0.011004, 0.011242, 0.011455, 0.011647, 0.011777, 0.011779", \
            "0.010761, 0.010913, 0.011121, 0.01131, 0.011521, 0.011725, 0.01174", \
            "0.011183, 0.01087, 0.011051, 0.011148, 0.011317, 0.011621, 0.011735", \
            "0.012387, 0.011028, 0.01115, 0.011096, 0.011149, 0.011384, 0.011623", \
            "0.014254, 0.01167, 0.011565, 0.011311, 0.011208, 0.011314, 0.011424" \
          );
        }
      }
    }
  }
}
