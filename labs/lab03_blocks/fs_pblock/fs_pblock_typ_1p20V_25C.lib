library (fs_pblock_typ_1p20V_25C) {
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
  operating_conditions (fs_pblock_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_pblock_typ_1p20V_25C;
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
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 1040.3;
    leakage_power () {
      value : 132.07;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 3888.3;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 87.239;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 53.751;
      when : "CLK&D";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0053724;
      rise_capacitance : 0.0053446;
      fall_capacitance : 0.0054002;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0028184;
      rise_capacitance : 0.0029298;
      fall_capacitance : 0.002707;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.079034, 0.18436, 0.19285", \
            "0.17166, 0.23829, 0.22813", \
            "0.24545, 0.30908, 0.31715" \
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
            "-0.078939, -0.18422, -0.19263", \
            "-0.17152, -0.23809, -0.22786", \
            "-0.24523, -0.30881, -0.3168" \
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
            "0.03907, 0.15072, 0.22764, 0.35632, 0.57335, 0.92956, 1.5257", \
            "0.064133, 0.18862, 0.26696, 0.39713, 0.6154, 0.97852, 1.5838", \
            "0.077677, 0.22193, 0.30328, 0.43443, 0.65401, 1.0199, 1.6275", \
            "0.091582, 0.27567, 0.36682, 0.50544, 0.72802, 1.0949, 1.707", \
            "0.095517, 0.35117, 0.46438, 0.62479, 0.86528, 1.2423, 1.8576", \
            "0.060899, 0.43874, 0.59284, 0.79915, 1.0869, 1.5046, 2.1461", \
            "-0.080478, 0.50605, 0.72741, 1.0173, 1.3973, 1.912, 2.6431" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029617, 0.19007, 0.30121, 0.48701, 0.79657, 1.3057, 2.1634", \
            "0.041808, 0.19588, 0.30846, 0.49429, 0.81046, 1.3306, 2.1929", \
            "0.053951, 0.20871, 0.31543, 0.50022, 0.81514, 1.335, 2.2058", \
            "0.075382, 0.24103, 0.34409, 0.51874, 0.82485, 1.3405, 2.2138", \
            "0.11385, 0.30581, 0.41083, 0.58006, 0.86946, 1.3713, 2.2305", \
            "0.18411, 0.42355, 0.53949, 0.71561, 0.99871, 1.4768, 2.3016", \
            "0.30326, 0.63023, 0.77275, 0.96671, 1.2724, 1.743, 2.5354" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10279, 0.16853, 0.20957, 0.2767, 0.3879, 0.57358, 0.88136", \
            "0.12684, 0.19393, 0.23514, 0.30212, 0.41357, 0.59969, 0.90791", \
            "0.14455, 0.2134, 0.25485, 0.32198, 0.43339, 0.61877, 0.92785", \
            "0.17078, 0.24283, 0.28485, 0.35218, 0.46375, 0.64879, 0.95666", \
            "0.20627, 0.28385, 0.32646, 0.3944, 0.50643, 0.69152, 0.99955", \
            "0.251, 0.33852, 0.38235, 0.45079, 0.56328, 0.74858, 1.0569", \
            "0.30209, 0.40924, 0.45681, 0.52762, 0.64176, 0.82831, 1.1373" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029765, 0.10442, 0.15766, 0.24679, 0.39744, 0.64813, 1.0674", \
            "0.030246, 0.10464, 0.15776, 0.24703, 0.39709, 0.64885, 1.0663", \
            "0.030985, 0.10521, 0.15792, 0.24663, 0.39742, 0.64857, 1.0662", \
            "0.033658, 0.10595, 0.15837, 0.2468, 0.3966, 0.64694, 1.0668", \
            "0.040603, 0.10891, 0.1599, 0.24769, 0.39659, 0.64693, 1.0648", \
            "0.050472, 0.11719, 0.1645, 0.24984, 0.39787, 0.64816, 1.0647", \
            "0.068711, 0.13451, 0.18018, 0.26031, 0.40355, 0.65112, 1.0665" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0093626, 0.0094595, 0.0093721, 0.0092737, 0.0091176, 0.0091548, 0.0091572", \
            "0.0092563, 0.0093511, 0.0092592, 0.0091655, 0.0088164, 0.0090156, 0.0090432", \
            "0.009241, 0.0093318, 0.0092344, 0.0091349, 0.0087936, 0.0089748, 0.0090084", \
            "0.0092604, 0.0093109, 0.0092192, 0.0091298, 0.0087612, 0.0088608, 0.0089676", \
            "0.009347, 0.0093118, 0.009219, 0.0091405, 0.00897, 0.0087564, 0.008892", \
            "0.009544, 0.0093382, 0.0092206, 0.0091405, 0.0090816, 0.009024, 0.0088728", \
            "0.009696, 0.0094351, 0.0092761, 0.0091717, 0.0090888, 0.009042, 0.009006" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01575, 0.015257, 0.015307, 0.015333, 0.015364, 0.01545, 0.015443", \
            "0.01511, 0.014798, 0.014862, 0.014939, 0.015003, 0.015063, 0.015123", \
            "0.014788, 0.014556, 0.014644, 0.014746, 0.014828, 0.014901, 0.014968", \
            "0.014593, 0.014379, 0.014481, 0.014611, 0.014711, 0.014799, 0.014873", \
            "0.014805, 0.014565, 0.014663, 0.014826, 0.014944, 0.015053, 0.015139", \
            "0.016124, 0.015767, 0.015826, 0.016017, 0.01615, 0.016294, 0.016409", \
            "0.019804, 0.019158, 0.019186, 0.019361, 0.01951, 0.019674, 0.019815" \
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
            "0.10298, 0.16954, 0.2106, 0.27756, 0.3884, 0.57363, 0.8823", \
            "0.13333, 0.20068, 0.24173, 0.3085, 0.41965, 0.60556, 0.91327", \
            "0.1549, 0.22333, 0.2647, 0.33169, 0.44285, 0.62797, 0.93681", \
            "0.1842, 0.25426, 0.29601, 0.36332, 0.47499, 0.65997, 0.96763", \
            "0.21544, 0.28869, 0.33058, 0.39807, 0.51028, 0.69541, 1.0035", \
            "0.22692, 0.3083, 0.35071, 0.41803, 0.52946, 0.71469, 1.0224", \
            "0.15993, 0.26183, 0.30766, 0.37436, 0.48498, 0.67017, 0.97821" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029395, 0.10445, 0.15766, 0.24704, 0.39706, 0.64894, 1.067", \
            "0.030126, 0.10484, 0.15787, 0.24714, 0.39697, 0.64853, 1.0677", \
            "0.032216, 0.10607, 0.15866, 0.24733, 0.39763, 0.64863, 1.067", \
            "0.036588, 0.10805, 0.16069, 0.2489, 0.39848, 0.6481, 1.0674", \
            "0.044526, 0.11177, 0.16334, 0.2514, 0.40027, 0.64999, 1.0668", \
            "0.060102, 0.12134, 0.16936, 0.25424, 0.4025, 0.65337, 1.0691", \
            "0.090131, 0.14852, 0.18887, 0.26636, 0.40733, 0.65532, 1.0717" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012295, 0.012599, 0.012645, 0.012666, 0.012696, 0.012706, 0.012732", \
            "0.012227, 0.012564, 0.012637, 0.012657, 0.012687, 0.012707, 0.012738", \
            "0.012179, 0.012505, 0.012613, 0.012634, 0.012678, 0.012701, 0.012738", \
            "0.0122, 0.012422, 0.012584, 0.012597, 0.012665, 0.012695, 0.01274", \
            "0.012258, 0.012299, 0.012545, 0.012531, 0.012642, 0.012686, 0.012761", \
            "0.01251, 0.012203, 0.012541, 0.012459, 0.012615, 0.012681, 0.012801", \
            "0.013247, 0.012282, 0.012597, 0.012564, 0.01267, 0.012708, 0.012821" \
          );
        }
      }
    }
  }
}
