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
    cell_leakage_power : 6.9277e+06;
    leakage_power () {
      value : 346.57;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 2.771e+07;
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
            "0.063622, 0.090888, 0.10515, 0.12707, 0.16244, 0.22121, 0.31814", \
            "0.092486, 0.12041, 0.13477, 0.15671, 0.19216, 0.2504, 0.3473", \
            "0.11154, 0.14083, 0.15531, 0.1775, 0.21289, 0.2712, 0.3678", \
            "0.13576, 0.16801, 0.18305, 0.20537, 0.24084, 0.29909, 0.39572", \
            "0.15753, 0.19536, 0.21193, 0.23509, 0.27061, 0.32856, 0.42532", \
            "0.15309, 0.19879, 0.21913, 0.24568, 0.28258, 0.34006, 0.43577", \
            "0.061163, 0.11609, 0.14248, 0.17653, 0.22055, 0.28037, 0.37463" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017345, 0.042286, 0.05958, 0.088901, 0.13877, 0.22387, 0.36716", \
            "0.019735, 0.043372, 0.060216, 0.088769, 0.13836, 0.22474, 0.36719", \
            "0.022909, 0.045545, 0.061606, 0.089928, 0.13906, 0.22295, 0.36491", \
            "0.02884, 0.050669, 0.065608, 0.092544, 0.14071, 0.22368, 0.36437", \
            "0.04051, 0.061997, 0.07533, 0.099336, 0.14412, 0.22547, 0.36637", \
            "0.060517, 0.083156, 0.095844, 0.11637, 0.15581, 0.23084, 0.36798", \
            "0.094696, 0.12049, 0.13571, 0.15585, 0.18847, 0.25182, 0.38045" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01346, 0.014071, 0.014363, 0.014646, 0.014843, 0.014954, 0.014934", \
            "0.013696, 0.013907, 0.014159, 0.014434, 0.014688, 0.014879, 0.014961", \
            "0.014024, 0.013867, 0.01405, 0.014312, 0.014611, 0.014839, 0.014941", \
            "0.014792, 0.013945, 0.014018, 0.014175, 0.014451, 0.014731, 0.014958", \
            "0.016602, 0.014408, 0.014255, 0.014233, 0.014344, 0.014585, 0.014915", \
            "0.019718, 0.015634, 0.015103, 0.01475, 0.014598, 0.014597, 0.014796", \
            "0.026071, 0.018943, 0.017479, 0.016425, 0.015683, 0.015237, 0.015019" \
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
            "0.065127, 0.092348, 0.10655, 0.12841, 0.16367, 0.22238, 0.31906", \
            "0.087979, 0.1159, 0.13023, 0.15222, 0.18756, 0.24572, 0.34252", \
            "0.10485, 0.13397, 0.14859, 0.17073, 0.2063, 0.26448, 0.36103", \
            "0.13128, 0.16267, 0.17779, 0.20035, 0.23599, 0.29433, 0.39098", \
            "0.17214, 0.20762, 0.22395, 0.2472, 0.28327, 0.34155, 0.43837", \
            "0.23515, 0.27636, 0.29505, 0.32057, 0.35812, 0.41741, 0.51417", \
            "0.33194, 0.38078, 0.40346, 0.43338, 0.47478, 0.53685, 0.63676" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017369, 0.042276, 0.059629, 0.088937, 0.13857, 0.22429, 0.36729", \
            "0.019127, 0.043323, 0.060094, 0.088918, 0.13835, 0.22316, 0.36793", \
            "0.021289, 0.045053, 0.061721, 0.089873, 0.13907, 0.22288, 0.36489", \
            "0.025753, 0.048785, 0.064509, 0.092186, 0.14065, 0.22375, 0.36439", \
            "0.033244, 0.055993, 0.071054, 0.097234, 0.14355, 0.22546, 0.36586", \
            "0.044313, 0.068742, 0.082974, 0.10743, 0.15182, 0.233, 0.36871", \
            "0.063329, 0.090335, 0.10489, 0.12815, 0.16944, 0.24503, 0.38231" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046441, 0.070727, 0.08474, 0.10731, 0.14452, 0.20608, 0.30874", \
            "0.072486, 0.097687, 0.11183, 0.13444, 0.17165, 0.23325, 0.33583", \
            "0.088523, 0.11486, 0.12914, 0.15185, 0.18906, 0.25074, 0.3532", \
            "0.10953, 0.13837, 0.15302, 0.17571, 0.21313, 0.27469, 0.37709", \
            "0.13483, 0.16791, 0.18342, 0.20645, 0.24358, 0.30533, 0.40754", \
            "0.16167, 0.2009, 0.2183, 0.24288, 0.28066, 0.34249, 0.44447", \
            "0.18312, 0.22974, 0.25083, 0.2789, 0.31907, 0.38232, 0.48576" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01187, 0.037207, 0.055142, 0.085287, 0.13681, 0.22247, 0.36477", \
            "0.01484, 0.038477, 0.055969, 0.085836, 0.13658, 0.22265, 0.36568", \
            "0.017609, 0.040263, 0.057283, 0.086765, 0.13724, 0.22224, 0.36517", \
            "0.023186, 0.043829, 0.05984, 0.088492, 0.13821, 0.2234, 0.36535", \
            "0.029804, 0.051212, 0.065659, 0.092611, 0.14071, 0.22485, 0.3665", \
            "0.04302, 0.063649, 0.077063, 0.10149, 0.14709, 0.22818, 0.36947", \
            "0.060682, 0.084866, 0.098061, 0.12005, 0.16077, 0.24001, 0.37784" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010782, 0.011346, 0.011572, 0.011765, 0.01186, 0.011925, 0.011926", \
            "0.010552, 0.010816, 0.011036, 0.011237, 0.011392, 0.011477, 0.0115", \
            "0.010854, 0.010838, 0.011021, 0.011235, 0.011455, 0.011578, 0.01159", \
            "0.012043, 0.011501, 0.011598, 0.011757, 0.011984, 0.012176, 0.012305", \
            "0.015214, 0.013936, 0.013848, 0.013882, 0.014012, 0.014202, 0.014459", \
            "0.022358, 0.019741, 0.01948, 0.01935, 0.019343, 0.019437, 0.01961", \
            "0.037158, 0.032733, 0.032108, 0.031652, 0.031358, 0.031221, 0.031255" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019584, 0.0207, 0.020947, 0.021131, 0.021256, 0.02134, 0.021397", \
            "0.01955, 0.020211, 0.020485, 0.020743, 0.020954, 0.021111, 0.021215", \
            "0.020114, 0.020446, 0.02068, 0.020936, 0.021177, 0.021368, 0.021508", \
            "0.02164, 0.02149, 0.021646, 0.021856, 0.022089, 0.022306, 0.022481", \
            "0.025231, 0.024223, 0.024266, 0.024397, 0.024599, 0.024809, 0.024992", \
            "0.032876, 0.030618, 0.030431, 0.030359, 0.0304, 0.030526, 0.030695", \
            "0.048395, 0.044124, 0.043562, 0.043172, 0.042958, 0.042898, 0.042914" \
          );
        }
      }
    }
  }
}
