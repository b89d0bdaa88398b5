library (fs_nblock_typ_1p20V_25C) {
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
  operating_conditions (fs_nblock_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_nblock_typ_1p20V_25C;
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
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
    index_2 ("0.0186, 0.51636, 1.263");
  }
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (fs_nblock) {
    area : 54.432;
    cell_footprint : "fs_nblock";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1578.1;
    leakage_power () {
      value : 63.022;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 73.157;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 6081;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 95.4;
      when : "CLK&D";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0052923;
      rise_capacitance : 0.0054531;
      fall_capacitance : 0.0051315;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0022731;
      rise_capacitance : 0.0023424;
      fall_capacitance : 0.0022038;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.061778, 0.17546, 0.20195", \
            "0.17736, 0.25303, 0.26602", \
            "0.28828, 0.36332, 0.39103" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.061683, -0.17531, -0.20173", \
            "-0.17721, -0.25284, -0.26575", \
            "-0.28806, -0.36305, -0.39068" \
          );
        }
      }
    }
    pin (Y) {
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
            "0.088178, 0.15038, 0.19028, 0.25673, 0.36702, 0.55068, 0.85324", \
            "0.11485, 0.17805, 0.21819, 0.28394, 0.39472, 0.57708, 0.88245", \
            "0.1359, 0.20059, 0.24086, 0.30664, 0.41633, 0.59929, 0.90521", \
            "0.16893, 0.2363, 0.27706, 0.34296, 0.45263, 0.63513, 0.93903", \
            "0.21754, 0.29068, 0.33144, 0.3977, 0.50764, 0.69006, 0.99402", \
            "0.28853, 0.37236, 0.41413, 0.48044, 0.59125, 0.77314, 1.0774", \
            "0.39325, 0.49644, 0.54147, 0.60949, 0.72085, 0.90387, 1.2091" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02629, 0.10542, 0.16286, 0.25695, 0.41718, 0.6825, 1.1239", \
            "0.027002, 0.10522, 0.16194, 0.2582, 0.41634, 0.68708, 1.1289", \
            "0.028744, 0.10559, 0.16209, 0.25631, 0.41565, 0.68667, 1.1273", \
            "0.032337, 0.10669, 0.16243, 0.25656, 0.41547, 0.67986, 1.1242", \
            "0.040251, 0.10936, 0.16391, 0.2584, 0.41593, 0.68019, 1.1213", \
            "0.051936, 0.1174, 0.17019, 0.26181, 0.42043, 0.68072, 1.1223", \
            "0.070664, 0.13507, 0.18195, 0.26976, 0.42136, 0.68706, 1.1237" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036039, 0.13553, 0.20355, 0.31661, 0.50654, 0.82155, 1.3466", \
            "0.064339, 0.17807, 0.2484, 0.36445, 0.56009, 0.88411, 1.4235", \
            "0.081368, 0.21458, 0.28834, 0.4064, 0.60279, 0.93033, 1.4749", \
            "0.10219, 0.274, 0.35779, 0.48399, 0.68519, 1.0152, 1.5654", \
            "0.12092, 0.36132, 0.46649, 0.6144, 0.83443, 1.1767, 1.7325", \
            "0.11356, 0.47503, 0.6184, 0.81055, 1.077, 1.4611, 2.0461", \
            "0.030356, 0.59578, 0.80479, 1.076, 1.4314, 1.9098, 2.5848" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023969, 0.15894, 0.25302, 0.40804, 0.6693, 1.1044, 1.8272", \
            "0.03621, 0.16769, 0.2627, 0.42117, 0.68984, 1.1374, 1.8831", \
            "0.047103, 0.18127, 0.27289, 0.43006, 0.69802, 1.1498, 1.8983", \
            "0.06727, 0.21306, 0.30261, 0.45257, 0.71345, 1.1621, 1.9155", \
            "0.10347, 0.27557, 0.36821, 0.5156, 0.76484, 1.1959, 1.9431", \
            "0.17292, 0.3877, 0.49261, 0.64674, 0.89638, 1.3091, 2.0214", \
            "0.28864, 0.59152, 0.71263, 0.88871, 1.1574, 1.5754, 2.2594" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0062025, 0.0065705, 0.0066233, 0.0066577, 0.0066792, 0.0066624, 0.0065292", \
            "0.0055648, 0.0060247, 0.0061136, 0.006185, 0.0062364, 0.0061932, 0.0060612", \
            "0.0053551, 0.0058572, 0.0059658, 0.0060532, 0.0061056, 0.006072, 0.0058884", \
            "0.0052824, 0.0057901, 0.0059225, 0.0060353, 0.006114, 0.0060516, 0.0057036", \
            "0.0056725, 0.0061306, 0.0062612, 0.0064132, 0.0065424, 0.006564, 0.00621", \
            "0.0072433, 0.0075349, 0.0076501, 0.0077845, 0.0079104, 0.0080832, 0.0081564", \
            "0.010878, 0.010999, 0.011089, 0.011225, 0.011357, 0.011503, 0.011638" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00074355, -0.00092712, -0.00094282, -0.00095138, -0.00095681, -0.00095989, -0.00096156", \
            "-0.00095364, -0.0011444, -0.0011598, -0.0011688, -0.0011749, -0.0011768, -0.0011781", \
            "-0.00098534, -0.0012006, -0.0012193, -0.001228, -0.0012351, -0.0012382, -0.0012397", \
            "-0.00095956, -0.0012407, -0.0012657, -0.0012759, -0.0012864, -0.0012904, -0.0012938", \
            "-0.00082647, -0.0012438, -0.0012845, -0.0013017, -0.0013216, -0.0013284, -0.0013355", \
            "-0.00052965, -0.0011887, -0.0012598, -0.0012921, -0.0013305, -0.0013483, -0.0013654", \
            "-0.00034983, -0.0010258, -0.0011547, -0.0012307, -0.0012997, -0.0013393, -0.0013716" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083226, 0.14594, 0.18594, 0.25171, 0.36193, 0.54496, 0.84886", \
            "0.11543, 0.17899, 0.21901, 0.2846, 0.39526, 0.57735, 0.8827", \
            "0.13846, 0.20312, 0.2433, 0.30897, 0.41858, 0.60109, 0.90705", \
            "0.17105, 0.23785, 0.27832, 0.34412, 0.45388, 0.63614, 0.93986", \
            "0.20914, 0.28148, 0.32184, 0.38739, 0.49737, 0.67981, 0.98355", \
            "0.23596, 0.32133, 0.36216, 0.42744, 0.53685, 0.71908, 1.0231", \
            "0.20098, 0.3144, 0.36038, 0.42679, 0.53525, 0.71769, 1.0191" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026552, 0.10511, 0.16274, 0.25874, 0.41896, 0.68657, 1.1222", \
            "0.027608, 0.1054, 0.16239, 0.25839, 0.4159, 0.68705, 1.1289", \
            "0.030124, 0.10627, 0.16272, 0.25685, 0.41555, 0.68488, 1.1282", \
            "0.035585, 0.108, 0.16389, 0.25782, 0.41612, 0.68082, 1.1282", \
            "0.046895, 0.11273, 0.16731, 0.25914, 0.41779, 0.6817, 1.1223", \
            "0.066737, 0.12565, 0.17369, 0.26301, 0.42029, 0.68365, 1.1241", \
            "0.096756, 0.16062, 0.19998, 0.27876, 0.42746, 0.68684, 1.1276" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0082945, 0.0085844, 0.0086045, 0.0086202, 0.0086256, 0.0085656, 0.0084408", \
            "0.0082324, 0.008555, 0.0086021, 0.0086137, 0.0086256, 0.0085524, 0.00846", \
            "0.0082083, 0.0085262, 0.0086035, 0.0086174, 0.0086292, 0.008538, 0.008448", \
            "0.0082303, 0.0084709, 0.0085877, 0.0086188, 0.0086424, 0.0085968, 0.00807", \
            "0.008296, 0.0084394, 0.0085738, 0.0085955, 0.0086592, 0.0086724, 0.0082416", \
            "0.0085373, 0.0084188, 0.0085679, 0.0085207, 0.0085968, 0.0087552, 0.0087276", \
            "0.0091539, 0.008628, 0.0086922, 0.0085502, 0.0085776, 0.0087024, 0.0087084" \
          );
        }
      }
    }
  }
}
