library (fs_bit3_typ_1p20V_25C) {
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
  operating_conditions (fs_bit3_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_bit3_typ_1p20V_25C;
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
  cell (fs_bit3) {
    area : 217.73;
    cell_footprint : "fs_bit3";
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
      value : 485.7;
      when : "!CLK&!A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&!A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 458.56;
      when : "!CLK&A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 448.12;
      when : "!CLK&A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 454.2;
      when : "!CLK&A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&!A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&!A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&!A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&!A2&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&A2&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&A2&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&A2&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&A2&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&A1&A2&!IQ)|(!(A0&A1&A2)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.013934;
      rise_capacitance : 0.013731;
      fall_capacitance : 0.014136;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.004385;
      rise_capacitance : 0.004419;
      fall_capacitance : 0.0043509;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0047345;
      rise_capacitance : 0.0047687;
      fall_capacitance : 0.0047003;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0043701;
      rise_capacitance : 0.0044042;
      fall_capacitance : 0.0043359;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0058309;
      rise_capacitance : 0.005831;
      fall_capacitance : 0.0058308;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.005829;
      rise_capacitance : 0.005828;
      fall_capacitance : 0.0058299;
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
            "0.15903, 0.2171, 0.25687, 0.32251, 0.43207, 0.61468, 0.91835", \
            "0.19522, 0.25443, 0.29446, 0.36038, 0.46995, 0.65246, 0.95628", \
            "0.21906, 0.27907, 0.31919, 0.385, 0.49468, 0.67734, 0.98114", \
            "0.25342, 0.31439, 0.35487, 0.42088, 0.53075, 0.71319, 1.0171", \
            "0.30257, 0.36466, 0.40549, 0.4717, 0.58175, 0.76459, 1.0682", \
            "0.38137, 0.44532, 0.48648, 0.55307, 0.66305, 0.84573, 1.1493", \
            "0.50619, 0.57728, 0.62007, 0.68786, 0.79889, 0.98149, 1.285" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10415, 0.18479, 0.23855, 0.32817, 0.48019, 0.739, 1.1709", \
            "0.10547, 0.18515, 0.23856, 0.32821, 0.48042, 0.73648, 1.1722", \
            "0.10639, 0.18565, 0.23895, 0.32841, 0.48063, 0.74034, 1.1739", \
            "0.10792, 0.18614, 0.23957, 0.32873, 0.4808, 0.73856, 1.1694", \
            "0.11067, 0.187, 0.23975, 0.32885, 0.48072, 0.73684, 1.1675", \
            "0.12256, 0.19192, 0.24222, 0.32925, 0.4797, 0.73865, 1.1682", \
            "0.14498, 0.20702, 0.25452, 0.33729, 0.48351, 0.73515, 1.1672" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15707, 0.32158, 0.43149, 0.61358, 0.90596, 1.4018, 2.2161", \
            "0.20753, 0.38181, 0.49936, 0.69058, 1.0044, 1.525, 2.3858", \
            "0.25135, 0.42794, 0.54724, 0.74114, 1.0601, 1.5847, 2.4575", \
            "0.32823, 0.5123, 0.63235, 0.82652, 1.1479, 1.6745, 2.5457", \
            "0.45656, 0.66093, 0.78764, 0.98573, 1.3055, 1.8282, 2.6905", \
            "0.66809, 0.9126, 1.0591, 1.2786, 1.6185, 2.1512, 3.0089", \
            "1.0235, 1.3348, 1.5091, 1.7758, 2.1704, 2.7625, 3.666" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23224, 0.43329, 0.57186, 0.80214, 1.1795, 1.8194, 2.873", \
            "0.25296, 0.4635, 0.61113, 0.85474, 1.2574, 1.9291, 3.0426", \
            "0.27174, 0.47642, 0.62394, 0.8686, 1.2791, 1.9573, 3.0878", \
            "0.31156, 0.50348, 0.64372, 0.88258, 1.2932, 1.972, 3.1032", \
            "0.3868, 0.56939, 0.70117, 0.92387, 1.3102, 1.9701, 3.0884", \
            "0.51773, 0.70859, 0.83844, 1.054, 1.4158, 2.0401, 3.1153", \
            "0.7267, 0.95738, 1.0955, 1.3205, 1.6831, 2.2896, 3.3128" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221, 0.02189, 0.021979, 0.022381, 0.023225, 0.024863, 0.027272", \
            "0.020474, 0.020454, 0.020576, 0.021022, 0.021924, 0.023537, 0.025994", \
            "0.02007, 0.02012, 0.020267, 0.020696, 0.021596, 0.023134, 0.025655", \
            "0.019908, 0.020024, 0.020201, 0.02071, 0.02164, 0.023099, 0.02559", \
            "0.020379, 0.020421, 0.020567, 0.021264, 0.022291, 0.023746, 0.026522", \
            "0.021951, 0.022015, 0.022085, 0.022859, 0.023994, 0.025555, 0.028771", \
            "0.025363, 0.025651, 0.025864, 0.026711, 0.02783, 0.029437, 0.032543" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020098, 0.024029, 0.026432, 0.030566, 0.036405, 0.04718, 0.063886", \
            "0.01993, 0.023929, 0.026566, 0.030841, 0.037282, 0.048356, 0.06579", \
            "0.020586, 0.024321, 0.026982, 0.031257, 0.037872, 0.048722, 0.066807", \
            "0.022289, 0.025599, 0.027993, 0.03218, 0.038742, 0.049591, 0.066906", \
            "0.025708, 0.028595, 0.030753, 0.034739, 0.040669, 0.051102, 0.068401", \
            "0.03157, 0.034378, 0.036519, 0.040507, 0.045922, 0.055637, 0.071747", \
            "0.041421, 0.045139, 0.047182, 0.051555, 0.056906, 0.066472, 0.081569" \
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
            "0.22084, 0.44206, 0.5934, 0.84248, 1.2574, 1.9469, 3.0955", \
            "0.27513, 0.49099, 0.6408, 0.88889, 1.3024, 1.9899, 3.1388", \
            "0.33614, 0.54672, 0.69414, 0.93905, 1.3492, 2.0375, 3.1838", \
            "0.46024, 0.66732, 0.81109, 1.0507, 1.4559, 2.1368, 3.2779", \
            "0.69747, 0.91346, 1.0571, 1.292, 1.6868, 2.3505, 3.4785", \
            "1.1421, 1.3839, 1.5378, 1.7799, 2.1744, 2.8252, 3.9228", \
            "1.9847, 2.2676, 2.4422, 2.7106, 3.1336, 3.8021, 4.8826" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34503, 0.60566, 0.78352, 1.0748, 1.5562, 2.3578, 3.6801", \
            "0.35467, 0.6075, 0.78426, 1.0761, 1.5606, 2.3565, 3.6801", \
            "0.37602, 0.61803, 0.7905, 1.0768, 1.5578, 2.3572, 3.6761", \
            "0.43011, 0.65612, 0.81995, 1.0961, 1.571, 2.3613, 3.6802", \
            "0.5425, 0.75838, 0.91106, 1.1688, 1.6197, 2.3828, 3.6857", \
            "0.7454, 0.97359, 1.1231, 1.3689, 1.786, 2.5062, 3.7524", \
            "1.1043, 1.3626, 1.5269, 1.781, 2.1972, 2.8795, 4.0428" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053613, 0.072461, 0.085157, 0.1057, 0.1391, 0.19479, 0.28661", \
            "0.05534, 0.073246, 0.085728, 0.10622, 0.13949, 0.19452, 0.28658", \
            "0.058214, 0.075184, 0.087214, 0.10712, 0.13966, 0.19505, 0.28673", \
            "0.06474, 0.080593, 0.091972, 0.11074, 0.1429, 0.19706, 0.28795", \
            "0.078112, 0.093222, 0.10373, 0.12134, 0.15143, 0.203, 0.29201", \
            "0.10318, 0.11921, 0.12953, 0.14636, 0.17438, 0.22262, 0.30641", \
            "0.14951, 0.168, 0.17942, 0.1966, 0.2248, 0.27061, 0.34789" \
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
            "0.10855, 0.21337, 0.28363, 0.39924, 0.58683, 0.89412, 1.4012", \
            "0.15538, 0.26061, 0.33156, 0.44648, 0.63446, 0.94067, 1.4462", \
            "0.1995, 0.30811, 0.37923, 0.49416, 0.68255, 0.98911, 1.4921", \
            "0.27804, 0.39795, 0.47252, 0.58951, 0.77818, 1.0856, 1.5882", \
            "0.4136, 0.55522, 0.63986, 0.76776, 0.96548, 1.2766, 1.7797", \
            "0.64794, 0.82198, 0.92459, 1.0757, 1.3009, 1.6379, 2.1582", \
            "1.0433, 1.2758, 1.404, 1.5885, 1.8669, 2.2666, 2.8507" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15248, 0.27905, 0.35931, 0.48688, 0.69133, 1.0273, 1.5801", \
            "0.1629, 0.2835, 0.36343, 0.49015, 0.69559, 1.0293, 1.5801", \
            "0.18321, 0.29523, 0.37141, 0.49502, 0.69899, 1.0327, 1.5803", \
            "0.22729, 0.33041, 0.40104, 0.51665, 0.71165, 1.04, 1.585", \
            "0.30593, 0.40687, 0.47312, 0.58158, 0.76349, 1.0735, 1.6052", \
            "0.43705, 0.5429, 0.61036, 0.71928, 0.89435, 1.1863, 1.685", \
            "0.6244, 0.76474, 0.84396, 0.95626, 1.1454, 1.4392, 1.922" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033595, 0.03784, 0.040533, 0.04472, 0.051327, 0.061885, 0.079639", \
            "0.034142, 0.038296, 0.040988, 0.045152, 0.0518, 0.062218, 0.079639", \
            "0.035173, 0.039046, 0.041586, 0.045737, 0.05245, 0.062942, 0.080216", \
            "0.037371, 0.041039, 0.043457, 0.047346, 0.053707, 0.064266, 0.081055", \
            "0.041561, 0.045114, 0.047529, 0.051225, 0.057257, 0.067175, 0.083525", \
            "0.049168, 0.052972, 0.055181, 0.058984, 0.064947, 0.074413, 0.089962", \
            "0.061587, 0.066805, 0.069349, 0.072971, 0.079451, 0.089274, 0.10462" \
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
            "0.20799, 0.25297, 0.27634, 0.31176, 0.36858, 0.46233, 0.61734", \
            "0.2445, 0.28945, 0.31287, 0.3483, 0.40526, 0.49901, 0.65421", \
            "0.26827, 0.31337, 0.33677, 0.37216, 0.42903, 0.52223, 0.67751", \
            "0.30274, 0.34769, 0.37109, 0.4066, 0.46349, 0.55677, 0.71127", \
            "0.35222, 0.39704, 0.42037, 0.4557, 0.51277, 0.60587, 0.7606", \
            "0.43277, 0.47778, 0.50123, 0.53672, 0.59381, 0.68666, 0.84197", \
            "0.56078, 0.60758, 0.63129, 0.66701, 0.72382, 0.81742, 0.97117" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032799, 0.069231, 0.093527, 0.13526, 0.20771, 0.33187, 0.54058", \
            "0.032164, 0.069242, 0.093511, 0.13524, 0.20764, 0.33149, 0.54078", \
            "0.032198, 0.069189, 0.093492, 0.13507, 0.20778, 0.33143, 0.54017", \
            "0.032998, 0.069369, 0.093512, 0.13521, 0.20795, 0.33153, 0.53983", \
            "0.033217, 0.069264, 0.093466, 0.13528, 0.20799, 0.33238, 0.54", \
            "0.034158, 0.069716, 0.093695, 0.1353, 0.20766, 0.3318, 0.54041", \
            "0.037204, 0.071524, 0.095409, 0.13624, 0.20822, 0.33189, 0.54009" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22038, 0.28554, 0.31522, 0.3567, 0.41812, 0.51364, 0.66759", \
            "0.27255, 0.33906, 0.36937, 0.41157, 0.47376, 0.56967, 0.72405", \
            "0.31705, 0.38412, 0.41453, 0.45692, 0.51919, 0.6153, 0.76936", \
            "0.39543, 0.46408, 0.4949, 0.53765, 0.60021, 0.69624, 0.85022", \
            "0.52677, 0.59886, 0.63036, 0.67398, 0.73708, 0.83338, 0.98773", \
            "0.74248, 0.82455, 0.85811, 0.90304, 0.96736, 1.0645, 1.2187", \
            "1.1041, 1.1971, 1.2333, 1.2828, 1.3499, 1.4483, 1.6033" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.061033, 0.10157, 0.12656, 0.1679, 0.24055, 0.36666, 0.58124", \
            "0.062149, 0.10469, 0.12967, 0.1708, 0.24302, 0.36862, 0.58424", \
            "0.06339, 0.10585, 0.12989, 0.17185, 0.24363, 0.36937, 0.58299", \
            "0.067166, 0.10904, 0.13276, 0.17366, 0.24365, 0.36699, 0.58476", \
            "0.074673, 0.1153, 0.13785, 0.17739, 0.24685, 0.36923, 0.58196", \
            "0.08458, 0.1258, 0.14793, 0.18627, 0.25385, 0.37651, 0.58601", \
            "0.10064, 0.14168, 0.16379, 0.19917, 0.26479, 0.38163, 0.59041" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02354, 0.024171, 0.024416, 0.024705, 0.024903, 0.025114, 0.025274", \
            "0.021914, 0.022536, 0.022778, 0.023079, 0.023304, 0.023547, 0.023667", \
            "0.02151, 0.022108, 0.022328, 0.022646, 0.022867, 0.023138, 0.0232", \
            "0.021348, 0.021919, 0.022095, 0.022461, 0.022664, 0.022992, 0.022941", \
            "0.021819, 0.022299, 0.022406, 0.022882, 0.02304, 0.023477, 0.023211", \
            "0.023391, 0.023764, 0.02376, 0.024385, 0.024495, 0.025106, 0.024534", \
            "0.026803, 0.027048, 0.026997, 0.027598, 0.027694, 0.028322, 0.027761" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018658, 0.01842, 0.018491, 0.018612, 0.018746, 0.018889, 0.018907", \
            "0.01849, 0.018125, 0.018168, 0.01823, 0.018331, 0.018515, 0.018502", \
            "0.019146, 0.018696, 0.018707, 0.018708, 0.018761, 0.018967, 0.018954", \
            "0.020849, 0.020231, 0.020207, 0.020122, 0.02012, 0.020364, 0.02027", \
            "0.024268, 0.023394, 0.023292, 0.023015, 0.022834, 0.023273, 0.022885", \
            "0.03013, 0.029153, 0.028981, 0.02841, 0.027946, 0.028496, 0.028111", \
            "0.039981, 0.038734, 0.038444, 0.037818, 0.037226, 0.037633, 0.037078" \
          );
        }
      }
    }
  }
}
