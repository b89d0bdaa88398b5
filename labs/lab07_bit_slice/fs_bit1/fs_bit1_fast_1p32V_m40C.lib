library (fs_bit1_fast_1p32V_m40C) {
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
  operating_conditions (fs_bit1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_bit1_fast_1p32V_m40C;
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
    cell_leakage_power : 9.5797e+07;
    leakage_power () {
      value : 907.04;
      when : "!CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 3.1929e+06;
      when : "!CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.838e+08;
      when : "!CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 3.1929e+06;
      when : "!CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 3.1929e+06;
      when : "!CLK&A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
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
      capacitance : 0.014379;
      rise_capacitance : 0.013839;
      fall_capacitance : 0.01492;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0043899;
      rise_capacitance : 0.0044463;
      fall_capacitance : 0.0043334;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0056599;
      rise_capacitance : 0.00566;
      fall_capacitance : 0.0056598;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0056597;
      rise_capacitance : 0.0056585;
      fall_capacitance : 0.0056608;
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
            "0.11118, 0.14875, 0.17409, 0.21592, 0.28555, 0.40128, 0.59382", \
            "0.13699, 0.17548, 0.20111, 0.24298, 0.31278, 0.4285, 0.621", \
            "0.15185, 0.19089, 0.21667, 0.25863, 0.32838, 0.44407, 0.63669", \
            "0.1738, 0.21363, 0.23949, 0.28179, 0.35155, 0.46736, 0.65985", \
            "0.21242, 0.25345, 0.2798, 0.32199, 0.39194, 0.50768, 0.70029", \
            "0.277, 0.3216, 0.3491, 0.39255, 0.46317, 0.57931, 0.77187", \
            "0.37924, 0.43055, 0.46043, 0.50689, 0.58123, 0.70113, 0.89605" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072152, 0.12147, 0.15543, 0.21241, 0.31091, 0.4755, 0.75495", \
            "0.073446, 0.12196, 0.15586, 0.21303, 0.31085, 0.47631, 0.75567", \
            "0.07418, 0.12245, 0.15616, 0.21304, 0.31035, 0.47638, 0.75586", \
            "0.074992, 0.12274, 0.1562, 0.2133, 0.31058, 0.47489, 0.75141", \
            "0.079837, 0.12472, 0.15728, 0.21323, 0.30974, 0.47507, 0.75234", \
            "0.090795, 0.13354, 0.16434, 0.21822, 0.31264, 0.47454, 0.75185", \
            "0.1129, 0.15273, 0.18284, 0.23687, 0.33191, 0.49307, 0.76311" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12097, 0.23927, 0.31806, 0.44945, 0.66249, 1.0119, 1.5898", \
            "0.16619, 0.28903, 0.37244, 0.50777, 0.73112, 1.0972, 1.6989", \
            "0.20461, 0.32897, 0.41176, 0.54705, 0.77086, 1.1358, 1.7364", \
            "0.27001, 0.40298, 0.48752, 0.6226, 0.84349, 1.2068, 1.805", \
            "0.37915, 0.53388, 0.62671, 0.77119, 0.99862, 1.3622, 1.9586", \
            "0.56323, 0.74949, 0.85882, 1.0265, 1.28, 1.6682, 2.2785", \
            "0.86984, 1.0961, 1.2321, 1.4393, 1.7384, 2.1854, 2.8585" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17183, 0.31805, 0.41808, 0.58588, 0.86065, 1.316, 2.0767", \
            "0.18916, 0.33664, 0.4407, 0.61468, 0.90355, 1.3834, 2.1702", \
            "0.20742, 0.34604, 0.44785, 0.61894, 0.9074, 1.385, 2.1743", \
            "0.24485, 0.37536, 0.46984, 0.63129, 0.90908, 1.3807, 2.1672", \
            "0.31354, 0.44553, 0.53593, 0.68931, 0.95269, 1.4086, 2.1783", \
            "0.42622, 0.57461, 0.6669, 0.821, 1.0787, 1.5117, 2.2533", \
            "0.5963, 0.77396, 0.88447, 1.0568, 1.322, 1.7574, 2.4764" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025922, 0.026067, 0.026511, 0.027391, 0.029262, 0.032579, 0.038345", \
            "0.024273, 0.024577, 0.025137, 0.026025, 0.027797, 0.031252, 0.037118", \
            "0.024341, 0.024606, 0.0253, 0.026153, 0.027884, 0.031284, 0.037124", \
            "0.025272, 0.025337, 0.026272, 0.027064, 0.028751, 0.032209, 0.037938", \
            "0.028121, 0.027801, 0.029055, 0.029712, 0.031149, 0.034893, 0.040884", \
            "0.03364, 0.033284, 0.03521, 0.035717, 0.036924, 0.040808, 0.047269", \
            "0.1455, 0.05655, 0.049365, 0.047362, 0.048777, 0.053057, 0.059227" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025692, 0.032027, 0.036094, 0.042949, 0.053505, 0.070613, 0.098736", \
            "0.026442, 0.032588, 0.037014, 0.043759, 0.054793, 0.072967, 0.10203", \
            "0.028235, 0.033793, 0.038008, 0.044528, 0.055632, 0.073453, 0.10238", \
            "0.031965, 0.036864, 0.040877, 0.04676, 0.057068, 0.074691, 0.10345", \
            "0.038593, 0.043218, 0.047303, 0.052572, 0.062059, 0.078641, 0.10642", \
            "0.050071, 0.054704, 0.059316, 0.064328, 0.073431, 0.089644, 0.11588", \
            "0.069125, 0.074694, 0.079971, 0.08597, 0.095258, 0.1115, 0.13749" \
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
            "0.13318, 0.26081, 0.3482, 0.49241, 0.73269, 1.1312, 1.7952", \
            "0.18548, 0.3086, 0.39471, 0.53669, 0.77606, 1.1735, 1.8375", \
            "0.24072, 0.362, 0.44627, 0.5867, 0.82284, 1.2183, 1.8797", \
            "0.34637, 0.47178, 0.55571, 0.69336, 0.92515, 1.3147, 1.9707", \
            "0.54387, 0.68185, 0.77072, 0.91189, 1.1422, 1.5247, 2.1691", \
            "0.91248, 1.0727, 1.172, 1.3283, 1.5717, 1.9602, 2.5947", \
            "1.6096, 1.8019, 1.92, 2.1015, 2.3765, 2.8, 3.4625" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20798, 0.36045, 0.46491, 0.63682, 0.924, 1.3975, 2.1759", \
            "0.22281, 0.3663, 0.46849, 0.63731, 0.92437, 1.3974, 2.1768", \
            "0.24861, 0.38318, 0.48102, 0.64558, 0.92736, 1.3972, 2.1779", \
            "0.30449, 0.431, 0.52193, 0.67675, 0.9469, 1.4088, 2.1816", \
            "0.41004, 0.53731, 0.62499, 0.76991, 1.0197, 1.4577, 2.2061", \
            "0.59582, 0.73781, 0.8288, 0.97631, 1.2185, 1.6224, 2.3237", \
            "0.92129, 1.0936, 1.1995, 1.3634, 1.6129, 2.0253, 2.6935" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063201, 0.084244, 0.098531, 0.12178, 0.16001, 0.2221, 0.3251", \
            "0.067129, 0.086497, 0.10026, 0.12279, 0.16089, 0.22264, 0.32576", \
            "0.072631, 0.09081, 0.10392, 0.1256, 0.16267, 0.22408, 0.32637", \
            "0.084378, 0.10135, 0.11342, 0.13383, 0.16905, 0.22827, 0.32933", \
            "0.10682, 0.12398, 0.13549, 0.15449, 0.187, 0.24273, 0.33982", \
            "0.1481, 0.16728, 0.17928, 0.19866, 0.22979, 0.28207, 0.37153", \
            "0.22307, 0.24673, 0.26086, 0.28269, 0.31547, 0.36768, 0.45352" \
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
            "0.076757, 0.14587, 0.19184, 0.26706, 0.39035, 0.59045, 0.92062", \
            "0.12016, 0.19041, 0.23677, 0.31172, 0.43439, 0.63492, 0.966", \
            "0.1581, 0.23318, 0.28073, 0.35604, 0.47847, 0.67949, 1.0098", \
            "0.22339, 0.30921, 0.36152, 0.44125, 0.56677, 0.76805, 1.0982", \
            "0.33277, 0.4366, 0.49883, 0.59034, 0.72869, 0.94103, 1.2758", \
            "0.51721, 0.64862, 0.72526, 0.83736, 1.0031, 1.2457, 1.6094", \
            "0.83691, 0.99866, 1.095, 1.2391, 1.4502, 1.7497, 2.1803" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10593, 0.18632, 0.23771, 0.32081, 0.45639, 0.67834, 1.0441", \
            "0.12066, 0.19339, 0.24311, 0.3246, 0.45936, 0.68214, 1.0485", \
            "0.14156, 0.20898, 0.25567, 0.33287, 0.46387, 0.68477, 1.0509", \
            "0.18094, 0.24531, 0.28908, 0.36142, 0.4846, 0.69648, 1.0557", \
            "0.24698, 0.31291, 0.35732, 0.42754, 0.54484, 0.74428, 1.0853", \
            "0.34913, 0.42824, 0.47478, 0.54956, 0.66989, 0.86503, 1.1903", \
            "0.50152, 0.60207, 0.6608, 0.74939, 0.88724, 1.0946, 1.4246" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042009, 0.047881, 0.051412, 0.057442, 0.067227, 0.082633, 0.10761", \
            "0.043659, 0.048966, 0.052565, 0.058548, 0.068096, 0.083672, 0.1089", \
            "0.045871, 0.050903, 0.054277, 0.05986, 0.06914, 0.084653, 0.10978", \
            "0.050183, 0.055041, 0.058288, 0.063584, 0.072325, 0.087056, 0.11162", \
            "0.057959, 0.062889, 0.066261, 0.071427, 0.079874, 0.093924, 0.11727", \
            "0.071374, 0.077206, 0.080744, 0.086251, 0.094942, 0.10875, 0.13122", \
            "0.094325, 0.10138, 0.10554, 0.11208, 0.12208, 0.13687, 0.15969" \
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
            "0.14157, 0.17155, 0.18714, 0.21082, 0.24856, 0.31097, 0.4139", \
            "0.16765, 0.1976, 0.21323, 0.23689, 0.27472, 0.33696, 0.44021", \
            "0.18254, 0.21243, 0.22802, 0.25168, 0.28954, 0.35158, 0.4544", \
            "0.20448, 0.23427, 0.24981, 0.27349, 0.31133, 0.37344, 0.47627", \
            "0.24365, 0.27364, 0.28924, 0.3129, 0.35072, 0.41275, 0.51572", \
            "0.31014, 0.34063, 0.35645, 0.38019, 0.41813, 0.48004, 0.58322", \
            "0.41506, 0.44741, 0.46375, 0.48789, 0.52608, 0.58844, 0.69135" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022118, 0.046721, 0.063516, 0.09185, 0.14152, 0.22624, 0.36919", \
            "0.021389, 0.046771, 0.063336, 0.091698, 0.14145, 0.22643, 0.36925", \
            "0.021753, 0.046709, 0.063381, 0.091886, 0.14126, 0.22572, 0.36806", \
            "0.021766, 0.046752, 0.063414, 0.091952, 0.14172, 0.22607, 0.36829", \
            "0.02205, 0.046901, 0.063429, 0.09184, 0.14162, 0.22594, 0.36839", \
            "0.023717, 0.047965, 0.064348, 0.092573, 0.14184, 0.22646, 0.3688", \
            "0.026963, 0.050675, 0.066763, 0.094677, 0.14348, 0.22772, 0.3706" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15774, 0.20059, 0.22067, 0.24855, 0.28919, 0.35112, 0.44976", \
            "0.20351, 0.24687, 0.2671, 0.29525, 0.3363, 0.3985, 0.49715", \
            "0.24213, 0.2859, 0.30622, 0.33447, 0.3755, 0.43761, 0.53616", \
            "0.30858, 0.35369, 0.37435, 0.40292, 0.44414, 0.50651, 0.60501", \
            "0.41985, 0.46846, 0.49008, 0.51937, 0.56135, 0.62414, 0.7228", \
            "0.6055, 0.65699, 0.68034, 0.71169, 0.75488, 0.81823, 0.91716", \
            "0.91473, 0.97105, 0.99722, 1.0269, 1.0748, 1.1392, 1.2387" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041477, 0.06978, 0.086271, 0.1131, 0.15947, 0.2392, 0.37739", \
            "0.042355, 0.071063, 0.087545, 0.11422, 0.1608, 0.23932, 0.37665", \
            "0.043379, 0.072202, 0.088323, 0.11517, 0.16045, 0.24057, 0.3778", \
            "0.048102, 0.075075, 0.090819, 0.11693, 0.16221, 0.23999, 0.37583", \
            "0.05326, 0.080233, 0.095909, 0.12104, 0.16598, 0.24276, 0.37713", \
            "0.060958, 0.088328, 0.10366, 0.12891, 0.17165, 0.24707, 0.38057", \
            "0.067902, 0.097283, 0.11323, 0.13845, 0.17957, 0.25401, 0.38306" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027664, 0.028215, 0.028499, 0.028811, 0.029105, 0.029335, 0.029565", \
            "0.026015, 0.02646, 0.026872, 0.027114, 0.027488, 0.027705, 0.027886", \
            "0.026084, 0.026385, 0.026891, 0.027065, 0.027495, 0.027674, 0.027803", \
            "0.027014, 0.027094, 0.027773, 0.027824, 0.028368, 0.028471, 0.028511", \
            "0.029863, 0.02947, 0.030501, 0.030284, 0.031048, 0.031018, 0.030887", \
            "0.035383, 0.03425, 0.035822, 0.035225, 0.036085, 0.036143, 0.035821", \
            "0.14725, 0.16199, 0.17167, 0.18523, 0.20815, 0.24654, 0.31197" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023949, 0.022751, 0.022609, 0.022597, 0.022625, 0.022721, 0.02277", \
            "0.0247, 0.023255, 0.022975, 0.022924, 0.022902, 0.023022, 0.023101", \
            "0.026493, 0.024882, 0.024498, 0.024431, 0.024333, 0.02444, 0.024515", \
            "0.030222, 0.028308, 0.027673, 0.027546, 0.027339, 0.027548, 0.027649", \
            "0.036851, 0.034527, 0.033506, 0.033326, 0.032819, 0.033098, 0.033335", \
            "0.048328, 0.045236, 0.043644, 0.043534, 0.042657, 0.042975, 0.043163", \
            "0.067383, 0.063802, 0.062142, 0.061516, 0.060699, 0.060774, 0.060667" \
          );
        }
      }
    }
  }
}
