library (fs_cla5_fast_1p32V_m40C) {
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
  operating_conditions (fs_cla5_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_cla5_fast_1p32V_m40C;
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
  cell (fs_cla5) {
    area : 119.75;
    cell_footprint : "fs_cla5";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 318.66;
    leakage_power () {
      value : 580.26;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&!A0&A1&A2&A3&A4";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 4603;
      when : "!CLK&A0&A1&A2&A3&A4";
    }
    leakage_power () {
      value : 105.92;
      when : "CLK&!A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 106.15;
      when : "CLK&!A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 106.15;
      when : "CLK&!A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&!A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 106.15;
      when : "CLK&!A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&!A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&!A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&!A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 106.15;
      when : "CLK&!A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&!A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&!A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&!A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&!A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&!A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&!A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 106.3;
      when : "CLK&!A0&A1&A2&A3&A4";
    }
    leakage_power () {
      value : 106.15;
      when : "CLK&A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 106.3;
      when : "CLK&A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 106.32;
      when : "CLK&A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 106.3;
      when : "CLK&A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 106.41;
      when : "CLK&A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 106.3;
      when : "CLK&A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 106.3;
      when : "CLK&A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 90.104;
      when : "CLK&A0&A1&A2&A3&A4";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2&A3&A4";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0075516;
      rise_capacitance : 0.007587;
      fall_capacitance : 0.0075162;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0046315;
      rise_capacitance : 0.0046764;
      fall_capacitance : 0.0045865;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0055955;
      rise_capacitance : 0.0056406;
      fall_capacitance : 0.0055504;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0065021;
      rise_capacitance : 0.0065476;
      fall_capacitance : 0.0064566;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0065671;
      rise_capacitance : 0.0066136;
      fall_capacitance : 0.0065207;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0051869;
      rise_capacitance : 0.0052338;
      fall_capacitance : 0.0051401;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CO) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030647, 0.10138, 0.15004, 0.23157, 0.36757, 0.59683, 0.97743", \
            "0.048359, 0.1346, 0.18517, 0.26767, 0.40611, 0.63904, 1.024", \
            "0.054536, 0.16021, 0.21524, 0.30071, 0.44034, 0.67319, 1.0609", \
            "0.054436, 0.19623, 0.26205, 0.35759, 0.50426, 0.73894, 1.1267", \
            "0.03084, 0.2366, 0.32325, 0.4418, 0.61075, 0.8622, 1.2569", \
            "-0.055142, 0.25844, 0.3815, 0.54437, 0.76106, 1.0609, 1.4958", \
            "-0.29481, 0.19988, 0.38989, 0.62459, 0.92959, 1.325, 1.86" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022125, 0.12433, 0.19522, 0.3142, 0.51103, 0.84134, 1.3906", \
            "0.035392, 0.13293, 0.20174, 0.32042, 0.51882, 0.85569, 1.4073", \
            "0.046818, 0.14843, 0.21475, 0.32706, 0.52533, 0.85819, 1.4138", \
            "0.068056, 0.18177, 0.24752, 0.35498, 0.54049, 0.86218, 1.4161", \
            "0.10894, 0.24302, 0.31365, 0.4223, 0.60049, 0.9047, 1.4316", \
            "0.17185, 0.35474, 0.43643, 0.55484, 0.73886, 1.034, 1.5343", \
            "0.29334, 0.54981, 0.6532, 0.79515, 0.99815, 1.3106, 1.8033" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.091547, 0.13908, 0.16713, 0.21208, 0.28627, 0.41009, 0.61619", \
            "0.11296, 0.16176, 0.19012, 0.23525, 0.30971, 0.43362, 0.63918", \
            "0.12746, 0.17812, 0.20682, 0.25215, 0.32668, 0.45006, 0.65593", \
            "0.14762, 0.20194, 0.2313, 0.27712, 0.35187, 0.47526, 0.6804", \
            "0.17395, 0.23427, 0.26469, 0.31156, 0.38669, 0.51029, 0.71537", \
            "0.20544, 0.27632, 0.3094, 0.35811, 0.43443, 0.55882, 0.764", \
            "0.23758, 0.32683, 0.3653, 0.41848, 0.49919, 0.62691, 0.83481" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024937, 0.075567, 0.11085, 0.17058, 0.27312, 0.44413, 0.7293", \
            "0.025859, 0.076128, 0.11116, 0.17107, 0.27311, 0.44455, 0.72976", \
            "0.026901, 0.077001, 0.11181, 0.17101, 0.27229, 0.44364, 0.72897", \
            "0.029547, 0.078722, 0.11308, 0.17173, 0.27276, 0.44291, 0.73019", \
            "0.035857, 0.084123, 0.11694, 0.17334, 0.2739, 0.44288, 0.72846", \
            "0.043907, 0.093613, 0.12515, 0.18032, 0.27683, 0.44539, 0.72822", \
            "0.059938, 0.11395, 0.14535, 0.19731, 0.29038, 0.4536, 0.73569" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017141, 0.017082, 0.016895, 0.016719, 0.016536, 0.015932, 0.016385", \
            "0.016987, 0.016915, 0.016725, 0.016543, 0.016363, 0.015633, 0.016175", \
            "0.016983, 0.016887, 0.016711, 0.016523, 0.016353, 0.01572, 0.016112", \
            "0.017075, 0.016908, 0.016731, 0.016557, 0.016388, 0.015596, 0.015971", \
            "0.017285, 0.016961, 0.016774, 0.016609, 0.016472, 0.016154, 0.015816", \
            "0.017437, 0.017048, 0.016827, 0.016634, 0.016504, 0.016433, 0.016322", \
            "0.017415, 0.017204, 0.016935, 0.016711, 0.016517, 0.016396, 0.016369" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027743, 0.026618, 0.026562, 0.026617, 0.026691, 0.026693, 0.026852", \
            "0.026785, 0.025636, 0.025742, 0.025886, 0.026042, 0.026181, 0.026306", \
            "0.026435, 0.025302, 0.025442, 0.025626, 0.025824, 0.025989, 0.02614", \
            "0.026578, 0.025368, 0.025504, 0.025696, 0.025937, 0.02613, 0.026304", \
            "0.028295, 0.026785, 0.026895, 0.027068, 0.027343, 0.027557, 0.027767", \
            "0.03323, 0.031504, 0.031402, 0.031513, 0.031823, 0.032074, 0.032343", \
            "0.044975, 0.042807, 0.042549, 0.042542, 0.042773, 0.043029, 0.043348" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081621, 0.12949, 0.15751, 0.20231, 0.27673, 0.40005, 0.60621", \
            "0.10796, 0.15642, 0.18453, 0.22934, 0.30345, 0.4268, 0.63326", \
            "0.12461, 0.1741, 0.20241, 0.24748, 0.32166, 0.44469, 0.65003", \
            "0.14366, 0.19525, 0.22397, 0.26931, 0.34378, 0.46687, 0.67171", \
            "0.15364, 0.21051, 0.23995, 0.28546, 0.35974, 0.48329, 0.68836", \
            "0.12268, 0.19043, 0.22199, 0.26878, 0.3435, 0.46668, 0.67171", \
            "-0.026739, 0.059835, 0.098012, 0.14937, 0.2253, 0.3479, 0.55156" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024655, 0.075567, 0.11098, 0.17102, 0.2732, 0.44467, 0.7313", \
            "0.025647, 0.076043, 0.11115, 0.17133, 0.27281, 0.44394, 0.73077", \
            "0.027786, 0.077241, 0.11223, 0.17145, 0.27266, 0.44439, 0.73074", \
            "0.031719, 0.07979, 0.11436, 0.17286, 0.27387, 0.44391, 0.72967", \
            "0.040029, 0.085522, 0.11853, 0.17579, 0.2758, 0.44534, 0.73005", \
            "0.05431, 0.10007, 0.12965, 0.18304, 0.27873, 0.44664, 0.73317", \
            "0.076433, 0.13118, 0.15659, 0.20339, 0.2915, 0.45187, 0.73274" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01808, 0.018422, 0.018538, 0.018537, 0.018596, 0.018624, 0.018646", \
            "0.018017, 0.018389, 0.018487, 0.018527, 0.018576, 0.018604, 0.01862", \
            "0.018015, 0.018345, 0.018462, 0.018498, 0.018557, 0.018583, 0.018594", \
            "0.018091, 0.018321, 0.018454, 0.01846, 0.018529, 0.018547, 0.018543", \
            "0.018386, 0.018391, 0.018549, 0.018479, 0.018534, 0.018521, 0.01848", \
            "0.019078, 0.018734, 0.018843, 0.018566, 0.018576, 0.018489, 0.018385", \
            "0.020704, 0.019438, 0.019403, 0.018945, 0.018805, 0.01863, 0.018457" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081648, 0.1295, 0.15746, 0.20222, 0.27643, 0.39995, 0.60458", \
            "0.10797, 0.15643, 0.18456, 0.22937, 0.30343, 0.42771, 0.6336", \
            "0.12462, 0.17411, 0.20242, 0.24747, 0.32166, 0.44469, 0.64947", \
            "0.14364, 0.19525, 0.2239, 0.26922, 0.34369, 0.46691, 0.6717", \
            "0.15378, 0.21049, 0.23995, 0.28553, 0.35973, 0.48326, 0.68833", \
            "0.1227, 0.19045, 0.22201, 0.26881, 0.34352, 0.4667, 0.67174", \
            "-0.02671, 0.059864, 0.098041, 0.1494, 0.22532, 0.34793, 0.55159" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024945, 0.075348, 0.11079, 0.17082, 0.27299, 0.44477, 0.73073", \
            "0.025723, 0.076045, 0.11116, 0.17088, 0.273, 0.44377, 0.73136", \
            "0.027738, 0.077237, 0.11218, 0.17146, 0.27266, 0.44343, 0.7305", \
            "0.031718, 0.07974, 0.11434, 0.17288, 0.27387, 0.4439, 0.7293", \
            "0.039575, 0.085733, 0.11852, 0.17554, 0.2757, 0.44535, 0.73005", \
            "0.054304, 0.10006, 0.12965, 0.18304, 0.27873, 0.44664, 0.73318", \
            "0.076434, 0.13118, 0.15659, 0.20339, 0.29151, 0.45187, 0.73274" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018093, 0.018505, 0.018528, 0.018529, 0.018653, 0.018637, 0.018659", \
            "0.018028, 0.018399, 0.018497, 0.018538, 0.018588, 0.018616, 0.018632", \
            "0.01803, 0.018356, 0.018474, 0.018511, 0.018569, 0.018594, 0.018604", \
            "0.0181, 0.018324, 0.018466, 0.018469, 0.018539, 0.018559, 0.018557", \
            "0.01837, 0.018394, 0.018549, 0.018479, 0.018555, 0.018539, 0.018497", \
            "0.01909, 0.018746, 0.018854, 0.018578, 0.018588, 0.018501, 0.018397", \
            "0.020715, 0.019449, 0.019415, 0.018957, 0.018817, 0.018642, 0.018469" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081679, 0.12956, 0.15757, 0.20237, 0.27679, 0.40011, 0.60624", \
            "0.10802, 0.15649, 0.1846, 0.22942, 0.30353, 0.42686, 0.63333", \
            "0.12468, 0.17417, 0.20248, 0.24756, 0.32175, 0.44477, 0.64971", \
            "0.14373, 0.19534, 0.22399, 0.26931, 0.34379, 0.46701, 0.67181", \
            "0.15372, 0.2106, 0.24004, 0.28556, 0.35985, 0.4834, 0.68847", \
            "0.12281, 0.19055, 0.22211, 0.26891, 0.34363, 0.46681, 0.67185", \
            "-0.026571, 0.059999, 0.098174, 0.14953, 0.22546, 0.34807, 0.55174" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024669, 0.075564, 0.11098, 0.17102, 0.27322, 0.44466, 0.7313", \
            "0.025639, 0.076043, 0.11115, 0.17132, 0.27278, 0.44393, 0.73071", \
            "0.027778, 0.077231, 0.11225, 0.17145, 0.27267, 0.44343, 0.73068", \
            "0.031701, 0.079736, 0.11435, 0.17288, 0.27387, 0.4439, 0.72931", \
            "0.040022, 0.085552, 0.11853, 0.1758, 0.27579, 0.44536, 0.73004", \
            "0.054275, 0.10004, 0.12964, 0.18302, 0.27873, 0.44665, 0.73319", \
            "0.076599, 0.13114, 0.15658, 0.20338, 0.29151, 0.45187, 0.73276" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018124, 0.018472, 0.018584, 0.018607, 0.018646, 0.018659, 0.018696", \
            "0.018061, 0.018435, 0.018534, 0.018575, 0.018626, 0.018654, 0.018671", \
            "0.018061, 0.018391, 0.01851, 0.018546, 0.018606, 0.018633, 0.018646", \
            "0.018138, 0.018359, 0.018502, 0.018505, 0.018576, 0.018595, 0.018593", \
            "0.018426, 0.018436, 0.018594, 0.018529, 0.018584, 0.018571, 0.018531", \
            "0.019124, 0.018781, 0.018889, 0.018613, 0.018624, 0.018537, 0.018433", \
            "0.02075, 0.019485, 0.019449, 0.018992, 0.018852, 0.018677, 0.018505" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081751, 0.12965, 0.15768, 0.20235, 0.2769, 0.39995, 0.60614", \
            "0.10812, 0.1566, 0.18473, 0.22953, 0.30365, 0.42729, 0.63183", \
            "0.12478, 0.17429, 0.2026, 0.24767, 0.32184, 0.44486, 0.65016", \
            "0.14387, 0.19552, 0.22423, 0.26955, 0.34405, 0.46713, 0.67186", \
            "0.15386, 0.21075, 0.2402, 0.28573, 0.36003, 0.48358, 0.68865", \
            "0.12301, 0.19074, 0.2223, 0.26909, 0.34382, 0.46701, 0.67206", \
            "-0.026317, 0.06021, 0.09842, 0.14977, 0.2257, 0.34832, 0.552" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024897, 0.075603, 0.11096, 0.17071, 0.27318, 0.44375, 0.7313", \
            "0.025672, 0.076047, 0.11116, 0.17121, 0.27262, 0.44405, 0.73066", \
            "0.027715, 0.077286, 0.11215, 0.17146, 0.27267, 0.4443, 0.73075", \
            "0.031503, 0.079736, 0.11432, 0.17288, 0.27389, 0.4439, 0.72994", \
            "0.04001, 0.085567, 0.11853, 0.1758, 0.27573, 0.44538, 0.73006", \
            "0.054222, 0.10001, 0.12963, 0.183, 0.27873, 0.44668, 0.73321", \
            "0.076563, 0.13034, 0.15657, 0.20335, 0.29152, 0.45188, 0.73278" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018228, 0.018631, 0.018668, 0.018711, 0.01875, 0.018778, 0.0188", \
            "0.018164, 0.018537, 0.018636, 0.018678, 0.018728, 0.018757, 0.018774", \
            "0.018177, 0.018498, 0.018616, 0.018653, 0.018711, 0.018736, 0.018747", \
            "0.018228, 0.018467, 0.018603, 0.018611, 0.018682, 0.018707, 0.018705", \
            "0.018516, 0.018536, 0.018693, 0.018625, 0.01869, 0.018677, 0.018636", \
            "0.019226, 0.018884, 0.018993, 0.018717, 0.018728, 0.018642, 0.018538", \
            "0.020851, 0.019654, 0.019552, 0.019095, 0.018955, 0.018781, 0.018609" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081792, 0.12968, 0.1577, 0.20237, 0.27691, 0.39998, 0.60614", \
            "0.10816, 0.15663, 0.18476, 0.22956, 0.30367, 0.42736, 0.63185", \
            "0.12483, 0.17434, 0.20264, 0.24771, 0.32188, 0.44489, 0.65019", \
            "0.14393, 0.19557, 0.22428, 0.2696, 0.34407, 0.46712, 0.6719", \
            "0.15393, 0.21082, 0.24027, 0.2858, 0.36006, 0.48364, 0.6887", \
            "0.12312, 0.19084, 0.2224, 0.26919, 0.34392, 0.4671, 0.67215", \
            "-0.026171, 0.060353, 0.098558, 0.14991, 0.22584, 0.34846, 0.55219" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024891, 0.075607, 0.11096, 0.1707, 0.27318, 0.44369, 0.7313", \
            "0.025675, 0.07605, 0.11116, 0.17121, 0.27262, 0.44408, 0.73066", \
            "0.027713, 0.077289, 0.11215, 0.17146, 0.27267, 0.4443, 0.73075", \
            "0.031507, 0.079733, 0.11432, 0.17288, 0.2739, 0.4439, 0.72996", \
            "0.040015, 0.085533, 0.11854, 0.1758, 0.27574, 0.44537, 0.73008", \
            "0.054193, 0.099986, 0.12961, 0.18298, 0.27872, 0.44668, 0.7332", \
            "0.076555, 0.13034, 0.15656, 0.20334, 0.29153, 0.45187, 0.73276" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018592, 0.018985, 0.01902, 0.019061, 0.019097, 0.019124, 0.019146", \
            "0.018526, 0.018894, 0.018989, 0.019029, 0.019077, 0.019104, 0.01912", \
            "0.018535, 0.018854, 0.01897, 0.019004, 0.019062, 0.019084, 0.019094", \
            "0.018586, 0.018822, 0.018957, 0.018963, 0.019037, 0.019056, 0.019052", \
            "0.018873, 0.018891, 0.019047, 0.018978, 0.019041, 0.019027, 0.018984", \
            "0.019579, 0.019238, 0.019346, 0.019069, 0.01908, 0.018992, 0.018887", \
            "0.021202, 0.020006, 0.019904, 0.019447, 0.019307, 0.019132, 0.018959" \
          );
        }
      }
    }
  }
}
