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
    cell_leakage_power : 18447;
    leakage_power () {
      value : 221.26;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 127.26;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 73347;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 93.774;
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
            "0.066812, 0.10111, 0.12159, 0.15463, 0.2102, 0.30215, 0.45504", \
            "0.10325, 0.13818, 0.15862, 0.19177, 0.2468, 0.33851, 0.49175", \
            "0.13004, 0.16642, 0.18695, 0.22007, 0.27514, 0.36651, 0.5185", \
            "0.17059, 0.21041, 0.23107, 0.26431, 0.31918, 0.41051, 0.56246", \
            "0.22861, 0.27481, 0.29623, 0.32946, 0.38409, 0.47534, 0.62724", \
            "0.30856, 0.36542, 0.38929, 0.42343, 0.4779, 0.5694, 0.72022", \
            "0.42046, 0.49047, 0.51937, 0.55735, 0.61314, 0.7036, 0.85462" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018268, 0.055976, 0.084156, 0.13155, 0.21039, 0.34286, 0.56534", \
            "0.020593, 0.056578, 0.083964, 0.13074, 0.21079, 0.34545, 0.56494", \
            "0.023479, 0.058074, 0.085142, 0.13135, 0.21023, 0.34326, 0.56635", \
            "0.030465, 0.061593, 0.087613, 0.13327, 0.21132, 0.34287, 0.56306", \
            "0.041122, 0.069815, 0.093045, 0.13668, 0.2135, 0.34436, 0.56412", \
            "0.056848, 0.086278, 0.10655, 0.14565, 0.21894, 0.34674, 0.56738", \
            "0.079652, 0.11244, 0.13065, 0.16386, 0.23014, 0.35328, 0.5736" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10751, 0.15209, 0.17526, 0.21054, 0.26732, 0.36091, 0.51569", \
            "0.13405, 0.17899, 0.20219, 0.23757, 0.29431, 0.3875, 0.54275", \
            "0.15448, 0.20043, 0.22385, 0.25947, 0.3164, 0.40952, 0.56393", \
            "0.18562, 0.23376, 0.25779, 0.29387, 0.35116, 0.44453, 0.59888", \
            "0.22946, 0.28169, 0.30676, 0.34363, 0.40148, 0.49497, 0.6495", \
            "0.28553, 0.34595, 0.37314, 0.41173, 0.47027, 0.56398, 0.71787", \
            "0.35544, 0.4281, 0.45958, 0.50177, 0.56309, 0.65832, 0.81296" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027285, 0.065305, 0.09068, 0.13376, 0.2071, 0.33158, 0.54057", \
            "0.028353, 0.065778, 0.091015, 0.13379, 0.20726, 0.33135, 0.54052", \
            "0.030263, 0.067263, 0.092439, 0.13473, 0.20751, 0.33129, 0.54046", \
            "0.034489, 0.070757, 0.095333, 0.13699, 0.20931, 0.33234, 0.53961", \
            "0.042122, 0.077316, 0.10096, 0.1417, 0.2126, 0.33489, 0.5413", \
            "0.055673, 0.091344, 0.11353, 0.15066, 0.21899, 0.33816, 0.54385", \
            "0.079485, 0.11495, 0.13602, 0.1701, 0.23327, 0.34816, 0.5497" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0090198, 0.0097481, 0.009901, 0.010007, 0.010074, 0.010098, 0.010063", \
            "0.0086565, 0.0092294, 0.0094109, 0.0095642, 0.0096756, 0.0097356, 0.0097128", \
            "0.0086823, 0.0090895, 0.0092729, 0.0094566, 0.0096024, 0.0096696, 0.00966", \
            "0.0089529, 0.0091691, 0.0093132, 0.0095017, 0.0096876, 0.0098316, 0.0097872", \
            "0.0098634, 0.0097398, 0.0098316, 0.009962, 0.010144, 0.010366, 0.010466", \
            "0.012223, 0.011499, 0.0115, 0.011554, 0.011659, 0.011814, 0.012086", \
            "0.017045, 0.015532, 0.0154, 0.015336, 0.015352, 0.01544, 0.015577" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016275, 0.016998, 0.017245, 0.01741, 0.017506, 0.017674, 0.017683", \
            "0.016025, 0.016674, 0.01691, 0.017115, 0.017271, 0.017376, 0.01745", \
            "0.01599, 0.016535, 0.016763, 0.016982, 0.01716, 0.017287, 0.017374", \
            "0.016107, 0.016447, 0.016653, 0.016873, 0.01708, 0.017232, 0.017346", \
            "0.016728, 0.016722, 0.016879, 0.017073, 0.01728, 0.01746, 0.017606", \
            "0.018703, 0.018029, 0.018107, 0.01825, 0.018442, 0.018647, 0.018834", \
            "0.022983, 0.021669, 0.021604, 0.021618, 0.021692, 0.021821, 0.021972" \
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
            "0.10447, 0.14901, 0.17221, 0.20759, 0.26425, 0.35794, 0.51231", \
            "0.13638, 0.18128, 0.20451, 0.23994, 0.29677, 0.39036, 0.54536", \
            "0.16083, 0.20655, 0.22993, 0.26561, 0.32258, 0.41573, 0.57011", \
            "0.19551, 0.2434, 0.2672, 0.30309, 0.36034, 0.45382, 0.60817", \
            "0.23648, 0.28897, 0.31346, 0.34978, 0.40729, 0.50067, 0.65529", \
            "0.26391, 0.32716, 0.35408, 0.39182, 0.44951, 0.54204, 0.6961", \
            "0.22892, 0.30798, 0.34109, 0.38378, 0.44364, 0.53584, 0.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027507, 0.065219, 0.090604, 0.13367, 0.20713, 0.33141, 0.5405", \
            "0.028207, 0.065793, 0.091074, 0.1339, 0.20726, 0.33167, 0.54079", \
            "0.031375, 0.067694, 0.092621, 0.13472, 0.20756, 0.33123, 0.54035", \
            "0.036855, 0.071335, 0.095549, 0.13707, 0.20938, 0.3326, 0.53982", \
            "0.047482, 0.079575, 0.10218, 0.14195, 0.21289, 0.33519, 0.54184", \
            "0.067911, 0.09961, 0.11919, 0.15395, 0.2202, 0.33894, 0.5446", \
            "0.10663, 0.13792, 0.15568, 0.18464, 0.24142, 0.35024, 0.54961" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013766, 0.014661, 0.014966, 0.015256, 0.015454, 0.015678, 0.015699", \
            "0.013869, 0.014513, 0.014812, 0.015135, 0.015434, 0.015663, 0.015795", \
            "0.013917, 0.014406, 0.014684, 0.015009, 0.015335, 0.015607, 0.015791", \
            "0.014049, 0.014295, 0.01453, 0.014837, 0.015176, 0.015485, 0.015723", \
            "0.014469, 0.014261, 0.014428, 0.014676, 0.014992, 0.015315, 0.015597", \
            "0.015622, 0.014421, 0.014463, 0.014622, 0.014889, 0.015215, 0.015482", \
            "0.017482, 0.0151, 0.014901, 0.014843, 0.014917, 0.015091, 0.01532" \
          );
        }
      }
    }
  }
}
