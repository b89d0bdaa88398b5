library (fs_cla2_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (fs_cla2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_cla2_slow_1p08V_125C;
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
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  cell (fs_cla2) {
    area : 108.86;
    cell_footprint : "fs_cla2";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 865.11;
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&!A1";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&!A0&A1";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&!A1";
    }
    leakage_power () {
      value : 890.71;
      when : "!CLK&A0&A1";
    }
    leakage_power () {
      value : 1039.3;
      when : "CLK&!A0&!A1";
    }
    leakage_power () {
      value : 1024.5;
      when : "CLK&!A0&A1";
    }
    leakage_power () {
      value : 1024.5;
      when : "CLK&A0&!A1";
    }
    leakage_power () {
      value : 538.96;
      when : "CLK&A0&A1";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0067959;
      rise_capacitance : 0.0067338;
      fall_capacitance : 0.0068579;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0042995;
      rise_capacitance : 0.0043564;
      fall_capacitance : 0.0042426;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0037988;
      rise_capacitance : 0.0038544;
      fall_capacitance : 0.0037433;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CO) {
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
            "0.063935, 0.23124, 0.348, 0.54352, 0.8702, 1.4151, 2.3261", \
            "0.098058, 0.27339, 0.39237, 0.59125, 0.92414, 1.4804, 2.4079", \
            "0.12142, 0.31262, 0.43291, 0.63246, 0.96884, 1.5278, 2.4624", \
            "0.15277, 0.38161, 0.50913, 0.71256, 1.0501, 1.6142, 2.5541", \
            "0.18661, 0.48921, 0.6376, 0.85877, 1.2073, 1.7754, 2.7198", \
            "0.20424, 0.63677, 0.82839, 1.0951, 1.4847, 2.08, 3.0354", \
            "0.1499, 0.80961, 1.0783, 1.4338, 1.9189, 2.605, 3.6272" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050353, 0.28944, 0.45841, 0.73712, 1.1962, 1.9637, 3.243", \
            "0.059503, 0.29569, 0.46532, 0.74751, 1.2211, 1.9982, 3.305", \
            "0.07236, 0.30485, 0.47387, 0.75411, 1.2254, 2.0132, 3.3258", \
            "0.096618, 0.33415, 0.49316, 0.76709, 1.2362, 2.0247, 3.3469", \
            "0.13974, 0.40153, 0.55684, 0.81624, 1.2664, 2.0463, 3.3638", \
            "0.21919, 0.53263, 0.69321, 0.95139, 1.3803, 2.1188, 3.4035", \
            "0.36965, 0.76386, 0.95071, 1.2266, 1.6528, 2.3646, 3.5801" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17431, 0.28301, 0.35171, 0.46388, 0.65147, 0.96042, 1.4771", \
            "0.20536, 0.31482, 0.38402, 0.49614, 0.68327, 0.99434, 1.5097", \
            "0.23043, 0.34147, 0.41054, 0.52296, 0.71056, 1.0214, 1.5378", \
            "0.27117, 0.3854, 0.45504, 0.56788, 0.75503, 1.0657, 1.5831", \
            "0.33048, 0.45124, 0.5218, 0.63528, 0.8229, 1.1338, 1.6507", \
            "0.40759, 0.54051, 0.61232, 0.72664, 0.91518, 1.2267, 1.7438", \
            "0.49802, 0.6534, 0.72911, 0.84471, 1.0334, 1.3443, 1.8617" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050445, 0.17438, 0.26274, 0.41127, 0.66168, 1.0799, 1.7755", \
            "0.050168, 0.17446, 0.26309, 0.41123, 0.66169, 1.0783, 1.7744", \
            "0.051799, 0.17467, 0.26288, 0.41122, 0.66127, 1.0799, 1.775", \
            "0.053778, 0.17558, 0.26336, 0.41099, 0.66135, 1.0784, 1.7737", \
            "0.059219, 0.17834, 0.26489, 0.4118, 0.66062, 1.0771, 1.7748", \
            "0.076869, 0.18524, 0.26876, 0.41293, 0.66099, 1.0775, 1.7723", \
            "0.096569, 0.20568, 0.28235, 0.42041, 0.66324, 1.0788, 1.7727" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0095742, 0.0093875, 0.0092442, 0.0091067, 0.0090191, 0.0089737, 0.0089143", \
            "0.0094648, 0.0092815, 0.0091382, 0.0089897, 0.0089111, 0.0088657, 0.0088063", \
            "0.0094319, 0.0092471, 0.009106, 0.0089574, 0.0088582, 0.0088409, 0.0087728", \
            "0.0094042, 0.0092214, 0.0090786, 0.0087982, 0.0087998, 0.0087869, 0.0087491", \
            "0.009408, 0.0092042, 0.0090722, 0.0089234, 0.008721, 0.0087307, 0.0087394", \
            "0.009459, 0.0091991, 0.0090711, 0.0089671, 0.008869, 0.0087275, 0.008721", \
            "0.0095729, 0.0092223, 0.0090829, 0.0089694, 0.0088787, 0.0088063, 0.008762" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014307, 0.013718, 0.013678, 0.013804, 0.013787, 0.01378, 0.013991", \
            "0.013892, 0.013344, 0.013391, 0.01345, 0.013514, 0.013581, 0.01364", \
            "0.01363, 0.013129, 0.013199, 0.01328, 0.01336, 0.013438, 0.013504", \
            "0.013345, 0.012887, 0.01298, 0.013084, 0.013188, 0.013278, 0.013355", \
            "0.013159, 0.012698, 0.012804, 0.012932, 0.013056, 0.013161, 0.013251", \
            "0.013273, 0.012757, 0.01286, 0.013001, 0.013148, 0.013271, 0.013369", \
            "0.014238, 0.013599, 0.013683, 0.013834, 0.013998, 0.014131, 0.014236" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16178, 0.27115, 0.33987, 0.45217, 0.63827, 0.94862, 1.4637", \
            "0.19663, 0.30629, 0.37508, 0.48703, 0.67348, 0.98393, 1.4992", \
            "0.22591, 0.3364, 0.40501, 0.51679, 0.7037, 1.0141, 1.5292", \
            "0.27092, 0.38321, 0.45233, 0.56453, 0.75089, 1.0608, 1.577", \
            "0.33204, 0.44742, 0.51693, 0.62941, 0.81618, 1.1267, 1.6424", \
            "0.39751, 0.52003, 0.58989, 0.70263, 0.8898, 1.2005, 1.7169", \
            "0.42484, 0.56635, 0.6374, 0.74962, 0.93534, 1.2456, 1.7589" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050655, 0.17412, 0.2628, 0.41131, 0.66189, 1.0787, 1.7755", \
            "0.049544, 0.17426, 0.26282, 0.41156, 0.66183, 1.0784, 1.7748", \
            "0.051341, 0.17474, 0.26299, 0.41152, 0.66173, 1.0791, 1.7755", \
            "0.054311, 0.17648, 0.2644, 0.41185, 0.66118, 1.0801, 1.7734", \
            "0.062981, 0.18033, 0.2676, 0.41441, 0.66283, 1.0787, 1.7753", \
            "0.078573, 0.18807, 0.27172, 0.41723, 0.66603, 1.0815, 1.7756", \
            "0.10952, 0.20729, 0.28501, 0.42428, 0.66899, 1.0844, 1.7779" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0096986, 0.0099301, 0.0099284, 0.0099927, 0.010015, 0.01004, 0.010044", \
            "0.0096738, 0.0099095, 0.0099505, 0.0099888, 0.010018, 0.010044, 0.010056", \
            "0.0096485, 0.0098795, 0.0099269, 0.0099761, 0.010012, 0.010041, 0.010053", \
            "0.0096247, 0.009839, 0.00988, 0.0099489, 0.010001, 0.010033, 0.010044", \
            "0.0096518, 0.009791, 0.0098122, 0.0099146, 0.0099875, 0.010028, 0.010035", \
            "0.0097093, 0.0097381, 0.0097128, 0.0098539, 0.0099621, 0.010017, 0.010018", \
            "0.0098279, 0.009717, 0.0096783, 0.0098164, 0.0099296, 0.009997, 0.010011" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16153, 0.27088, 0.33959, 0.45187, 0.63801, 0.94831, 1.4636", \
            "0.19635, 0.30599, 0.37479, 0.48674, 0.67321, 0.98361, 1.4989", \
            "0.2256, 0.33607, 0.40469, 0.51646, 0.70338, 1.0137, 1.5288", \
            "0.27055, 0.38285, 0.45196, 0.56418, 0.75051, 1.0605, 1.5767", \
            "0.33162, 0.44699, 0.51652, 0.62898, 0.81572, 1.1263, 1.6419", \
            "0.39699, 0.51951, 0.58938, 0.70212, 0.88926, 1.2, 1.7164", \
            "0.42417, 0.56572, 0.63677, 0.74897, 0.93467, 1.2449, 1.7582" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050661, 0.17415, 0.26279, 0.4113, 0.6619, 1.0788, 1.7736", \
            "0.049542, 0.17428, 0.26284, 0.41158, 0.66185, 1.0785, 1.7748", \
            "0.051351, 0.17459, 0.26298, 0.4115, 0.66175, 1.0791, 1.7755", \
            "0.054328, 0.17649, 0.26439, 0.41184, 0.66119, 1.0801, 1.7761", \
            "0.06306, 0.18026, 0.26757, 0.41438, 0.6628, 1.0787, 1.7731", \
            "0.078429, 0.18813, 0.27171, 0.41721, 0.66599, 1.0814, 1.775", \
            "0.10943, 0.20727, 0.28495, 0.42424, 0.66887, 1.0843, 1.7778" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0099262, 0.010154, 0.010152, 0.010215, 0.010237, 0.010262, 0.010275", \
            "0.0099014, 0.010134, 0.010174, 0.010212, 0.01024, 0.010266, 0.010277", \
            "0.0098752, 0.010104, 0.010151, 0.010199, 0.010234, 0.010263, 0.010274", \
            "0.0098512, 0.010064, 0.010104, 0.010172, 0.010223, 0.010255, 0.010267", \
            "0.009878, 0.010016, 0.010036, 0.010138, 0.01021, 0.01025, 0.010257", \
            "0.0099349, 0.0099628, 0.0099368, 0.010077, 0.010185, 0.010239, 0.01024", \
            "0.010053, 0.0099417, 0.0099026, 0.01004, 0.010153, 0.01022, 0.010234" \
          );
        }
      }
    }
  }
}
