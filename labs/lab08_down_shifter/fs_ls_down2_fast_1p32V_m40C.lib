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
    cell_leakage_power : 216.44;
    leakage_power () {
      value : 268.83;
      when : "!A0&!A1";
    }
    leakage_power () {
      value : 216.44;
      when : "!A0&A1";
    }
    leakage_power () {
      value : 216.44;
      when : "A0&!A1";
    }
    leakage_power () {
      value : 164.05;
      when : "A0&A1";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0056013;
      rise_capacitance : 0.0057774;
      fall_capacitance : 0.0054251;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0055017;
      rise_capacitance : 0.0056963;
      fall_capacitance : 0.0053071;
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
            "0.038333, 0.078165, 0.10364, 0.14503, 0.21462, 0.33087, 0.52558", \
            "0.034212, 0.077113, 0.10326, 0.14542, 0.21507, 0.33096, 0.52454", \
            "0.018597, 0.062563, 0.089146, 0.13195, 0.2024, 0.31847, 0.51123", \
            "-0.023939, 0.022118, 0.04865, 0.091688, 0.16256, 0.27967, 0.47315", \
            "-0.12939, -0.078639, -0.051914, -0.0092716, 0.061829, 0.17894, 0.37307", \
            "-0.37212, -0.31315, -0.28541, -0.24282, -0.17242, -0.055873, 0.13859", \
            "-0.91512, -0.84101, -0.80926, -0.76471, -0.69489, -0.57916, -0.38661" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013943, 0.065364, 0.10271, 0.16424, 0.26679, 0.43875, 0.72", \
            "0.017748, 0.068308, 0.10418, 0.16415, 0.26584, 0.43926, 0.72455", \
            "0.020154, 0.069684, 0.10612, 0.16619, 0.26706, 0.43638, 0.72376", \
            "0.024755, 0.071589, 0.10742, 0.16779, 0.26938, 0.43815, 0.71946", \
            "0.033015, 0.076572, 0.11028, 0.16991, 0.27158, 0.44057, 0.72257", \
            "0.045519, 0.087969, 0.11781, 0.17386, 0.27246, 0.44478, 0.72446", \
            "0.070858, 0.11223, 0.13846, 0.1882, 0.27932, 0.44464, 0.72595" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22435, 0.28735, 0.31857, 0.36563, 0.44085, 0.56461, 0.76985", \
            "0.28303, 0.34596, 0.37702, 0.42393, 0.49898, 0.6228, 0.82847", \
            "0.35868, 0.42213, 0.45318, 0.49999, 0.57525, 0.69913, 0.90355", \
            "0.50533, 0.57122, 0.60281, 0.64987, 0.72489, 0.84808, 1.0529", \
            "0.77672, 0.84729, 0.88, 0.92787, 1.0036, 1.1269, 1.3316", \
            "1.2718, 1.35, 1.3852, 1.4349, 1.5109, 1.6341, 1.8392", \
            "2.1833, 2.2716, 2.3109, 2.3639, 2.4416, 2.5646, 2.7681" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043779, 0.091513, 0.12388, 0.18032, 0.2788, 0.44764, 0.73391", \
            "0.042653, 0.091333, 0.12406, 0.18029, 0.27898, 0.44807, 0.73172", \
            "0.044552, 0.092209, 0.12443, 0.18052, 0.27891, 0.44734, 0.73352", \
            "0.049776, 0.096995, 0.12759, 0.18289, 0.27982, 0.44909, 0.73313", \
            "0.06076, 0.10521, 0.13502, 0.18887, 0.28379, 0.45026, 0.73256", \
            "0.078922, 0.12289, 0.15134, 0.20152, 0.2918, 0.45519, 0.73749", \
            "0.10732, 0.15219, 0.1779, 0.22221, 0.30699, 0.46471, 0.74109" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0022568, -0.0016326, -0.0016157, -0.0016338, -0.0016711, -0.0017292, -0.0018916", \
            "-0.002786, -0.002249, -0.0021399, -0.0020893, -0.0020896, -0.0021305, -0.0022598", \
            "-0.0029324, -0.002543, -0.0024218, -0.0023253, -0.002273, -0.0022981, -0.0024328", \
            "-0.0029688, -0.0028185, -0.0027053, -0.0025996, -0.0025199, -0.0025291, -0.0025806", \
            "-0.0028094, -0.0030282, -0.0029489, -0.0028497, -0.002739, -0.0026611, -0.0026387", \
            "-0.0021803, -0.002984, -0.0030112, -0.0029872, -0.0029014, -0.0027733, -0.0026809", \
            "-0.00039299, -0.0025277, -0.0027369, -0.0028552, -0.0028987, -0.0028472, -0.0027245" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022554, 0.022112, 0.022228, 0.022385, 0.022498, 0.02252, 0.022549", \
            "0.02118, 0.020774, 0.020892, 0.021028, 0.021137, 0.021197, 0.021204", \
            "0.021051, 0.020514, 0.020603, 0.020726, 0.020837, 0.020913, 0.020954", \
            "0.021201, 0.02037, 0.020406, 0.02049, 0.020589, 0.020674, 0.02073", \
            "0.021864, 0.020403, 0.020364, 0.020397, 0.020446, 0.020509, 0.020567", \
            "0.023328, 0.020838, 0.02063, 0.020494, 0.02044, 0.020441, 0.020473", \
            "0.026003, 0.021637, 0.02117, 0.020857, 0.020677, 0.020607, 0.020549" \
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
            "0.038936, 0.078766, 0.10421, 0.14612, 0.21559, 0.33235, 0.52483", \
            "0.035062, 0.078038, 0.10419, 0.14637, 0.21606, 0.33196, 0.52637", \
            "0.019598, 0.063644, 0.090245, 0.13312, 0.20362, 0.31971, 0.51248", \
            "-0.022759, 0.023368, 0.05, 0.093103, 0.16406, 0.28118, 0.47469", \
            "-0.12783, -0.077025, -0.050231, -0.0074877, 0.063605, 0.18085, 0.37506", \
            "-0.37012, -0.31102, -0.28318, -0.24044, -0.17003, -0.053574, 0.14119", \
            "-0.91204, -0.83804, -0.80608, -0.76143, -0.69166, -0.57607, -0.38316" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014, 0.065657, 0.10281, 0.16284, 0.26633, 0.43658, 0.72314", \
            "0.017823, 0.068409, 0.1043, 0.16423, 0.26614, 0.43931, 0.72349", \
            "0.020108, 0.069789, 0.10633, 0.16636, 0.2672, 0.43648, 0.72385", \
            "0.024704, 0.071749, 0.10769, 0.16801, 0.26966, 0.43832, 0.7196", \
            "0.032853, 0.07633, 0.11039, 0.17068, 0.2716, 0.44069, 0.72292", \
            "0.045683, 0.087784, 0.1181, 0.1745, 0.27278, 0.44479, 0.72548", \
            "0.070397, 0.11242, 0.13838, 0.18866, 0.279, 0.44552, 0.72612" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22847, 0.29167, 0.32287, 0.37, 0.44514, 0.56932, 0.77425", \
            "0.28605, 0.34928, 0.38039, 0.42738, 0.50246, 0.62566, 0.83229", \
            "0.36154, 0.42525, 0.4564, 0.50326, 0.57855, 0.70243, 0.90747", \
            "0.50836, 0.57448, 0.60612, 0.65324, 0.72835, 0.85158, 1.0566", \
            "0.77998, 0.85094, 0.8837, 0.93175, 1.0074, 1.1308, 1.3355", \
            "1.2763, 1.3544, 1.3898, 1.4396, 1.5156, 1.6389, 1.8442", \
            "2.1879, 2.2772, 2.3166, 2.3699, 2.4478, 2.5709, 2.7746" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043059, 0.091728, 0.12411, 0.18039, 0.27853, 0.44748, 0.73386", \
            "0.042756, 0.091939, 0.12391, 0.18046, 0.27909, 0.44814, 0.73347", \
            "0.044261, 0.092313, 0.12472, 0.18052, 0.27919, 0.44767, 0.7339", \
            "0.049486, 0.096894, 0.12784, 0.18322, 0.27996, 0.44907, 0.73362", \
            "0.060247, 0.10539, 0.1352, 0.18899, 0.28387, 0.45017, 0.73254", \
            "0.077843, 0.12305, 0.15156, 0.20161, 0.29191, 0.45519, 0.73734", \
            "0.10901, 0.15207, 0.17812, 0.22228, 0.30715, 0.46444, 0.74102" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.001976, -0.0013373, -0.0013141, -0.0013321, -0.0013596, -0.0014388, -0.001588", \
            "-0.0025063, -0.0019626, -0.0018563, -0.001803, -0.0017912, -0.0018414, -0.0020605", \
            "-0.0026452, -0.0022679, -0.0021461, -0.0020439, -0.0019919, -0.0020156, -0.0021503", \
            "-0.0026896, -0.0025307, -0.0024291, -0.0023235, -0.00224, -0.0022453, -0.0024552", \
            "-0.0025267, -0.0027616, -0.0026818, -0.0025905, -0.0024671, -0.0023958, -0.0023694", \
            "-0.0019347, -0.0027137, -0.0027426, -0.0027163, -0.0026334, -0.0025054, -0.0023932", \
            "-0.00011801, -0.0022544, -0.0024638, -0.0025843, -0.0026308, -0.0025806, -0.0024592" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022437, 0.022043, 0.02219, 0.022305, 0.022503, 0.022478, 0.022505", \
            "0.021075, 0.020669, 0.020781, 0.020918, 0.021029, 0.021092, 0.021129", \
            "0.020931, 0.020396, 0.02048, 0.020604, 0.020717, 0.020795, 0.020839", \
            "0.02107, 0.020245, 0.020278, 0.020361, 0.020461, 0.020546, 0.020603", \
            "0.021698, 0.020299, 0.020238, 0.020247, 0.020299, 0.02037, 0.020429", \
            "0.023139, 0.020691, 0.02048, 0.020345, 0.020293, 0.020295, 0.020329", \
            "0.025758, 0.021504, 0.021039, 0.020728, 0.020549, 0.020465, 0.020406" \
          );
        }
      }
    }
  }
}
