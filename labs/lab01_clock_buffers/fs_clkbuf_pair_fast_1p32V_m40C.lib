library (fs_clkbuf_pair_fast_1p32V_m40C) {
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
  operating_conditions (fs_clkbuf_pair_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_clkbuf_pair_fast_1p32V_m40C;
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
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  cell (fs_clkbuf_pair) {
    area : 101.61;
    cell_footprint : "fs_clkbuf_pair";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 3461.3;
    leakage_power () {
      value : 3785.3;
      when : "!B7&!CLK";
    }
    leakage_power () {
      value : 3342.1;
      when : "!B7&CLK";
    }
    leakage_power () {
      value : 3714.2;
      when : "B7&!CLK";
    }
    leakage_power () {
      value : 3003.7;
      when : "B7&CLK";
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.0047795;
      rise_capacitance : 0.0048012;
      fall_capacitance : 0.0047578;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0092197;
      rise_capacitance : 0.0088709;
      fall_capacitance : 0.0095686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLKB) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK & B7";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16016, 0.16765, 0.17174, 0.1778, 0.18715, 0.20209, 0.22658", \
            "0.18577, 0.19335, 0.19747, 0.20355, 0.21289, 0.22777, 0.2521", \
            "0.20409, 0.21165, 0.21575, 0.22181, 0.23121, 0.24607, 0.27038", \
            "0.23217, 0.23971, 0.24382, 0.2499, 0.25928, 0.27419, 0.29846", \
            "0.2751, 0.28266, 0.28676, 0.29282, 0.30219, 0.31714, 0.34143", \
            "0.34099, 0.34854, 0.35266, 0.35872, 0.3681, 0.38302, 0.40747", \
            "0.44513, 0.45263, 0.45672, 0.4628, 0.47217, 0.48711, 0.51142" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01154, 0.01692, 0.020985, 0.027863, 0.039921, 0.06062, 0.09619", \
            "0.011228, 0.016946, 0.020948, 0.028089, 0.039837, 0.060305, 0.095987", \
            "0.011357, 0.0169, 0.021088, 0.028006, 0.039767, 0.060469, 0.09528", \
            "0.011323, 0.01697, 0.021029, 0.027844, 0.040049, 0.06049, 0.095606", \
            "0.011434, 0.016934, 0.020991, 0.027955, 0.040061, 0.060389, 0.095552", \
            "0.011403, 0.016978, 0.020949, 0.027995, 0.040074, 0.060738, 0.095429", \
            "0.011503, 0.016897, 0.021064, 0.027837, 0.039889, 0.060843, 0.095771" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14328, 0.15115, 0.15554, 0.16208, 0.17215, 0.18807, 0.21409", \
            "0.16508, 0.173, 0.17739, 0.18392, 0.19395, 0.20986, 0.23577", \
            "0.17788, 0.18575, 0.19014, 0.19668, 0.20676, 0.22265, 0.24862", \
            "0.19441, 0.20232, 0.20671, 0.21326, 0.22334, 0.23922, 0.26529", \
            "0.21316, 0.22108, 0.22547, 0.23199, 0.24207, 0.25805, 0.28405", \
            "0.22915, 0.23704, 0.24145, 0.24799, 0.25809, 0.27403, 0.30007", \
            "0.23059, 0.23845, 0.24286, 0.24938, 0.2594, 0.27526, 0.30123" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010986, 0.016852, 0.021146, 0.028283, 0.040535, 0.06139, 0.096719", \
            "0.010798, 0.01683, 0.021148, 0.028264, 0.040423, 0.061222, 0.096466", \
            "0.010619, 0.0168, 0.021126, 0.028269, 0.040464, 0.06124, 0.096663", \
            "0.010824, 0.016837, 0.021147, 0.028295, 0.040439, 0.061279, 0.096741", \
            "0.010698, 0.016869, 0.021157, 0.028301, 0.040509, 0.061325, 0.096738", \
            "0.010813, 0.016836, 0.021156, 0.028293, 0.040471, 0.061357, 0.096585", \
            "0.010584, 0.016812, 0.021096, 0.028143, 0.040288, 0.061168, 0.096491" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17016, 0.17046, 0.17119, 0.17179, 0.1727, 0.17386, 0.17441", \
            "0.16869, 0.16966, 0.1704, 0.17134, 0.17233, 0.17316, 0.17367", \
            "0.16923, 0.1703, 0.17102, 0.17193, 0.1729, 0.17375, 0.17442", \
            "0.17187, 0.17289, 0.17359, 0.17449, 0.17545, 0.17626, 0.1769", \
            "0.1781, 0.17909, 0.17979, 0.18069, 0.18166, 0.18245, 0.18305", \
            "0.1916, 0.19263, 0.19336, 0.19427, 0.1952, 0.19602, 0.19657", \
            "0.22158, 0.22244, 0.22318, 0.22408, 0.22502, 0.22581, 0.22635" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17609, 0.17874, 0.1797, 0.18084, 0.18225, 0.18288, 0.18353", \
            "0.17609, 0.17778, 0.17875, 0.17987, 0.18099, 0.1819, 0.18258", \
            "0.17682, 0.17856, 0.17949, 0.1806, 0.18171, 0.18264, 0.18332", \
            "0.17946, 0.18118, 0.1821, 0.18319, 0.18429, 0.18523, 0.18593", \
            "0.18543, 0.18706, 0.18797, 0.18907, 0.19021, 0.19118, 0.1919", \
            "0.19866, 0.20036, 0.20133, 0.20247, 0.20364, 0.20462, 0.20536", \
            "0.22853, 0.23008, 0.23095, 0.23205, 0.23319, 0.23413, 0.23489" \
          );
        }
      }
      timing () {
        related_pin : "B7";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16236, 0.16991, 0.174, 0.18008, 0.18943, 0.20442, 0.22882", \
            "0.18438, 0.19195, 0.19605, 0.20212, 0.21147, 0.22636, 0.2507", \
            "0.20038, 0.20797, 0.21207, 0.21813, 0.22755, 0.24241, 0.2668", \
            "0.22542, 0.23295, 0.23703, 0.24309, 0.25245, 0.26734, 0.29181", \
            "0.26436, 0.27192, 0.27603, 0.28211, 0.29148, 0.30645, 0.33094", \
            "0.32456, 0.3321, 0.3362, 0.34226, 0.35165, 0.36658, 0.39094", \
            "0.41692, 0.42443, 0.42854, 0.4346, 0.44396, 0.45886, 0.48333" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011563, 0.016976, 0.021027, 0.02793, 0.040036, 0.060852, 0.096232", \
            "0.011219, 0.016893, 0.021052, 0.028022, 0.039854, 0.060315, 0.095956", \
            "0.011406, 0.016884, 0.020997, 0.027963, 0.039823, 0.060958, 0.095354", \
            "0.011141, 0.016886, 0.021036, 0.027989, 0.039948, 0.060381, 0.095326", \
            "0.011377, 0.016942, 0.021018, 0.02783, 0.040064, 0.060593, 0.096424", \
            "0.011416, 0.016945, 0.021043, 0.027976, 0.04008, 0.060694, 0.095841", \
            "0.011466, 0.016986, 0.020954, 0.027911, 0.040196, 0.060855, 0.095836" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14557, 0.15346, 0.15787, 0.1644, 0.17447, 0.19047, 0.21653", \
            "0.16917, 0.17706, 0.18147, 0.18804, 0.19809, 0.21399, 0.23995", \
            "0.18338, 0.19124, 0.19565, 0.2022, 0.21229, 0.2282, 0.25412", \
            "0.20235, 0.21026, 0.21466, 0.22119, 0.2313, 0.24723, 0.27316", \
            "0.22501, 0.23289, 0.2373, 0.24385, 0.25393, 0.26983, 0.29586", \
            "0.24816, 0.25605, 0.26046, 0.26699, 0.27708, 0.29303, 0.319", \
            "0.26375, 0.27164, 0.27605, 0.28257, 0.29266, 0.30864, 0.33472" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010741, 0.016812, 0.021141, 0.02825, 0.040517, 0.061288, 0.096673", \
            "0.010612, 0.016845, 0.021081, 0.028251, 0.040488, 0.061183, 0.096397", \
            "0.010544, 0.016846, 0.021137, 0.028263, 0.040444, 0.061269, 0.096759", \
            "0.01094, 0.016808, 0.021147, 0.028233, 0.040487, 0.061332, 0.096532", \
            "0.010712, 0.016825, 0.021111, 0.028227, 0.040522, 0.061385, 0.096491", \
            "0.010858, 0.016853, 0.021139, 0.028227, 0.040536, 0.061384, 0.096755", \
            "0.010829, 0.016812, 0.021143, 0.028224, 0.040441, 0.061311, 0.096676" \
          );
        }
      }
      internal_power () {
        related_pin : "B7";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.091256, 0.09114, 0.091867, 0.092322, 0.093238, 0.094599, 0.095221", \
            "0.089703, 0.09074, 0.091479, 0.092417, 0.093449, 0.094321, 0.094915", \
            "0.089925, 0.090951, 0.091666, 0.092595, 0.093585, 0.094467, 0.095272", \
            "0.090666, 0.091638, 0.092383, 0.093296, 0.094303, 0.095167, 0.095909", \
            "0.093291, 0.094274, 0.095014, 0.095939, 0.096947, 0.097815, 0.098477", \
            "0.099158, 0.10013, 0.10089, 0.10181, 0.10278, 0.10363, 0.10429", \
            "0.11227, 0.1132, 0.11399, 0.11487, 0.11584, 0.11666, 0.11727" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.097152, 0.098721, 0.099715, 0.10077, 0.1031, 0.10306, 0.10382", \
            "0.096898, 0.098534, 0.099536, 0.10071, 0.1019, 0.1029, 0.10365", \
            "0.097187, 0.098871, 0.099849, 0.10103, 0.10223, 0.10325, 0.10401", \
            "0.098336, 0.10012, 0.10108, 0.10225, 0.10344, 0.10445, 0.10521", \
            "0.10135, 0.10306, 0.10405, 0.10521, 0.10638, 0.10738, 0.10813", \
            "0.10765, 0.10939, 0.11044, 0.11153, 0.11272, 0.11372, 0.11446", \
            "0.12101, 0.1227, 0.12374, 0.12484, 0.12599, 0.12696, 0.1277" \
          );
        }
      }
    }
    pin (CLKSTA) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.098943, 0.10649, 0.1106, 0.11667, 0.12603, 0.14098, 0.16546", \
            "0.12779, 0.1354, 0.13948, 0.14556, 0.15492, 0.16984, 0.19415", \
            "0.1478, 0.15538, 0.15948, 0.16553, 0.17488, 0.18978, 0.21426", \
            "0.17783, 0.18537, 0.18949, 0.19554, 0.20489, 0.21982, 0.24414", \
            "0.22206, 0.22965, 0.23374, 0.23981, 0.24918, 0.26413, 0.28867", \
            "0.28655, 0.29415, 0.2984, 0.30447, 0.3139, 0.32887, 0.35322", \
            "0.38153, 0.38957, 0.39382, 0.40003, 0.40947, 0.42445, 0.44878" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011401, 0.016929, 0.021042, 0.02786, 0.04007, 0.060795, 0.096184", \
            "0.011224, 0.017001, 0.02096, 0.027846, 0.039768, 0.060381, 0.095275", \
            "0.011433, 0.017006, 0.021025, 0.028032, 0.039772, 0.060372, 0.09558", \
            "0.011567, 0.017121, 0.021123, 0.027998, 0.040125, 0.060416, 0.095344", \
            "0.011998, 0.017318, 0.021302, 0.028216, 0.040157, 0.06079, 0.095468", \
            "0.012496, 0.01779, 0.021745, 0.028514, 0.040256, 0.060952, 0.095837", \
            "0.013149, 0.01862, 0.022523, 0.029035, 0.040549, 0.060782, 0.095779" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099964, 0.10783, 0.11222, 0.11877, 0.12886, 0.14487, 0.17075", \
            "0.12574, 0.13368, 0.13808, 0.14461, 0.15467, 0.1706, 0.19651", \
            "0.14225, 0.15016, 0.15456, 0.1611, 0.17117, 0.18711, 0.21308", \
            "0.16492, 0.17282, 0.17722, 0.18376, 0.19385, 0.20983, 0.23576", \
            "0.1939, 0.2018, 0.20621, 0.21277, 0.22287, 0.23882, 0.26484", \
            "0.22805, 0.23604, 0.24047, 0.24703, 0.25715, 0.27318, 0.29921", \
            "0.26062, 0.26878, 0.27331, 0.27996, 0.29013, 0.30617, 0.33216" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01091, 0.016816, 0.021135, 0.028274, 0.040528, 0.061376, 0.096762", \
            "0.010735, 0.016869, 0.021124, 0.028241, 0.040419, 0.061315, 0.096403", \
            "0.010849, 0.016847, 0.021143, 0.028285, 0.040473, 0.061204, 0.096526", \
            "0.01105, 0.016912, 0.021233, 0.028308, 0.040561, 0.061284, 0.096507", \
            "0.01128, 0.017118, 0.021374, 0.028482, 0.040573, 0.061402, 0.096739", \
            "0.011549, 0.01746, 0.021657, 0.028721, 0.040817, 0.061416, 0.096645", \
            "0.012772, 0.018279, 0.02236, 0.029269, 0.041177, 0.061772, 0.096906" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.074698, 0.07485, 0.075586, 0.076511, 0.077435, 0.078358, 0.078997", \
            "0.073181, 0.074355, 0.075076, 0.076011, 0.077044, 0.077945, 0.078599", \
            "0.073475, 0.074615, 0.07534, 0.076248, 0.077248, 0.078197, 0.078974", \
            "0.07486, 0.07563, 0.076324, 0.07719, 0.07817, 0.079083, 0.079869", \
            "0.078503, 0.078954, 0.079545, 0.08036, 0.081304, 0.0822, 0.082983", \
            "0.086522, 0.086231, 0.086927, 0.087567, 0.088478, 0.089274, 0.090013", \
            "0.10237, 0.10247, 0.10258, 0.10326, 0.10402, 0.1049, 0.10569" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.086101, 0.087777, 0.08876, 0.089954, 0.092295, 0.092125, 0.092854", \
            "0.085558, 0.087328, 0.088286, 0.089433, 0.090609, 0.091622, 0.09238", \
            "0.086111, 0.087808, 0.088739, 0.089864, 0.091023, 0.092032, 0.092795", \
            "0.087387, 0.088902, 0.08982, 0.090944, 0.092099, 0.093127, 0.093908", \
            "0.090649, 0.091939, 0.092801, 0.093889, 0.095056, 0.096097, 0.096928", \
            "0.098367, 0.099497, 0.10023, 0.1012, 0.1023, 0.10337, 0.10425", \
            "0.11479, 0.11506, 0.11576, 0.11682, 0.11781, 0.11882, 0.11972" \
          );
        }
      }
    }
  }
}
