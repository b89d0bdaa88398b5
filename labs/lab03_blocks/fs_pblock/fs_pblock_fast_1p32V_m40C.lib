library (fs_pblock_fast_1p32V_m40C) {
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
  operating_conditions (fs_pblock_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_pblock_fast_1p32V_m40C;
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
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  cell (fs_pblock) {
    area : 54.432;
    cell_footprint : "fs_pblock";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 7.9819e+05;
    leakage_power () {
      value : 282.55;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 3.1923e+06;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 104.78;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 87.143;
      when : "CLK&D";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0055791;
      rise_capacitance : 0.0054364;
      fall_capacitance : 0.0057218;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0029895;
      rise_capacitance : 0.0030829;
      fall_capacitance : 0.002896;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.051387, 0.096341, 0.021748", \
            "0.11897, 0.14962, 0.08095", \
            "0.17554, 0.22949, 0.22409" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.051291, -0.096195, -0.021527", \
            "-0.11882, -0.14942, -0.080677", \
            "-0.17532, -0.22922, -0.22374" \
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
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027081, 0.098199, 0.14704, 0.22807, 0.36433, 0.59352, 0.97003", \
            "0.042963, 0.13136, 0.1821, 0.26454, 0.40268, 0.6344, 1.0177", \
            "0.047746, 0.15684, 0.21226, 0.2979, 0.43726, 0.66909, 1.055", \
            "0.045055, 0.19255, 0.25921, 0.3554, 0.50245, 0.73733, 1.1245", \
            "0.01805, 0.23225, 0.32024, 0.44023, 0.61038, 0.86334, 1.2603", \
            "-0.074809, 0.25283, 0.37782, 0.54206, 0.76092, 1.0627, 1.5007", \
            "-0.32505, 0.19356, 0.38402, 0.62152, 0.92805, 1.3256, 1.8636" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019832, 0.12205, 0.19374, 0.31199, 0.50958, 0.84406, 1.3903", \
            "0.032576, 0.13079, 0.19962, 0.31911, 0.51668, 0.85664, 1.4115", \
            "0.043759, 0.14642, 0.21294, 0.32586, 0.52695, 0.85857, 1.4169", \
            "0.063728, 0.17999, 0.24613, 0.35468, 0.54216, 0.86605, 1.4241", \
            "0.10085, 0.24175, 0.31254, 0.4233, 0.60343, 0.91341, 1.4498", \
            "0.16489, 0.35086, 0.43638, 0.55426, 0.74214, 1.0416, 1.5527", \
            "0.28712, 0.54816, 0.64849, 0.78993, 0.99772, 1.316, 1.8176" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.067777, 0.11169, 0.13905, 0.18377, 0.25802, 0.38146, 0.58721", \
            "0.085104, 0.13073, 0.15826, 0.20289, 0.27698, 0.40069, 0.6069", \
            "0.09647, 0.14373, 0.17147, 0.21626, 0.29036, 0.41346, 0.61839", \
            "0.1125, 0.16239, 0.19055, 0.23563, 0.3099, 0.433, 0.63782", \
            "0.13341, 0.18862, 0.21744, 0.26284, 0.33745, 0.46072, 0.66561", \
            "0.1586, 0.22257, 0.25343, 0.30041, 0.37629, 0.49997, 0.70527", \
            "0.179, 0.25954, 0.29452, 0.34524, 0.42485, 0.55213, 0.76082" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020277, 0.071495, 0.10783, 0.16855, 0.27148, 0.44377, 0.72871", \
            "0.021293, 0.071703, 0.10775, 0.1685, 0.27138, 0.44274, 0.73049", \
            "0.022265, 0.072082, 0.10795, 0.16841, 0.27074, 0.44333, 0.72932", \
            "0.025275, 0.073111, 0.10834, 0.16866, 0.27091, 0.44183, 0.72765", \
            "0.029396, 0.076901, 0.11078, 0.16927, 0.27089, 0.4416, 0.72703", \
            "0.039057, 0.085777, 0.11856, 0.17466, 0.27455, 0.44318, 0.72904", \
            "0.05355, 0.10223, 0.13388, 0.18929, 0.28728, 0.45366, 0.73569" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011699, 0.011857, 0.01176, 0.011671, 0.011559, 0.011266, 0.011421", \
            "0.011595, 0.011723, 0.011617, 0.011522, 0.011409, 0.010644, 0.011246", \
            "0.01163, 0.011697, 0.011598, 0.011494, 0.011388, 0.010688, 0.011162", \
            "0.011772, 0.011691, 0.011592, 0.011492, 0.011378, 0.010545, 0.010963", \
            "0.012035, 0.01173, 0.011603, 0.011513, 0.011422, 0.011187, 0.010815", \
            "0.012138, 0.011863, 0.01168, 0.011546, 0.011456, 0.011413, 0.011308", \
            "0.012124, 0.01213, 0.011876, 0.011694, 0.011508, 0.011413, 0.011365" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019712, 0.018994, 0.01902, 0.019056, 0.019098, 0.019142, 0.019183", \
            "0.018707, 0.018214, 0.018339, 0.018449, 0.018551, 0.018635, 0.018701", \
            "0.018544, 0.018069, 0.018231, 0.01837, 0.0185, 0.018601, 0.018678", \
            "0.019069, 0.018511, 0.018707, 0.018868, 0.019037, 0.019165, 0.019254", \
            "0.021305, 0.020536, 0.020742, 0.020908, 0.021128, 0.021295, 0.021406", \
            "0.026924, 0.0258, 0.025954, 0.026068, 0.026307, 0.026525, 0.026673", \
            "0.038918, 0.037412, 0.037416, 0.037427, 0.037644, 0.03789, 0.038103" \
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
            "0.068222, 0.11259, 0.1399, 0.18422, 0.25841, 0.38128, 0.58737", \
            "0.091434, 0.13683, 0.16429, 0.20879, 0.28274, 0.40654, 0.61143", \
            "0.10412, 0.15046, 0.1782, 0.22292, 0.29704, 0.42004, 0.62524", \
            "0.11614, 0.16407, 0.19191, 0.23694, 0.31127, 0.43455, 0.6394", \
            "0.11407, 0.16589, 0.19393, 0.23869, 0.3134, 0.43613, 0.64131", \
            "0.062034, 0.12424, 0.15335, 0.19812, 0.2721, 0.39573, 0.59933", \
            "-0.12162, -0.041769, -0.0069116, 0.04027, 0.11364, 0.23556, 0.43933" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019998, 0.07139, 0.10766, 0.16868, 0.27176, 0.44255, 0.73043", \
            "0.022004, 0.072146, 0.10821, 0.16884, 0.27128, 0.44369, 0.73005", \
            "0.023955, 0.073369, 0.10945, 0.16958, 0.27158, 0.44403, 0.72984", \
            "0.028384, 0.075342, 0.11076, 0.17102, 0.27322, 0.44338, 0.72845", \
            "0.036072, 0.080115, 0.11368, 0.17275, 0.27411, 0.44551, 0.72947", \
            "0.052064, 0.094143, 0.12317, 0.17772, 0.27692, 0.44742, 0.73167", \
            "0.078047, 0.125, 0.15032, 0.19655, 0.286, 0.44905, 0.73383" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015135, 0.015531, 0.015574, 0.015612, 0.015634, 0.015656, 0.015676", \
            "0.015001, 0.015431, 0.015492, 0.01558, 0.015608, 0.015645, 0.015678", \
            "0.014999, 0.015356, 0.015418, 0.01555, 0.015587, 0.015638, 0.015685", \
            "0.01508, 0.015254, 0.015293, 0.015498, 0.015544, 0.015627, 0.015702", \
            "0.015343, 0.015185, 0.015147, 0.015459, 0.015496, 0.015631, 0.015761", \
            "0.016164, 0.015293, 0.015094, 0.015529, 0.015492, 0.015679, 0.01591", \
            "0.017769, 0.015878, 0.015469, 0.015718, 0.015587, 0.015705, 0.015885" \
          );
        }
      }
    }
  }
}
