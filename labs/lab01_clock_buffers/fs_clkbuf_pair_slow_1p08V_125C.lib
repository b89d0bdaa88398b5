library (fs_clkbuf_pair_slow_1p08V_125C) {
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
  operating_conditions (fs_clkbuf_pair_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_clkbuf_pair_slow_1p08V_125C;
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
  cell (fs_clkbuf_pair) {
    area : 101.61;
    cell_footprint : "fs_clkbuf_pair";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 10634;
    leakage_power () {
      value : 11978;
      when : "!B7&!CLK";
    }
    leakage_power () {
      value : 10009;
      when : "!B7&CLK";
    }
    leakage_power () {
      value : 12049;
      when : "B7&!CLK";
    }
    leakage_power () {
      value : 8501.1;
      when : "B7&CLK";
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.0037925;
      rise_capacitance : 0.0039167;
      fall_capacitance : 0.0036682;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0069953;
      rise_capacitance : 0.006905;
      fall_capacitance : 0.0070855;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLKB) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK & B7";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.37541, 0.39301, 0.40257, 0.41699, 0.43956, 0.47622, 0.53649", \
            "0.40898, 0.42657, 0.43615, 0.45055, 0.47312, 0.50973, 0.5699", \
            "0.43907, 0.45667, 0.46626, 0.48061, 0.50315, 0.53984, 0.59971", \
            "0.48824, 0.50585, 0.5154, 0.52979, 0.55232, 0.58886, 0.64871", \
            "0.56292, 0.5805, 0.59009, 0.60448, 0.62702, 0.66363, 0.72344", \
            "0.67058, 0.68816, 0.69772, 0.71214, 0.73472, 0.7713, 0.83142", \
            "0.82425, 0.84182, 0.8514, 0.86574, 0.88835, 0.92473, 0.98514" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025069, 0.03869, 0.048546, 0.065503, 0.094707, 0.14489, 0.22998", \
            "0.025242, 0.038615, 0.048579, 0.065304, 0.094692, 0.14558, 0.23051", \
            "0.025233, 0.03864, 0.048347, 0.065227, 0.094865, 0.14531, 0.23124", \
            "0.025098, 0.038745, 0.048325, 0.065228, 0.094412, 0.14463, 0.2292", \
            "0.025391, 0.038759, 0.048512, 0.065459, 0.094763, 0.14583, 0.2298", \
            "0.025141, 0.038731, 0.048591, 0.065478, 0.094729, 0.14458, 0.23011", \
            "0.025246, 0.038663, 0.048506, 0.065192, 0.095266, 0.14584, 0.22983" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33322, 0.35216, 0.36276, 0.37867, 0.40351, 0.44319, 0.50821", \
            "0.36933, 0.38822, 0.39883, 0.41471, 0.43952, 0.4792, 0.54456", \
            "0.39656, 0.41547, 0.42606, 0.44193, 0.46671, 0.50636, 0.57185", \
            "0.4372, 0.45612, 0.46669, 0.48254, 0.50745, 0.54702, 0.61212", \
            "0.49424, 0.51315, 0.52373, 0.5396, 0.56444, 0.60412, 0.66939", \
            "0.56664, 0.5855, 0.59608, 0.61198, 0.63681, 0.67646, 0.74175", \
            "0.65016, 0.66915, 0.67975, 0.69566, 0.72045, 0.76021, 0.82555" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024527, 0.039683, 0.050102, 0.067712, 0.097716, 0.14887, 0.235", \
            "0.024742, 0.039688, 0.050166, 0.067692, 0.09778, 0.14893, 0.23529", \
            "0.024502, 0.039715, 0.050162, 0.067606, 0.097674, 0.1488, 0.2351", \
            "0.024644, 0.039701, 0.050124, 0.067726, 0.097716, 0.1488, 0.23498", \
            "0.024582, 0.039673, 0.050179, 0.067755, 0.097682, 0.149, 0.23506", \
            "0.024706, 0.039741, 0.05022, 0.067639, 0.097672, 0.1489, 0.23529", \
            "0.024847, 0.039839, 0.050224, 0.067729, 0.097826, 0.14894, 0.23522" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10604, 0.10717, 0.10767, 0.10823, 0.10882, 0.10929, 0.1096", \
            "0.10521, 0.10628, 0.10681, 0.1074, 0.10798, 0.10844, 0.10876", \
            "0.10494, 0.10601, 0.10652, 0.10712, 0.1077, 0.10817, 0.10848", \
            "0.10483, 0.10591, 0.10642, 0.10702, 0.10763, 0.10815, 0.10851", \
            "0.10518, 0.10627, 0.10678, 0.10737, 0.10797, 0.10846, 0.10885", \
            "0.10641, 0.10748, 0.108, 0.10858, 0.10915, 0.10963, 0.10997", \
            "0.10964, 0.11071, 0.11122, 0.11179, 0.11234, 0.11278, 0.1131" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1114, 0.11284, 0.11344, 0.11412, 0.11477, 0.11529, 0.1157", \
            "0.11056, 0.11193, 0.1126, 0.11326, 0.11392, 0.11442, 0.1148", \
            "0.11025, 0.11164, 0.11227, 0.11296, 0.11361, 0.11413, 0.1145", \
            "0.11006, 0.11143, 0.11205, 0.11273, 0.11338, 0.11389, 0.11428", \
            "0.1103, 0.11165, 0.11226, 0.11294, 0.11358, 0.1141, 0.11449", \
            "0.11143, 0.11273, 0.11334, 0.11402, 0.11468, 0.11523, 0.11564", \
            "0.11438, 0.11574, 0.11638, 0.1171, 0.11779, 0.11836, 0.1188" \
          );
        }
      }
      timing () {
        related_pin : "B7";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.38122, 0.39881, 0.40837, 0.42277, 0.44532, 0.48194, 0.5419", \
            "0.41432, 0.43191, 0.44147, 0.45587, 0.47844, 0.51514, 0.57523", \
            "0.44319, 0.46076, 0.47034, 0.48472, 0.50724, 0.54376, 0.60425", \
            "0.49134, 0.50896, 0.51855, 0.5329, 0.55556, 0.59196, 0.65189", \
            "0.56561, 0.58318, 0.59275, 0.60718, 0.62981, 0.66635, 0.72617", \
            "0.67451, 0.69207, 0.70165, 0.71601, 0.7386, 0.77525, 0.83555", \
            "0.83299, 0.85054, 0.86012, 0.87451, 0.89706, 0.93362, 0.99397" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025312, 0.038783, 0.048571, 0.065494, 0.094463, 0.14568, 0.23138", \
            "0.025257, 0.038597, 0.048583, 0.065492, 0.094572, 0.14494, 0.23124", \
            "0.02514, 0.038565, 0.04838, 0.065297, 0.094582, 0.1457, 0.23026", \
            "0.025136, 0.03869, 0.048473, 0.065399, 0.094349, 0.14451, 0.22923", \
            "0.025172, 0.03875, 0.048534, 0.065313, 0.094831, 0.14614, 0.22991", \
            "0.025186, 0.038667, 0.0486, 0.065482, 0.094527, 0.14564, 0.23005", \
            "0.025309, 0.038752, 0.04861, 0.065125, 0.094581, 0.14473, 0.23099" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33781, 0.35675, 0.36735, 0.38328, 0.40815, 0.44791, 0.51293", \
            "0.37537, 0.3943, 0.40489, 0.42083, 0.4457, 0.4855, 0.5506", \
            "0.40406, 0.42298, 0.43358, 0.44947, 0.47426, 0.51399, 0.57939", \
            "0.44766, 0.46662, 0.47719, 0.49312, 0.51801, 0.55768, 0.62275", \
            "0.50964, 0.52857, 0.53917, 0.55512, 0.57974, 0.61981, 0.68491", \
            "0.58969, 0.60861, 0.61921, 0.63514, 0.66001, 0.69965, 0.76495", \
            "0.68316, 0.70206, 0.71266, 0.72857, 0.75343, 0.79314, 0.85842" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024569, 0.039692, 0.050144, 0.067725, 0.097705, 0.14885, 0.23495", \
            "0.024474, 0.039675, 0.050098, 0.067668, 0.097748, 0.14896, 0.2351", \
            "0.024652, 0.03966, 0.05007, 0.067609, 0.09773, 0.1488, 0.23503", \
            "0.024567, 0.039714, 0.050164, 0.067703, 0.097628, 0.14886, 0.23489", \
            "0.024628, 0.039664, 0.050093, 0.067657, 0.097635, 0.14871, 0.23494", \
            "0.024742, 0.039657, 0.050114, 0.067627, 0.097704, 0.14883, 0.23515", \
            "0.024657, 0.039684, 0.050149, 0.067663, 0.097749, 0.14891, 0.23508" \
          );
        }
      }
      internal_power () {
        related_pin : "B7";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056342, 0.057368, 0.057909, 0.058533, 0.059127, 0.059625, 0.059989", \
            "0.056094, 0.057156, 0.057668, 0.05828, 0.05887, 0.059386, 0.059736", \
            "0.056004, 0.057085, 0.057596, 0.058188, 0.058779, 0.059278, 0.059644", \
            "0.055939, 0.057021, 0.057535, 0.058134, 0.058754, 0.059294, 0.059713", \
            "0.056019, 0.057097, 0.057613, 0.058207, 0.058812, 0.059334, 0.059816", \
            "0.056397, 0.057477, 0.05799, 0.058584, 0.05918, 0.059703, 0.060113", \
            "0.057784, 0.058864, 0.059382, 0.059976, 0.060565, 0.061059, 0.061436" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.061006, 0.062384, 0.062978, 0.063777, 0.064484, 0.065067, 0.065605", \
            "0.060719, 0.062161, 0.062768, 0.063487, 0.064193, 0.064716, 0.065209", \
            "0.060638, 0.062024, 0.062671, 0.063396, 0.064102, 0.064682, 0.065117", \
            "0.060645, 0.062027, 0.062675, 0.063399, 0.0641, 0.064677, 0.065112", \
            "0.060813, 0.062204, 0.06285, 0.063574, 0.064274, 0.064854, 0.065288", \
            "0.061512, 0.062899, 0.063541, 0.064259, 0.064958, 0.065532, 0.06596", \
            "0.063157, 0.064539, 0.065182, 0.065898, 0.066595, 0.067167, 0.067595" \
          );
        }
      }
    }
    pin (CLKSTA) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22557, 0.24314, 0.25271, 0.26709, 0.2897, 0.32637, 0.38648", \
            "0.26604, 0.28365, 0.29323, 0.30765, 0.33028, 0.36669, 0.42685", \
            "0.29976, 0.31738, 0.32697, 0.34133, 0.36389, 0.40037, 0.46033", \
            "0.35445, 0.37203, 0.38161, 0.39596, 0.41851, 0.45519, 0.51508", \
            "0.43792, 0.45552, 0.46508, 0.4795, 0.50212, 0.53872, 0.59852", \
            "0.55897, 0.57673, 0.58629, 0.60067, 0.62334, 0.65973, 0.71978", \
            "0.72949, 0.7476, 0.75729, 0.77173, 0.7943, 0.83095, 0.89091" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025285, 0.038659, 0.048595, 0.065485, 0.094795, 0.14514, 0.2312", \
            "0.025068, 0.038771, 0.048522, 0.065416, 0.094821, 0.14545, 0.23129", \
            "0.02526, 0.0388, 0.048413, 0.06507, 0.094342, 0.14443, 0.22996", \
            "0.025296, 0.038722, 0.04838, 0.065197, 0.094718, 0.14441, 0.22972", \
            "0.025648, 0.038989, 0.048719, 0.065312, 0.09505, 0.14491, 0.22933", \
            "0.026095, 0.039435, 0.049004, 0.065621, 0.095033, 0.14616, 0.23147", \
            "0.027522, 0.040469, 0.049948, 0.066419, 0.094907, 0.14483, 0.22959" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22758, 0.24649, 0.25711, 0.27303, 0.29782, 0.33763, 0.4031", \
            "0.26631, 0.28526, 0.29586, 0.31179, 0.33663, 0.37653, 0.44179", \
            "0.29731, 0.31623, 0.32682, 0.34268, 0.36756, 0.40725, 0.47236", \
            "0.34572, 0.36464, 0.37525, 0.39124, 0.416, 0.45593, 0.52092", \
            "0.41568, 0.43458, 0.44518, 0.46109, 0.48594, 0.52594, 0.59079", \
            "0.51024, 0.5292, 0.53981, 0.55574, 0.58065, 0.62043, 0.68549", \
            "0.62804, 0.64714, 0.6578, 0.67377, 0.69865, 0.73864, 0.80419" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024664, 0.03968, 0.050179, 0.067734, 0.097808, 0.14893, 0.23533", \
            "0.02455, 0.039616, 0.050198, 0.067626, 0.097794, 0.14879, 0.23513", \
            "0.024487, 0.039761, 0.050088, 0.067655, 0.097665, 0.14872, 0.23514", \
            "0.024477, 0.03972, 0.05015, 0.067675, 0.097749, 0.14871, 0.23493", \
            "0.024899, 0.039835, 0.050262, 0.067748, 0.097746, 0.14889, 0.23508", \
            "0.025341, 0.040125, 0.050542, 0.067881, 0.097896, 0.14889, 0.23502", \
            "0.026148, 0.040858, 0.05116, 0.068462, 0.098174, 0.14893, 0.23526" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046197, 0.047297, 0.04782, 0.048426, 0.049036, 0.04955, 0.049939", \
            "0.045694, 0.046803, 0.047314, 0.047935, 0.048546, 0.049063, 0.049456", \
            "0.045528, 0.046637, 0.047166, 0.047784, 0.048415, 0.048928, 0.0493", \
            "0.045438, 0.046506, 0.047016, 0.047624, 0.048244, 0.048821, 0.049271", \
            "0.045588, 0.046619, 0.047114, 0.047693, 0.048308, 0.048864, 0.049366", \
            "0.046196, 0.047146, 0.047614, 0.048176, 0.048772, 0.049314, 0.049796", \
            "0.047969, 0.048791, 0.049218, 0.049739, 0.050333, 0.050898, 0.05138" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054059, 0.055447, 0.056091, 0.056811, 0.05751, 0.058077, 0.058513", \
            "0.0536, 0.054987, 0.055635, 0.05637, 0.057061, 0.057635, 0.058067", \
            "0.053442, 0.054818, 0.055461, 0.056178, 0.05688, 0.057457, 0.057892", \
            "0.05331, 0.05467, 0.055304, 0.056026, 0.056725, 0.057309, 0.057755", \
            "0.053417, 0.054724, 0.055338, 0.056039, 0.056739, 0.057334, 0.057797", \
            "0.054081, 0.055325, 0.055914, 0.0566, 0.057305, 0.057923, 0.058415", \
            "0.055695, 0.056793, 0.057338, 0.057993, 0.0587, 0.059354, 0.059898" \
          );
        }
      }
    }
  }
}
