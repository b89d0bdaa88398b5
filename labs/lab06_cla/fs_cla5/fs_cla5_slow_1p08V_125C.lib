library (fs_cla5_slow_1p08V_125C) {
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
  operating_conditions (fs_cla5_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_cla5_slow_1p08V_125C;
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
  cell (fs_cla5) {
    area : 119.75;
    cell_footprint : "fs_cla5";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1275.2;
    leakage_power () {
      value : 825.96;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&!A0&A1&A2&A3&A4";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 824.77;
      when : "!CLK&A0&A1&A2&A3&A4";
    }
    leakage_power () {
      value : 1789.6;
      when : "CLK&!A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 1782.1;
      when : "CLK&!A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 1782.1;
      when : "CLK&!A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&!A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 1782.1;
      when : "CLK&!A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&!A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&!A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&!A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 1782.1;
      when : "CLK&!A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&!A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&!A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&!A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&!A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&!A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&!A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 1735.4;
      when : "CLK&!A0&A1&A2&A3&A4";
    }
    leakage_power () {
      value : 1782.1;
      when : "CLK&A0&!A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&A0&!A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&A0&!A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&A0&!A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&A0&!A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&A0&!A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&A0&!A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 1735.4;
      when : "CLK&A0&!A1&A2&A3&A4";
    }
    leakage_power () {
      value : 1772.5;
      when : "CLK&A0&A1&!A2&!A3&!A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&A0&A1&!A2&!A3&A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&A0&A1&!A2&A3&!A4";
    }
    leakage_power () {
      value : 1735.4;
      when : "CLK&A0&A1&!A2&A3&A4";
    }
    leakage_power () {
      value : 1758.9;
      when : "CLK&A0&A1&A2&!A3&!A4";
    }
    leakage_power () {
      value : 1735.4;
      when : "CLK&A0&A1&A2&!A3&A4";
    }
    leakage_power () {
      value : 1735.4;
      when : "CLK&A0&A1&A2&A3&!A4";
    }
    leakage_power () {
      value : 1001.9;
      when : "CLK&A0&A1&A2&A3&A4";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2&A3&A4";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0067971;
      rise_capacitance : 0.0066815;
      fall_capacitance : 0.0069127;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0043658;
      rise_capacitance : 0.0044011;
      fall_capacitance : 0.0043304;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0053298;
      rise_capacitance : 0.0053653;
      fall_capacitance : 0.0052943;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0062363;
      rise_capacitance : 0.0062721;
      fall_capacitance : 0.0062004;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.006301;
      rise_capacitance : 0.0063376;
      fall_capacitance : 0.0062644;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0049206;
      rise_capacitance : 0.0049576;
      fall_capacitance : 0.0048836;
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
            "0.064838, 0.23796, 0.35856, 0.5592, 0.8949, 1.4575, 2.3966", \
            "0.098473, 0.27899, 0.4012, 0.60522, 0.94691, 1.5171, 2.4705", \
            "0.12167, 0.31765, 0.44083, 0.64499, 0.98898, 1.5632, 2.5226", \
            "0.15287, 0.38605, 0.51612, 0.72406, 1.0699, 1.6481, 2.6117", \
            "0.18651, 0.49324, 0.64361, 0.86855, 1.2244, 1.8058, 2.7737", \
            "0.20458, 0.64039, 0.83376, 1.103, 1.4982, 2.1044, 3.0803", \
            "0.15022, 0.81259, 1.0824, 1.4388, 1.9267, 2.6192, 3.6547" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052386, 0.2986, 0.47016, 0.75228, 1.2285, 2.0144, 3.3278", \
            "0.061185, 0.30425, 0.47642, 0.76639, 1.2461, 2.0427, 3.3772", \
            "0.073924, 0.31092, 0.48362, 0.76862, 1.2544, 2.0548, 3.3942", \
            "0.098373, 0.33912, 0.50178, 0.78464, 1.2585, 2.0667, 3.4137", \
            "0.14235, 0.40519, 0.56357, 0.82864, 1.2885, 2.0828, 3.4264", \
            "0.22169, 0.53399, 0.69785, 0.95876, 1.398, 2.1497, 3.4578", \
            "0.37732, 0.76552, 0.95223, 1.2308, 1.6609, 2.3816, 3.6136" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22103, 0.33793, 0.40788, 0.52057, 0.70878, 1.019, 1.5348", \
            "0.25507, 0.3723, 0.44259, 0.55581, 0.74386, 1.0543, 1.5706", \
            "0.28338, 0.40175, 0.47218, 0.58556, 0.77327, 1.0847, 1.6011", \
            "0.3302, 0.45224, 0.52325, 0.63683, 0.82437, 1.1356, 1.6533", \
            "0.40221, 0.53104, 0.60328, 0.71769, 0.90582, 1.2171, 1.7344", \
            "0.50006, 0.64296, 0.71731, 0.83283, 1.0221, 1.3341, 1.8517", \
            "0.61732, 0.78707, 0.86684, 0.98503, 1.1754, 1.4867, 2.0058" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.059675, 0.18103, 0.26747, 0.41409, 0.66217, 1.0796, 1.773", \
            "0.057578, 0.18118, 0.26755, 0.41403, 0.66263, 1.08, 1.7739", \
            "0.059369, 0.18156, 0.2678, 0.41366, 0.66244, 1.0801, 1.7735", \
            "0.061514, 0.18298, 0.26862, 0.41376, 0.66326, 1.0801, 1.7765", \
            "0.067631, 0.18712, 0.27076, 0.41519, 0.66207, 1.078, 1.7762", \
            "0.078204, 0.19636, 0.27756, 0.41844, 0.66314, 1.0785, 1.7723", \
            "0.10419, 0.21979, 0.29704, 0.43018, 0.6687, 1.0804, 1.7733" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01077, 0.0107, 0.010577, 0.010445, 0.010386, 0.010369, 0.010316", \
            "0.010669, 0.010601, 0.010478, 0.010356, 0.010286, 0.010264, 0.010218", \
            "0.010635, 0.010567, 0.010439, 0.010317, 0.010237, 0.010232, 0.010189", \
            "0.010605, 0.010542, 0.010418, 0.01028, 0.010179, 0.010196, 0.010168", \
            "0.010596, 0.010529, 0.010412, 0.010266, 0.010092, 0.010166, 0.010167", \
            "0.010645, 0.010532, 0.010422, 0.010328, 0.010254, 0.010185, 0.010175", \
            "0.010764, 0.010579, 0.010458, 0.010355, 0.010292, 0.010296, 0.010243" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017483, 0.016951, 0.016976, 0.01702, 0.01708, 0.017156, 0.017232", \
            "0.017176, 0.016626, 0.016681, 0.016751, 0.016839, 0.016931, 0.01702", \
            "0.016967, 0.016428, 0.016504, 0.01659, 0.016696, 0.016798, 0.016897", \
            "0.016702, 0.016187, 0.016289, 0.016393, 0.016523, 0.016629, 0.01675", \
            "0.016484, 0.01597, 0.016102, 0.016215, 0.016371, 0.016488, 0.016621", \
            "0.016527, 0.015945, 0.016094, 0.016199, 0.016377, 0.016496, 0.016648", \
            "0.017436, 0.016593, 0.016723, 0.016844, 0.017014, 0.017126, 0.017267" \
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
            "0.19698, 0.31461, 0.3844, 0.49665, 0.68443, 0.99412, 1.5088", \
            "0.23329, 0.35091, 0.42078, 0.53308, 0.71929, 1.0302, 1.5453", \
            "0.26534, 0.38366, 0.45352, 0.56587, 0.75231, 1.0634, 1.5784", \
            "0.31736, 0.43766, 0.50799, 0.62062, 0.80706, 1.1173, 1.6334", \
            "0.3923, 0.51627, 0.58721, 0.70029, 0.88724, 1.1974, 1.7131", \
            "0.48136, 0.61477, 0.68678, 0.8006, 0.98763, 1.2982, 1.814", \
            "0.55012, 0.70658, 0.7815, 0.89644, 1.0847, 1.3913, 1.9083" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.059266, 0.18085, 0.2674, 0.414, 0.6624, 1.0789, 1.7747", \
            "0.057033, 0.18072, 0.26746, 0.41402, 0.6619, 1.0795, 1.7758", \
            "0.058231, 0.18094, 0.26723, 0.41399, 0.66224, 1.0797, 1.7736", \
            "0.063277, 0.18319, 0.26876, 0.41412, 0.66302, 1.0801, 1.774", \
            "0.069938, 0.18745, 0.27236, 0.41682, 0.6641, 1.0788, 1.7766", \
            "0.086948, 0.19704, 0.27925, 0.42152, 0.66767, 1.0816, 1.7746", \
            "0.11735, 0.22364, 0.29657, 0.43195, 0.67198, 1.0854, 1.7781" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011737, 0.011975, 0.012013, 0.012045, 0.01207, 0.012096, 0.012106", \
            "0.011708, 0.011969, 0.012001, 0.012042, 0.012074, 0.0121, 0.012119", \
            "0.011681, 0.011955, 0.01198, 0.012032, 0.012069, 0.012099, 0.012123", \
            "0.011642, 0.011929, 0.011938, 0.01201, 0.012061, 0.012092, 0.012129", \
            "0.011605, 0.011905, 0.01187, 0.011971, 0.012045, 0.012084, 0.012139", \
            "0.011614, 0.011903, 0.011791, 0.011927, 0.012028, 0.012076, 0.012162", \
            "0.011821, 0.011956, 0.01181, 0.011927, 0.012022, 0.012067, 0.012159" \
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
            "0.19701, 0.3147, 0.38453, 0.49714, 0.68364, 0.99369, 1.5095", \
            "0.2333, 0.35091, 0.42086, 0.53329, 0.7201, 1.0295, 1.5457", \
            "0.26546, 0.38368, 0.45354, 0.56592, 0.75315, 1.0634, 1.5783", \
            "0.31746, 0.43774, 0.50807, 0.62072, 0.80722, 1.1175, 1.633", \
            "0.39244, 0.51638, 0.58741, 0.70052, 0.88734, 1.1973, 1.7131", \
            "0.48141, 0.61482, 0.68682, 0.80065, 0.98768, 1.2982, 1.8141", \
            "0.55018, 0.70663, 0.78155, 0.8965, 1.0848, 1.3913, 1.9084" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05821, 0.18085, 0.26731, 0.41369, 0.66235, 1.08, 1.775", \
            "0.057047, 0.1807, 0.26732, 0.41407, 0.66252, 1.0805, 1.7758", \
            "0.058325, 0.18095, 0.26744, 0.41361, 0.66301, 1.0795, 1.7756", \
            "0.06366, 0.18317, 0.26876, 0.41408, 0.662, 1.079, 1.7749", \
            "0.069913, 0.18748, 0.27233, 0.41679, 0.66411, 1.0788, 1.7761", \
            "0.086947, 0.19704, 0.27925, 0.42152, 0.66768, 1.0816, 1.7746", \
            "0.11736, 0.22362, 0.29658, 0.43195, 0.67199, 1.0854, 1.7781" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011743, 0.011982, 0.012018, 0.012025, 0.012078, 0.012104, 0.012117", \
            "0.011716, 0.011977, 0.012009, 0.01205, 0.012082, 0.012106, 0.012128", \
            "0.011689, 0.011963, 0.011988, 0.01204, 0.012078, 0.012107, 0.012131", \
            "0.011651, 0.011938, 0.011947, 0.012017, 0.012069, 0.0121, 0.012137", \
            "0.011618, 0.011917, 0.011881, 0.011983, 0.012056, 0.012092, 0.012148", \
            "0.011622, 0.011911, 0.011798, 0.011935, 0.012036, 0.012084, 0.012171", \
            "0.011828, 0.011964, 0.011818, 0.011935, 0.01203, 0.012075, 0.012167" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19712, 0.31482, 0.38465, 0.49726, 0.68422, 0.99384, 1.5096", \
            "0.23342, 0.35103, 0.42099, 0.53343, 0.72026, 1.0297, 1.5459", \
            "0.26558, 0.38381, 0.45367, 0.56605, 0.75334, 1.0635, 1.5785", \
            "0.31759, 0.43789, 0.50822, 0.6209, 0.80736, 1.1176, 1.6331", \
            "0.39258, 0.51655, 0.58757, 0.70069, 0.8875, 1.1975, 1.7133", \
            "0.48143, 0.61501, 0.68701, 0.80084, 0.98789, 1.2985, 1.8143", \
            "0.55043, 0.70685, 0.7818, 0.89674, 1.085, 1.3916, 1.9087" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058164, 0.18086, 0.26731, 0.41369, 0.66289, 1.08, 1.775", \
            "0.057054, 0.1807, 0.26728, 0.41407, 0.66258, 1.0805, 1.7757", \
            "0.058339, 0.18095, 0.26744, 0.41369, 0.66305, 1.0796, 1.7757", \
            "0.06365, 0.18317, 0.26876, 0.4141, 0.66202, 1.0789, 1.775", \
            "0.069921, 0.18747, 0.27233, 0.4168, 0.66412, 1.0788, 1.7761", \
            "0.085729, 0.19706, 0.27925, 0.42155, 0.66769, 1.0816, 1.7746", \
            "0.11737, 0.22355, 0.29661, 0.43194, 0.67201, 1.0854, 1.7781" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011765, 0.012005, 0.012042, 0.012049, 0.012102, 0.012129, 0.012067", \
            "0.011738, 0.012, 0.012032, 0.012074, 0.012106, 0.012131, 0.012152", \
            "0.011711, 0.011987, 0.012012, 0.012064, 0.012102, 0.012131, 0.012156", \
            "0.011673, 0.011961, 0.011971, 0.01204, 0.012093, 0.012124, 0.012162", \
            "0.01164, 0.01194, 0.011905, 0.012007, 0.01208, 0.012117, 0.012173", \
            "0.011649, 0.011934, 0.011822, 0.011958, 0.01206, 0.012108, 0.012195", \
            "0.011851, 0.011987, 0.011841, 0.011958, 0.012054, 0.012099, 0.012191" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19738, 0.31507, 0.38491, 0.4975, 0.68473, 0.99411, 1.5098", \
            "0.23366, 0.35127, 0.42123, 0.53368, 0.72055, 1.0301, 1.5461", \
            "0.26582, 0.38406, 0.45392, 0.56631, 0.75367, 1.0637, 1.5788", \
            "0.31784, 0.43816, 0.5085, 0.62116, 0.80763, 1.1179, 1.6334", \
            "0.39285, 0.51686, 0.58787, 0.701, 0.88777, 1.1979, 1.7136", \
            "0.4818, 0.61536, 0.68737, 0.80127, 0.98827, 1.2989, 1.8147", \
            "0.55088, 0.70727, 0.78225, 0.89718, 1.0855, 1.3921, 1.9092" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058321, 0.18088, 0.26732, 0.41369, 0.66298, 1.0799, 1.7749", \
            "0.057066, 0.18072, 0.26722, 0.41406, 0.66268, 1.0804, 1.7755", \
            "0.05836, 0.18095, 0.26743, 0.41381, 0.66309, 1.0797, 1.7758", \
            "0.063628, 0.18317, 0.26877, 0.41411, 0.6622, 1.0788, 1.7752", \
            "0.069949, 0.18748, 0.27235, 0.41681, 0.66413, 1.0788, 1.7761", \
            "0.085475, 0.19708, 0.27925, 0.4217, 0.66771, 1.0816, 1.7747", \
            "0.11739, 0.22343, 0.29667, 0.43191, 0.67204, 1.0855, 1.7782" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011834, 0.012076, 0.012113, 0.012119, 0.012172, 0.012199, 0.012212", \
            "0.011808, 0.01207, 0.012103, 0.012145, 0.012177, 0.012201, 0.012222", \
            "0.011782, 0.012057, 0.012082, 0.012134, 0.012172, 0.012202, 0.012226", \
            "0.011743, 0.012031, 0.012041, 0.012109, 0.012164, 0.012195, 0.012232", \
            "0.01171, 0.01201, 0.011975, 0.012077, 0.012149, 0.012188, 0.012244", \
            "0.011719, 0.012004, 0.011892, 0.012028, 0.01213, 0.012179, 0.012265", \
            "0.01192, 0.012057, 0.011911, 0.012028, 0.012124, 0.012169, 0.012261" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19748, 0.31512, 0.38495, 0.49752, 0.68475, 0.99411, 1.5098", \
            "0.23376, 0.35134, 0.42129, 0.53372, 0.72058, 1.0301, 1.5461", \
            "0.26592, 0.38414, 0.45399, 0.56637, 0.75372, 1.0637, 1.5788", \
            "0.31795, 0.43826, 0.50859, 0.62127, 0.8077, 1.1179, 1.6335", \
            "0.39299, 0.51699, 0.58799, 0.70111, 0.88788, 1.198, 1.7137", \
            "0.482, 0.61553, 0.68754, 0.80143, 0.98843, 1.299, 1.8147", \
            "0.55113, 0.70749, 0.78249, 0.89741, 1.0857, 1.3923, 1.9094" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058308, 0.18089, 0.26733, 0.41369, 0.66299, 1.0799, 1.7749", \
            "0.057066, 0.18073, 0.26723, 0.41406, 0.66267, 1.0804, 1.7756", \
            "0.058366, 0.18095, 0.26743, 0.41381, 0.66309, 1.0797, 1.7758", \
            "0.063603, 0.18317, 0.26877, 0.41411, 0.6622, 1.0788, 1.7752", \
            "0.069948, 0.18748, 0.27234, 0.41681, 0.66413, 1.0788, 1.7761", \
            "0.08547, 0.19709, 0.27924, 0.4217, 0.6677, 1.0816, 1.7747", \
            "0.11741, 0.22335, 0.29669, 0.43189, 0.67204, 1.0855, 1.7782" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012078, 0.012313, 0.012349, 0.012353, 0.012404, 0.012431, 0.012369", \
            "0.012052, 0.012309, 0.012339, 0.012379, 0.01241, 0.012433, 0.012454", \
            "0.012024, 0.012296, 0.012319, 0.012369, 0.012406, 0.012434, 0.012458", \
            "0.011985, 0.01227, 0.012279, 0.012346, 0.012398, 0.012428, 0.012465", \
            "0.01195, 0.012249, 0.012212, 0.012313, 0.012384, 0.012422, 0.012477", \
            "0.011958, 0.012242, 0.012129, 0.012265, 0.012366, 0.012413, 0.012499", \
            "0.012158, 0.012295, 0.012148, 0.012265, 0.01236, 0.012405, 0.012496" \
          );
        }
      }
    }
  }
}
