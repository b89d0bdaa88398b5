library (fs_pre_p_slow_1p08V_125C) {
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
  operating_conditions (fs_pre_p_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_pre_p_slow_1p08V_125C;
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
  cell (fs_pre_p) {
    area : 54.432;
    cell_footprint : "fs_pre_p";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1114.2;
    leakage_power () {
      value : 1149.2;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 1926.2;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 898.62;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 482.9;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0037567;
      rise_capacitance : 0.0036362;
      fall_capacitance : 0.0038772;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0025825;
      rise_capacitance : 0.0026415;
      fall_capacitance : 0.0025235;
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
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10197, 0.15546, 0.18744, 0.23961, 0.32665, 0.47062, 0.71029", \
            "0.14366, 0.19744, 0.22945, 0.28144, 0.36855, 0.51175, 0.7512", \
            "0.17796, 0.23293, 0.26497, 0.31693, 0.40331, 0.54676, 0.78618", \
            "0.23242, 0.29074, 0.32298, 0.37485, 0.46125, 0.60444, 0.84291", \
            "0.31342, 0.37922, 0.41178, 0.46368, 0.54994, 0.69296, 0.93128", \
            "0.42789, 0.5074, 0.54204, 0.59444, 0.68002, 0.8239, 1.0615", \
            "0.58536, 0.68626, 0.72676, 0.78237, 0.8682, 1.0107, 1.2498" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028433, 0.086858, 0.13063, 0.2042, 0.32561, 0.53304, 0.87614", \
            "0.029199, 0.086623, 0.13008, 0.20354, 0.32577, 0.53499, 0.87914", \
            "0.03252, 0.087981, 0.13079, 0.2029, 0.32694, 0.53216, 0.87993", \
            "0.040163, 0.091821, 0.13323, 0.20411, 0.32614, 0.52995, 0.87508", \
            "0.052776, 0.10036, 0.13821, 0.20713, 0.32771, 0.53142, 0.87176", \
            "0.074583, 0.11752, 0.15128, 0.21508, 0.33407, 0.53527, 0.87408", \
            "0.1055, 0.15204, 0.18099, 0.23626, 0.34449, 0.54211, 0.88468" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16221, 0.23366, 0.27147, 0.32982, 0.42457, 0.5806, 0.8403", \
            "0.19438, 0.2659, 0.30373, 0.36225, 0.45706, 0.61308, 0.87195", \
            "0.22121, 0.29341, 0.33136, 0.38989, 0.48457, 0.64056, 0.90081", \
            "0.26475, 0.33933, 0.37778, 0.43673, 0.53164, 0.68758, 0.94621", \
            "0.33031, 0.40927, 0.44882, 0.50847, 0.60398, 0.76028, 1.019", \
            "0.41823, 0.50673, 0.54829, 0.6095, 0.70551, 0.86228, 1.1211", \
            "0.52628, 0.63279, 0.67888, 0.74365, 0.84141, 0.99711, 1.2569" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043947, 0.10499, 0.14741, 0.21941, 0.34218, 0.54969, 0.89734", \
            "0.042719, 0.10507, 0.14762, 0.21946, 0.34232, 0.5499, 0.89761", \
            "0.044986, 0.10622, 0.14815, 0.21941, 0.34193, 0.54953, 0.89721", \
            "0.04872, 0.10947, 0.15083, 0.22152, 0.34283, 0.54916, 0.89708", \
            "0.057195, 0.11584, 0.15668, 0.22567, 0.34632, 0.55105, 0.89644", \
            "0.076835, 0.13024, 0.1682, 0.23483, 0.35221, 0.55496, 0.89932", \
            "0.10265, 0.1591, 0.19305, 0.25617, 0.36586, 0.56393, 0.905" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0072453, 0.0078737, 0.0079946, 0.008089, 0.0081497, 0.0081788, 0.0077749", \
            "0.0070369, 0.0075507, 0.0076839, 0.0077995, 0.0078851, 0.0079218, 0.0076453", \
            "0.0069671, 0.0074136, 0.0075583, 0.007689, 0.0077825, 0.007816, 0.0070492", \
            "0.0070098, 0.00733, 0.0074692, 0.0076191, 0.0077479, 0.007776, 0.0070826", \
            "0.0072735, 0.0074476, 0.0075599, 0.0076941, 0.0078548, 0.0079909, 0.0078052", \
            "0.0080731, 0.0079975, 0.0080619, 0.0081661, 0.0083009, 0.0084769, 0.0086627", \
            "0.010069, 0.0095053, 0.0095099, 0.0095551, 0.009639, 0.0097675, 0.0099166" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012538, 0.013175, 0.013359, 0.013506, 0.01362, 0.0137, 0.013759", \
            "0.012407, 0.013, 0.013186, 0.013348, 0.013472, 0.013563, 0.013631", \
            "0.012376, 0.01291, 0.013095, 0.013264, 0.013398, 0.0135, 0.013575", \
            "0.012367, 0.012807, 0.012985, 0.013162, 0.013313, 0.013429, 0.013517", \
            "0.012513, 0.012775, 0.012926, 0.013094, 0.013254, 0.013393, 0.013497", \
            "0.013002, 0.01299, 0.013103, 0.013249, 0.013412, 0.013562, 0.013691", \
            "0.014642, 0.014072, 0.014119, 0.014225, 0.014385, 0.01457, 0.014668" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15914, 0.23054, 0.26835, 0.3268, 0.42141, 0.5776, 0.83633", \
            "0.19473, 0.26612, 0.30397, 0.36259, 0.45725, 0.61305, 0.87258", \
            "0.22582, 0.2978, 0.33576, 0.3943, 0.48893, 0.64527, 0.90395", \
            "0.27506, 0.34889, 0.38728, 0.44609, 0.541, 0.69695, 0.9554", \
            "0.34371, 0.42179, 0.46079, 0.52026, 0.61535, 0.77172, 1.0305", \
            "0.42069, 0.51027, 0.5508, 0.61096, 0.70598, 0.86256, 1.121", \
            "0.47139, 0.58135, 0.62732, 0.69059, 0.78597, 0.94047, 1.1991" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043403, 0.10504, 0.14744, 0.2193, 0.34218, 0.54901, 0.89749", \
            "0.042998, 0.1051, 0.14762, 0.21927, 0.3423, 0.5499, 0.89733", \
            "0.045422, 0.10636, 0.14833, 0.21955, 0.34203, 0.54958, 0.8977", \
            "0.05069, 0.10983, 0.15127, 0.22201, 0.34323, 0.5495, 0.89735", \
            "0.063049, 0.11727, 0.15719, 0.22645, 0.34678, 0.55186, 0.89714", \
            "0.088245, 0.13537, 0.1703, 0.23583, 0.35265, 0.55593, 0.90061", \
            "0.12999, 0.17419, 0.20437, 0.26267, 0.36731, 0.56446, 0.90609" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01111, 0.011749, 0.011952, 0.012109, 0.01221, 0.012294, 0.012341", \
            "0.011099, 0.011679, 0.011874, 0.012059, 0.012193, 0.012281, 0.012334", \
            "0.011099, 0.011599, 0.011783, 0.011986, 0.012143, 0.012249, 0.012314", \
            "0.011128, 0.011501, 0.011654, 0.011871, 0.01205, 0.012182, 0.012267", \
            "0.01125, 0.011418, 0.01151, 0.011727, 0.011917, 0.01207, 0.012181", \
            "0.011575, 0.011409, 0.0114, 0.011604, 0.011772, 0.011922, 0.01205", \
            "0.012379, 0.011627, 0.011502, 0.011605, 0.011695, 0.011803, 0.011924" \
          );
        }
      }
    }
  }
}
