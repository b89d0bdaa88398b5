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
      value : 3.1928e+06;
      when : "!CLK&A0&PRE_N&!CLR";
    }
    leakage_power () {
      value : 3.1928e+06;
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
            "0.11115, 0.14878, 0.17409, 0.21601, 0.28562, 0.40131, 0.59389", \
            "0.13696, 0.17547, 0.20111, 0.24298, 0.31281, 0.42851, 0.62098", \
            "0.15185, 0.19088, 0.21667, 0.25863, 0.32838, 0.44407, 0.63677", \
            "0.17386, 0.21365, 0.23949, 0.28185, 0.35163, 0.46736, 0.65985", \
            "0.21245, 0.25345, 0.2798, 0.322, 0.39203, 0.50768, 0.70029", \
            "0.2768, 0.3216, 0.34913, 0.39258, 0.46317, 0.57932, 0.77187", \
            "0.37918, 0.43055, 0.46043, 0.50687, 0.5812, 0.70119, 0.89605" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072296, 0.12155, 0.15548, 0.21242, 0.31, 0.4753, 0.75282", \
            "0.073459, 0.12196, 0.15586, 0.21277, 0.31049, 0.4774, 0.75627", \
            "0.074041, 0.12244, 0.15616, 0.21302, 0.31035, 0.47777, 0.75337", \
            "0.075404, 0.12276, 0.15621, 0.21329, 0.31033, 0.47488, 0.75271", \
            "0.080833, 0.12478, 0.15732, 0.21299, 0.31029, 0.47497, 0.75312", \
            "0.090968, 0.13353, 0.16445, 0.21827, 0.31212, 0.47522, 0.75193", \
            "0.11345, 0.15271, 0.18292, 0.23697, 0.33293, 0.49346, 0.76143" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12096, 0.23997, 0.31843, 0.44973, 0.6626, 1.0119, 1.5897", \
            "0.16619, 0.28904, 0.37245, 0.50798, 0.73119, 1.0972, 1.6989", \
            "0.20461, 0.32897, 0.41176, 0.54704, 0.77091, 1.1359, 1.7363", \
            "0.27001, 0.40306, 0.48752, 0.62262, 0.84355, 1.2068, 1.8051", \
            "0.37917, 0.5339, 0.62675, 0.77117, 0.99855, 1.3622, 1.9586", \
            "0.56277, 0.74942, 0.85878, 1.0266, 1.28, 1.6682, 2.2785", \
            "0.86854, 1.0961, 1.2321, 1.4393, 1.7384, 2.1854, 2.8584" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17197, 0.31838, 0.4188, 0.58447, 0.85993, 1.3183, 2.0783", \
            "0.18916, 0.33614, 0.44075, 0.61488, 0.90276, 1.3835, 2.1706", \
            "0.20758, 0.34604, 0.44861, 0.61859, 0.90828, 1.3866, 2.1747", \
            "0.24493, 0.37521, 0.46984, 0.63134, 0.91116, 1.3843, 2.1691", \
            "0.31327, 0.44554, 0.53564, 0.68926, 0.95263, 1.4071, 2.1807", \
            "0.42581, 0.57499, 0.66637, 0.82103, 1.079, 1.5115, 2.2533", \
            "0.59505, 0.77419, 0.88484, 1.0568, 1.3221, 1.7557, 2.4764" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025955, 0.02603, 0.026511, 0.027414, 0.029262, 0.032575, 0.038331", \
            "0.024283, 0.024685, 0.025137, 0.026001, 0.027799, 0.031227, 0.037064", \
            "0.024336, 0.024795, 0.025299, 0.026111, 0.027874, 0.031271, 0.0371", \
            "0.025294, 0.025697, 0.026281, 0.026962, 0.028736, 0.032172, 0.037998", \
            "0.028118, 0.028516, 0.029063, 0.029555, 0.031128, 0.034878, 0.040862", \
            "0.033748, 0.034514, 0.035205, 0.035451, 0.036922, 0.04081, 0.04729", \
            "0.14569, 0.057834, 0.049355, 0.047102, 0.048778, 0.053051, 0.059242" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025643, 0.032094, 0.036156, 0.042985, 0.053497, 0.070622, 0.098721", \
            "0.026333, 0.032685, 0.037015, 0.043762, 0.054897, 0.072882, 0.10188", \
            "0.028037, 0.033989, 0.038011, 0.04454, 0.055694, 0.073423, 0.10202", \
            "0.0316, 0.037237, 0.040872, 0.046782, 0.057203, 0.074688, 0.10322", \
            "0.037864, 0.043941, 0.047286, 0.052607, 0.062288, 0.078459, 0.10571", \
            "0.048749, 0.055738, 0.059295, 0.064399, 0.073872, 0.089332, 0.11475", \
            "0.067728, 0.075739, 0.079961, 0.086035, 0.095714, 0.11123, 0.13637" \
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
            "0.13347, 0.26081, 0.3482, 0.49238, 0.7325, 1.1311, 1.7934", \
            "0.18548, 0.3086, 0.39459, 0.53669, 0.77598, 1.1735, 1.8368", \
            "0.24072, 0.362, 0.44627, 0.58666, 0.82279, 1.2179, 1.8798", \
            "0.34637, 0.47178, 0.55571, 0.69336, 0.92515, 1.3146, 1.9704", \
            "0.54394, 0.68174, 0.77063, 0.91189, 1.1422, 1.5247, 2.1686", \
            "0.91169, 1.0724, 1.172, 1.3273, 1.5718, 1.9603, 2.5944", \
            "1.6092, 1.8019, 1.92, 2.1008, 2.376, 2.7998, 3.4617" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20764, 0.36054, 0.465, 0.63765, 0.92354, 1.3983, 2.1759", \
            "0.22281, 0.36625, 0.46861, 0.63841, 0.92512, 1.3983, 2.175", \
            "0.2486, 0.38319, 0.48101, 0.64613, 0.92788, 1.3979, 2.175", \
            "0.30446, 0.43097, 0.52189, 0.67674, 0.94763, 1.408, 2.1792", \
            "0.4102, 0.53705, 0.62471, 0.77021, 1.0198, 1.458, 2.2058", \
            "0.59446, 0.73765, 0.82886, 0.9756, 1.2186, 1.6226, 2.3233", \
            "0.92109, 1.0932, 1.1996, 1.3628, 1.6128, 2.0248, 2.693" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063142, 0.084283, 0.098523, 0.12178, 0.15992, 0.22198, 0.32465", \
            "0.067129, 0.086501, 0.10025, 0.12279, 0.16079, 0.22254, 0.32548", \
            "0.072628, 0.090812, 0.10392, 0.12554, 0.16261, 0.22386, 0.32624", \
            "0.084373, 0.10134, 0.11341, 0.13382, 0.16906, 0.22825, 0.32911", \
            "0.10687, 0.12389, 0.13547, 0.15449, 0.18699, 0.24268, 0.33983", \
            "0.14778, 0.16723, 0.17923, 0.19842, 0.22982, 0.28208, 0.37138", \
            "0.22303, 0.24667, 0.26094, 0.28255, 0.3154, 0.36759, 0.45339" \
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
            "0.076794, 0.14588, 0.19212, 0.26721, 0.3904, 0.59076, 0.92064", \
            "0.12016, 0.19041, 0.23677, 0.31172, 0.43441, 0.63547, 0.96604", \
            "0.1581, 0.23318, 0.28073, 0.35604, 0.47847, 0.67947, 1.0097", \
            "0.22333, 0.30921, 0.36151, 0.44125, 0.5668, 0.76805, 1.0983", \
            "0.33244, 0.43658, 0.49887, 0.59034, 0.72869, 0.94103, 1.2758", \
            "0.5162, 0.64867, 0.72525, 0.83743, 1.0031, 1.2456, 1.6094", \
            "0.83578, 0.99869, 1.0951, 1.2391, 1.4502, 1.7497, 2.1803" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10596, 0.18632, 0.23811, 0.32104, 0.45683, 0.67784, 1.0449", \
            "0.12066, 0.19339, 0.24309, 0.32466, 0.4596, 0.68303, 1.0488", \
            "0.14157, 0.209, 0.25567, 0.33287, 0.46384, 0.68509, 1.0509", \
            "0.18089, 0.24532, 0.28906, 0.36137, 0.48466, 0.6958, 1.0557", \
            "0.24665, 0.31301, 0.35736, 0.42756, 0.54482, 0.74486, 1.0853", \
            "0.34825, 0.42824, 0.47491, 0.54964, 0.66983, 0.86463, 1.1901", \
            "0.50067, 0.60205, 0.66086, 0.74938, 0.88755, 1.0951, 1.4244" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042009, 0.047789, 0.051508, 0.057494, 0.067257, 0.082721, 0.10762", \
            "0.04366, 0.048964, 0.052561, 0.058513, 0.068106, 0.083902, 0.10888", \
            "0.045877, 0.050914, 0.054275, 0.05986, 0.069145, 0.084646, 0.10978", \
            "0.050173, 0.055049, 0.058271, 0.063577, 0.072336, 0.087056, 0.11161", \
            "0.057889, 0.062904, 0.06627, 0.071424, 0.079873, 0.093927, 0.11727", \
            "0.071246, 0.077225, 0.08074, 0.086265, 0.094954, 0.10874, 0.13116", \
            "0.094202, 0.10139, 0.10554, 0.11208, 0.12208, 0.13686, 0.15967" \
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
            "0.14164, 0.17154, 0.18715, 0.21078, 0.24874, 0.31106, 0.41447", \
            "0.16765, 0.19761, 0.21323, 0.23689, 0.27471, 0.33706, 0.43972", \
            "0.18251, 0.2124, 0.22801, 0.25164, 0.28952, 0.35156, 0.45438", \
            "0.20447, 0.23431, 0.24983, 0.27353, 0.31135, 0.37347, 0.47628", \
            "0.24371, 0.27371, 0.28932, 0.31298, 0.35072, 0.41313, 0.51576", \
            "0.30984, 0.34048, 0.35625, 0.38006, 0.41791, 0.47979, 0.58263", \
            "0.41506, 0.44738, 0.46369, 0.48803, 0.52611, 0.5885, 0.69181" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021846, 0.046834, 0.06347, 0.091964, 0.14141, 0.22621, 0.36895", \
            "0.021392, 0.046768, 0.063337, 0.091702, 0.1416, 0.2264, 0.36886", \
            "0.021786, 0.046707, 0.063375, 0.091872, 0.14126, 0.22572, 0.36888", \
            "0.021769, 0.046758, 0.063459, 0.091948, 0.14173, 0.22609, 0.3683", \
            "0.02207, 0.04689, 0.063513, 0.091868, 0.14161, 0.22592, 0.36839", \
            "0.023701, 0.048031, 0.064372, 0.09238, 0.14181, 0.22633, 0.36892", \
            "0.026465, 0.050794, 0.066773, 0.094723, 0.14349, 0.22727, 0.37049" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15742, 0.20059, 0.22067, 0.24855, 0.28919, 0.35112, 0.44976", \
            "0.20351, 0.24687, 0.26709, 0.29525, 0.3363, 0.3985, 0.49715", \
            "0.24205, 0.2859, 0.30622, 0.33447, 0.3755, 0.43761, 0.53616", \
            "0.30864, 0.35369, 0.37435, 0.40292, 0.44414, 0.50651, 0.60501", \
            "0.41944, 0.46846, 0.49008, 0.51937, 0.56135, 0.62414, 0.7228", \
            "0.60473, 0.65699, 0.68033, 0.71169, 0.75488, 0.81823, 0.91714", \
            "0.913, 0.97102, 0.99667, 1.0269, 1.0748, 1.1392, 1.2387" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042686, 0.06978, 0.08627, 0.1131, 0.15947, 0.2392, 0.37739", \
            "0.042355, 0.071063, 0.087545, 0.11422, 0.1608, 0.23932, 0.37665", \
            "0.04336, 0.072201, 0.088322, 0.11517, 0.16045, 0.24057, 0.3778", \
            "0.047795, 0.075075, 0.090818, 0.11693, 0.16221, 0.23999, 0.37583", \
            "0.05342, 0.080233, 0.095909, 0.12104, 0.16598, 0.24276, 0.37713", \
            "0.061926, 0.088328, 0.10366, 0.12891, 0.17165, 0.24707, 0.38029", \
            "0.068129, 0.097284, 0.11314, 0.13845, 0.17957, 0.25401, 0.38306" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027697, 0.028239, 0.028612, 0.028821, 0.029099, 0.029362, 0.029583", \
            "0.026026, 0.02646, 0.026875, 0.027137, 0.02745, 0.027669, 0.027971", \
            "0.026078, 0.026389, 0.026899, 0.027112, 0.02743, 0.027605, 0.027963", \
            "0.027037, 0.027102, 0.027804, 0.027922, 0.02825, 0.028338, 0.028808", \
            "0.02986, 0.029439, 0.030527, 0.030453, 0.030809, 0.030757, 0.031471", \
            "0.03549, 0.034261, 0.035923, 0.03558, 0.036004, 0.035746, 0.036883", \
            "0.14743, 0.16185, 0.17361, 0.18637, 0.21265, 0.25263, 0.32215" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239, 0.022742, 0.02261, 0.022597, 0.022625, 0.022721, 0.02277", \
            "0.024591, 0.023292, 0.023089, 0.022924, 0.022902, 0.023022, 0.023101", \
            "0.026295, 0.024947, 0.024698, 0.024431, 0.024333, 0.02444, 0.024515", \
            "0.029858, 0.028431, 0.028052, 0.027546, 0.027339, 0.027548, 0.027649", \
            "0.036121, 0.034769, 0.034244, 0.033326, 0.032819, 0.033098, 0.033335", \
            "0.047006, 0.045484, 0.044922, 0.043534, 0.042657, 0.042975, 0.043123", \
            "0.065986, 0.06405, 0.063383, 0.061516, 0.060699, 0.060774, 0.060667" \
          );
        }
      }
    }
  }
}
