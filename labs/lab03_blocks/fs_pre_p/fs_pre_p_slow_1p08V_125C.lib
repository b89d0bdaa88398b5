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
      value : 1926.3;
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
            "0.10194, 0.15546, 0.18741, 0.23961, 0.32663, 0.47036, 0.70994", \
            "0.14366, 0.19744, 0.22945, 0.28144, 0.36855, 0.51175, 0.7512", \
            "0.17793, 0.23293, 0.26497, 0.31693, 0.40331, 0.54675, 0.78543", \
            "0.23245, 0.29075, 0.32298, 0.37485, 0.46125, 0.60445, 0.84291", \
            "0.31352, 0.37917, 0.41178, 0.46364, 0.55038, 0.693, 0.93132", \
            "0.42845, 0.50736, 0.54203, 0.59435, 0.67998, 0.8239, 1.0614", \
            "0.58574, 0.68621, 0.7267, 0.78225, 0.86825, 1.0102, 1.2475" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028253, 0.086858, 0.13055, 0.2042, 0.32587, 0.53392, 0.87774", \
            "0.029195, 0.086623, 0.13008, 0.20354, 0.32577, 0.53499, 0.87914", \
            "0.032524, 0.087981, 0.13079, 0.2029, 0.32694, 0.53281, 0.87978", \
            "0.040645, 0.091823, 0.13323, 0.20411, 0.32614, 0.52996, 0.8751", \
            "0.053738, 0.10004, 0.13821, 0.20711, 0.32805, 0.53221, 0.87182", \
            "0.07364, 0.11725, 0.15089, 0.21516, 0.33414, 0.5353, 0.87407", \
            "0.10879, 0.1521, 0.18105, 0.23592, 0.34477, 0.54291, 0.88481" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16222, 0.23367, 0.27146, 0.32999, 0.42491, 0.58145, 0.84049", \
            "0.19438, 0.2659, 0.30373, 0.36225, 0.45706, 0.61316, 0.87281", \
            "0.22123, 0.29342, 0.33135, 0.38988, 0.48458, 0.64057, 0.9005", \
            "0.26478, 0.33932, 0.37778, 0.43672, 0.53168, 0.68763, 0.94627", \
            "0.32996, 0.40925, 0.44879, 0.50845, 0.60395, 0.76029, 1.019", \
            "0.41809, 0.50674, 0.54823, 0.60946, 0.70553, 0.86212, 1.1208", \
            "0.52668, 0.63274, 0.67885, 0.74382, 0.84186, 0.99747, 1.2558" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044183, 0.10499, 0.14761, 0.21919, 0.3419, 0.54975, 0.89733", \
            "0.042719, 0.10507, 0.14762, 0.21946, 0.34232, 0.54984, 0.89684", \
            "0.045285, 0.10613, 0.14814, 0.21941, 0.34237, 0.54953, 0.89707", \
            "0.04856, 0.10945, 0.15082, 0.22151, 0.34283, 0.5492, 0.89722", \
            "0.058107, 0.11585, 0.15669, 0.2257, 0.34642, 0.55105, 0.89646", \
            "0.076714, 0.12977, 0.16826, 0.23485, 0.35204, 0.55497, 0.89926", \
            "0.10292, 0.15914, 0.19294, 0.25539, 0.36597, 0.56322, 0.90537" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0072501, 0.0078737, 0.0079943, 0.008089, 0.0081486, 0.0081745, 0.0077501", \
            "0.0070366, 0.0075507, 0.0076839, 0.0077995, 0.0078851, 0.0079218, 0.0076453", \
            "0.0069669, 0.0074136, 0.0075583, 0.007689, 0.0077825, 0.0078192, 0.0070319", \
            "0.0070075, 0.0073274, 0.0074673, 0.0076176, 0.0077468, 0.007789, 0.0070816", \
            "0.0073031, 0.0074466, 0.0075557, 0.0076892, 0.007843, 0.0079769, 0.0078041", \
            "0.0080753, 0.0079948, 0.008065, 0.0081698, 0.0083041, 0.0084791, 0.0086648", \
            "0.010344, 0.009505, 0.0095135, 0.0095591, 0.0096433, 0.0097729, 0.0099554" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012539, 0.013187, 0.01336, 0.013504, 0.013623, 0.013717, 0.013785", \
            "0.012407, 0.013, 0.013186, 0.013348, 0.013472, 0.013563, 0.013632", \
            "0.012377, 0.01291, 0.013096, 0.013264, 0.013398, 0.0135, 0.013576", \
            "0.012368, 0.012807, 0.012985, 0.013161, 0.013312, 0.01343, 0.013518", \
            "0.012505, 0.012767, 0.01292, 0.01309, 0.013252, 0.01339, 0.013497", \
            "0.012986, 0.012997, 0.013107, 0.01325, 0.013409, 0.013561, 0.013689", \
            "0.014573, 0.014071, 0.014109, 0.014205, 0.014346, 0.014503, 0.014695" \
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
            "0.15912, 0.23054, 0.26835, 0.32678, 0.42164, 0.57819, 0.8369", \
            "0.19473, 0.26612, 0.30397, 0.36259, 0.45725, 0.61313, 0.87146", \
            "0.22582, 0.2978, 0.33576, 0.3943, 0.48893, 0.64527, 0.90395", \
            "0.2749, 0.34885, 0.38725, 0.44607, 0.541, 0.69695, 0.95541", \
            "0.34341, 0.4218, 0.46077, 0.52017, 0.61525, 0.77166, 1.0304", \
            "0.42097, 0.51016, 0.55069, 0.61075, 0.70588, 0.86195, 1.1208", \
            "0.47099, 0.58141, 0.62737, 0.69036, 0.78593, 0.93991, 1.1989" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043926, 0.10504, 0.14744, 0.2191, 0.34182, 0.54975, 0.89799", \
            "0.042998, 0.1051, 0.14762, 0.21927, 0.3423, 0.54984, 0.89757", \
            "0.045461, 0.10636, 0.14833, 0.21955, 0.34203, 0.54958, 0.8977", \
            "0.050707, 0.10986, 0.15127, 0.22202, 0.34322, 0.54959, 0.8971", \
            "0.063761, 0.11717, 0.15723, 0.22668, 0.34685, 0.55188, 0.89715", \
            "0.087749, 0.13468, 0.17037, 0.2358, 0.35265, 0.55597, 0.9006", \
            "0.12842, 0.17412, 0.20397, 0.26199, 0.3674, 0.56387, 0.90611" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01111, 0.011749, 0.011952, 0.01211, 0.012218, 0.012293, 0.012355", \
            "0.011099, 0.011679, 0.011874, 0.012059, 0.012193, 0.01228, 0.012334", \
            "0.011099, 0.011599, 0.011783, 0.011986, 0.012143, 0.012249, 0.012314", \
            "0.011127, 0.011498, 0.011652, 0.011869, 0.012047, 0.012181, 0.012267", \
            "0.011269, 0.01143, 0.011517, 0.011734, 0.011921, 0.012072, 0.012183", \
            "0.011569, 0.011402, 0.011394, 0.011599, 0.011769, 0.011919, 0.012048", \
            "0.012544, 0.011551, 0.01145, 0.011581, 0.011707, 0.011837, 0.011947" \
          );
        }
      }
    }
  }
}
