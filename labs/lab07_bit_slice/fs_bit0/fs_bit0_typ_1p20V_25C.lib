library (fs_bit0_typ_1p20V_25C) {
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
  operating_conditions (fs_bit0_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_bit0_typ_1p20V_25C;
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
    cell_leakage_power : 5.8642e+07;
    leakage_power () {
      value : 342.96;
      when : "!CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 332.52;
      when : "!CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 333.1;
      when : "!CLK&PRE_N&CLR";
    }
    leakage_power () {
      value : 9.4252e+07;
      when : "CLK&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4746e+08;
      when : "CLK&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.2355e+07;
      when : "CLK&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7498e+07;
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
      capacitance : 0.0079956;
      rise_capacitance : 0.0081057;
      fall_capacitance : 0.0078854;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0054462;
      rise_capacitance : 0.0054463;
      fall_capacitance : 0.0054461;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0053782;
      rise_capacitance : 0.0053775;
      fall_capacitance : 0.0053788;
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
            "0.16424, 0.2226, 0.26236, 0.3279, 0.43747, 0.61971, 0.92336", \
            "0.19635, 0.25554, 0.2955, 0.36131, 0.47094, 0.65331, 0.95704", \
            "0.21969, 0.27959, 0.31966, 0.38542, 0.49502, 0.67753, 0.98121", \
            "0.25435, 0.31527, 0.35563, 0.42167, 0.53141, 0.71373, 1.0175", \
            "0.30432, 0.36643, 0.4071, 0.47317, 0.58334, 0.7661, 1.0695", \
            "0.38148, 0.44568, 0.48672, 0.55322, 0.66302, 0.84587, 1.1493", \
            "0.50504, 0.57588, 0.61882, 0.68661, 0.79753, 0.98014, 1.2837" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10265, 0.18283, 0.23644, 0.32595, 0.4788, 0.73739, 1.1675", \
            "0.1036, 0.18308, 0.23647, 0.32611, 0.47896, 0.73374, 1.1691", \
            "0.10449, 0.18347, 0.23676, 0.3263, 0.47901, 0.73417, 1.1699", \
            "0.10553, 0.18385, 0.23716, 0.3265, 0.47856, 0.73764, 1.1669", \
            "0.10867, 0.18475, 0.23741, 0.32653, 0.47846, 0.73442, 1.164", \
            "0.11852, 0.18945, 0.23988, 0.32693, 0.47737, 0.73571, 1.1653", \
            "0.14091, 0.20519, 0.2522, 0.33493, 0.48169, 0.73294, 1.1637" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16954, 0.35109, 0.473, 0.67316, 0.9974, 1.5417, 2.4365", \
            "0.21119, 0.39567, 0.51994, 0.72293, 1.0541, 1.6047, 2.5148", \
            "0.25168, 0.43658, 0.56182, 0.7651, 1.097, 1.6493, 2.5637", \
            "0.326, 0.51742, 0.64301, 0.84634, 1.1833, 1.7353, 2.6491", \
            "0.45413, 0.66568, 0.79817, 1.0068, 1.3445, 1.8983, 2.8125", \
            "0.66914, 0.91813, 1.0676, 1.2972, 1.653, 2.2166, 3.1295", \
            "1.0238, 1.3354, 1.513, 1.7856, 2.1912, 2.8058, 3.7527" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2452, 0.46313, 0.61348, 0.86031, 1.2685, 1.9535, 3.0887", \
            "0.25645, 0.47602, 0.62889, 0.88188, 1.2976, 1.9937, 3.1475", \
            "0.27201, 0.48436, 0.6358, 0.88832, 1.3072, 2.0041, 3.1646", \
            "0.31026, 0.50932, 0.65484, 0.9023, 1.3237, 2.0199, 3.1822", \
            "0.38619, 0.57704, 0.71477, 0.94922, 1.3543, 2.0453, 3.2023", \
            "0.51916, 0.7157, 0.85112, 1.0759, 1.4581, 2.1153, 3.2461", \
            "0.72732, 0.95948, 1.1017, 1.3324, 1.7094, 2.3418, 3.415" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025128, 0.024897, 0.024991, 0.02535, 0.02621, 0.027706, 0.030236", \
            "0.02415, 0.024109, 0.024179, 0.024594, 0.025441, 0.027042, 0.029528", \
            "0.023892, 0.023892, 0.024029, 0.024376, 0.025198, 0.026798, 0.029231", \
            "0.023779, 0.023871, 0.02404, 0.024412, 0.02522, 0.026759, 0.029212", \
            "0.024266, 0.024306, 0.024477, 0.024942, 0.025736, 0.027216, 0.029874", \
            "0.025851, 0.025917, 0.026051, 0.02644, 0.027306, 0.02888, 0.031848", \
            "0.029101, 0.029602, 0.02986, 0.030324, 0.031194, 0.032776, 0.035665" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024051, 0.028392, 0.031089, 0.035503, 0.0421, 0.053752, 0.072", \
            "0.024356, 0.02865, 0.031379, 0.035857, 0.042618, 0.054193, 0.072615", \
            "0.025016, 0.029056, 0.031869, 0.036166, 0.042996, 0.054485, 0.073186", \
            "0.026602, 0.030355, 0.032917, 0.03714, 0.044189, 0.05531, 0.073277", \
            "0.029779, 0.033323, 0.035697, 0.039624, 0.046129, 0.057027, 0.074806", \
            "0.035641, 0.039165, 0.041445, 0.045202, 0.051301, 0.061393, 0.078327", \
            "0.04543, 0.049752, 0.051999, 0.055985, 0.061983, 0.071838, 0.087615" \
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
            "0.21731, 0.43811, 0.58946, 0.83826, 1.2538, 1.9433, 3.091", \
            "0.27118, 0.48709, 0.63689, 0.88521, 1.2993, 1.9886, 3.1351", \
            "0.33218, 0.54278, 0.69062, 0.93484, 1.3462, 2.035, 3.1795", \
            "0.45608, 0.66346, 0.80723, 1.0471, 1.4519, 2.1334, 3.2749", \
            "0.69324, 0.90948, 1.0532, 1.2881, 1.683, 2.3485, 3.4759", \
            "1.1379, 1.3795, 1.5334, 1.7763, 2.1705, 2.8214, 3.9192", \
            "1.9775, 2.2625, 2.4378, 2.7082, 3.1311, 3.798, 4.8788" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33994, 0.6005, 0.77844, 1.0697, 1.5553, 2.3537, 3.6721", \
            "0.34965, 0.60227, 0.77924, 1.0712, 1.5555, 2.3543, 3.6733", \
            "0.37099, 0.61285, 0.78566, 1.0728, 1.5555, 2.3543, 3.6698", \
            "0.42527, 0.65124, 0.81492, 1.0912, 1.5648, 2.356, 3.6764", \
            "0.53768, 0.75393, 0.90654, 1.1641, 1.6117, 2.3813, 3.6803", \
            "0.74086, 0.96877, 1.1186, 1.3655, 1.7815, 2.5004, 3.7496", \
            "1.0969, 1.3577, 1.522, 1.7784, 2.1949, 2.8748, 4.0383" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052516, 0.071366, 0.084095, 0.10464, 0.13814, 0.19375, 0.28544", \
            "0.054305, 0.072155, 0.084668, 0.10519, 0.13847, 0.19396, 0.28561", \
            "0.057141, 0.074114, 0.086228, 0.1061, 0.13904, 0.19444, 0.28559", \
            "0.063688, 0.079536, 0.090905, 0.10976, 0.14172, 0.19617, 0.28706", \
            "0.07706, 0.092196, 0.10273, 0.12032, 0.15039, 0.20241, 0.29105", \
            "0.10216, 0.11818, 0.12845, 0.14539, 0.17343, 0.22156, 0.30545", \
            "0.14823, 0.16698, 0.17843, 0.19599, 0.22403, 0.26961, 0.3469" \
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
            "0.10539, 0.21026, 0.28077, 0.39625, 0.58417, 0.89104, 1.3976", \
            "0.15237, 0.25759, 0.32855, 0.44351, 0.63174, 0.93833, 1.4428", \
            "0.19635, 0.30515, 0.37627, 0.4912, 0.67955, 0.9858, 1.4886", \
            "0.27464, 0.39496, 0.46952, 0.58658, 0.77529, 1.0826, 1.5853", \
            "0.40955, 0.5521, 0.63699, 0.76478, 0.96258, 1.2738, 1.7768", \
            "0.64384, 0.81838, 0.92098, 1.0725, 1.2974, 1.6351, 2.1553", \
            "1.0364, 1.2712, 1.3998, 1.5845, 1.8635, 2.2631, 2.8478" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14954, 0.27664, 0.35718, 0.48528, 0.69016, 1.0255, 1.5794", \
            "0.16047, 0.2811, 0.36126, 0.48831, 0.69427, 1.0284, 1.579", \
            "0.18102, 0.29311, 0.3694, 0.49324, 0.69725, 1.0308, 1.5799", \
            "0.22538, 0.32855, 0.39931, 0.51511, 0.71019, 1.0387, 1.5858", \
            "0.30385, 0.40531, 0.47148, 0.58026, 0.76231, 1.0722, 1.6039", \
            "0.43559, 0.54119, 0.60881, 0.71812, 0.89268, 1.1855, 1.684", \
            "0.62092, 0.7632, 0.84259, 0.95485, 1.1446, 1.4381, 1.9209" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033314, 0.037575, 0.040165, 0.044542, 0.051113, 0.061647, 0.079341", \
            "0.033926, 0.038048, 0.040753, 0.044937, 0.051621, 0.062097, 0.079406", \
            "0.034977, 0.038835, 0.041384, 0.045526, 0.052221, 0.062666, 0.079875", \
            "0.037216, 0.04086, 0.043273, 0.047151, 0.053513, 0.06406, 0.080877", \
            "0.041422, 0.044989, 0.047371, 0.05107, 0.057072, 0.066983, 0.083316", \
            "0.049128, 0.052827, 0.055109, 0.058835, 0.064737, 0.07424, 0.08974", \
            "0.061404, 0.066684, 0.069287, 0.072836, 0.079334, 0.089084, 0.10444" \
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
            "0.21208, 0.25696, 0.2803, 0.31584, 0.37278, 0.46664, 0.622", \
            "0.2444, 0.28938, 0.31278, 0.3483, 0.40537, 0.49934, 0.65391", \
            "0.26773, 0.31288, 0.33627, 0.37174, 0.4287, 0.52205, 0.67769", \
            "0.30258, 0.34764, 0.37101, 0.40662, 0.46353, 0.55693, 0.71158", \
            "0.35269, 0.39761, 0.42096, 0.45641, 0.5136, 0.60685, 0.76183", \
            "0.4315, 0.47662, 0.49997, 0.53535, 0.59236, 0.68539, 0.84097", \
            "0.55841, 0.60506, 0.62877, 0.66443, 0.72143, 0.81445, 0.96876" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031336, 0.068498, 0.092728, 0.13449, 0.20719, 0.33105, 0.54034", \
            "0.031221, 0.068368, 0.092737, 0.13455, 0.20705, 0.33117, 0.54009", \
            "0.031308, 0.06834, 0.092732, 0.13436, 0.20721, 0.33087, 0.53954", \
            "0.032362, 0.068522, 0.092814, 0.13459, 0.20745, 0.33114, 0.53946", \
            "0.031977, 0.068571, 0.092838, 0.13472, 0.20774, 0.33224, 0.53976", \
            "0.032969, 0.068922, 0.093036, 0.13478, 0.20734, 0.33144, 0.54015", \
            "0.03619, 0.070747, 0.094694, 0.1355, 0.20756, 0.33153, 0.53963" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23277, 0.29979, 0.33008, 0.37189, 0.43338, 0.52836, 0.68215", \
            "0.27525, 0.34237, 0.37252, 0.41453, 0.47634, 0.57177, 0.72582", \
            "0.31603, 0.3834, 0.41366, 0.45572, 0.51757, 0.61304, 0.76713", \
            "0.39177, 0.46057, 0.49131, 0.53379, 0.59592, 0.6915, 0.84509", \
            "0.52238, 0.59523, 0.62674, 0.67005, 0.7328, 0.82878, 0.98304", \
            "0.74145, 0.82006, 0.85322, 0.89792, 0.96232, 1.0593, 1.2134", \
            "1.1019, 1.1909, 1.2271, 1.2765, 1.3431, 1.441, 1.5958" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062233, 0.10319, 0.12716, 0.16889, 0.24086, 0.36667, 0.58003", \
            "0.062342, 0.10449, 0.12908, 0.1698, 0.24193, 0.36739, 0.58421", \
            "0.063037, 0.10513, 0.12892, 0.17054, 0.24242, 0.3675, 0.58346", \
            "0.066759, 0.10828, 0.1317, 0.17227, 0.2422, 0.36559, 0.5853", \
            "0.074282, 0.11452, 0.13732, 0.17598, 0.24605, 0.36818, 0.58122", \
            "0.084085, 0.12531, 0.14668, 0.18519, 0.25276, 0.37552, 0.58462", \
            "0.098278, 0.14052, 0.16183, 0.19705, 0.26331, 0.37884, 0.58876" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026568, 0.027186, 0.027462, 0.027806, 0.028101, 0.028457, 0.028721", \
            "0.02559, 0.026225, 0.026498, 0.026793, 0.027115, 0.027451, 0.027774", \
            "0.025332, 0.025964, 0.026233, 0.026523, 0.026827, 0.027139, 0.027445", \
            "0.025219, 0.025847, 0.026111, 0.026389, 0.026674, 0.026954, 0.027231", \
            "0.025706, 0.026247, 0.026497, 0.026756, 0.027016, 0.027263, 0.027502", \
            "0.027291, 0.027717, 0.027932, 0.028169, 0.028406, 0.028631, 0.028837", \
            "0.030541, 0.030839, 0.031038, 0.03127, 0.031504, 0.031738, 0.031946" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022611, 0.022322, 0.022372, 0.022427, 0.022436, 0.022392, 0.022262", \
            "0.022916, 0.02249, 0.022505, 0.022551, 0.022592, 0.02259, 0.022466", \
            "0.023576, 0.023068, 0.023062, 0.023082, 0.023122, 0.023142, 0.023114", \
            "0.025162, 0.024493, 0.024455, 0.024459, 0.024511, 0.024517, 0.024434", \
            "0.028339, 0.02743, 0.027323, 0.027242, 0.027234, 0.027293, 0.027146", \
            "0.034201, 0.032887, 0.032703, 0.032479, 0.032383, 0.032332, 0.032491", \
            "0.04399, 0.042456, 0.042164, 0.041933, 0.04168, 0.04149, 0.041518" \
          );
        }
      }
    }
  }
}
