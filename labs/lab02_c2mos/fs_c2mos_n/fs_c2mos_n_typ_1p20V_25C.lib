library (fs_c2mos_n_typ_1p20V_25C) {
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
  operating_conditions (fs_c2mos_n_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_c2mos_n_typ_1p20V_25C;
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
  cell (fs_c2mos_n) {
    area : 54.432;
    cell_footprint : "fs_c2mos_n";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 18461;
    leakage_power () {
      value : 185.92;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 73325;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 196.06;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 136.76;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0019512;
      rise_capacitance : 0.0019163;
      fall_capacitance : 0.0019861;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0042071;
      rise_capacitance : 0.0043221;
      fall_capacitance : 0.0040922;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09092, 0.13136, 0.15308, 0.18711, 0.24254, 0.33454, 0.48653", \
            "0.12559, 0.16647, 0.1882, 0.22215, 0.27762, 0.36939, 0.52217", \
            "0.15234, 0.19439, 0.21624, 0.25025, 0.30579, 0.39743, 0.54959", \
            "0.1918, 0.23697, 0.25912, 0.29327, 0.34888, 0.4405, 0.59262", \
            "0.24259, 0.29429, 0.31749, 0.35198, 0.40759, 0.49883, 0.65092", \
            "0.29126, 0.35579, 0.38241, 0.41892, 0.47401, 0.56559, 0.71627", \
            "0.30133, 0.38205, 0.41659, 0.46028, 0.51893, 0.60903, 0.7586" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025222, 0.062872, 0.090032, 0.13651, 0.21558, 0.34852, 0.57149", \
            "0.026358, 0.06341, 0.090187, 0.13557, 0.21397, 0.34777, 0.57218", \
            "0.029487, 0.065136, 0.09136, 0.13651, 0.21422, 0.34593, 0.57169", \
            "0.036485, 0.069259, 0.094245, 0.13847, 0.21535, 0.34676, 0.56648", \
            "0.048758, 0.079319, 0.10139, 0.14386, 0.21957, 0.34795, 0.5681", \
            "0.069336, 0.10176, 0.12026, 0.15746, 0.22687, 0.35247, 0.57131", \
            "0.10845, 0.14294, 0.16123, 0.19054, 0.24931, 0.36449, 0.57784" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010681, 0.011316, 0.01156, 0.011778, 0.011929, 0.011992, 0.011941", \
            "0.01064, 0.011185, 0.011402, 0.011629, 0.011827, 0.011969, 0.011953", \
            "0.010673, 0.01109, 0.0113, 0.011542, 0.011758, 0.011908, 0.011936", \
            "0.010832, 0.011009, 0.011167, 0.011397, 0.011635, 0.011848, 0.011866", \
            "0.011258, 0.010998, 0.011075, 0.011237, 0.011448, 0.011747, 0.011911", \
            "0.012576, 0.01117, 0.011132, 0.011179, 0.011299, 0.011521, 0.011833", \
            "0.014337, 0.011804, 0.011542, 0.011392, 0.011354, 0.011442, 0.011626" \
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
            "0.09392, 0.13421, 0.15578, 0.18964, 0.24502, 0.3374, 0.49054", \
            "0.12288, 0.16372, 0.1854, 0.21928, 0.27461, 0.36643, 0.51989", \
            "0.14632, 0.18833, 0.21029, 0.24424, 0.29971, 0.39122, 0.54336", \
            "0.18374, 0.22837, 0.25071, 0.28511, 0.34059, 0.43222, 0.58435", \
            "0.23943, 0.28939, 0.31276, 0.34764, 0.40364, 0.4951, 0.64729", \
            "0.31962, 0.37944, 0.40534, 0.44184, 0.49825, 0.59008, 0.74177", \
            "0.44171, 0.51293, 0.54363, 0.58442, 0.6433, 0.73556, 0.88779" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025115, 0.063004, 0.090197, 0.13589, 0.21558, 0.34718, 0.568", \
            "0.026431, 0.063424, 0.090019, 0.13579, 0.21558, 0.34882, 0.56803", \
            "0.028313, 0.064868, 0.091375, 0.13647, 0.21429, 0.34725, 0.56773", \
            "0.033867, 0.068541, 0.094036, 0.13841, 0.21554, 0.34686, 0.56654", \
            "0.041782, 0.076394, 0.10004, 0.14267, 0.21859, 0.34805, 0.56816", \
            "0.058621, 0.091844, 0.11274, 0.15239, 0.22516, 0.35297, 0.57033", \
            "0.080785, 0.11606, 0.1364, 0.17238, 0.23866, 0.36008, 0.57768" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.067517, 0.10384, 0.12488, 0.15871, 0.21465, 0.30763, 0.46198", \
            "0.10095, 0.13795, 0.1591, 0.19294, 0.24881, 0.34159, 0.49685", \
            "0.12439, 0.1626, 0.18394, 0.21786, 0.27383, 0.36654, 0.52049", \
            "0.15812, 0.19901, 0.22071, 0.25475, 0.31073, 0.40345, 0.55744", \
            "0.20247, 0.24842, 0.27069, 0.30489, 0.3609, 0.45378, 0.60757", \
            "0.25485, 0.30955, 0.33372, 0.369, 0.42511, 0.51742, 0.67095", \
            "0.31175, 0.37871, 0.40683, 0.44537, 0.50246, 0.59474, 0.74932" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018109, 0.054772, 0.081092, 0.12543, 0.20067, 0.32615, 0.53539", \
            "0.019886, 0.055733, 0.081726, 0.12565, 0.20057, 0.32581, 0.53541", \
            "0.023195, 0.057388, 0.082901, 0.12643, 0.20075, 0.32554, 0.53503", \
            "0.029162, 0.060992, 0.085383, 0.12835, 0.20194, 0.32653, 0.53452", \
            "0.040243, 0.068527, 0.091135, 0.13203, 0.20422, 0.32803, 0.5359", \
            "0.053261, 0.083041, 0.1034, 0.13993, 0.20943, 0.33093, 0.53834", \
            "0.075962, 0.10778, 0.12606, 0.15882, 0.22188, 0.33905, 0.54369" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0085247, 0.0092633, 0.0094541, 0.0095929, 0.0096804, 0.009702, 0.0096552", \
            "0.0082777, 0.0088115, 0.0089994, 0.0091562, 0.00927, 0.00933, 0.0092952", \
            "0.0082194, 0.0086408, 0.0088326, 0.0090191, 0.0091512, 0.0092268, 0.0092016", \
            "0.008347, 0.0085703, 0.0087317, 0.0089266, 0.009108, 0.0092508, 0.0091752", \
            "0.0090232, 0.0088897, 0.0089944, 0.0091375, 0.0093408, 0.0095556, 0.0096408", \
            "0.010999, 0.010373, 0.010328, 0.010388, 0.010514, 0.010664, 0.01095", \
            "0.015723, 0.013921, 0.013828, 0.01379, 0.013848, 0.013958, 0.014107" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015699, 0.01665, 0.016824, 0.016947, 0.01703, 0.017088, 0.017127", \
            "0.015385, 0.016136, 0.016355, 0.016543, 0.016685, 0.016783, 0.016849", \
            "0.015413, 0.016001, 0.016221, 0.016429, 0.016603, 0.01673, 0.016818", \
            "0.01574, 0.016093, 0.016285, 0.016491, 0.016689, 0.016848, 0.016966", \
            "0.016618, 0.016661, 0.016809, 0.016996, 0.017199, 0.017386, 0.01754", \
            "0.018953, 0.018463, 0.018514, 0.018622, 0.018783, 0.018957, 0.019127", \
            "0.024169, 0.022503, 0.022437, 0.022455, 0.022559, 0.02272, 0.022849" \
          );
        }
      }
    }
  }
}
