library (fs_bit2_typ_1p20V_25C) {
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
  operating_conditions (fs_bit2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_bit2_typ_1p20V_25C;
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (fs_bit2) {
    area : 217.73;
    cell_footprint : "fs_bit2";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 5.6029e+07;
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&!A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 530.46;
      when : "!CLK&A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 526.11;
      when : "!CLK&A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 526.11;
      when : "!CLK&A0&A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&A1&!IQ)|(!(A0&A1)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.014973;
      rise_capacitance : 0.014954;
      fall_capacitance : 0.014992;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0043735;
      rise_capacitance : 0.0044103;
      fall_capacitance : 0.0043367;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0042626;
      rise_capacitance : 0.0042993;
      fall_capacitance : 0.004226;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0057104;
      rise_capacitance : 0.0057105;
      fall_capacitance : 0.0057103;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.005707;
      rise_capacitance : 0.005706;
      fall_capacitance : 0.005708;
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
            "0.1589, 0.21688, 0.25667, 0.3223, 0.43189, 0.61451, 0.91825", \
            "0.19501, 0.25425, 0.29429, 0.3602, 0.46978, 0.6523, 0.95611", \
            "0.21885, 0.2789, 0.31902, 0.38482, 0.49452, 0.6772, 0.98091", \
            "0.25321, 0.31421, 0.35467, 0.42069, 0.5305, 0.71304, 1.0169", \
            "0.30234, 0.36447, 0.4053, 0.47151, 0.58158, 0.76443, 1.068", \
            "0.38111, 0.4451, 0.48628, 0.55287, 0.66285, 0.84555, 1.1491", \
            "0.50588, 0.57705, 0.61986, 0.68765, 0.79869, 0.98128, 1.2847" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10419, 0.18451, 0.2382, 0.32788, 0.48015, 0.7386, 1.1711", \
            "0.1053, 0.18487, 0.23828, 0.3279, 0.48004, 0.73855, 1.1696", \
            "0.10623, 0.18537, 0.23862, 0.32815, 0.48011, 0.73951, 1.1704", \
            "0.10779, 0.18584, 0.23914, 0.32854, 0.48051, 0.73944, 1.1668", \
            "0.1106, 0.18671, 0.23947, 0.32852, 0.48048, 0.73651, 1.1672", \
            "0.12238, 0.19164, 0.24196, 0.32897, 0.47943, 0.73837, 1.1678", \
            "0.14489, 0.20675, 0.25428, 0.33696, 0.48348, 0.7349, 1.1669" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15645, 0.32096, 0.43081, 0.61296, 0.90531, 1.4009, 2.2152", \
            "0.20689, 0.38125, 0.49884, 0.6901, 1.0039, 1.5245, 2.3854", \
            "0.25069, 0.42737, 0.54671, 0.7407, 1.0597, 1.5842, 2.4572", \
            "0.3275, 0.51171, 0.63179, 0.826, 1.1475, 1.674, 2.5453", \
            "0.45572, 0.66025, 0.78697, 0.98509, 1.3049, 1.8276, 2.6899", \
            "0.66704, 0.91178, 1.0584, 1.2779, 1.6179, 2.1506, 3.0083", \
            "1.0224, 1.3338, 1.5082, 1.7751, 2.1697, 2.7618, 3.6654" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2314, 0.43309, 0.57129, 0.8019, 1.1777, 1.8192, 2.8718", \
            "0.25221, 0.46273, 0.60922, 0.85322, 1.2575, 1.9279, 3.041", \
            "0.27099, 0.47574, 0.62343, 0.86848, 1.2781, 1.9537, 3.0869", \
            "0.31083, 0.50277, 0.643, 0.88188, 1.2916, 1.9713, 3.1027", \
            "0.38614, 0.5687, 0.70065, 0.92306, 1.3094, 1.9732, 3.0875", \
            "0.51685, 0.7078, 0.83758, 1.0532, 1.4151, 2.0388, 3.1144", \
            "0.726, 0.9574, 1.0949, 1.3196, 1.6823, 2.2888, 3.3119" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021887, 0.021691, 0.021769, 0.022177, 0.02301, 0.024658, 0.02711", \
            "0.020256, 0.020325, 0.020382, 0.020849, 0.021731, 0.023335, 0.025825", \
            "0.019842, 0.020055, 0.020086, 0.020539, 0.021392, 0.022908, 0.025519", \
            "0.019651, 0.020071, 0.020021, 0.020585, 0.02143, 0.022912, 0.025414", \
            "0.020056, 0.02069, 0.020409, 0.021194, 0.022043, 0.023426, 0.026317", \
            "0.021526, 0.022612, 0.021943, 0.022861, 0.02374, 0.025138, 0.028544", \
            "0.024942, 0.026251, 0.025723, 0.026718, 0.027576, 0.029022, 0.032315" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019866, 0.023836, 0.026227, 0.030359, 0.0362, 0.047004, 0.063682", \
            "0.019689, 0.023805, 0.026393, 0.030609, 0.03711, 0.048179, 0.06558", \
            "0.020316, 0.024286, 0.026802, 0.031031, 0.037671, 0.048552, 0.066572", \
            "0.021952, 0.025645, 0.027831, 0.03193, 0.038518, 0.049442, 0.06659", \
            "0.025217, 0.028849, 0.030599, 0.034416, 0.040389, 0.050948, 0.067943", \
            "0.030847, 0.03494, 0.036384, 0.040073, 0.045562, 0.05544, 0.071059", \
            "0.040721, 0.045708, 0.047047, 0.051123, 0.056547, 0.066277, 0.080882" \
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
            "0.21994, 0.44125, 0.5926, 0.84167, 1.2567, 1.9461, 3.095", \
            "0.27435, 0.49018, 0.64002, 0.88808, 1.3016, 1.989, 3.1373", \
            "0.33538, 0.54595, 0.69337, 0.9385, 1.3486, 2.0363, 3.1848", \
            "0.45948, 0.66657, 0.81034, 1.0502, 1.4549, 2.1358, 3.2769", \
            "0.69666, 0.9127, 1.0564, 1.2913, 1.6861, 2.3497, 3.4777", \
            "1.1412, 1.3831, 1.5371, 1.7791, 2.1737, 2.8245, 3.922", \
            "1.9835, 2.2667, 2.4413, 2.7097, 3.131, 3.8013, 4.8819" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34404, 0.60474, 0.78274, 1.0742, 1.5575, 2.3584, 3.6769", \
            "0.35378, 0.60656, 0.7835, 1.0748, 1.5601, 2.3563, 3.6773", \
            "0.37516, 0.61699, 0.78934, 1.0761, 1.5573, 2.3576, 3.6792", \
            "0.42931, 0.65529, 0.81914, 1.0958, 1.5673, 2.3585, 3.6794", \
            "0.54172, 0.7576, 0.91019, 1.168, 1.619, 2.3824, 3.6855", \
            "0.74453, 0.97285, 1.1224, 1.368, 1.7853, 2.5053, 3.7519", \
            "1.103, 1.3617, 1.5259, 1.7797, 2.1948, 2.8791, 4.042" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053358, 0.072206, 0.084896, 0.10544, 0.13883, 0.19454, 0.28624", \
            "0.055088, 0.072986, 0.085468, 0.10597, 0.13926, 0.19428, 0.2862", \
            "0.057961, 0.074932, 0.08693, 0.10694, 0.13943, 0.19496, 0.28674", \
            "0.064488, 0.080347, 0.091729, 0.11059, 0.14247, 0.19678, 0.28769", \
            "0.077862, 0.092981, 0.1035, 0.12111, 0.15119, 0.20275, 0.29178", \
            "0.10292, 0.11898, 0.12929, 0.14612, 0.17414, 0.22238, 0.30616", \
            "0.1492, 0.16776, 0.17917, 0.1963, 0.22417, 0.27039, 0.34766" \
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
            "0.1078, 0.21267, 0.28293, 0.39854, 0.58618, 0.89342, 1.4006", \
            "0.15471, 0.25992, 0.33087, 0.44578, 0.63379, 0.94006, 1.4456", \
            "0.19882, 0.30745, 0.37856, 0.49348, 0.68182, 0.98837, 1.4923", \
            "0.27732, 0.3973, 0.47186, 0.58884, 0.77752, 1.0849, 1.5877", \
            "0.41275, 0.5545, 0.63933, 0.7671, 0.96483, 1.276, 1.779", \
            "0.64706, 0.82119, 0.92359, 1.075, 1.3002, 1.6373, 2.1575", \
            "1.042, 1.2748, 1.4031, 1.5877, 1.8662, 2.2659, 2.8501" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15188, 0.27863, 0.35894, 0.48653, 0.69102, 1.0269, 1.5799", \
            "0.16251, 0.28307, 0.36302, 0.48977, 0.69513, 1.0289, 1.5778", \
            "0.18286, 0.29484, 0.37103, 0.49464, 0.69865, 1.0323, 1.5814", \
            "0.22701, 0.33007, 0.40072, 0.51632, 0.7113, 1.0397, 1.5856", \
            "0.30566, 0.40657, 0.47282, 0.5813, 0.7632, 1.0731, 1.6045", \
            "0.43667, 0.54263, 0.6096, 0.71907, 0.89387, 1.1861, 1.6847", \
            "0.62365, 0.76439, 0.84366, 0.95599, 1.1452, 1.4389, 1.9215" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033489, 0.037753, 0.040451, 0.044635, 0.051253, 0.061805, 0.0796", \
            "0.034068, 0.038212, 0.040913, 0.045073, 0.051725, 0.062156, 0.07958", \
            "0.035108, 0.038972, 0.04152, 0.045657, 0.052399, 0.062856, 0.080423", \
            "0.03731, 0.040972, 0.043407, 0.047274, 0.053635, 0.064196, 0.081001", \
            "0.04152, 0.045055, 0.047492, 0.051163, 0.057192, 0.067112, 0.083462", \
            "0.04912, 0.052925, 0.055195, 0.058932, 0.064879, 0.074359, 0.089907", \
            "0.061516, 0.066755, 0.069363, 0.072922, 0.079403, 0.089235, 0.10458" \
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
            "0.20755, 0.25251, 0.27581, 0.31121, 0.36809, 0.46176, 0.61678", \
            "0.24399, 0.289, 0.3124, 0.34786, 0.40475, 0.49852, 0.65372", \
            "0.26777, 0.31292, 0.3363, 0.37171, 0.42852, 0.52171, 0.67693", \
            "0.30224, 0.34725, 0.3707, 0.40615, 0.463, 0.55629, 0.71075", \
            "0.35171, 0.39657, 0.41988, 0.45522, 0.51223, 0.60534, 0.76015", \
            "0.43213, 0.47729, 0.50072, 0.53632, 0.59328, 0.68613, 0.84129", \
            "0.56024, 0.60705, 0.63075, 0.66646, 0.72326, 0.81675, 0.97062" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032472, 0.069065, 0.093423, 0.13511, 0.20736, 0.33148, 0.54064", \
            "0.031982, 0.069065, 0.093331, 0.13509, 0.20753, 0.33145, 0.54052", \
            "0.032, 0.069021, 0.093326, 0.1349, 0.2076, 0.33127, 0.54006", \
            "0.032788, 0.069095, 0.093344, 0.13504, 0.20778, 0.33136, 0.53984", \
            "0.032737, 0.069082, 0.093309, 0.13508, 0.20783, 0.33222, 0.53985", \
            "0.034326, 0.069546, 0.093512, 0.13512, 0.20751, 0.33151, 0.54026", \
            "0.036981, 0.071329, 0.095224, 0.13607, 0.2081, 0.33172, 0.54008" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21934, 0.28451, 0.31418, 0.35562, 0.41702, 0.51248, 0.66645", \
            "0.27146, 0.33808, 0.36836, 0.41052, 0.47265, 0.56849, 0.72285", \
            "0.31597, 0.38312, 0.41353, 0.45586, 0.51809, 0.61415, 0.76869", \
            "0.39422, 0.46302, 0.49385, 0.53656, 0.59907, 0.69504, 0.84897", \
            "0.52555, 0.59775, 0.6293, 0.67283, 0.7359, 0.83202, 0.98634", \
            "0.741, 0.82312, 0.85658, 0.90159, 0.96581, 1.0629, 1.2171", \
            "1.1024, 1.1951, 1.2315, 1.281, 1.3481, 1.4463, 1.6013" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060299, 0.10131, 0.12626, 0.16745, 0.24011, 0.36641, 0.58122", \
            "0.061619, 0.10426, 0.12928, 0.1705, 0.24279, 0.3684, 0.58366", \
            "0.063214, 0.10551, 0.12958, 0.17147, 0.2428, 0.36651, 0.58561", \
            "0.066642, 0.1088, 0.13249, 0.17333, 0.2434, 0.36673, 0.58483", \
            "0.074601, 0.11498, 0.13764, 0.17704, 0.24649, 0.36914, 0.58174", \
            "0.084413, 0.12552, 0.1473, 0.18605, 0.25365, 0.37643, 0.58576", \
            "0.10084, 0.14167, 0.16324, 0.19861, 0.26462, 0.38089, 0.59016" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023327, 0.023955, 0.024217, 0.024462, 0.024704, 0.024903, 0.02507", \
            "0.021696, 0.022346, 0.022651, 0.022887, 0.023155, 0.023326, 0.023484", \
            "0.021282, 0.021926, 0.02226, 0.022461, 0.022758, 0.022899, 0.023032", \
            "0.021091, 0.021748, 0.022134, 0.022284, 0.022632, 0.022711, 0.022792", \
            "0.021496, 0.022145, 0.022671, 0.022713, 0.023156, 0.023107, 0.023099", \
            "0.022966, 0.023628, 0.024349, 0.02424, 0.024826, 0.024597, 0.024467", \
            "0.026382, 0.026913, 0.027587, 0.027437, 0.028026, 0.027814, 0.027695" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018426, 0.0182, 0.01827, 0.018406, 0.018552, 0.018676, 0.0187", \
            "0.018249, 0.017893, 0.017914, 0.018051, 0.018224, 0.018306, 0.018323", \
            "0.018876, 0.018436, 0.018411, 0.01855, 0.018728, 0.018757, 0.018782", \
            "0.020512, 0.019912, 0.019816, 0.019991, 0.020232, 0.02013, 0.020152", \
            "0.023777, 0.022953, 0.022714, 0.022944, 0.023232, 0.022985, 0.022829", \
            "0.029407, 0.028508, 0.028094, 0.028381, 0.028754, 0.028134, 0.02814", \
            "0.039281, 0.038086, 0.037551, 0.037784, 0.038033, 0.037268, 0.037105" \
          );
        }
      }
    }
  }
}
