library (fs_ls_down_en_typ_1p20V_25C) {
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
  operating_conditions (fs_ls_down_en_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_ls_down_en_typ_1p20V_25C;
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
  voltage_map (VDDH, 3.3);
  cell (fs_ls_down_en) {
    area : 79.834;
    cell_footprint : "fs_ls_down_en";
    is_level_shifter : true;
    level_shifter_type : HL;
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 254.23;
    leakage_power () {
      value : 267.46;
      when : "!A&!ISO";
    }
    leakage_power () {
      value : 233.13;
      when : "!A&ISO";
    }
    leakage_power () {
      value : 237.04;
      when : "A&!ISO";
    }
    leakage_power () {
      value : 279.28;
      when : "A&ISO";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0048747;
      rise_capacitance : 0.0050242;
      fall_capacitance : 0.0047253;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.00438;
      rise_capacitance : 0.004668;
      fall_capacitance : 0.0040921;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A & !ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16798, 0.20267, 0.22305, 0.25625, 0.31144, 0.40268, 0.55588", \
            "0.17476, 0.20945, 0.22982, 0.26285, 0.31791, 0.40993, 0.56243", \
            "0.16852, 0.20328, 0.22363, 0.25666, 0.31155, 0.40281, 0.55488", \
            "0.14325, 0.17793, 0.1984, 0.23136, 0.28624, 0.37751, 0.52942", \
            "0.070721, 0.10542, 0.12575, 0.15894, 0.21411, 0.30533, 0.457", \
            "-0.1119, -0.07718, -0.056837, -0.023551, 0.031311, 0.12308, 0.27461", \
            "-0.53953, -0.50455, -0.48407, -0.45126, -0.39577, -0.30415, -0.15157" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019997, 0.055853, 0.084045, 0.13151, 0.21142, 0.34533, 0.56716", \
            "0.01963, 0.055942, 0.083527, 0.13155, 0.21146, 0.34416, 0.56806", \
            "0.019559, 0.055857, 0.08374, 0.13031, 0.20949, 0.34199, 0.56713", \
            "0.019786, 0.056185, 0.083624, 0.1304, 0.20992, 0.34215, 0.56235", \
            "0.020307, 0.056459, 0.084316, 0.13051, 0.21103, 0.34185, 0.56321", \
            "0.020405, 0.05613, 0.08378, 0.13195, 0.21137, 0.34215, 0.56441", \
            "0.021, 0.056559, 0.083956, 0.13158, 0.20997, 0.34473, 0.56351" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.49828, 0.53441, 0.55545, 0.58936, 0.64503, 0.73775, 0.89285", \
            "0.53547, 0.57162, 0.59259, 0.62652, 0.6823, 0.77513, 0.93016", \
            "0.60972, 0.64587, 0.66694, 0.70076, 0.75658, 0.84945, 1.0042", \
            "0.76864, 0.80482, 0.82584, 0.85951, 0.91527, 1.0078, 1.1629", \
            "1.0751, 1.1113, 1.1323, 1.166, 1.2222, 1.3144, 1.4685", \
            "1.6387, 1.6751, 1.6961, 1.73, 1.786, 1.8784, 2.0324", \
            "2.6662, 2.7028, 2.7238, 2.7576, 2.8134, 2.9061, 3.0611" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018926, 0.054834, 0.081014, 0.1251, 0.20017, 0.32585, 0.53472", \
            "0.018925, 0.054806, 0.081036, 0.12516, 0.20014, 0.32591, 0.53451", \
            "0.018666, 0.054818, 0.0809, 0.12524, 0.2003, 0.32577, 0.53465", \
            "0.018822, 0.054694, 0.081043, 0.12526, 0.20015, 0.32516, 0.53505", \
            "0.018879, 0.054893, 0.080994, 0.12519, 0.20017, 0.32542, 0.53362", \
            "0.019224, 0.054987, 0.081159, 0.1253, 0.19999, 0.32518, 0.53404", \
            "0.021042, 0.055452, 0.081353, 0.12548, 0.20038, 0.32554, 0.53425" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014648, 0.014997, 0.01539, 0.015495, 0.015598, 0.015568, 0.01561", \
            "0.014084, 0.014782, 0.014959, 0.015097, 0.015193, 0.015241, 0.015206", \
            "0.013891, 0.014587, 0.014789, 0.014947, 0.015048, 0.015073, 0.015064", \
            "0.013746, 0.014377, 0.014565, 0.014733, 0.01486, 0.014923, 0.01483", \
            "0.013491, 0.014144, 0.014323, 0.014486, 0.014608, 0.014735, 0.014809", \
            "0.013324, 0.013904, 0.014089, 0.014249, 0.014377, 0.01447, 0.014648", \
            "0.013291, 0.013808, 0.013996, 0.014139, 0.014263, 0.014365, 0.014495" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031871, 0.032621, 0.032829, 0.03303, 0.033132, 0.033225, 0.033292", \
            "0.030528, 0.031408, 0.031618, 0.031784, 0.031918, 0.032009, 0.032035", \
            "0.030281, 0.031101, 0.031312, 0.031495, 0.031611, 0.031702, 0.031765", \
            "0.030105, 0.030927, 0.031137, 0.031307, 0.031438, 0.031529, 0.031593", \
            "0.030048, 0.03087, 0.03108, 0.031256, 0.03139, 0.031485, 0.031552", \
            "0.03026, 0.031038, 0.031252, 0.031436, 0.031578, 0.03168, 0.031751", \
            "0.03103, 0.031602, 0.031821, 0.032016, 0.032162, 0.03227, 0.032347" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13005, 0.1647, 0.18508, 0.21826, 0.27329, 0.36554, 0.51863", \
            "0.15815, 0.19292, 0.2133, 0.24632, 0.30129, 0.3934, 0.5459", \
            "0.17935, 0.2142, 0.23453, 0.26762, 0.32247, 0.41373, 0.56582", \
            "0.21032, 0.2454, 0.26589, 0.2988, 0.35378, 0.44507, 0.59694", \
            "0.25285, 0.28863, 0.30902, 0.34197, 0.39709, 0.48826, 0.64038", \
            "0.30783, 0.34514, 0.36565, 0.39884, 0.45366, 0.54551, 0.69693", \
            "0.37742, 0.41828, 0.43899, 0.472, 0.52736, 0.61839, 0.7706" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019724, 0.05618, 0.083563, 0.13157, 0.21124, 0.34357, 0.56505", \
            "0.019814, 0.055992, 0.083567, 0.13155, 0.20973, 0.34359, 0.56685", \
            "0.020093, 0.056192, 0.083712, 0.13039, 0.20947, 0.34482, 0.56342", \
            "0.02078, 0.056545, 0.084081, 0.13077, 0.20959, 0.34195, 0.56246", \
            "0.022626, 0.057234, 0.084285, 0.13152, 0.21007, 0.3422, 0.56277", \
            "0.025742, 0.058891, 0.085138, 0.13126, 0.21173, 0.34312, 0.5645", \
            "0.031572, 0.062092, 0.088, 0.1334, 0.21182, 0.34542, 0.56692" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.096319, 0.1325, 0.15349, 0.18726, 0.24342, 0.33595, 0.49043", \
            "0.12827, 0.16439, 0.18533, 0.21896, 0.27468, 0.3673, 0.52227", \
            "0.15105, 0.18717, 0.20813, 0.24181, 0.29754, 0.39003, 0.54394", \
            "0.18524, 0.22143, 0.2424, 0.27629, 0.33201, 0.42441, 0.57838", \
            "0.23488, 0.27142, 0.29252, 0.32619, 0.38212, 0.47456, 0.62857", \
            "0.30298, 0.34094, 0.36216, 0.3961, 0.45188, 0.54482, 0.69831", \
            "0.3954, 0.43638, 0.45784, 0.49202, 0.54783, 0.64043, 0.79431" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01804, 0.054417, 0.08076, 0.12515, 0.20011, 0.3256, 0.53493", \
            "0.0177, 0.054362, 0.080659, 0.12489, 0.20015, 0.32536, 0.53514", \
            "0.017931, 0.054516, 0.080756, 0.12503, 0.19971, 0.32556, 0.53489", \
            "0.018775, 0.054754, 0.08096, 0.12506, 0.19994, 0.32486, 0.53355", \
            "0.019908, 0.055292, 0.081307, 0.12523, 0.19999, 0.32558, 0.53375", \
            "0.023326, 0.056955, 0.082282, 0.12576, 0.20025, 0.32543, 0.5341", \
            "0.028937, 0.060662, 0.084871, 0.12763, 0.20119, 0.32551, 0.53426" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02071, 0.021648, 0.021785, 0.021935, 0.0221, 0.022103, 0.022076", \
            "0.02057, 0.02125, 0.021434, 0.021576, 0.021688, 0.021751, 0.021755", \
            "0.020644, 0.021225, 0.021427, 0.021602, 0.021715, 0.021773, 0.021746", \
            "0.020895, 0.021455, 0.021635, 0.02182, 0.021962, 0.022085, 0.022044", \
            "0.021682, 0.022119, 0.022296, 0.022459, 0.022625, 0.022807, 0.022902", \
            "0.023561, 0.023896, 0.024062, 0.024241, 0.024414, 0.02458, 0.024793", \
            "0.027923, 0.028091, 0.028229, 0.028387, 0.028558, 0.028699, 0.028873" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012319, 0.013299, 0.013486, 0.013623, 0.013689, 0.013808, 0.013826", \
            "0.011744, 0.012679, 0.012876, 0.013023, 0.013126, 0.013197, 0.013244", \
            "0.011683, 0.012577, 0.012775, 0.012929, 0.01304, 0.013116, 0.013168", \
            "0.011864, 0.012687, 0.012898, 0.013068, 0.013195, 0.013284, 0.013346", \
            "0.012695, 0.013312, 0.013541, 0.013744, 0.013882, 0.013979, 0.014047", \
            "0.014561, 0.015104, 0.015332, 0.015532, 0.015701, 0.015829, 0.01592", \
            "0.018891, 0.01923, 0.019407, 0.0196, 0.019781, 0.019929, 0.020044" \
          );
        }
      }
    }
  }
}
