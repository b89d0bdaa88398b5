library (fs_ls_down2_fast_1p32V_m40C) {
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
  operating_conditions (fs_ls_down2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_ls_down2_fast_1p32V_m40C;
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
  voltage_map (VDDH, 3.6);
  cell (fs_ls_down2) {
    area : 50.803;
    cell_footprint : "fs_ls_down2";
    is_level_shifter : true;
    level_shifter_type : HL;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 216.46;
    leakage_power () {
      value : 268.85;
      when : "!A0&!A1";
    }
    leakage_power () {
      value : 216.46;
      when : "!A0&A1";
    }
    leakage_power () {
      value : 216.46;
      when : "A0&!A1";
    }
    leakage_power () {
      value : 164.07;
      when : "A0&A1";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0056104;
      rise_capacitance : 0.0057872;
      fall_capacitance : 0.0054336;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0055093;
      rise_capacitance : 0.0057027;
      fall_capacitance : 0.0053159;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (Y0) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A0";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03833, 0.078157, 0.10365, 0.14506, 0.21461, 0.33087, 0.52485", \
            "0.034189, 0.077123, 0.10327, 0.14542, 0.21509, 0.33076, 0.52511", \
            "0.018585, 0.062551, 0.089197, 0.13195, 0.20238, 0.31846, 0.51123", \
            "-0.023948, 0.022086, 0.04861, 0.091674, 0.16262, 0.27966, 0.47312", \
            "-0.1291, -0.078657, -0.051937, -0.009399, 0.061782, 0.17872, 0.37312", \
            "-0.37227, -0.31325, -0.28546, -0.24269, -0.17245, -0.055926, 0.13859", \
            "-0.91509, -0.84101, -0.80926, -0.76471, -0.69489, -0.57916, -0.38661" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013939, 0.065682, 0.10258, 0.16426, 0.26679, 0.43875, 0.72456", \
            "0.017753, 0.068225, 0.10419, 0.16409, 0.26776, 0.43719, 0.7243", \
            "0.020123, 0.069684, 0.10613, 0.16621, 0.26704, 0.4361, 0.72123", \
            "0.024773, 0.071588, 0.10741, 0.16783, 0.26937, 0.43817, 0.71951", \
            "0.032286, 0.076562, 0.11028, 0.16978, 0.27155, 0.44154, 0.72342", \
            "0.045281, 0.087479, 0.11768, 0.17432, 0.27261, 0.44479, 0.72529", \
            "0.070766, 0.11223, 0.13846, 0.1882, 0.27932, 0.44464, 0.72595" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22418, 0.28737, 0.31857, 0.36557, 0.44091, 0.56486, 0.77035", \
            "0.28303, 0.34597, 0.37702, 0.42391, 0.49914, 0.62286, 0.82801", \
            "0.35874, 0.42213, 0.45316, 0.49998, 0.57529, 0.69826, 0.90465", \
            "0.50525, 0.57115, 0.60274, 0.6498, 0.72484, 0.84813, 1.0531", \
            "0.7768, 0.84719, 0.87978, 0.92765, 1.0035, 1.1268, 1.3314", \
            "1.2723, 1.3501, 1.3853, 1.435, 1.511, 1.6342, 1.8393", \
            "2.1833, 2.2716, 2.3109, 2.3639, 2.4416, 2.5645, 2.7681" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044055, 0.09137, 0.12386, 0.18017, 0.27852, 0.44791, 0.73371", \
            "0.042632, 0.091481, 0.12391, 0.18017, 0.27839, 0.4479, 0.73384", \
            "0.044086, 0.092226, 0.12449, 0.18052, 0.27876, 0.44844, 0.73204", \
            "0.049529, 0.097074, 0.12759, 0.18289, 0.27983, 0.44887, 0.73356", \
            "0.060839, 0.10532, 0.13504, 0.18884, 0.28367, 0.45062, 0.73256", \
            "0.078318, 0.12294, 0.15134, 0.20145, 0.29179, 0.45518, 0.73748", \
            "0.10591, 0.15218, 0.1779, 0.22215, 0.30696, 0.4647, 0.74111" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0022595, -0.0016293, -0.0016144, -0.0016302, -0.0016645, -0.0017239, -0.0019774", \
            "-0.0027834, -0.0022523, -0.0021404, -0.0020907, -0.002083, -0.0021397, -0.0022572", \
            "-0.0029421, -0.0025394, -0.0024152, -0.0023225, -0.0022823, -0.0022902, -0.0025146", \
            "-0.002973, -0.0028265, -0.0027104, -0.0025917, -0.002508, -0.0024961, -0.0026585", \
            "-0.0027818, -0.0030569, -0.0029709, -0.0028624, -0.002735, -0.0026294, -0.0026492", \
            "-0.002177, -0.002988, -0.0030111, -0.002984, -0.0028974, -0.0027667, -0.0026334", \
            "-0.00039605, -0.0025277, -0.0027369, -0.0028552, -0.0028987, -0.0028472, -0.0027245" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022443, 0.022079, 0.02223, 0.022362, 0.022501, 0.022532, 0.02255", \
            "0.021185, 0.020781, 0.020897, 0.021032, 0.021142, 0.021201, 0.021234", \
            "0.021058, 0.02052, 0.020608, 0.020728, 0.02084, 0.020916, 0.020956", \
            "0.021199, 0.020378, 0.020413, 0.020497, 0.020596, 0.02068, 0.020735", \
            "0.021965, 0.020389, 0.020368, 0.020394, 0.020445, 0.02051, 0.020567", \
            "0.023308, 0.020823, 0.020608, 0.020484, 0.020433, 0.020436, 0.020469", \
            "0.02603, 0.021635, 0.021167, 0.020852, 0.020671, 0.020612, 0.020553" \
          );
        }
      }
    }
    pin (Y1) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038932, 0.078816, 0.10427, 0.14607, 0.21573, 0.33219, 0.52615", \
            "0.035024, 0.078006, 0.10421, 0.1464, 0.21607, 0.33196, 0.52635", \
            "0.019601, 0.063631, 0.090314, 0.13313, 0.20359, 0.3197, 0.51248", \
            "-0.022738, 0.023378, 0.049959, 0.093089, 0.1641, 0.28115, 0.47467", \
            "-0.12756, -0.077058, -0.050256, -0.0075408, 0.063572, 0.18057, 0.37509", \
            "-0.37031, -0.31112, -0.28327, -0.24047, -0.17008, -0.053609, 0.14116", \
            "-0.91208, -0.83804, -0.80608, -0.76143, -0.69166, -0.57607, -0.38316" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014006, 0.065575, 0.10258, 0.16332, 0.26698, 0.43638, 0.72035", \
            "0.01766, 0.068357, 0.10428, 0.16418, 0.26543, 0.43932, 0.72317", \
            "0.020055, 0.069788, 0.10621, 0.16638, 0.26719, 0.43628, 0.72152", \
            "0.024632, 0.071705, 0.10768, 0.16798, 0.26959, 0.43835, 0.71961", \
            "0.032335, 0.076745, 0.11038, 0.17066, 0.27158, 0.44174, 0.72349", \
            "0.045596, 0.087589, 0.1178, 0.17454, 0.27281, 0.44479, 0.72577", \
            "0.070441, 0.11242, 0.13838, 0.18866, 0.279, 0.44552, 0.72612" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22843, 0.29164, 0.32292, 0.37003, 0.44531, 0.56942, 0.77482", \
            "0.286, 0.34927, 0.38039, 0.42738, 0.50252, 0.62645, 0.83216", \
            "0.36158, 0.42526, 0.45639, 0.50325, 0.57858, 0.70186, 0.90815", \
            "0.50833, 0.57442, 0.60607, 0.65318, 0.72833, 0.85161, 1.0567", \
            "0.77994, 0.85083, 0.88362, 0.93166, 1.0073, 1.1306, 1.3353", \
            "1.2764, 1.3545, 1.3898, 1.4397, 1.5158, 1.639, 1.8443", \
            "2.1884, 2.2772, 2.3166, 2.3699, 2.4478, 2.5708, 2.7745" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043597, 0.091668, 0.12412, 0.18052, 0.27895, 0.44767, 0.73367", \
            "0.042724, 0.091932, 0.12396, 0.1804, 0.27891, 0.44749, 0.73396", \
            "0.04466, 0.092318, 0.12473, 0.18055, 0.27915, 0.44817, 0.73286", \
            "0.049344, 0.096908, 0.12785, 0.18322, 0.27997, 0.44898, 0.73357", \
            "0.060355, 0.10555, 0.13524, 0.18902, 0.28391, 0.45018, 0.73255", \
            "0.077057, 0.12303, 0.15153, 0.20156, 0.2919, 0.45519, 0.73729", \
            "0.10755, 0.15207, 0.17812, 0.22181, 0.30715, 0.46441, 0.74099" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0019743, -0.0013328, -0.0013131, -0.0013292, -0.001357, -0.0014164, -0.0015866", \
            "-0.0025035, -0.0019618, -0.0018529, -0.0017972, -0.0017965, -0.0018414, -0.0020552", \
            "-0.0026524, -0.0022594, -0.0021348, -0.0020411, -0.0019998, -0.0020077, -0.0022334", \
            "-0.0027012, -0.0025436, -0.0024355, -0.0023161, -0.0022308, -0.0022242, -0.0023905", \
            "-0.0024994, -0.0027746, -0.0026913, -0.0025966, -0.0024605, -0.0023549, -0.0023549", \
            "-0.0019263, -0.0027254, -0.0027455, -0.0027152, -0.0026321, -0.0025001, -0.0023668", \
            "-0.00012342, -0.0022544, -0.0024638, -0.0025896, -0.0026308, -0.0025806, -0.0024592" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022392, 0.022016, 0.022166, 0.022315, 0.022445, 0.022473, 0.022505", \
            "0.021078, 0.020673, 0.020785, 0.020922, 0.021034, 0.021096, 0.021133", \
            "0.020935, 0.0204, 0.020486, 0.020607, 0.020719, 0.020799, 0.020842", \
            "0.021076, 0.020251, 0.020282, 0.020365, 0.020466, 0.020551, 0.020608", \
            "0.021816, 0.02027, 0.020226, 0.020262, 0.020315, 0.020381, 0.02044", \
            "0.023125, 0.020678, 0.020471, 0.020338, 0.020289, 0.020291, 0.020326", \
            "0.02581, 0.021501, 0.021034, 0.020719, 0.020541, 0.020471, 0.020411" \
          );
        }
      }
    }
  }
}
