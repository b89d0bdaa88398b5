library (fs_iso_clamp0_typ_1p20V_25C) {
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
  operating_conditions (fs_iso_clamp0_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_iso_clamp0_typ_1p20V_25C;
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
  cell (fs_iso_clamp0) {
    area : 43.546;
    cell_footprint : "fs_iso_clamp0";
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 189.2;
    leakage_power () {
      value : 178.23;
      when : "!D&!ISO";
    }
    leakage_power () {
      value : 187.81;
      when : "!D&ISO";
    }
    leakage_power () {
      value : 216.06;
      when : "D&!ISO";
    }
    leakage_power () {
      value : 174.69;
      when : "D&ISO";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0043696;
      rise_capacitance : 0.0041731;
      fall_capacitance : 0.0045662;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.0044392;
      rise_capacitance : 0.0044307;
      fall_capacitance : 0.0044477;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
    }
    pin (Q) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "D & !ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.078882, 0.14292, 0.18288, 0.24879, 0.35872, 0.54237, 0.84445", \
            "0.10871, 0.17345, 0.21344, 0.27899, 0.38951, 0.57163, 0.87681", \
            "0.13143, 0.19746, 0.23768, 0.30335, 0.41284, 0.59552, 0.9009", \
            "0.16586, 0.2346, 0.2751, 0.34094, 0.45055, 0.63294, 0.93665", \
            "0.21548, 0.28995, 0.33027, 0.39631, 0.50605, 0.68858, 0.9924", \
            "0.286, 0.37254, 0.41336, 0.47905, 0.58937, 0.77118, 1.0752", \
            "0.3919, 0.49694, 0.54095, 0.60782, 0.71829, 0.90058, 1.2052" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02374, 0.10157, 0.15759, 0.25383, 0.41437, 0.67972, 1.1206", \
            "0.025116, 0.1012, 0.15779, 0.25242, 0.41211, 0.68272, 1.1242", \
            "0.028341, 0.10223, 0.1583, 0.25235, 0.41451, 0.68173, 1.1199", \
            "0.033892, 0.10447, 0.15953, 0.25332, 0.41163, 0.67644, 1.1175", \
            "0.043096, 0.10791, 0.16176, 0.25557, 0.41332, 0.67722, 1.1176", \
            "0.056274, 0.11819, 0.16846, 0.25965, 0.41835, 0.67861, 1.1197", \
            "0.076258, 0.13873, 0.18223, 0.2685, 0.42027, 0.68488, 1.122" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.057928, 0.11949, 0.15978, 0.226, 0.33699, 0.52214, 0.83022", \
            "0.086741, 0.14942, 0.18975, 0.25603, 0.36713, 0.55272, 0.86053", \
            "0.10541, 0.16931, 0.20981, 0.2763, 0.38712, 0.57178, 0.88051", \
            "0.13129, 0.19734, 0.23795, 0.30452, 0.41546, 0.59995, 0.90743", \
            "0.16297, 0.23419, 0.27496, 0.34147, 0.45257, 0.63736, 0.94493", \
            "0.1978, 0.27921, 0.32031, 0.38702, 0.49774, 0.68277, 0.99027", \
            "0.22756, 0.32737, 0.37152, 0.43961, 0.55198, 0.73837, 1.0446" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017585, 0.093435, 0.14773, 0.23757, 0.38832, 0.63951, 1.0568", \
            "0.019988, 0.093905, 0.14768, 0.23774, 0.38813, 0.63974, 1.0576", \
            "0.022453, 0.094718, 0.14831, 0.23758, 0.38792, 0.63917, 1.058", \
            "0.027698, 0.096419, 0.14951, 0.23855, 0.38853, 0.6382, 1.0574", \
            "0.036417, 0.10013, 0.15154, 0.23984, 0.39037, 0.63985, 1.0561", \
            "0.051219, 0.10816, 0.15685, 0.24318, 0.39146, 0.64194, 1.0579", \
            "0.069687, 0.12892, 0.17237, 0.25317, 0.39863, 0.64689, 1.0624" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0050488, 0.005452, 0.0054744, 0.005461, 0.005442, 0.0053832, 0.0052164", \
            "0.0046878, 0.0050328, 0.0050868, 0.0051136, 0.0051192, 0.0050364, 0.0048648", \
            "0.0047213, 0.00502, 0.005092, 0.0051386, 0.0051492, 0.0050868, 0.0048648", \
            "0.0050258, 0.0052133, 0.0052964, 0.0053731, 0.005394, 0.0053496, 0.0049212", \
            "0.0058005, 0.0058852, 0.0059556, 0.0060551, 0.0061464, 0.0061548, 0.0057468", \
            "0.0078182, 0.007674, 0.0077191, 0.0077856, 0.007866, 0.007986, 0.0080532", \
            "0.012123, 0.011721, 0.01172, 0.011732, 0.011794, 0.011887, 0.011998" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010878, 0.011281, 0.011289, 0.011288, 0.011282, 0.011278, 0.011276", \
            "0.010424, 0.010876, 0.010933, 0.010964, 0.010978, 0.010982, 0.010984", \
            "0.010416, 0.010843, 0.010919, 0.010972, 0.011002, 0.011015, 0.011022", \
            "0.010664, 0.011019, 0.011114, 0.011188, 0.01124, 0.011267, 0.011281", \
            "0.011532, 0.011723, 0.011815, 0.011898, 0.011965, 0.012012, 0.012038", \
            "0.013531, 0.013521, 0.013607, 0.013685, 0.013762, 0.013828, 0.013874", \
            "0.017881, 0.017619, 0.017652, 0.017716, 0.017794, 0.017877, 0.017946" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11136, 0.17569, 0.21584, 0.28121, 0.39188, 0.57456, 0.87963", \
            "0.1387, 0.20287, 0.24282, 0.30851, 0.41895, 0.60155, 0.90692", \
            "0.15651, 0.22063, 0.26061, 0.32621, 0.43577, 0.61859, 0.92417", \
            "0.18132, 0.2455, 0.28559, 0.35125, 0.46075, 0.64307, 0.94686", \
            "0.2138, 0.27815, 0.31839, 0.38396, 0.49349, 0.67587, 0.97964", \
            "0.25314, 0.31828, 0.35851, 0.42413, 0.53397, 0.71608, 1.0202", \
            "0.29417, 0.36144, 0.40163, 0.46722, 0.57768, 0.75982, 1.0638" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024109, 0.1015, 0.15825, 0.25419, 0.4136, 0.68159, 1.1233", \
            "0.023407, 0.10062, 0.15895, 0.25374, 0.41443, 0.68178, 1.1233", \
            "0.023707, 0.10076, 0.15731, 0.25176, 0.41449, 0.68312, 1.1206", \
            "0.024248, 0.10085, 0.15741, 0.25194, 0.41058, 0.67534, 1.123", \
            "0.025121, 0.101, 0.15932, 0.25267, 0.41099, 0.67563, 1.1166", \
            "0.025966, 0.10185, 0.1582, 0.25485, 0.4121, 0.67648, 1.117", \
            "0.03025, 0.10337, 0.15863, 0.25392, 0.41448, 0.68233, 1.1214" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.090614, 0.15296, 0.19356, 0.25991, 0.37077, 0.55592, 0.8643", \
            "0.12152, 0.18379, 0.22414, 0.29052, 0.40216, 0.58758, 0.89516", \
            "0.14307, 0.2054, 0.24575, 0.31211, 0.42301, 0.60788, 0.91615", \
            "0.17566, 0.23803, 0.27852, 0.34499, 0.45578, 0.64043, 0.94801", \
            "0.22295, 0.28588, 0.32644, 0.39286, 0.50368, 0.68826, 0.99597", \
            "0.29012, 0.35403, 0.39469, 0.46095, 0.57251, 0.75687, 1.0646", \
            "0.38626, 0.4521, 0.49292, 0.55921, 0.67011, 0.85563, 1.1632" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018736, 0.093804, 0.14801, 0.23765, 0.38849, 0.63865, 1.0578", \
            "0.01868, 0.093646, 0.14792, 0.23769, 0.38858, 0.63995, 1.0583", \
            "0.018919, 0.09371, 0.14768, 0.23726, 0.38828, 0.63938, 1.0587", \
            "0.019332, 0.093835, 0.14775, 0.23738, 0.38757, 0.63791, 1.0583", \
            "0.020258, 0.094208, 0.148, 0.23793, 0.38777, 0.63801, 1.0555", \
            "0.022, 0.094592, 0.14827, 0.23779, 0.38868, 0.63883, 1.0557", \
            "0.026629, 0.09608, 0.14929, 0.23857, 0.38826, 0.63981, 1.0561" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01591, 0.016283, 0.016362, 0.016372, 0.016387, 0.016322, 0.016268", \
            "0.015522, 0.015965, 0.01602, 0.016054, 0.016056, 0.015983, 0.015853", \
            "0.015571, 0.016, 0.016066, 0.016096, 0.016104, 0.01603, 0.01583", \
            "0.015836, 0.016243, 0.016322, 0.016382, 0.0164, 0.016322, 0.015824", \
            "0.016663, 0.017039, 0.017113, 0.017193, 0.017256, 0.017237, 0.016898", \
            "0.018713, 0.019012, 0.01909, 0.019156, 0.019222, 0.019333, 0.019372", \
            "0.023192, 0.023444, 0.023518, 0.02358, 0.023645, 0.02372, 0.023818" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010736, 0.011344, 0.011427, 0.011431, 0.011455, 0.011522, 0.011545", \
            "0.010464, 0.010976, 0.011035, 0.011078, 0.01111, 0.011136, 0.011158", \
            "0.010492, 0.010989, 0.011053, 0.011099, 0.011133, 0.01116, 0.011184", \
            "0.010753, 0.011237, 0.011309, 0.011361, 0.011399, 0.011428, 0.011453", \
            "0.011582, 0.012046, 0.01213, 0.012193, 0.012237, 0.01227, 0.012296", \
            "0.013649, 0.014083, 0.014179, 0.014256, 0.014314, 0.014354, 0.014383", \
            "0.01835, 0.018683, 0.018783, 0.018871, 0.018939, 0.018995, 0.019031" \
          );
        }
      }
    }
  }
}
