library (fs_c2mos_p_typ_1p20V_25C) {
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
  operating_conditions (fs_c2mos_p_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_c2mos_p_typ_1p20V_25C;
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
  cell (fs_c2mos_p) {
    area : 54.432;
    cell_footprint : "fs_c2mos_p";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 18437;
    leakage_power () {
      value : 221.25;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 127.26;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 73304;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 93.772;
      when : "CLK&D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0026673;
      rise_capacitance : 0.0027225;
      fall_capacitance : 0.0026122;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0041864;
      rise_capacitance : 0.0040893;
      fall_capacitance : 0.0042836;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066812, 0.10111, 0.12159, 0.15463, 0.2102, 0.30215, 0.45507", \
            "0.1032, 0.13818, 0.15863, 0.19178, 0.24681, 0.33846, 0.4917", \
            "0.13007, 0.16643, 0.18692, 0.22006, 0.27514, 0.36649, 0.51848", \
            "0.17054, 0.2104, 0.23109, 0.26422, 0.31919, 0.41045, 0.56246", \
            "0.2286, 0.27486, 0.29627, 0.3295, 0.38416, 0.47537, 0.62727", \
            "0.30887, 0.3655, 0.38938, 0.42352, 0.47808, 0.56961, 0.72036", \
            "0.42014, 0.49053, 0.51937, 0.55734, 0.61316, 0.70367, 0.85547" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018161, 0.055976, 0.084156, 0.13155, 0.21039, 0.34286, 0.56499", \
            "0.020338, 0.056576, 0.084093, 0.13075, 0.21236, 0.34559, 0.5669", \
            "0.023945, 0.058056, 0.085094, 0.13129, 0.21022, 0.34278, 0.5679", \
            "0.030619, 0.061593, 0.08794, 0.13338, 0.21124, 0.34293, 0.56323", \
            "0.040945, 0.069912, 0.093008, 0.13675, 0.21351, 0.34433, 0.56412", \
            "0.056273, 0.08661, 0.10616, 0.14541, 0.21925, 0.34725, 0.56742", \
            "0.079292, 0.11297, 0.13065, 0.16384, 0.22939, 0.3533, 0.57362" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10746, 0.1521, 0.17525, 0.21053, 0.2674, 0.36051, 0.51514", \
            "0.13405, 0.17899, 0.20219, 0.23757, 0.29431, 0.38816, 0.54259", \
            "0.15441, 0.20043, 0.22386, 0.25947, 0.31638, 0.4095, 0.56387", \
            "0.18566, 0.23378, 0.2578, 0.29389, 0.35114, 0.44454, 0.59892", \
            "0.22939, 0.2817, 0.30676, 0.34364, 0.40155, 0.49501, 0.64944", \
            "0.28549, 0.34593, 0.37294, 0.41152, 0.47022, 0.56392, 0.71822", \
            "0.35584, 0.42818, 0.45964, 0.50196, 0.5633, 0.65851, 0.81284" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027863, 0.065282, 0.090677, 0.13376, 0.20698, 0.33159, 0.54009", \
            "0.028272, 0.065777, 0.091015, 0.13379, 0.20726, 0.33145, 0.54051", \
            "0.030203, 0.067257, 0.092417, 0.13472, 0.20752, 0.33172, 0.53947", \
            "0.03463, 0.070761, 0.095363, 0.137, 0.20932, 0.33233, 0.53962", \
            "0.041962, 0.077318, 0.10096, 0.14169, 0.21258, 0.33508, 0.5413", \
            "0.055287, 0.091396, 0.11328, 0.15129, 0.21889, 0.33804, 0.54378", \
            "0.076971, 0.11479, 0.13581, 0.17119, 0.23309, 0.34843, 0.5497" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0089849, 0.0097481, 0.009901, 0.010007, 0.010074, 0.010098, 0.010062", \
            "0.0086539, 0.0092302, 0.0094124, 0.0095671, 0.0096756, 0.0097476, 0.0097128", \
            "0.0086803, 0.0090924, 0.009275, 0.009449, 0.0096, 0.009672, 0.0096348", \
            "0.0089489, 0.0091651, 0.0093116, 0.0094968, 0.0096624, 0.0098436, 0.0098496", \
            "0.009872, 0.009746, 0.009836, 0.0099671, 0.01014, 0.010366, 0.010501", \
            "0.012187, 0.01148, 0.011481, 0.011537, 0.011645, 0.011818, 0.012079", \
            "0.017024, 0.015527, 0.015387, 0.015322, 0.015338, 0.015431, 0.015568" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01621, 0.016998, 0.017244, 0.01741, 0.01756, 0.017603, 0.017663", \
            "0.016025, 0.016674, 0.01691, 0.017115, 0.01727, 0.017376, 0.017449", \
            "0.016001, 0.016534, 0.016764, 0.016981, 0.017159, 0.017287, 0.017374", \
            "0.016105, 0.016449, 0.016653, 0.016874, 0.017076, 0.017235, 0.017346", \
            "0.016719, 0.016723, 0.016879, 0.017074, 0.017281, 0.017464, 0.017606", \
            "0.018785, 0.018225, 0.018254, 0.018339, 0.01847, 0.01862, 0.018762", \
            "0.022971, 0.021617, 0.021554, 0.021577, 0.021675, 0.02182, 0.021995" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10441, 0.149, 0.17221, 0.20761, 0.26449, 0.35781, 0.51235", \
            "0.13638, 0.18128, 0.20451, 0.23994, 0.29677, 0.39036, 0.54536", \
            "0.16083, 0.20655, 0.22993, 0.26561, 0.32258, 0.41573, 0.57003", \
            "0.19561, 0.24343, 0.26723, 0.30315, 0.36042, 0.45385, 0.60821", \
            "0.23656, 0.28909, 0.31362, 0.34995, 0.40749, 0.50068, 0.65524", \
            "0.2642, 0.32727, 0.35424, 0.39201, 0.44942, 0.54266, 0.69631", \
            "0.22924, 0.30811, 0.34112, 0.3841, 0.44412, 0.53633, 0.68963" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027521, 0.065254, 0.090597, 0.13361, 0.20685, 0.33153, 0.54068", \
            "0.028407, 0.065793, 0.091074, 0.1339, 0.20726, 0.33167, 0.54079", \
            "0.031307, 0.067694, 0.092625, 0.13472, 0.2075, 0.33208, 0.53994", \
            "0.037152, 0.071394, 0.095558, 0.13706, 0.20936, 0.33259, 0.53987", \
            "0.048778, 0.079547, 0.10211, 0.14185, 0.21289, 0.33518, 0.54178", \
            "0.067516, 0.099633, 0.11905, 0.15393, 0.22032, 0.33899, 0.54456", \
            "0.10569, 0.13803, 0.15485, 0.18378, 0.24162, 0.35025, 0.54977" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013837, 0.014661, 0.014981, 0.015256, 0.015516, 0.015601, 0.0157", \
            "0.013868, 0.014513, 0.014812, 0.015135, 0.015434, 0.015663, 0.015795", \
            "0.013918, 0.014406, 0.014684, 0.01501, 0.015335, 0.015606, 0.01579", \
            "0.014049, 0.014297, 0.014531, 0.014839, 0.015179, 0.015486, 0.015724", \
            "0.014444, 0.014261, 0.014417, 0.014669, 0.01499, 0.015316, 0.015597", \
            "0.015463, 0.014482, 0.014505, 0.01464, 0.014873, 0.015164, 0.015454", \
            "0.01746, 0.015095, 0.014896, 0.014838, 0.014912, 0.01509, 0.015319" \
          );
        }
      }
    }
  }
}
