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
      value : 462.45;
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
      value : 526.1;
      when : "!CLK&A0&A1&PRE_N&!CLR";
    }
    leakage_power () {
      value : 526.1;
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
            "0.15877, 0.21687, 0.25667, 0.32229, 0.4319, 0.6144, 0.91814", \
            "0.195, 0.25425, 0.29429, 0.36016, 0.4698, 0.65228, 0.95598", \
            "0.21883, 0.2789, 0.31902, 0.38482, 0.49452, 0.67707, 0.98093", \
            "0.25315, 0.31421, 0.35467, 0.42069, 0.53055, 0.71304, 1.0169", \
            "0.30234, 0.36447, 0.4053, 0.47151, 0.58158, 0.76442, 1.068", \
            "0.38091, 0.4451, 0.48628, 0.55282, 0.66275, 0.84552, 1.1491", \
            "0.50661, 0.57705, 0.61986, 0.68765, 0.79866, 0.98129, 1.2848" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10378, 0.18458, 0.2383, 0.32794, 0.48079, 0.73684, 1.1712", \
            "0.10526, 0.18488, 0.23826, 0.32789, 0.48046, 0.73871, 1.1719", \
            "0.10621, 0.18537, 0.23864, 0.32812, 0.48008, 0.73791, 1.1726", \
            "0.10768, 0.18585, 0.23911, 0.32853, 0.48051, 0.73842, 1.1691", \
            "0.11073, 0.1867, 0.23944, 0.32852, 0.48046, 0.73683, 1.1672", \
            "0.12095, 0.19164, 0.24195, 0.32888, 0.4794, 0.73821, 1.1689", \
            "0.14384, 0.20674, 0.25425, 0.33707, 0.48321, 0.73503, 1.1668" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15637, 0.32083, 0.43085, 0.61307, 0.90506, 1.4009, 2.2153", \
            "0.20689, 0.38121, 0.49878, 0.6901, 1.0039, 1.5244, 2.3855", \
            "0.2507, 0.42735, 0.54668, 0.74059, 1.0594, 1.5842, 2.4573", \
            "0.32751, 0.51169, 0.63177, 0.826, 1.1473, 1.674, 2.5454", \
            "0.45583, 0.66024, 0.78699, 0.98509, 1.3049, 1.8276, 2.6902", \
            "0.66869, 0.91179, 1.0583, 1.2778, 1.6179, 2.1506, 3.0083", \
            "1.0258, 1.3336, 1.5081, 1.775, 2.1696, 2.7618, 3.6654" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2309, 0.43298, 0.57216, 0.80178, 1.1766, 1.8196, 2.874", \
            "0.252, 0.463, 0.61056, 0.85283, 1.2568, 1.9287, 3.0427", \
            "0.27078, 0.47556, 0.62254, 0.86819, 1.2765, 1.9558, 3.0854", \
            "0.31083, 0.50275, 0.64298, 0.88324, 1.2904, 1.9715, 3.1013", \
            "0.38607, 0.56871, 0.70087, 0.92295, 1.309, 1.973, 3.0876", \
            "0.51818, 0.7079, 0.83789, 1.0509, 1.415, 2.0391, 3.1141", \
            "0.72887, 0.95677, 1.0957, 1.3197, 1.6837, 2.2888, 3.3119" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021867, 0.021692, 0.021797, 0.022172, 0.023021, 0.024647, 0.027089", \
            "0.020264, 0.020335, 0.020382, 0.020841, 0.021742, 0.023317, 0.025798", \
            "0.019854, 0.020055, 0.020086, 0.020539, 0.021395, 0.022901, 0.025477", \
            "0.019665, 0.02007, 0.020022, 0.020583, 0.021436, 0.022853, 0.025399", \
            "0.020095, 0.02069, 0.020407, 0.021189, 0.022033, 0.023432, 0.026227", \
            "0.021616, 0.022612, 0.021941, 0.022864, 0.023734, 0.025126, 0.028518", \
            "0.024991, 0.02625, 0.025723, 0.026714, 0.02758, 0.029017, 0.032318" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019847, 0.023811, 0.026232, 0.030362, 0.0362, 0.046985, 0.063683", \
            "0.019749, 0.023759, 0.026487, 0.030606, 0.037091, 0.048182, 0.06563", \
            "0.020424, 0.024133, 0.026902, 0.031027, 0.037669, 0.048559, 0.066631", \
            "0.022154, 0.025453, 0.028019, 0.03193, 0.038611, 0.049444, 0.066754", \
            "0.025612, 0.028477, 0.030972, 0.034413, 0.040389, 0.050994, 0.067927", \
            "0.031618, 0.034306, 0.037017, 0.040067, 0.045553, 0.055539, 0.071687", \
            "0.041556, 0.045057, 0.047677, 0.051121, 0.056555, 0.066378, 0.081518" \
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
            "0.22074, 0.44125, 0.59268, 0.84198, 1.257, 1.947, 3.095", \
            "0.27435, 0.49018, 0.64014, 0.88821, 1.3025, 1.9915, 3.1386", \
            "0.33538, 0.54595, 0.69343, 0.93881, 1.3495, 2.0367, 3.1848", \
            "0.45938, 0.66657, 0.81034, 1.0502, 1.4553, 2.1366, 3.2781", \
            "0.69666, 0.9127, 1.0564, 1.2913, 1.6861, 2.3515, 3.4783", \
            "1.1427, 1.3831, 1.5368, 1.7795, 2.1737, 2.8245, 3.9224", \
            "1.9828, 2.2667, 2.4417, 2.7118, 3.1344, 3.8012, 4.8819" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34474, 0.60484, 0.78284, 1.0748, 1.5601, 2.3584, 3.6757", \
            "0.35394, 0.6067, 0.78364, 1.0754, 1.5594, 2.3574, 3.676", \
            "0.37516, 0.61711, 0.78907, 1.0774, 1.5604, 2.3533, 3.677", \
            "0.42943, 0.65527, 0.81913, 1.0951, 1.5688, 2.3586, 3.6779", \
            "0.54178, 0.75771, 0.91027, 1.168, 1.6164, 2.3852, 3.6858", \
            "0.74768, 0.97275, 1.1224, 1.3693, 1.7855, 2.5044, 3.7513", \
            "1.1025, 1.3621, 1.5263, 1.7824, 2.1979, 2.8804, 4.042" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053361, 0.072224, 0.084929, 0.10551, 0.13897, 0.19456, 0.28629", \
            "0.055131, 0.073011, 0.085504, 0.10597, 0.13927, 0.19469, 0.28637", \
            "0.057966, 0.07493, 0.08694, 0.10702, 0.13984, 0.19504, 0.28667", \
            "0.064511, 0.080345, 0.09172, 0.11059, 0.14253, 0.19695, 0.28785", \
            "0.07788, 0.092995, 0.10352, 0.12111, 0.15118, 0.20318, 0.29186", \
            "0.10307, 0.11898, 0.12927, 0.14618, 0.17418, 0.2223, 0.30626", \
            "0.14917, 0.16781, 0.17924, 0.19676, 0.22478, 0.27037, 0.34766" \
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
            "0.10782, 0.21265, 0.28296, 0.39854, 0.58622, 0.89349, 1.3999", \
            "0.15471, 0.25992, 0.33088, 0.44582, 0.6338, 0.94015, 1.4451", \
            "0.19882, 0.30745, 0.37856, 0.49348, 0.68186, 0.98836, 1.4909", \
            "0.27735, 0.3973, 0.47186, 0.58884, 0.77752, 1.0849, 1.5874", \
            "0.41282, 0.5545, 0.63934, 0.76712, 0.96483, 1.276, 1.779", \
            "0.64748, 0.82145, 0.92359, 1.075, 1.3001, 1.6373, 2.1575", \
            "1.0421, 1.275, 1.4031, 1.5877, 1.8662, 2.2656, 2.8501" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15187, 0.27858, 0.35867, 0.48653, 0.69091, 1.0274, 1.5801", \
            "0.16251, 0.28306, 0.36298, 0.48966, 0.69523, 1.0288, 1.5797", \
            "0.18284, 0.29488, 0.371, 0.49458, 0.69863, 1.0323, 1.58", \
            "0.22706, 0.33011, 0.4007, 0.51634, 0.71146, 1.0396, 1.5866", \
            "0.3057, 0.40657, 0.47286, 0.58131, 0.76322, 1.0731, 1.6041", \
            "0.43737, 0.54251, 0.60959, 0.71903, 0.89381, 1.1861, 1.6847", \
            "0.62382, 0.76436, 0.84364, 0.956, 1.1451, 1.4386, 1.9211" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033493, 0.037742, 0.04027, 0.044649, 0.051192, 0.061806, 0.079475", \
            "0.034068, 0.038206, 0.040906, 0.045067, 0.051719, 0.062174, 0.079536", \
            "0.035105, 0.038972, 0.04152, 0.045684, 0.052365, 0.062841, 0.080013", \
            "0.037328, 0.040975, 0.043402, 0.047275, 0.053634, 0.064187, 0.080966", \
            "0.041509, 0.045056, 0.047501, 0.051167, 0.057186, 0.067113, 0.083463", \
            "0.049197, 0.052905, 0.055196, 0.05892, 0.064862, 0.074352, 0.089913", \
            "0.061534, 0.066766, 0.069359, 0.07292, 0.0794, 0.089191, 0.10458" \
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
            "0.20728, 0.25243, 0.27575, 0.31122, 0.36808, 0.46171, 0.61574", \
            "0.24399, 0.28901, 0.31242, 0.34786, 0.40479, 0.49855, 0.65272", \
            "0.26775, 0.31292, 0.33631, 0.37171, 0.42857, 0.5217, 0.67724", \
            "0.30224, 0.34726, 0.37068, 0.40619, 0.463, 0.55623, 0.71078", \
            "0.35154, 0.39648, 0.4198, 0.45515, 0.51217, 0.60524, 0.76007", \
            "0.4318, 0.47714, 0.5005, 0.53592, 0.59289, 0.68575, 0.84097", \
            "0.56085, 0.60761, 0.63132, 0.667, 0.72406, 0.81717, 0.97123" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033084, 0.069136, 0.093379, 0.13509, 0.20739, 0.33166, 0.53962", \
            "0.032038, 0.069065, 0.093331, 0.13509, 0.20753, 0.33147, 0.54019", \
            "0.032021, 0.06902, 0.093328, 0.13488, 0.20766, 0.33124, 0.53985", \
            "0.033029, 0.069136, 0.093381, 0.135, 0.20775, 0.33132, 0.53953", \
            "0.03324, 0.069084, 0.09326, 0.135, 0.20781, 0.33222, 0.53981", \
            "0.034588, 0.069549, 0.093497, 0.13512, 0.2075, 0.33147, 0.53992", \
            "0.036995, 0.071277, 0.095227, 0.13598, 0.20803, 0.33167, 0.53958" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21912, 0.28451, 0.31418, 0.35562, 0.41702, 0.51248, 0.66645", \
            "0.27147, 0.33808, 0.36836, 0.41052, 0.47265, 0.56849, 0.72285", \
            "0.31598, 0.38312, 0.41353, 0.45586, 0.51809, 0.61415, 0.76869", \
            "0.39435, 0.46302, 0.49385, 0.53656, 0.59907, 0.69504, 0.84897", \
            "0.52545, 0.59775, 0.6293, 0.67283, 0.7359, 0.83202, 0.98634", \
            "0.74237, 0.82312, 0.85658, 0.90159, 0.96581, 1.0629, 1.2171", \
            "1.1055, 1.1951, 1.2315, 1.281, 1.3481, 1.4463, 1.6013" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060566, 0.10131, 0.12626, 0.16745, 0.24011, 0.36641, 0.58122", \
            "0.061622, 0.10426, 0.12928, 0.1705, 0.24279, 0.3684, 0.58366", \
            "0.063201, 0.10551, 0.12958, 0.17147, 0.2428, 0.36651, 0.58561", \
            "0.066832, 0.1088, 0.13249, 0.17333, 0.2434, 0.36673, 0.58483", \
            "0.074511, 0.11498, 0.13764, 0.17704, 0.24649, 0.36914, 0.58174", \
            "0.084569, 0.12552, 0.1473, 0.18605, 0.25365, 0.37643, 0.58576", \
            "0.099053, 0.14167, 0.16324, 0.19861, 0.26462, 0.38089, 0.59016" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023307, 0.023962, 0.024199, 0.024472, 0.024686, 0.024901, 0.025069", \
            "0.021704, 0.022406, 0.022588, 0.022907, 0.023083, 0.023326, 0.023484", \
            "0.021294, 0.022034, 0.022147, 0.022495, 0.022629, 0.0229, 0.023036", \
            "0.021105, 0.021945, 0.021924, 0.022345, 0.022385, 0.022715, 0.022797", \
            "0.021535, 0.022544, 0.022252, 0.022837, 0.02268, 0.023113, 0.023105", \
            "0.023056, 0.024325, 0.023625, 0.024437, 0.023992, 0.024597, 0.024468", \
            "0.026431, 0.027539, 0.026813, 0.02761, 0.027153, 0.027767, 0.027647" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018407, 0.0182, 0.01827, 0.018406, 0.018552, 0.018676, 0.0187", \
            "0.018309, 0.017892, 0.017912, 0.018051, 0.018224, 0.018306, 0.018323", \
            "0.018984, 0.018436, 0.018412, 0.01855, 0.018728, 0.018757, 0.018782", \
            "0.020714, 0.019912, 0.019816, 0.019991, 0.020232, 0.02013, 0.020152", \
            "0.024172, 0.022953, 0.022714, 0.022944, 0.023232, 0.022985, 0.022829", \
            "0.030178, 0.028508, 0.028094, 0.028381, 0.028754, 0.028134, 0.02814", \
            "0.040116, 0.038086, 0.037552, 0.037784, 0.038033, 0.037268, 0.037105" \
          );
        }
      }
    }
  }
}
