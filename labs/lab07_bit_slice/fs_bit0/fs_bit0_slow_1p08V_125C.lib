library (fs_bit0_slow_1p08V_125C) {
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
  operating_conditions (fs_bit0_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_bit0_slow_1p08V_125C;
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
  cell (fs_bit0) {
    area : 217.73;
    cell_footprint : "fs_bit0";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 3.1101e+07;
    leakage_power () {
      value : 1962.3;
      when : "!CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5813e+07;
      when : "!CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1959.3;
      when : "!CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1314;
      when : "!CLK&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.9449e+07;
      when : "CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5869e+07;
      when : "CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.349e+06;
      when : "CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.232e+07;
      when : "CLK&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "!IQ";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0076797;
      rise_capacitance : 0.0077463;
      fall_capacitance : 0.007613;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0053845;
      rise_capacitance : 0.0053846;
      fall_capacitance : 0.0053844;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.005339;
      rise_capacitance : 0.0053385;
      fall_capacitance : 0.0053396;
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
            "0.25662, 0.34841, 0.41063, 0.51379, 0.68531, 0.97164, 1.4481", \
            "0.29566, 0.38815, 0.45111, 0.55389, 0.72563, 1.0118, 1.4882", \
            "0.32665, 0.41974, 0.48248, 0.58572, 0.75772, 1.0437, 1.5203", \
            "0.37618, 0.4706, 0.53357, 0.63682, 0.80877, 1.0952, 1.5714", \
            "0.45014, 0.54642, 0.60977, 0.71338, 0.88576, 1.1719, 1.6481", \
            "0.55666, 0.6557, 0.71976, 0.82384, 0.99652, 1.2832, 1.7598", \
            "0.71861, 0.82326, 0.88855, 0.99358, 1.1662, 1.4527, 1.9288" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14807, 0.27784, 0.36236, 0.50071, 0.73473, 1.1322, 1.7946", \
            "0.14878, 0.27819, 0.36257, 0.50086, 0.73489, 1.1317, 1.7942", \
            "0.14975, 0.27855, 0.36265, 0.50097, 0.73558, 1.133, 1.7934", \
            "0.15194, 0.27945, 0.36337, 0.50158, 0.73618, 1.1333, 1.7927", \
            "0.15524, 0.28076, 0.3642, 0.50224, 0.73641, 1.1303, 1.796", \
            "0.16264, 0.28392, 0.36563, 0.50275, 0.73668, 1.1315, 1.7923", \
            "0.188, 0.29729, 0.37442, 0.50627, 0.73571, 1.1327, 1.7954" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26018, 0.55074, 0.74647, 1.0671, 1.6015, 2.478, 3.9153", \
            "0.30217, 0.5983, 0.79887, 1.1236, 1.6672, 2.5593, 4.0215", \
            "0.34341, 0.64206, 0.84376, 1.1709, 1.7146, 2.6119, 4.0834", \
            "0.42364, 0.72492, 0.92759, 1.2582, 1.8016, 2.702, 4.1815", \
            "0.56677, 0.88577, 1.0915, 1.4227, 1.9686, 2.8696, 4.3526", \
            "0.80623, 1.1696, 1.3931, 1.7396, 2.2935, 3.1944, 4.6787", \
            "1.2043, 1.643, 1.9016, 2.2954, 2.8956, 3.8295, 5.3225" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3866, 0.73661, 0.97894, 1.381, 2.054, 3.1595, 4.9929", \
            "0.39781, 0.75529, 1.0045, 1.4102, 2.0948, 3.2232, 5.088", \
            "0.40865, 0.76533, 1.0125, 1.4244, 2.1104, 3.2469, 5.1227", \
            "0.44195, 0.78283, 1.0279, 1.4416, 2.127, 3.2679, 5.1573", \
            "0.52011, 0.83864, 1.0723, 1.4728, 2.1498, 3.2926, 5.1896", \
            "0.66652, 0.97727, 1.1987, 1.5745, 2.224, 3.339, 5.2251", \
            "0.91814, 1.2455, 1.4673, 1.8355, 2.451, 3.5086, 5.3296" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020255, 0.020044, 0.020022, 0.020225, 0.020732, 0.021443, 0.02338", \
            "0.019557, 0.019421, 0.019437, 0.019675, 0.020145, 0.020907, 0.02282", \
            "0.019326, 0.019211, 0.019259, 0.019441, 0.019945, 0.020682, 0.022627", \
            "0.019139, 0.019103, 0.019152, 0.019344, 0.019806, 0.02046, 0.0226", \
            "0.01915, 0.019146, 0.01922, 0.019425, 0.019869, 0.020587, 0.022543", \
            "0.019578, 0.019586, 0.019647, 0.019878, 0.020388, 0.021376, 0.023138", \
            "0.020824, 0.020908, 0.021024, 0.021215, 0.021724, 0.02274, 0.024557" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018338, 0.021087, 0.022808, 0.025582, 0.030309, 0.037705, 0.04924", \
            "0.018332, 0.021105, 0.022917, 0.025663, 0.030433, 0.037903, 0.049603", \
            "0.018476, 0.021291, 0.023088, 0.025881, 0.030551, 0.038005, 0.049823", \
            "0.019048, 0.021664, 0.023428, 0.026327, 0.030783, 0.038239, 0.050063", \
            "0.020364, 0.022785, 0.024419, 0.027111, 0.031563, 0.038749, 0.050487", \
            "0.022941, 0.025263, 0.026788, 0.029295, 0.033408, 0.040229, 0.05154", \
            "0.027643, 0.029979, 0.031462, 0.033914, 0.037819, 0.044154, 0.054671" \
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
            "0.3045, 0.63155, 0.85534, 1.2223, 1.8374, 2.8584, 4.5527", \
            "0.35824, 0.68076, 0.90364, 1.2709, 1.8837, 2.9036, 4.6004", \
            "0.41705, 0.73483, 0.95501, 1.3196, 1.9325, 2.9527, 4.647", \
            "0.5419, 0.85237, 1.0694, 1.429, 2.0357, 3.0524, 4.7429", \
            "0.78599, 1.1009, 1.3138, 1.6659, 2.2595, 3.2625, 4.944", \
            "1.2432, 1.5864, 1.8071, 2.1603, 2.7444, 3.7223, 5.3741", \
            "2.1021, 2.4985, 2.7433, 3.1243, 3.7305, 4.7034, 6.3178" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.49263, 0.88402, 1.148, 1.5812, 2.3053, 3.4976, 5.4708", \
            "0.49795, 0.88497, 1.1496, 1.5828, 2.3031, 3.4927, 5.4685", \
            "0.51327, 0.88892, 1.1505, 1.5814, 2.3052, 3.4976, 5.4686", \
            "0.55758, 0.91454, 1.1667, 1.5922, 2.3068, 3.499, 5.469", \
            "0.66345, 0.99679, 1.2342, 1.6389, 2.3284, 3.5055, 5.4714", \
            "0.86716, 1.1974, 1.4231, 1.7996, 2.4498, 3.5715, 5.4918", \
            "1.2249, 1.5872, 1.8177, 2.1899, 2.8081, 3.8559, 5.6712" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039292, 0.052513, 0.061301, 0.07529, 0.098878, 0.13766, 0.2017", \
            "0.03988, 0.052755, 0.061531, 0.075588, 0.098985, 0.13763, 0.20165", \
            "0.041073, 0.053367, 0.06194, 0.07572, 0.099215, 0.13794, 0.20175", \
            "0.043841, 0.055539, 0.063613, 0.077182, 0.10005, 0.13849, 0.2019", \
            "0.04998, 0.06091, 0.068565, 0.081323, 0.10312, 0.14054, 0.20329", \
            "0.061862, 0.072856, 0.080117, 0.092069, 0.11247, 0.14764, 0.20803", \
            "0.084033, 0.096137, 0.10362, 0.11552, 0.13497, 0.16762, 0.22391" \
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
            "0.16648, 0.34178, 0.46094, 0.65304, 0.96941, 1.49, 2.3434", \
            "0.21471, 0.39096, 0.50967, 0.70366, 1.018, 1.537, 2.3904", \
            "0.26327, 0.4403, 0.5594, 0.75225, 1.0674, 1.5843, 2.437", \
            "0.3534, 0.53917, 0.65915, 0.85224, 1.1687, 1.6827, 2.5321", \
            "0.5116, 0.72199, 0.85041, 1.0499, 1.3682, 1.8834, 2.7283", \
            "0.78374, 1.0369, 1.187, 1.4102, 1.7509, 2.2796, 3.1247", \
            "1.2595, 1.5726, 1.7599, 2.0277, 2.4247, 3.0124, 3.9017" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24159, 0.45625, 0.59496, 0.80887, 1.1568, 1.7258, 2.652", \
            "0.24798, 0.46041, 0.59794, 0.81539, 1.1594, 1.725, 2.6519", \
            "0.26395, 0.46671, 0.60267, 0.81737, 1.1623, 1.7267, 2.6521", \
            "0.30682, 0.49354, 0.62124, 0.82867, 1.171, 1.7301, 2.6523", \
            "0.39527, 0.56804, 0.68599, 0.87862, 1.2018, 1.7473, 2.6584", \
            "0.54717, 0.7211, 0.83272, 1.0135, 1.3158, 1.8269, 2.7014", \
            "0.79234, 0.98138, 1.102, 1.2836, 1.5804, 2.0689, 2.8859" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02637, 0.029541, 0.031604, 0.034658, 0.039632, 0.047856, 0.060753", \
            "0.026537, 0.029782, 0.031793, 0.035014, 0.039761, 0.047819, 0.060683", \
            "0.026914, 0.03003, 0.032079, 0.035226, 0.040024, 0.047954, 0.060812", \
            "0.027889, 0.030823, 0.032718, 0.035768, 0.040743, 0.048293, 0.060946", \
            "0.029903, 0.03271, 0.034512, 0.037393, 0.041998, 0.049488, 0.061737", \
            "0.033693, 0.036417, 0.038211, 0.040965, 0.045367, 0.052423, 0.063977", \
            "0.040483, 0.043258, 0.045159, 0.047902, 0.052249, 0.059115, 0.070003" \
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
            "0.33461, 0.40666, 0.44467, 0.50337, 0.59825, 0.75571, 1.0153", \
            "0.37422, 0.44615, 0.4842, 0.54291, 0.63783, 0.79512, 1.0551", \
            "0.40517, 0.47722, 0.51529, 0.574, 0.66928, 0.82629, 1.0849", \
            "0.45499, 0.5271, 0.56516, 0.62381, 0.71868, 0.87504, 1.1345", \
            "0.52921, 0.60123, 0.63945, 0.69805, 0.79323, 0.94942, 1.2087", \
            "0.637, 0.70904, 0.74718, 0.80584, 0.90087, 1.0574, 1.3172", \
            "0.80273, 0.87601, 0.91423, 0.97278, 1.0679, 1.2248, 1.4832" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051137, 0.11011, 0.15076, 0.22082, 0.3424, 0.54951, 0.89723", \
            "0.049992, 0.11019, 0.15088, 0.22101, 0.34276, 0.54952, 0.89679", \
            "0.049832, 0.11028, 0.15075, 0.22103, 0.3426, 0.55009, 0.89793", \
            "0.050167, 0.11053, 0.15098, 0.22097, 0.34238, 0.54921, 0.89773", \
            "0.051282, 0.11064, 0.15144, 0.22127, 0.34316, 0.54964, 0.89655", \
            "0.051393, 0.11061, 0.15153, 0.2214, 0.34349, 0.55097, 0.89839", \
            "0.055391, 0.11185, 0.15198, 0.22166, 0.34315, 0.55076, 0.89789" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.37015, 0.47755, 0.52495, 0.59043, 0.68608, 0.83546, 1.0766", \
            "0.41338, 0.522, 0.56962, 0.63573, 0.73268, 0.88204, 1.1234", \
            "0.45479, 0.56365, 0.61162, 0.6778, 0.77482, 0.92431, 1.1651", \
            "0.53639, 0.64631, 0.69448, 0.76093, 0.85823, 1.0079, 1.2498", \
            "0.6829, 0.7977, 0.84667, 0.91378, 1.0122, 1.162, 1.4032", \
            "0.93034, 1.0532, 1.1046, 1.1746, 1.2744, 1.4255, 1.6673", \
            "1.3379, 1.474, 1.5288, 1.6026, 1.7052, 1.8577, 2.101" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10115, 0.16263, 0.19965, 0.26281, 0.37432, 0.56541, 0.90395", \
            "0.10322, 0.16525, 0.20162, 0.26484, 0.37462, 0.56804, 0.90508", \
            "0.1005, 0.16554, 0.20269, 0.26577, 0.37691, 0.56975, 0.90079", \
            "0.10424, 0.1675, 0.20403, 0.26594, 0.37568, 0.56815, 0.90421", \
            "0.11395, 0.1743, 0.2099, 0.27039, 0.37905, 0.5691, 0.89884", \
            "0.12847, 0.18838, 0.22283, 0.28122, 0.38917, 0.57344, 0.90329", \
            "0.15425, 0.21159, 0.24348, 0.2985, 0.40049, 0.58637, 0.91423" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021421, 0.021964, 0.022168, 0.022404, 0.022678, 0.022972, 0.023272", \
            "0.020723, 0.021267, 0.021475, 0.021737, 0.021943, 0.022259, 0.022616", \
            "0.020492, 0.021022, 0.021236, 0.021465, 0.021716, 0.021984, 0.022254", \
            "0.020306, 0.020831, 0.02104, 0.021264, 0.021496, 0.02174, 0.021991", \
            "0.020317, 0.020799, 0.020997, 0.021207, 0.021422, 0.021634, 0.021851", \
            "0.020744, 0.021163, 0.021352, 0.021548, 0.02175, 0.021939, 0.022124", \
            "0.021991, 0.022331, 0.022501, 0.022685, 0.022873, 0.02305, 0.023213" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017171, 0.017085, 0.017142, 0.017194, 0.017186, 0.017148, 0.016276", \
            "0.017165, 0.017029, 0.01708, 0.017142, 0.017181, 0.017137, 0.016403", \
            "0.01731, 0.017152, 0.017192, 0.01725, 0.017302, 0.017299, 0.016421", \
            "0.017882, 0.017657, 0.01768, 0.017722, 0.017769, 0.017771, 0.017099", \
            "0.019197, 0.018866, 0.01884, 0.018847, 0.018927, 0.018944, 0.018344", \
            "0.021775, 0.021252, 0.021167, 0.021135, 0.021159, 0.021244, 0.021335", \
            "0.026477, 0.025643, 0.025468, 0.025351, 0.025281, 0.025282, 0.025314" \
          );
        }
      }
    }
  }
}
