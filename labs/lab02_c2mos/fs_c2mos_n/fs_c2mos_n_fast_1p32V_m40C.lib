library (fs_c2mos_n_fast_1p32V_m40C) {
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
  operating_conditions (fs_c2mos_n_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_c2mos_n_fast_1p32V_m40C;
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
  cell (fs_c2mos_n) {
    area : 54.432;
    cell_footprint : "fs_c2mos_n";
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
      value : 2.7715e+07;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 348.3;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 192.68;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0020805;
      rise_capacitance : 0.0020776;
      fall_capacitance : 0.0020834;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0047538;
      rise_capacitance : 0.0047988;
      fall_capacitance : 0.0047087;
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
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063622, 0.090888, 0.10515, 0.12707, 0.16244, 0.22121, 0.3182", \
            "0.092497, 0.12041, 0.13477, 0.15671, 0.19216, 0.2504, 0.3473", \
            "0.11152, 0.14081, 0.1553, 0.17747, 0.21288, 0.27119, 0.3678", \
            "0.13567, 0.16797, 0.18301, 0.20536, 0.24079, 0.29906, 0.39569", \
            "0.15734, 0.19529, 0.21188, 0.235, 0.27053, 0.3285, 0.42502", \
            "0.1532, 0.19866, 0.21902, 0.24547, 0.28245, 0.3398, 0.43513", \
            "0.060897, 0.11585, 0.14234, 0.17629, 0.22032, 0.28016, 0.37441" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017387, 0.042286, 0.05958, 0.088901, 0.13877, 0.22387, 0.36706", \
            "0.019735, 0.043372, 0.060216, 0.088769, 0.13836, 0.22474, 0.36719", \
            "0.022891, 0.04555, 0.061608, 0.089921, 0.13907, 0.22295, 0.36495", \
            "0.028743, 0.050682, 0.065616, 0.092579, 0.1407, 0.22369, 0.36437", \
            "0.039871, 0.062031, 0.075327, 0.099369, 0.14412, 0.22547, 0.36637", \
            "0.059013, 0.082845, 0.095756, 0.11661, 0.15569, 0.23087, 0.36815", \
            "0.094742, 0.12055, 0.1358, 0.15603, 0.18825, 0.25144, 0.38044" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013461, 0.014071, 0.014363, 0.014646, 0.014843, 0.014954, 0.014933", \
            "0.013695, 0.013907, 0.014159, 0.014434, 0.014688, 0.014878, 0.014961", \
            "0.014015, 0.013864, 0.014051, 0.014305, 0.014608, 0.014838, 0.014941", \
            "0.014785, 0.013951, 0.014013, 0.014179, 0.014454, 0.014717, 0.014957", \
            "0.01674, 0.014374, 0.014237, 0.014224, 0.01434, 0.014581, 0.014868", \
            "0.01976, 0.015623, 0.0151, 0.014745, 0.01459, 0.014591, 0.014801", \
            "0.02627, 0.018978, 0.017541, 0.016489, 0.015746, 0.015294, 0.015069" \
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
            "0.065127, 0.092348, 0.10655, 0.12842, 0.16369, 0.22237, 0.31914", \
            "0.087988, 0.1159, 0.13023, 0.15222, 0.18756, 0.24572, 0.34252", \
            "0.10483, 0.13395, 0.14857, 0.17072, 0.20628, 0.26446, 0.361", \
            "0.13125, 0.16266, 0.17778, 0.20036, 0.23598, 0.29432, 0.39095", \
            "0.1722, 0.20762, 0.2239, 0.24714, 0.28318, 0.34149, 0.43827", \
            "0.23493, 0.27618, 0.29487, 0.32038, 0.35794, 0.41704, 0.51397", \
            "0.33179, 0.38054, 0.40331, 0.43319, 0.47457, 0.5367, 0.63659" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017382, 0.042276, 0.059629, 0.088972, 0.1385, 0.22433, 0.3674", \
            "0.019216, 0.043323, 0.060094, 0.088918, 0.13835, 0.22316, 0.36793", \
            "0.021403, 0.045049, 0.061749, 0.089873, 0.13907, 0.22288, 0.36489", \
            "0.025543, 0.048813, 0.064579, 0.092136, 0.14071, 0.22375, 0.36439", \
            "0.033038, 0.056276, 0.070994, 0.09722, 0.14351, 0.22547, 0.36587", \
            "0.045403, 0.068759, 0.082995, 0.10748, 0.15162, 0.23237, 0.36881", \
            "0.063839, 0.09035, 0.10487, 0.12823, 0.16909, 0.24518, 0.38237" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046441, 0.070727, 0.08474, 0.10729, 0.14451, 0.20638, 0.3091", \
            "0.072463, 0.097663, 0.11184, 0.13445, 0.17166, 0.23329, 0.33591", \
            "0.088411, 0.11485, 0.12914, 0.15192, 0.18907, 0.25074, 0.35321", \
            "0.10944, 0.13837, 0.15298, 0.17569, 0.21311, 0.27473, 0.37711", \
            "0.13454, 0.16774, 0.1832, 0.20641, 0.24346, 0.30539, 0.40738", \
            "0.16158, 0.20077, 0.21825, 0.24263, 0.28048, 0.34205, 0.44453", \
            "0.18226, 0.22922, 0.25033, 0.27839, 0.3185, 0.38185, 0.48575" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01187, 0.037207, 0.055142, 0.085327, 0.13658, 0.22227, 0.36503", \
            "0.014834, 0.038457, 0.05599, 0.085844, 0.13657, 0.22264, 0.36536", \
            "0.01779, 0.040271, 0.057265, 0.086751, 0.13724, 0.2223, 0.36512", \
            "0.023037, 0.043824, 0.059876, 0.08849, 0.13825, 0.22355, 0.36532", \
            "0.030142, 0.051314, 0.065498, 0.092323, 0.14051, 0.2249, 0.36653", \
            "0.042995, 0.063595, 0.076757, 0.10116, 0.14689, 0.22817, 0.36927", \
            "0.062422, 0.084731, 0.098197, 0.12023, 0.16064, 0.23951, 0.37712" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010786, 0.011346, 0.011572, 0.011766, 0.01186, 0.011925, 0.011933", \
            "0.010553, 0.010816, 0.011036, 0.011237, 0.011392, 0.011477, 0.0115", \
            "0.010851, 0.010834, 0.011015, 0.01123, 0.01145, 0.011572, 0.01158", \
            "0.012075, 0.011509, 0.011602, 0.01176, 0.011987, 0.012173, 0.012333", \
            "0.015186, 0.013913, 0.013864, 0.013902, 0.014042, 0.014216, 0.01447", \
            "0.022815, 0.019725, 0.019477, 0.01935, 0.019345, 0.019407, 0.019611", \
            "0.037373, 0.032802, 0.032151, 0.031685, 0.031388, 0.03125, 0.031284" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019597, 0.0207, 0.020947, 0.021131, 0.021256, 0.02134, 0.021397", \
            "0.019552, 0.020208, 0.020482, 0.020741, 0.020957, 0.021116, 0.021225", \
            "0.020128, 0.020448, 0.020684, 0.020941, 0.021181, 0.021374, 0.021513", \
            "0.021611, 0.021448, 0.021613, 0.021831, 0.022071, 0.022292, 0.02247", \
            "0.025266, 0.024272, 0.024295, 0.024408, 0.024577, 0.024785, 0.024982", \
            "0.033163, 0.03059, 0.030412, 0.030362, 0.030423, 0.030585, 0.030721", \
            "0.048434, 0.044135, 0.04358, 0.043192, 0.042979, 0.042873, 0.042892" \
          );
        }
      }
    }
  }
}
