library (fs_cla1_slow_1p08V_125C) {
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
  operating_conditions (fs_cla1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_cla1_slow_1p08V_125C;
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
  cell (fs_cla1) {
    area : 105.24;
    cell_footprint : "fs_cla1";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 762.11;
    leakage_power () {
      value : 798.69;
      when : "!CLK&!A0";
    }
    leakage_power () {
      value : 1093.2;
      when : "!CLK&A0";
    }
    leakage_power () {
      value : 786.11;
      when : "CLK&!A0";
    }
    leakage_power () {
      value : 370.39;
      when : "CLK&A0";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0067828;
      rise_capacitance : 0.006731;
      fall_capacitance : 0.0068347;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0037233;
      rise_capacitance : 0.0037879;
      fall_capacitance : 0.0036587;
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
            "0.063628, 0.22923, 0.34517, 0.53829, 0.86072, 1.402, 2.3035", \
            "0.09784, 0.27148, 0.38966, 0.58667, 0.91627, 1.4677, 2.3869", \
            "0.12125, 0.31086, 0.43019, 0.62807, 0.96121, 1.5156, 2.4415", \
            "0.15251, 0.38, 0.50668, 0.70852, 1.0434, 1.6022, 2.5342", \
            "0.18659, 0.48772, 0.63548, 0.85539, 1.2015, 1.7652, 2.7025", \
            "0.20363, 0.6359, 0.82684, 1.0928, 1.4808, 2.0729, 3.0226", \
            "0.14813, 0.80768, 1.0772, 1.4326, 1.9171, 2.6017, 3.621" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049882, 0.28792, 0.45441, 0.72708, 1.187, 1.946, 3.2147", \
            "0.058854, 0.29312, 0.46292, 0.74221, 1.2108, 1.9834, 3.2794", \
            "0.071599, 0.30258, 0.47046, 0.74846, 1.2175, 1.9991, 3.2993", \
            "0.096397, 0.33208, 0.49012, 0.76363, 1.2306, 2.0122, 3.3218", \
            "0.13911, 0.40011, 0.55459, 0.81195, 1.2587, 2.0333, 3.3401", \
            "0.21917, 0.53215, 0.69181, 0.94896, 1.3739, 2.1099, 3.3873", \
            "0.36109, 0.76615, 0.95071, 1.2265, 1.6513, 2.3611, 3.5731" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16112, 0.26806, 0.33654, 0.44839, 0.636, 0.9457, 1.4613", \
            "0.1902, 0.298, 0.36697, 0.47945, 0.66642, 0.97633, 1.4925", \
            "0.21378, 0.32314, 0.39197, 0.5042, 0.69109, 1.0017, 1.5182", \
            "0.25154, 0.36419, 0.43352, 0.54614, 0.73309, 1.0436, 1.5608", \
            "0.30665, 0.42499, 0.49493, 0.60804, 0.79544, 1.1059, 1.6225", \
            "0.37825, 0.50686, 0.57812, 0.69197, 0.88037, 1.1913, 1.7083", \
            "0.46299, 0.61163, 0.68546, 0.80051, 0.98891, 1.3004, 1.8174" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048574, 0.17289, 0.26202, 0.41093, 0.66183, 1.0792, 1.7737", \
            "0.04843, 0.17318, 0.2622, 0.41122, 0.66204, 1.0792, 1.7755", \
            "0.050509, 0.17324, 0.26197, 0.41064, 0.66109, 1.0799, 1.7756", \
            "0.051719, 0.17404, 0.26242, 0.41069, 0.66078, 1.0794, 1.7757", \
            "0.059479, 0.17615, 0.26328, 0.41085, 0.66026, 1.0772, 1.7751", \
            "0.071991, 0.18301, 0.26606, 0.41177, 0.66072, 1.0772, 1.772", \
            "0.093784, 0.19774, 0.27741, 0.41801, 0.66243, 1.0783, 1.7721" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0090824, 0.0088646, 0.0087169, 0.0085642, 0.0084791, 0.0084337, 0.008356", \
            "0.008966, 0.0087498, 0.0086051, 0.0084488, 0.008356, 0.0083052, 0.0082372", \
            "0.0089312, 0.0087127, 0.0085644, 0.008421, 0.0083074, 0.0082804, 0.0082037", \
            "0.0089064, 0.0086845, 0.0085436, 0.0083809, 0.0082307, 0.0082307, 0.0081778", \
            "0.0089065, 0.0086637, 0.0085282, 0.0083742, 0.0081572, 0.0081637, 0.0081616", \
            "0.008957, 0.0086449, 0.0085187, 0.0084114, 0.0083063, 0.0081637, 0.0081346", \
            "0.0090681, 0.0086593, 0.0085224, 0.0084016, 0.008303, 0.0082231, 0.0081659" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013259, 0.012663, 0.012644, 0.012686, 0.012712, 0.012751, 0.012829", \
            "0.012792, 0.012266, 0.012319, 0.012371, 0.012425, 0.012482, 0.012533", \
            "0.012512, 0.012044, 0.012129, 0.012199, 0.012267, 0.012331, 0.012393", \
            "0.012222, 0.011799, 0.011925, 0.012016, 0.012098, 0.012173, 0.012249", \
            "0.012039, 0.011609, 0.011779, 0.011886, 0.011985, 0.012077, 0.012169", \
            "0.012217, 0.01172, 0.011934, 0.012048, 0.012159, 0.012265, 0.012381", \
            "0.0133, 0.012669, 0.012871, 0.012998, 0.013129, 0.013255, 0.013386" \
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
            "0.15473, 0.26227, 0.3307, 0.44294, 0.63016, 0.93899, 1.4547", \
            "0.18916, 0.29714, 0.36567, 0.47755, 0.6644, 0.9745, 1.4891", \
            "0.21771, 0.32652, 0.39499, 0.50671, 0.6938, 1.0032, 1.5194", \
            "0.26097, 0.37156, 0.44044, 0.5526, 0.7391, 1.049, 1.5653", \
            "0.31894, 0.43228, 0.50144, 0.61356, 0.80035, 1.1105, 1.6261", \
            "0.37891, 0.4985, 0.568, 0.68034, 0.86784, 1.1785, 1.6946", \
            "0.39703, 0.53416, 0.60452, 0.71652, 0.90241, 1.2126, 1.7284" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049151, 0.17263, 0.26187, 0.41121, 0.662, 1.079, 1.7754", \
            "0.047713, 0.17303, 0.26173, 0.41112, 0.66201, 1.0783, 1.7746", \
            "0.049661, 0.17335, 0.26219, 0.41071, 0.66093, 1.0799, 1.7753", \
            "0.053413, 0.17554, 0.26352, 0.41147, 0.66145, 1.0794, 1.773", \
            "0.059396, 0.17883, 0.26639, 0.41383, 0.66267, 1.0784, 1.7742", \
            "0.077171, 0.18616, 0.27068, 0.41698, 0.66583, 1.0816, 1.7752", \
            "0.10658, 0.20628, 0.28221, 0.42324, 0.66877, 1.0843, 1.7789" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0092692, 0.0094968, 0.0095103, 0.0096072, 0.0095742, 0.0096013, 0.0096709", \
            "0.0092375, 0.0094854, 0.0095284, 0.0095538, 0.0095744, 0.0096035, 0.0096223", \
            "0.0092076, 0.0094642, 0.0095169, 0.0095444, 0.0095645, 0.0095975, 0.009625", \
            "0.0091802, 0.0094288, 0.0094951, 0.0095243, 0.0095462, 0.0095901, 0.0096283", \
            "0.009194, 0.0093902, 0.0094726, 0.0095014, 0.0095204, 0.0095845, 0.0096417", \
            "0.009254, 0.0093662, 0.0094522, 0.0094587, 0.0094744, 0.009571, 0.0096593", \
            "0.0093516, 0.0093369, 0.0094074, 0.0094111, 0.0094337, 0.0095446, 0.009648" \
          );
        }
      }
    }
  }
}
