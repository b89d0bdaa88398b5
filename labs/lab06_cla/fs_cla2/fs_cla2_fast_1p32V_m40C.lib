library (fs_cla2_fast_1p32V_m40C) {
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
  operating_conditions (fs_cla2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_cla2_fast_1p32V_m40C;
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
  cell (fs_cla2) {
    area : 108.86;
    cell_footprint : "fs_cla2";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 34487;
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&!A1";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&!A0&A1";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&!A1";
    }
    leakage_power () {
      value : 2.7457e+05;
      when : "!CLK&A0&A1";
    }
    leakage_power () {
      value : 105.26;
      when : "CLK&!A0&!A1";
    }
    leakage_power () {
      value : 105.15;
      when : "CLK&!A0&A1";
    }
    leakage_power () {
      value : 105.15;
      when : "CLK&A0&!A1";
    }
    leakage_power () {
      value : 88.274;
      when : "CLK&A0&A1";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0074546;
      rise_capacitance : 0.0074529;
      fall_capacitance : 0.0074564;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0045756;
      rise_capacitance : 0.0046302;
      fall_capacitance : 0.004521;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.004074;
      rise_capacitance : 0.0041275;
      fall_capacitance : 0.0040206;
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
            "0.030497, 0.099282, 0.14717, 0.22674, 0.36051, 0.58636, 0.95752", \
            "0.048354, 0.13308, 0.18285, 0.26392, 0.40077, 0.62801, 1.0066", \
            "0.054648, 0.15887, 0.21324, 0.2975, 0.43485, 0.66319, 1.0444", \
            "0.054484, 0.19504, 0.26049, 0.35522, 0.5002, 0.73165, 1.1135", \
            "0.031011, 0.23546, 0.32209, 0.44052, 0.60871, 0.85845, 1.2498", \
            "-0.055847, 0.25722, 0.38127, 0.54353, 0.76037, 1.0594, 1.4926", \
            "-0.29499, 0.20064, 0.38869, 0.62368, 0.92889, 1.3244, 1.8587" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215, 0.12177, 0.19249, 0.3087, 0.50152, 0.83047, 1.3666", \
            "0.034662, 0.13114, 0.19866, 0.31461, 0.51358, 0.84167, 1.3879", \
            "0.045934, 0.14716, 0.21222, 0.3229, 0.52003, 0.84397, 1.3936", \
            "0.066963, 0.18121, 0.24579, 0.35205, 0.53529, 0.85712, 1.4006", \
            "0.10507, 0.24317, 0.3135, 0.42158, 0.59822, 0.90036, 1.4245", \
            "0.16949, 0.35501, 0.43851, 0.5552, 0.73965, 1.0321, 1.5316", \
            "0.28897, 0.55085, 0.65397, 0.79443, 0.99869, 1.3107, 1.8024" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073987, 0.11821, 0.14564, 0.19023, 0.26427, 0.38768, 0.59317", \
            "0.092323, 0.1382, 0.16591, 0.21066, 0.28486, 0.40812, 0.61499", \
            "0.10424, 0.15189, 0.17991, 0.22479, 0.2991, 0.42231, 0.62781", \
            "0.12101, 0.1714, 0.19986, 0.24511, 0.31963, 0.44288, 0.6478", \
            "0.14263, 0.19829, 0.22744, 0.27308, 0.34756, 0.47136, 0.67614", \
            "0.16775, 0.23366, 0.26497, 0.31237, 0.38833, 0.51228, 0.7177", \
            "0.1905, 0.27293, 0.30872, 0.36015, 0.43997, 0.56783, 0.7762" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021907, 0.072611, 0.10881, 0.16974, 0.27237, 0.44389, 0.73022", \
            "0.023076, 0.072983, 0.10884, 0.16956, 0.27191, 0.44333, 0.73062", \
            "0.024263, 0.073486, 0.10932, 0.1694, 0.27163, 0.44357, 0.73044", \
            "0.027003, 0.074883, 0.10987, 0.16996, 0.27167, 0.44282, 0.72897", \
            "0.031677, 0.078606, 0.11253, 0.17069, 0.27185, 0.44246, 0.72776", \
            "0.042069, 0.088272, 0.12031, 0.1762, 0.27527, 0.44395, 0.72933", \
            "0.056026, 0.10613, 0.13723, 0.19066, 0.28835, 0.45458, 0.73526" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015069, 0.014863, 0.014666, 0.014482, 0.014296, 0.013695, 0.014102", \
            "0.014911, 0.014694, 0.014485, 0.014297, 0.014131, 0.013344, 0.013877", \
            "0.014919, 0.014674, 0.014468, 0.014274, 0.014099, 0.013475, 0.013814", \
            "0.015006, 0.014674, 0.01446, 0.014281, 0.014095, 0.013275, 0.01364", \
            "0.015195, 0.014708, 0.014468, 0.014293, 0.014132, 0.013865, 0.013479", \
            "0.01526, 0.014802, 0.014501, 0.014295, 0.014156, 0.014153, 0.013981", \
            "0.015239, 0.014979, 0.014636, 0.014388, 0.014173, 0.014128, 0.01402" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022542, 0.021339, 0.021364, 0.021409, 0.021459, 0.021514, 0.021568", \
            "0.021397, 0.020376, 0.020525, 0.020667, 0.02079, 0.020899, 0.020988", \
            "0.021102, 0.020093, 0.020297, 0.020483, 0.020639, 0.020775, 0.020875", \
            "0.02148, 0.020353, 0.020597, 0.020821, 0.021008, 0.021176, 0.021288", \
            "0.02354, 0.022111, 0.022391, 0.022635, 0.02286, 0.023041, 0.023191", \
            "0.02904, 0.027214, 0.027452, 0.027631, 0.027834, 0.028104, 0.028264", \
            "0.040988, 0.038773, 0.038827, 0.038879, 0.039046, 0.039353, 0.039584" \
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
            "0.068923, 0.11352, 0.14089, 0.18555, 0.25963, 0.38303, 0.58873", \
            "0.092509, 0.13792, 0.1654, 0.20991, 0.28386, 0.40763, 0.61339", \
            "0.10573, 0.15203, 0.17977, 0.22441, 0.29853, 0.42152, 0.62656", \
            "0.11893, 0.1667, 0.19455, 0.23939, 0.31368, 0.4369, 0.64175", \
            "0.11841, 0.17032, 0.19847, 0.24319, 0.31744, 0.44063, 0.64545", \
            "0.069347, 0.13162, 0.16112, 0.20626, 0.28008, 0.4037, 0.6075", \
            "-0.10991, -0.02989, 0.0055221, 0.053212, 0.12665, 0.2479, 0.45194" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021468, 0.072628, 0.10883, 0.16941, 0.27217, 0.44463, 0.72961", \
            "0.023198, 0.073205, 0.10909, 0.16978, 0.27249, 0.44342, 0.73001", \
            "0.025038, 0.07433, 0.11007, 0.17023, 0.27222, 0.44457, 0.73066", \
            "0.029391, 0.076324, 0.11138, 0.17171, 0.27344, 0.44395, 0.7291", \
            "0.037122, 0.080951, 0.11458, 0.17305, 0.27431, 0.44542, 0.72978", \
            "0.051857, 0.093996, 0.12379, 0.17892, 0.27713, 0.44714, 0.73155", \
            "0.076013, 0.1247, 0.14972, 0.19551, 0.28584, 0.44933, 0.73233" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014877, 0.015261, 0.015322, 0.015354, 0.015391, 0.015417, 0.015434", \
            "0.014778, 0.015179, 0.015278, 0.015307, 0.015363, 0.015387, 0.015399", \
            "0.014779, 0.015126, 0.01525, 0.015266, 0.015341, 0.015363, 0.015369", \
            "0.014864, 0.015074, 0.015226, 0.015213, 0.015304, 0.015325, 0.015316", \
            "0.015157, 0.015099, 0.015281, 0.015163, 0.015284, 0.01528, 0.015234", \
            "0.015999, 0.015339, 0.015538, 0.015216, 0.015329, 0.015288, 0.015175", \
            "0.017427, 0.015905, 0.015902, 0.015448, 0.015473, 0.015374, 0.015197" \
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
            "0.068821, 0.11341, 0.14078, 0.18543, 0.25949, 0.3829, 0.58857", \
            "0.092378, 0.13778, 0.16527, 0.20977, 0.28372, 0.40742, 0.6119", \
            "0.10558, 0.15188, 0.1796, 0.22425, 0.29838, 0.42136, 0.62641", \
            "0.11874, 0.16653, 0.19438, 0.23921, 0.31349, 0.43671, 0.64155", \
            "0.11821, 0.17012, 0.19826, 0.24297, 0.31721, 0.44026, 0.64519", \
            "0.069097, 0.13135, 0.16084, 0.20599, 0.27979, 0.40342, 0.6072", \
            "-0.1103, -0.030245, 0.0051784, 0.052871, 0.12631, 0.24757, 0.45156" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021475, 0.072625, 0.10883, 0.16938, 0.2722, 0.44458, 0.72965", \
            "0.023203, 0.073193, 0.10909, 0.16972, 0.27205, 0.44437, 0.73013", \
            "0.025054, 0.074327, 0.11005, 0.17022, 0.27221, 0.44423, 0.72924", \
            "0.029416, 0.076306, 0.11137, 0.1717, 0.27331, 0.44392, 0.72906", \
            "0.037088, 0.081029, 0.11457, 0.17323, 0.27429, 0.44535, 0.72975", \
            "0.051868, 0.09407, 0.12383, 0.17889, 0.27714, 0.44712, 0.73153", \
            "0.076056, 0.12478, 0.14976, 0.19555, 0.28588, 0.44933, 0.73234" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015216, 0.015595, 0.015655, 0.015686, 0.015723, 0.015748, 0.015765", \
            "0.015116, 0.015514, 0.015612, 0.01564, 0.015695, 0.015719, 0.015731", \
            "0.015117, 0.015461, 0.015583, 0.015598, 0.015673, 0.015695, 0.0157", \
            "0.015201, 0.015409, 0.01556, 0.015546, 0.015637, 0.015657, 0.015647", \
            "0.015493, 0.015434, 0.015615, 0.015496, 0.015617, 0.015614, 0.015565", \
            "0.016337, 0.015675, 0.015872, 0.01555, 0.015662, 0.015619, 0.015507", \
            "0.017764, 0.016241, 0.016237, 0.015782, 0.015807, 0.015708, 0.01553" \
          );
        }
      }
    }
  }
}
