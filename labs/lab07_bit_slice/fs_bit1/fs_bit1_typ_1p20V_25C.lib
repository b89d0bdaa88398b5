library (fs_bit1_typ_1p20V_25C) {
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
  operating_conditions (fs_bit1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_bit1_typ_1p20V_25C;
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
  cell (fs_bit1) {
    area : 217.73;
    cell_footprint : "fs_bit1";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 5.603e+07;
    leakage_power () {
      value : 439.21;
      when : "!CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 4195.4;
      when : "!CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 4185.1;
      when : "!CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4191.1;
      when : "!CLK&A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&!IQ)|(!(A0)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.013562;
      rise_capacitance : 0.013433;
      fall_capacitance : 0.013692;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0042384;
      rise_capacitance : 0.0043044;
      fall_capacitance : 0.0041724;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0055898;
      rise_capacitance : 0.0055899;
      fall_capacitance : 0.0055897;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0055912;
      rise_capacitance : 0.0055903;
      fall_capacitance : 0.0055922;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1587, 0.21666, 0.25647, 0.32211, 0.4317, 0.61431, 0.91806", \
            "0.19481, 0.25404, 0.29411, 0.36004, 0.46959, 0.6521, 0.95594", \
            "0.21865, 0.27871, 0.31884, 0.38466, 0.49434, 0.67702, 0.98076", \
            "0.253, 0.31401, 0.35447, 0.42053, 0.53041, 0.71285, 1.0167", \
            "0.30212, 0.36427, 0.40513, 0.47134, 0.5814, 0.76425, 1.0678", \
            "0.38086, 0.4449, 0.48609, 0.55269, 0.66265, 0.84537, 1.1489", \
            "0.50558, 0.57684, 0.61967, 0.68746, 0.79851, 0.9811, 1.2846" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104, 0.18421, 0.23793, 0.32757, 0.47978, 0.73824, 1.1695", \
            "0.10513, 0.18459, 0.23802, 0.32763, 0.47997, 0.73851, 1.1688", \
            "0.10608, 0.18507, 0.23833, 0.32795, 0.47987, 0.73917, 1.1723", \
            "0.10766, 0.18556, 0.23889, 0.32823, 0.48001, 0.73975, 1.17", \
            "0.11047, 0.18642, 0.23919, 0.32806, 0.48015, 0.73622, 1.1669", \
            "0.1222, 0.19137, 0.24171, 0.3287, 0.47914, 0.73807, 1.1676", \
            "0.14481, 0.2065, 0.25406, 0.33677, 0.48333, 0.73464, 1.1666" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15584, 0.32033, 0.43006, 0.61229, 0.90459, 1.4, 2.2141", \
            "0.20625, 0.38064, 0.49821, 0.68948, 1.0032, 1.5238, 2.3845", \
            "0.25004, 0.42674, 0.54606, 0.74011, 1.0592, 1.5836, 2.4564", \
            "0.32679, 0.51106, 0.63115, 0.82534, 1.1469, 1.6733, 2.5444", \
            "0.45493, 0.65957, 0.7863, 0.98442, 1.3042, 1.8269, 2.6894", \
            "0.66713, 0.911, 1.0577, 1.2772, 1.6173, 2.15, 3.0077", \
            "1.0215, 1.3329, 1.5073, 1.7743, 2.169, 2.7612, 3.6648" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23043, 0.43215, 0.57097, 0.80173, 1.1764, 1.8148, 2.8713", \
            "0.25128, 0.46187, 0.60843, 0.85268, 1.2556, 1.9258, 3.0399", \
            "0.2702, 0.47496, 0.62189, 0.86823, 1.276, 1.9567, 3.0843", \
            "0.31011, 0.50196, 0.64211, 0.88136, 1.29, 1.9702, 3.1016", \
            "0.38552, 0.56797, 0.70011, 0.92225, 1.3082, 1.9721, 3.0844", \
            "0.51719, 0.70704, 0.83701, 1.0526, 1.4143, 2.0376, 3.1134", \
            "0.72519, 0.95688, 1.0944, 1.3189, 1.6815, 2.288, 3.311" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021585, 0.021369, 0.021472, 0.02186, 0.022699, 0.024336, 0.026784", \
            "0.019993, 0.019991, 0.020187, 0.020556, 0.021461, 0.023064, 0.025507", \
            "0.019596, 0.019685, 0.019962, 0.020246, 0.021128, 0.022649, 0.025098", \
            "0.01943, 0.019616, 0.020038, 0.020275, 0.021185, 0.022656, 0.025009", \
            "0.019879, 0.02006, 0.020691, 0.020848, 0.021858, 0.023198, 0.02574", \
            "0.021416, 0.021715, 0.022626, 0.022445, 0.02367, 0.024932, 0.027715", \
            "0.024832, 0.025357, 0.026407, 0.026299, 0.02751, 0.028831, 0.031511" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019602, 0.023559, 0.025979, 0.030083, 0.035921, 0.046682, 0.063391", \
            "0.019497, 0.023556, 0.026169, 0.03039, 0.036896, 0.047923, 0.065285", \
            "0.02017, 0.024037, 0.026601, 0.030822, 0.037474, 0.048294, 0.066369", \
            "0.02189, 0.025383, 0.027659, 0.031771, 0.038353, 0.04915, 0.066387", \
            "0.025313, 0.028552, 0.030486, 0.03432, 0.040273, 0.050579, 0.067312", \
            "0.031229, 0.034586, 0.036351, 0.040068, 0.045524, 0.055024, 0.070895", \
            "0.04106, 0.045361, 0.047012, 0.051119, 0.056509, 0.065863, 0.080718" \
          );
        }
      }
      timing () {
        related_pin : "PRE_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21901, 0.44045, 0.59174, 0.84086, 1.2559, 1.9453, 3.0947", \
            "0.27358, 0.48937, 0.63922, 0.88729, 1.3008, 1.99, 3.1369", \
            "0.33464, 0.54519, 0.69288, 0.93711, 1.3479, 2.0364, 3.1822", \
            "0.45873, 0.66584, 0.80961, 1.0492, 1.4543, 2.1347, 3.276", \
            "0.69587, 0.91196, 1.0556, 1.2905, 1.6853, 2.3489, 3.4771", \
            "1.1402, 1.3823, 1.5364, 1.7783, 2.1729, 2.8238, 3.9211", \
            "1.9823, 2.2658, 2.4404, 2.7088, 3.1302, 3.8006, 4.8811" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34309, 0.60376, 0.78122, 1.0736, 1.5572, 2.3576, 3.6761", \
            "0.3529, 0.60558, 0.7822, 1.0744, 1.5593, 2.3553, 3.6792", \
            "0.37432, 0.6162, 0.78882, 1.0736, 1.5567, 2.3582, 3.6748", \
            "0.4285, 0.65448, 0.81832, 1.0934, 1.5663, 2.3577, 3.6787", \
            "0.54104, 0.75684, 0.90947, 1.1672, 1.6183, 2.3815, 3.683", \
            "0.74367, 0.97212, 1.1216, 1.3675, 1.7843, 2.5045, 3.7515", \
            "1.1019, 1.3608, 1.525, 1.7788, 2.1931, 2.8791, 4.0413" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053092, 0.071955, 0.084565, 0.10518, 0.13857, 0.19428, 0.28599", \
            "0.054841, 0.07273, 0.085154, 0.10572, 0.13902, 0.1943, 0.28608", \
            "0.057717, 0.074698, 0.086744, 0.10644, 0.1392, 0.19491, 0.28622", \
            "0.064245, 0.080105, 0.091487, 0.11022, 0.14224, 0.19653, 0.28741", \
            "0.077634, 0.092742, 0.10325, 0.12087, 0.15095, 0.2025, 0.29136", \
            "0.10269, 0.11874, 0.12905, 0.14588, 0.17391, 0.22215, 0.30591", \
            "0.14895, 0.16752, 0.17893, 0.19605, 0.22394, 0.27016, 0.34744" \
          );
        }
      }
      timing () {
        related_pin : "CLR";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1071, 0.21195, 0.2823, 0.39787, 0.58566, 0.89271, 1.4009", \
            "0.15406, 0.25924, 0.33018, 0.44513, 0.63319, 0.93956, 1.4451", \
            "0.19815, 0.30679, 0.3779, 0.4928, 0.6811, 0.98752, 1.4915", \
            "0.27661, 0.39664, 0.47119, 0.58819, 0.77687, 1.0843, 1.5872", \
            "0.41189, 0.55378, 0.6387, 0.76645, 0.96407, 1.2754, 1.7784", \
            "0.64618, 0.82082, 0.92328, 1.0743, 1.2993, 1.6367, 2.1569", \
            "1.0406, 1.2739, 1.4023, 1.5868, 1.8655, 2.2653, 2.8495" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15138, 0.27821, 0.3586, 0.4862, 0.69092, 1.0262, 1.5811", \
            "0.16212, 0.28265, 0.36263, 0.4894, 0.69486, 1.0288, 1.579", \
            "0.18253, 0.29447, 0.37067, 0.49424, 0.69833, 1.0317, 1.5811", \
            "0.22672, 0.32976, 0.4004, 0.51601, 0.71111, 1.0393, 1.5858", \
            "0.30521, 0.40627, 0.47242, 0.58104, 0.76286, 1.0728, 1.6029", \
            "0.4363, 0.5424, 0.60979, 0.71885, 0.89355, 1.1858, 1.6845", \
            "0.62293, 0.7641, 0.84343, 0.95577, 1.145, 1.4388, 1.9212" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033392, 0.03766, 0.040364, 0.044549, 0.051191, 0.061718, 0.079815", \
            "0.03399, 0.038127, 0.040825, 0.044988, 0.051655, 0.062104, 0.079524", \
            "0.035039, 0.038893, 0.041441, 0.045584, 0.052287, 0.062748, 0.080318", \
            "0.037245, 0.040901, 0.043328, 0.047198, 0.053556, 0.064123, 0.080963", \
            "0.04145, 0.044991, 0.0474, 0.051096, 0.057116, 0.067047, 0.083393", \
            "0.049068, 0.052875, 0.055169, 0.058874, 0.064797, 0.074301, 0.089848", \
            "0.061441, 0.066701, 0.069314, 0.072867, 0.079356, 0.08919, 0.10453" \
          );
        }
      }
    }
    pin (BN) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20695, 0.25205, 0.27534, 0.31076, 0.36766, 0.46127, 0.61633", \
            "0.24349, 0.28855, 0.31195, 0.34741, 0.40429, 0.49807, 0.65325", \
            "0.2673, 0.31248, 0.33586, 0.37127, 0.42808, 0.52124, 0.67635", \
            "0.30174, 0.34674, 0.37014, 0.40571, 0.46256, 0.55583, 0.71029", \
            "0.3512, 0.39612, 0.41942, 0.45476, 0.51177, 0.60488, 0.75968", \
            "0.43147, 0.47669, 0.50023, 0.53585, 0.59278, 0.68563, 0.84064", \
            "0.55972, 0.60653, 0.63024, 0.66593, 0.72276, 0.81619, 0.9701" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032619, 0.06889, 0.09324, 0.13496, 0.20728, 0.33143, 0.54042", \
            "0.031791, 0.06889, 0.093147, 0.13492, 0.20734, 0.33141, 0.5402", \
            "0.031827, 0.068848, 0.09316, 0.13473, 0.20743, 0.33111, 0.53995", \
            "0.032618, 0.06891, 0.093206, 0.13486, 0.20761, 0.3312, 0.53936", \
            "0.032395, 0.068893, 0.093151, 0.13488, 0.20768, 0.33211, 0.5397", \
            "0.034436, 0.069387, 0.093326, 0.13498, 0.20736, 0.33128, 0.54011", \
            "0.036722, 0.071173, 0.095042, 0.13591, 0.20797, 0.33159, 0.54009" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21834, 0.28349, 0.31312, 0.35452, 0.41591, 0.51133, 0.66529", \
            "0.27037, 0.3371, 0.36731, 0.40944, 0.47148, 0.5673, 0.7216", \
            "0.31488, 0.3821, 0.41246, 0.45476, 0.51696, 0.61307, 0.76713", \
            "0.39297, 0.46195, 0.49272, 0.53541, 0.59787, 0.69382, 0.84772", \
            "0.52438, 0.59655, 0.62808, 0.67154, 0.73452, 0.83078, 0.98504", \
            "0.74025, 0.82173, 0.85526, 0.9001, 0.96421, 1.0614, 1.2155", \
            "1.1005, 1.1937, 1.2297, 1.2793, 1.3462, 1.4444, 1.5994" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.059876, 0.10104, 0.12595, 0.16733, 0.2395, 0.36618, 0.58109", \
            "0.06133, 0.10403, 0.129, 0.17019, 0.24255, 0.36819, 0.58299", \
            "0.063015, 0.10515, 0.1293, 0.17105, 0.243, 0.36718, 0.58273", \
            "0.066381, 0.10856, 0.13221, 0.17304, 0.24311, 0.36645, 0.58475", \
            "0.07446, 0.11462, 0.13745, 0.17662, 0.24654, 0.36888, 0.58157", \
            "0.084717, 0.12527, 0.14746, 0.18578, 0.25378, 0.37618, 0.58546", \
            "0.10091, 0.14109, 0.1626, 0.19824, 0.26444, 0.3801, 0.5899" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023025, 0.023645, 0.023901, 0.024155, 0.024381, 0.02459, 0.024754", \
            "0.021433, 0.022048, 0.022329, 0.022632, 0.022822, 0.023059, 0.02323", \
            "0.021036, 0.021618, 0.02191, 0.02223, 0.022385, 0.022643, 0.022799", \
            "0.02087, 0.021443, 0.021725, 0.022091, 0.022168, 0.022467, 0.022592", \
            "0.021319, 0.021914, 0.022108, 0.02259, 0.022502, 0.02288, 0.022957", \
            "0.022856, 0.023488, 0.023565, 0.024213, 0.023882, 0.024391, 0.024406", \
            "0.026272, 0.026778, 0.026801, 0.02741, 0.02708, 0.027607, 0.027633" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018162, 0.017916, 0.01799, 0.018117, 0.018239, 0.018367, 0.018376", \
            "0.018057, 0.01762, 0.017682, 0.017806, 0.0179, 0.018048, 0.018056", \
            "0.01873, 0.018151, 0.0182, 0.018316, 0.018356, 0.018503, 0.018534", \
            "0.02045, 0.019587, 0.019631, 0.019767, 0.019746, 0.019888, 0.019913", \
            "0.023873, 0.022544, 0.02258, 0.022731, 0.022513, 0.022747, 0.022608", \
            "0.029789, 0.027967, 0.028037, 0.028202, 0.027676, 0.027883, 0.027922", \
            "0.03962, 0.037539, 0.037479, 0.03761, 0.036955, 0.037009, 0.036886" \
          );
        }
      }
    }
  }
}
