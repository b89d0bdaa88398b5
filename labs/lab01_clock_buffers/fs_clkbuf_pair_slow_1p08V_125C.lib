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
            "0.37586, 0.39343, 0.40292, 0.41725, 0.43977, 0.47642, 0.5368", \
            "0.40917, 0.42671, 0.43622, 0.4506, 0.47311, 0.50971, 0.57005", \
            "0.43924, 0.45677, 0.46633, 0.48066, 0.50319, 0.53987, 0.59987", \
            "0.48871, 0.50626, 0.51582, 0.5302, 0.55278, 0.58921, 0.6491", \
            "0.56302, 0.58048, 0.59003, 0.60436, 0.62694, 0.66353, 0.72326", \
            "0.67085, 0.68835, 0.69793, 0.71232, 0.73494, 0.77123, 0.83177", \
            "0.82475, 0.84233, 0.8519, 0.86624, 0.88887, 0.92525, 0.98555" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262, 0.038602, 0.048485, 0.06542, 0.094508, 0.1455, 0.22958", \
            "0.026176, 0.038738, 0.048417, 0.065472, 0.094591, 0.14557, 0.23006", \
            "0.025821, 0.038706, 0.048327, 0.065226, 0.09486, 0.14535, 0.23138", \
            "0.025621, 0.038712, 0.048346, 0.065265, 0.094408, 0.14462, 0.2292", \
            "0.025646, 0.038749, 0.04848, 0.065199, 0.094828, 0.14581, 0.22974", \
            "0.02584, 0.038736, 0.048471, 0.065383, 0.094908, 0.14554, 0.23014", \
            "0.026159, 0.038749, 0.048615, 0.065197, 0.095229, 0.14569, 0.23044" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33358, 0.35242, 0.363, 0.37891, 0.40373, 0.44347, 0.50888", \
            "0.36949, 0.38834, 0.39892, 0.41483, 0.43963, 0.47931, 0.54478", \
            "0.39663, 0.41547, 0.42606, 0.44193, 0.46669, 0.50638, 0.57181", \
            "0.43735, 0.45619, 0.46676, 0.4826, 0.50746, 0.54708, 0.61217", \
            "0.49439, 0.51326, 0.52385, 0.53973, 0.5646, 0.60431, 0.6694", \
            "0.56669, 0.58552, 0.59611, 0.61201, 0.63684, 0.6765, 0.74166", \
            "0.64999, 0.669, 0.67958, 0.6955, 0.72031, 0.76006, 0.82513" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025177, 0.039668, 0.050133, 0.067684, 0.097683, 0.1489, 0.23535", \
            "0.025203, 0.03965, 0.05016, 0.067749, 0.09771, 0.14895, 0.23536", \
            "0.024675, 0.039711, 0.050169, 0.067611, 0.097682, 0.14877, 0.23529", \
            "0.025139, 0.039707, 0.050165, 0.067685, 0.097831, 0.14878, 0.235", \
            "0.024997, 0.039631, 0.050177, 0.067669, 0.097688, 0.14897, 0.23517", \
            "0.025, 0.039693, 0.05021, 0.067708, 0.097649, 0.14886, 0.23509", \
            "0.025006, 0.039822, 0.050245, 0.067823, 0.097844, 0.14897, 0.23523" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10619, 0.10703, 0.10794, 0.10832, 0.1089, 0.10937, 0.10969", \
            "0.10526, 0.10635, 0.10681, 0.1074, 0.10798, 0.10844, 0.10875", \
            "0.105, 0.10601, 0.10652, 0.10711, 0.1077, 0.10816, 0.10847", \
            "0.10489, 0.10592, 0.10644, 0.10704, 0.10763, 0.10815, 0.10852", \
            "0.10537, 0.10635, 0.1069, 0.10747, 0.10804, 0.10854, 0.10895", \
            "0.10647, 0.10753, 0.10804, 0.10862, 0.10916, 0.10962, 0.10998", \
            "0.10974, 0.11083, 0.11135, 0.11192, 0.11246, 0.11289, 0.11321" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11153, 0.113, 0.11355, 0.11423, 0.11487, 0.11542, 0.1158", \
            "0.11059, 0.11194, 0.11257, 0.11327, 0.11392, 0.11442, 0.11479", \
            "0.11026, 0.11165, 0.11228, 0.11297, 0.11362, 0.11414, 0.11451", \
            "0.11007, 0.11144, 0.11205, 0.11273, 0.11337, 0.11388, 0.11425", \
            "0.11039, 0.11173, 0.11234, 0.113, 0.11364, 0.11416, 0.11455", \
            "0.11143, 0.11275, 0.11336, 0.11403, 0.11469, 0.11524, 0.11565", \
            "0.11445, 0.11584, 0.11648, 0.11719, 0.11787, 0.11843, 0.11886" \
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
            "0.38155, 0.3991, 0.40864, 0.42292, 0.44549, 0.48218, 0.54202", \
            "0.41456, 0.43209, 0.44159, 0.45595, 0.47856, 0.51515, 0.57539", \
            "0.44312, 0.46074, 0.47032, 0.48471, 0.50721, 0.54372, 0.60411", \
            "0.49151, 0.50913, 0.51869, 0.53301, 0.55572, 0.5921, 0.65204", \
            "0.56579, 0.58328, 0.59278, 0.60717, 0.62981, 0.66621, 0.72624", \
            "0.67485, 0.69226, 0.7018, 0.71609, 0.73865, 0.77529, 0.83556", \
            "0.8336, 0.851, 0.86053, 0.87487, 0.89739, 0.93382, 0.99444" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026217, 0.038729, 0.048372, 0.065306, 0.094499, 0.14512, 0.23143", \
            "0.026338, 0.038638, 0.048556, 0.065483, 0.094779, 0.1456, 0.23101", \
            "0.025598, 0.038613, 0.048446, 0.065316, 0.094572, 0.14571, 0.23014", \
            "0.025488, 0.03868, 0.048467, 0.065449, 0.094315, 0.14466, 0.22923", \
            "0.025883, 0.038743, 0.048541, 0.065314, 0.094853, 0.14604, 0.22989", \
            "0.025391, 0.038706, 0.048584, 0.065438, 0.094503, 0.14564, 0.23001", \
            "0.025625, 0.038661, 0.048401, 0.065142, 0.094355, 0.14564, 0.23001" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33823, 0.3571, 0.36768, 0.3836, 0.40844, 0.44829, 0.51337", \
            "0.37552, 0.3944, 0.40498, 0.42089, 0.44571, 0.48558, 0.55084", \
            "0.40418, 0.42308, 0.43367, 0.44954, 0.47437, 0.51409, 0.57935", \
            "0.44781, 0.46664, 0.47722, 0.49312, 0.518, 0.55773, 0.62292", \
            "0.50985, 0.52871, 0.5393, 0.55522, 0.58001, 0.62004, 0.68521", \
            "0.59009, 0.60895, 0.61957, 0.63545, 0.6603, 0.70001, 0.76545", \
            "0.68322, 0.70207, 0.71267, 0.7286, 0.75342, 0.79317, 0.85879" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025325, 0.03966, 0.050124, 0.067638, 0.097785, 0.14887, 0.23532", \
            "0.025287, 0.039649, 0.050114, 0.067698, 0.097774, 0.14888, 0.23537", \
            "0.024802, 0.039654, 0.050074, 0.067623, 0.097799, 0.14873, 0.23507", \
            "0.025164, 0.039708, 0.050141, 0.067673, 0.097662, 0.14886, 0.23492", \
            "0.025295, 0.039651, 0.050124, 0.067651, 0.09774, 0.14875, 0.23493", \
            "0.025291, 0.039628, 0.050119, 0.067758, 0.097804, 0.1488, 0.23513", \
            "0.025427, 0.039656, 0.050114, 0.067732, 0.097751, 0.14893, 0.23516" \
          );
        }
      }
      internal_power () {
        related_pin : "B7";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05639, 0.057474, 0.057969, 0.058539, 0.059125, 0.059635, 0.059999", \
            "0.056139, 0.057342, 0.057699, 0.058284, 0.058888, 0.059381, 0.059746", \
            "0.056066, 0.057073, 0.057576, 0.05818, 0.058765, 0.059265, 0.059627", \
            "0.055979, 0.057024, 0.057518, 0.058113, 0.058749, 0.059292, 0.059699", \
            "0.05609, 0.057142, 0.057613, 0.058239, 0.058817, 0.059335, 0.059807", \
            "0.056468, 0.057486, 0.057999, 0.058598, 0.059187, 0.059708, 0.060104", \
            "0.057911, 0.058901, 0.059435, 0.060021, 0.060615, 0.061106, 0.061485" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.061058, 0.062432, 0.063011, 0.063802, 0.064494, 0.065063, 0.065492", \
            "0.060791, 0.062206, 0.062851, 0.063526, 0.064219, 0.064784, 0.06521", \
            "0.060639, 0.062014, 0.06266, 0.063382, 0.06409, 0.064672, 0.065104", \
            "0.060739, 0.062056, 0.0627, 0.063422, 0.064111, 0.064678, 0.065108", \
            "0.060811, 0.062233, 0.062871, 0.063583, 0.064269, 0.064836, 0.065266", \
            "0.061558, 0.062936, 0.063586, 0.064297, 0.064976, 0.065533, 0.065951", \
            "0.063202, 0.064562, 0.065207, 0.065927, 0.066608, 0.067166, 0.067586" \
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
            "0.22596, 0.24337, 0.25289, 0.26724, 0.28984, 0.32645, 0.3867", \
            "0.26605, 0.28364, 0.29322, 0.30766, 0.33027, 0.36661, 0.4272", \
            "0.29988, 0.31747, 0.32704, 0.3414, 0.36398, 0.40046, 0.46039", \
            "0.35482, 0.37242, 0.38182, 0.39625, 0.41867, 0.45528, 0.51519", \
            "0.43775, 0.45537, 0.46483, 0.47934, 0.50187, 0.53833, 0.59821", \
            "0.55855, 0.57653, 0.58632, 0.60053, 0.62336, 0.65978, 0.71974", \
            "0.72969, 0.74738, 0.75727, 0.77166, 0.79427, 0.8307, 0.89067" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025774, 0.038614, 0.048358, 0.065153, 0.094801, 0.14558, 0.23104", \
            "0.02531, 0.038772, 0.048521, 0.065437, 0.094819, 0.1455, 0.22979", \
            "0.025319, 0.038831, 0.048404, 0.065078, 0.094342, 0.14443, 0.22992", \
            "0.026088, 0.03873, 0.048621, 0.065186, 0.094756, 0.14441, 0.22972", \
            "0.026372, 0.039003, 0.048729, 0.065384, 0.095004, 0.14475, 0.22962", \
            "0.027201, 0.039243, 0.048973, 0.065795, 0.094825, 0.1462, 0.23119", \
            "0.027757, 0.040471, 0.049957, 0.066429, 0.095355, 0.14486, 0.22958" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22787, 0.24671, 0.25731, 0.27322, 0.29803, 0.33797, 0.40344", \
            "0.26634, 0.28526, 0.29586, 0.31179, 0.33663, 0.37647, 0.44172", \
            "0.29734, 0.31628, 0.32686, 0.34276, 0.3676, 0.40729, 0.47239", \
            "0.34608, 0.36486, 0.37545, 0.3914, 0.41619, 0.45602, 0.52127", \
            "0.41562, 0.43443, 0.44504, 0.46091, 0.48577, 0.52578, 0.59075", \
            "0.51019, 0.52905, 0.53964, 0.55556, 0.58043, 0.6204, 0.68542", \
            "0.62784, 0.64686, 0.65751, 0.67348, 0.69839, 0.73842, 0.80398" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024855, 0.039652, 0.050146, 0.067668, 0.097777, 0.14874, 0.23513", \
            "0.024559, 0.039619, 0.050202, 0.06766, 0.097804, 0.1488, 0.2353", \
            "0.024716, 0.039693, 0.050099, 0.067658, 0.097667, 0.1487, 0.23518", \
            "0.024629, 0.039723, 0.050208, 0.067688, 0.09777, 0.14868, 0.23489", \
            "0.025341, 0.039846, 0.050294, 0.067808, 0.097741, 0.14883, 0.23513", \
            "0.025825, 0.040119, 0.050485, 0.067969, 0.097891, 0.14889, 0.23515", \
            "0.026789, 0.04085, 0.051046, 0.068394, 0.098251, 0.14902, 0.23523" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04668, 0.047308, 0.047836, 0.04844, 0.049048, 0.049562, 0.049956", \
            "0.045704, 0.0468, 0.047323, 0.047931, 0.048541, 0.049063, 0.049452", \
            "0.045527, 0.046651, 0.047179, 0.047802, 0.048442, 0.048946, 0.049312", \
            "0.045457, 0.046563, 0.047064, 0.04768, 0.048284, 0.048859, 0.04931", \
            "0.045752, 0.046653, 0.047119, 0.047757, 0.048295, 0.048833, 0.049356", \
            "0.046421, 0.04725, 0.047693, 0.048197, 0.048812, 0.049321, 0.049799", \
            "0.048339, 0.049044, 0.049553, 0.0499, 0.050457, 0.050934, 0.051423" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054116, 0.055506, 0.056141, 0.056958, 0.057534, 0.057992, 0.058512", \
            "0.053601, 0.054992, 0.055636, 0.056357, 0.057056, 0.057638, 0.058066", \
            "0.053433, 0.054837, 0.055475, 0.056188, 0.05688, 0.05745, 0.057886", \
            "0.053328, 0.054709, 0.055343, 0.056056, 0.056747, 0.05733, 0.057767", \
            "0.053553, 0.054801, 0.055419, 0.056116, 0.056801, 0.057379, 0.057843", \
            "0.054176, 0.05542, 0.055999, 0.056662, 0.05734, 0.057944, 0.058436", \
            "0.055942, 0.057, 0.057539, 0.058181, 0.058867, 0.059505, 0.060036" \
          );
        }
      }
    }
  }
}
