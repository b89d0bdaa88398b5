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
    cell_leakage_power : 18449;
    leakage_power () {
      value : 185.92;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 73279;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 196.05;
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
            "0.09097, 0.13136, 0.15309, 0.18711, 0.24254, 0.33454, 0.4866", \
            "0.12559, 0.16647, 0.1882, 0.22215, 0.27762, 0.36939, 0.52217", \
            "0.15233, 0.1944, 0.21623, 0.25025, 0.30579, 0.39743, 0.54959", \
            "0.19184, 0.23698, 0.25918, 0.29335, 0.34891, 0.44051, 0.59265", \
            "0.24255, 0.29435, 0.31758, 0.35198, 0.4075, 0.49888, 0.65099", \
            "0.29167, 0.35594, 0.38264, 0.41903, 0.47411, 0.56564, 0.71652", \
            "0.30141, 0.38207, 0.41661, 0.46029, 0.51894, 0.6091, 0.75909" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02525, 0.062922, 0.090102, 0.13651, 0.21558, 0.34852, 0.57132", \
            "0.026358, 0.06341, 0.090187, 0.13557, 0.21397, 0.34777, 0.57218", \
            "0.029347, 0.06508, 0.091349, 0.13651, 0.21422, 0.34593, 0.57169", \
            "0.036283, 0.06926, 0.09425, 0.13848, 0.21535, 0.34676, 0.56648", \
            "0.048074, 0.079212, 0.10131, 0.1439, 0.21939, 0.34795, 0.5681", \
            "0.069147, 0.10128, 0.12024, 0.15783, 0.22686, 0.35247, 0.57133", \
            "0.1068, 0.14296, 0.16121, 0.19053, 0.24965, 0.36439, 0.57772" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010617, 0.011316, 0.01156, 0.011778, 0.011929, 0.011992, 0.011941", \
            "0.01064, 0.011185, 0.011402, 0.011629, 0.011827, 0.01197, 0.011953", \
            "0.010673, 0.011095, 0.0113, 0.011542, 0.011758, 0.011908, 0.011936", \
            "0.01082, 0.011007, 0.011177, 0.011405, 0.011642, 0.01185, 0.011869", \
            "0.011262, 0.011003, 0.011085, 0.011239, 0.011442, 0.011748, 0.011911", \
            "0.012287, 0.011201, 0.011166, 0.01121, 0.01132, 0.011539, 0.011844", \
            "0.014348, 0.011805, 0.011542, 0.011393, 0.011356, 0.011442, 0.011628" \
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
            "0.093827, 0.13421, 0.15578, 0.18964, 0.24503, 0.3374, 0.49051", \
            "0.12287, 0.16372, 0.1854, 0.21928, 0.27461, 0.36643, 0.51989", \
            "0.14632, 0.18833, 0.21029, 0.24424, 0.29971, 0.39122, 0.54336", \
            "0.18371, 0.22838, 0.25072, 0.28512, 0.3406, 0.43222, 0.58436", \
            "0.2394, 0.28939, 0.31277, 0.34764, 0.40341, 0.4951, 0.64729", \
            "0.3199, 0.37952, 0.40541, 0.44192, 0.49831, 0.59006, 0.74177", \
            "0.44126, 0.51289, 0.54363, 0.58445, 0.64315, 0.73551, 0.88772" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024842, 0.063004, 0.090197, 0.13585, 0.2156, 0.34725, 0.56795", \
            "0.026273, 0.063424, 0.090019, 0.13579, 0.21558, 0.34883, 0.56804", \
            "0.02832, 0.064868, 0.091375, 0.13647, 0.21429, 0.34725, 0.56773", \
            "0.033476, 0.06854, 0.09404, 0.13841, 0.21554, 0.34686, 0.56655", \
            "0.041967, 0.076393, 0.10005, 0.14271, 0.21904, 0.34805, 0.56816", \
            "0.058072, 0.091343, 0.11268, 0.15251, 0.22516, 0.35298, 0.57033", \
            "0.080108, 0.11574, 0.13668, 0.17297, 0.23924, 0.3601, 0.57747" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.067508, 0.10384, 0.12488, 0.15871, 0.21471, 0.30727, 0.4616", \
            "0.10095, 0.13795, 0.1591, 0.19293, 0.24879, 0.34147, 0.49697", \
            "0.12445, 0.16263, 0.18401, 0.21788, 0.27382, 0.36643, 0.52038", \
            "0.15833, 0.19905, 0.22071, 0.2547, 0.31071, 0.40346, 0.5574", \
            "0.20249, 0.2485, 0.27077, 0.30503, 0.36101, 0.45354, 0.60736", \
            "0.25484, 0.30972, 0.33391, 0.36918, 0.42509, 0.51713, 0.6706", \
            "0.31201, 0.37932, 0.40744, 0.44573, 0.50322, 0.59576, 0.74926" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018104, 0.054772, 0.081092, 0.12543, 0.20065, 0.32573, 0.53465", \
            "0.019801, 0.055736, 0.081727, 0.12565, 0.20047, 0.32614, 0.53519", \
            "0.023201, 0.057389, 0.082919, 0.12643, 0.20074, 0.32591, 0.53529", \
            "0.028783, 0.060895, 0.085395, 0.12837, 0.20194, 0.32656, 0.53451", \
            "0.039264, 0.068653, 0.091208, 0.13189, 0.20421, 0.32795, 0.53586", \
            "0.052757, 0.082987, 0.10312, 0.14019, 0.20937, 0.33097, 0.53834", \
            "0.077381, 0.10771, 0.12589, 0.1587, 0.22288, 0.33837, 0.54372" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0086508, 0.0092633, 0.0094541, 0.0095929, 0.0096804, 0.009702, 0.0096552", \
            "0.0082774, 0.0088115, 0.0089994, 0.0091562, 0.00927, 0.0093312, 0.0092952", \
            "0.0082188, 0.0086408, 0.0088326, 0.0090191, 0.0091512, 0.0092268, 0.0092016", \
            "0.0083477, 0.0085711, 0.0087326, 0.0089276, 0.0091092, 0.009252, 0.0092076", \
            "0.0090341, 0.0088898, 0.0089946, 0.0091366, 0.009318, 0.0095556, 0.0096396", \
            "0.011024, 0.010311, 0.010313, 0.010381, 0.010511, 0.010664, 0.010951", \
            "0.015444, 0.01395, 0.01385, 0.013822, 0.013867, 0.013979, 0.014123" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015702, 0.01665, 0.016824, 0.016947, 0.01703, 0.017088, 0.017127", \
            "0.015386, 0.016136, 0.016357, 0.016543, 0.016684, 0.016782, 0.016848", \
            "0.015418, 0.015998, 0.016221, 0.016433, 0.016605, 0.016731, 0.016816", \
            "0.01573, 0.016086, 0.016279, 0.016487, 0.016683, 0.016844, 0.016961", \
            "0.016638, 0.016691, 0.016833, 0.017015, 0.017212, 0.017396, 0.017545", \
            "0.018915, 0.018402, 0.018469, 0.018598, 0.01878, 0.018981, 0.019147", \
            "0.023868, 0.022545, 0.022473, 0.022464, 0.022537, 0.022667, 0.022825" \
          );
        }
      }
    }
  }
}
