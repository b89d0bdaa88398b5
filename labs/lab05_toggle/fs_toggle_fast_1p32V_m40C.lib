library (fs_toggle_fast_1p32V_m40C) {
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
  operating_conditions (fs_toggle_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_toggle_fast_1p32V_m40C;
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
  cell (fs_toggle) {
    area : 101.61;
    cell_footprint : "fs_toggle";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 8.7295e+07;
    leakage_power () {
      value : 624.5;
      when : "!CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 591.36;
      when : "!CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 592.76;
      when : "!CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 627.38;
      when : "!CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 594.24;
      when : "!CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 595.39;
      when : "!CLK&CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 434.27;
      when : "CLK&!CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7303e+08;
      when : "CLK&!CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 401.13;
      when : "CLK&!CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.1251e+06;
      when : "CLK&!CI&PRE_N&CLR";
    }
    leakage_power () {
      value : 1.3342e+08;
      when : "CLK&CI&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8126e+08;
      when : "CLK&CI&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.868e+07;
      when : "CLK&CI&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1298e+08;
      when : "CLK&CI&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(CI&!IQ)|(!CI&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0095293;
      rise_capacitance : 0.0097232;
      fall_capacitance : 0.0093355;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.0057865;
      rise_capacitance : 0.0058378;
      fall_capacitance : 0.0057351;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0047189;
      rise_capacitance : 0.0047189;
      fall_capacitance : 0.0047188;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0037121;
      rise_capacitance : 0.0037113;
      fall_capacitance : 0.0037129;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11174, 0.14934, 0.17486, 0.2166, 0.28611, 0.40163, 0.59406", \
            "0.13536, 0.17382, 0.19942, 0.24125, 0.31094, 0.42659, 0.61896", \
            "0.14993, 0.18904, 0.21474, 0.25669, 0.32636, 0.44196, 0.63442", \
            "0.1714, 0.21128, 0.23713, 0.27935, 0.3492, 0.46484, 0.65723", \
            "0.2085, 0.24968, 0.27604, 0.31824, 0.38818, 0.50386, 0.69638", \
            "0.27168, 0.31707, 0.34461, 0.38814, 0.4588, 0.57491, 0.7675", \
            "0.37251, 0.42485, 0.45505, 0.50162, 0.57613, 0.69615, 0.89118" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070063, 0.11863, 0.15242, 0.20948, 0.30761, 0.47255, 0.75019", \
            "0.070857, 0.11901, 0.15276, 0.21004, 0.3077, 0.47241, 0.7518", \
            "0.07149, 0.11934, 0.15299, 0.20986, 0.30699, 0.47168, 0.75121", \
            "0.072914, 0.11969, 0.15311, 0.21006, 0.30722, 0.47095, 0.74865", \
            "0.078371, 0.12192, 0.1543, 0.21018, 0.3069, 0.47106, 0.74774", \
            "0.08854, 0.1309, 0.16166, 0.21532, 0.3098, 0.47377, 0.74743", \
            "0.1118, 0.15011, 0.18047, 0.23429, 0.33056, 0.49052, 0.76039" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12126, 0.24874, 0.33368, 0.47362, 0.70251, 1.0751, 1.6977", \
            "0.16071, 0.28861, 0.37534, 0.51584, 0.74623, 1.1276, 1.7554", \
            "0.19768, 0.32725, 0.41359, 0.55484, 0.78806, 1.1696, 1.7956", \
            "0.2621, 0.40083, 0.48957, 0.63131, 0.8639, 1.2467, 1.8765", \
            "0.37038, 0.52903, 0.62562, 0.77624, 1.0144, 1.3971, 2.0272", \
            "0.54636, 0.73823, 0.85116, 1.0244, 1.285, 1.6882, 2.3258", \
            "0.84827, 1.0789, 1.2171, 1.4285, 1.7323, 2.1895, 2.882" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17234, 0.32651, 0.43172, 0.60801, 0.8974, 1.373, 2.1725", \
            "0.18435, 0.33551, 0.44205, 0.61969, 0.91335, 1.3997, 2.2075", \
            "0.20256, 0.34533, 0.45048, 0.62604, 0.92175, 1.4118, 2.2159", \
            "0.2406, 0.37669, 0.47485, 0.64255, 0.93343, 1.4211, 2.2328", \
            "0.30949, 0.44449, 0.53895, 0.69896, 0.97302, 1.4468, 2.249", \
            "0.4158, 0.56799, 0.66375, 0.82412, 1.0898, 1.5389, 2.3082", \
            "0.58296, 0.76344, 0.87521, 1.051, 1.3216, 1.7686, 2.5084" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030034, 0.030168, 0.030593, 0.031545, 0.033416, 0.03677, 0.042553", \
            "0.028836, 0.029248, 0.029694, 0.030648, 0.032438, 0.035936, 0.041617", \
            "0.028813, 0.029299, 0.029777, 0.03073, 0.032568, 0.035911, 0.041535", \
            "0.029483, 0.029927, 0.030485, 0.031449, 0.033341, 0.036635, 0.042356", \
            "0.031887, 0.032372, 0.032859, 0.033822, 0.035661, 0.03908, 0.044893", \
            "0.037313, 0.03821, 0.038807, 0.039832, 0.041666, 0.044914, 0.050957", \
            "0.16858, 0.063933, 0.053547, 0.051649, 0.053717, 0.057359, 0.063079" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030578, 0.037434, 0.041701, 0.048798, 0.060065, 0.077771, 0.10794", \
            "0.031591, 0.038038, 0.04249, 0.049434, 0.060514, 0.079117, 0.10888", \
            "0.033311, 0.039272, 0.043442, 0.050302, 0.06175, 0.080084, 0.10954", \
            "0.03683, 0.042331, 0.046176, 0.052558, 0.063427, 0.081688, 0.11119", \
            "0.043241, 0.048653, 0.052235, 0.058255, 0.068333, 0.085357, 0.11415", \
            "0.053956, 0.060017, 0.063658, 0.0698, 0.079424, 0.095747, 0.12267", \
            "0.07282, 0.079754, 0.083933, 0.090992, 0.10067, 0.11681, 0.14328" \
          );
        }
      }
      timing () {
        related_pin : "PRE_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12521, 0.25257, 0.34028, 0.48425, 0.72473, 1.1237, 1.7871", \
            "0.17778, 0.30074, 0.38675, 0.52876, 0.76753, 1.164, 1.8287", \
            "0.23295, 0.35441, 0.43862, 0.57892, 0.81523, 1.2102, 1.8721", \
            "0.33833, 0.46432, 0.54824, 0.68588, 0.91749, 1.3065, 1.9628", \
            "0.53475, 0.67388, 0.76296, 0.90457, 1.1349, 1.5171, 2.1608", \
            "0.90194, 1.0635, 1.1635, 1.3201, 1.5638, 1.9529, 2.5873", \
            "1.5957, 1.7904, 1.9105, 2.0913, 2.3677, 2.7921, 3.455" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1996, 0.35269, 0.45727, 0.6293, 0.91378, 1.3898, 2.1667", \
            "0.21537, 0.35845, 0.46055, 0.62996, 0.91445, 1.3878, 2.1668", \
            "0.24172, 0.37581, 0.4731, 0.6377, 0.91882, 1.391, 2.171", \
            "0.29802, 0.42433, 0.51486, 0.66932, 0.93957, 1.3998, 2.1738", \
            "0.40335, 0.53066, 0.61825, 0.76342, 1.0126, 1.4502, 2.1943", \
            "0.5876, 0.73086, 0.82176, 0.96936, 1.2109, 1.6154, 2.3159", \
            "0.91032, 1.0844, 1.1917, 1.3552, 1.6066, 2.0177, 2.6863" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.059596, 0.080723, 0.094995, 0.11819, 0.15643, 0.21867, 0.32165", \
            "0.06366, 0.083015, 0.096739, 0.11922, 0.15718, 0.21848, 0.32195", \
            "0.069271, 0.087359, 0.10045, 0.12218, 0.15922, 0.22035, 0.32306", \
            "0.081041, 0.097989, 0.11002, 0.13043, 0.16564, 0.22467, 0.32581", \
            "0.10358, 0.12066, 0.13223, 0.15126, 0.1837, 0.23929, 0.33639", \
            "0.14456, 0.16401, 0.17593, 0.19535, 0.22646, 0.27877, 0.3682", \
            "0.2191, 0.24308, 0.25745, 0.27915, 0.31223, 0.36443, 0.45026" \
          );
        }
      }
      timing () {
        related_pin : "CLR";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.068962, 0.13766, 0.18416, 0.25843, 0.38196, 0.58342, 0.91456", \
            "0.11272, 0.18286, 0.22906, 0.30376, 0.42619, 0.62634, 0.9573", \
            "0.15024, 0.22567, 0.27314, 0.34832, 0.47047, 0.6714, 1.0011", \
            "0.21441, 0.30131, 0.35377, 0.43356, 0.55898, 0.75999, 1.0897", \
            "0.32158, 0.42761, 0.49008, 0.582, 0.72118, 0.93286, 1.2675", \
            "0.50384, 0.63751, 0.71475, 0.82802, 0.99408, 1.2372, 1.6009", \
            "0.81766, 0.98523, 1.0817, 1.2266, 1.4395, 1.7396, 2.1707" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10103, 0.18155, 0.23389, 0.31603, 0.45235, 0.67565, 1.0416", \
            "0.11709, 0.18939, 0.23897, 0.32019, 0.45499, 0.67721, 1.0435", \
            "0.13842, 0.20563, 0.25193, 0.32889, 0.45968, 0.68046, 1.0447", \
            "0.17802, 0.24225, 0.28584, 0.35798, 0.48091, 0.69216, 1.051", \
            "0.24208, 0.30949, 0.35387, 0.4243, 0.54182, 0.74071, 1.0809", \
            "0.34386, 0.42412, 0.47121, 0.54603, 0.66653, 0.86147, 1.1864", \
            "0.49307, 0.59708, 0.65498, 0.74464, 0.88388, 1.0902, 1.4205" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041671, 0.04723, 0.051092, 0.056836, 0.066694, 0.082474, 0.10818", \
            "0.043656, 0.048749, 0.052269, 0.058169, 0.067613, 0.083061, 0.1084", \
            "0.045981, 0.050827, 0.054112, 0.059594, 0.068791, 0.084304, 0.1091", \
            "0.050359, 0.05508, 0.058278, 0.063444, 0.07212, 0.0867, 0.11118", \
            "0.057966, 0.06298, 0.066292, 0.071413, 0.079989, 0.093666, 0.11686", \
            "0.071353, 0.077234, 0.080776, 0.086339, 0.094919, 0.10871, 0.13094", \
            "0.09382, 0.10137, 0.10549, 0.11196, 0.12214, 0.13671, 0.15942" \
          );
        }
      }
    }
    pin (BN) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14078, 0.17044, 0.18589, 0.20947, 0.2472, 0.30963, 0.41296", \
            "0.1646, 0.1943, 0.20977, 0.23328, 0.27105, 0.33332, 0.43641", \
            "0.17915, 0.20888, 0.22433, 0.24792, 0.28565, 0.34766, 0.45041", \
            "0.20065, 0.23027, 0.24568, 0.26932, 0.30708, 0.36915, 0.47205", \
            "0.23855, 0.26818, 0.28366, 0.30722, 0.34494, 0.40741, 0.5101", \
            "0.30335, 0.33389, 0.34956, 0.37322, 0.41108, 0.4729, 0.57609", \
            "0.40721, 0.43939, 0.45556, 0.4797, 0.51791, 0.57996, 0.68277" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020509, 0.045598, 0.062338, 0.09088, 0.14076, 0.22563, 0.36862", \
            "0.02025, 0.045636, 0.062369, 0.090837, 0.14086, 0.22588, 0.36882", \
            "0.020513, 0.045826, 0.062415, 0.091002, 0.14069, 0.22524, 0.36851", \
            "0.020606, 0.045591, 0.062432, 0.091213, 0.14115, 0.22566, 0.36776", \
            "0.021475, 0.045841, 0.062564, 0.090988, 0.14093, 0.22584, 0.36803", \
            "0.022901, 0.04692, 0.063303, 0.091524, 0.14119, 0.22573, 0.3689", \
            "0.025497, 0.049774, 0.065877, 0.09371, 0.14291, 0.22734, 0.37183" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15687, 0.19974, 0.21962, 0.24721, 0.28755, 0.34912, 0.44756", \
            "0.19647, 0.23942, 0.25929, 0.28694, 0.32742, 0.38917, 0.48763", \
            "0.2338, 0.27714, 0.29709, 0.32485, 0.36537, 0.42694, 0.5252", \
            "0.29936, 0.34398, 0.36433, 0.39238, 0.4332, 0.49502, 0.59331", \
            "0.40927, 0.45648, 0.47764, 0.50652, 0.54789, 0.61002, 0.70846", \
            "0.587, 0.64016, 0.66332, 0.69428, 0.73648, 0.79957, 0.8984", \
            "0.89072, 0.94793, 0.97221, 1.0041, 1.048, 1.1116, 1.2106" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040844, 0.068999, 0.085257, 0.11191, 0.15791, 0.23798, 0.37662", \
            "0.040851, 0.069591, 0.085741, 0.11244, 0.15885, 0.23829, 0.37717", \
            "0.042749, 0.070707, 0.086799, 0.11306, 0.15839, 0.23849, 0.37558", \
            "0.046201, 0.073546, 0.089387, 0.11568, 0.16043, 0.23882, 0.37442", \
            "0.05144, 0.078529, 0.094004, 0.11954, 0.16427, 0.24098, 0.3759", \
            "0.058419, 0.086369, 0.1016, 0.12639, 0.16922, 0.24441, 0.37936", \
            "0.065031, 0.095354, 0.11066, 0.13523, 0.17687, 0.2501, 0.3821" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031776, 0.032385, 0.032692, 0.033005, 0.033265, 0.033557, 0.033761", \
            "0.030579, 0.031206, 0.031514, 0.031839, 0.03214, 0.032397, 0.032611", \
            "0.030555, 0.031142, 0.031453, 0.03177, 0.032062, 0.032313, 0.03252", \
            "0.031225, 0.031754, 0.032049, 0.032361, 0.032653, 0.032901, 0.033105", \
            "0.033629, 0.034064, 0.034342, 0.034654, 0.034963, 0.035231, 0.035403", \
            "0.039055, 0.039254, 0.039484, 0.039761, 0.040058, 0.040329, 0.040553", \
            "0.17032, 0.18979, 0.20138, 0.21853, 0.24676, 0.29371, 0.37389" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028836, 0.027505, 0.027375, 0.027386, 0.027439, 0.027533, 0.027617", \
            "0.029849, 0.028388, 0.02821, 0.028137, 0.028169, 0.028255, 0.028313", \
            "0.031569, 0.029941, 0.029706, 0.029597, 0.029586, 0.02961, 0.029651", \
            "0.035087, 0.033157, 0.0328, 0.032554, 0.032468, 0.03251, 0.032518", \
            "0.041499, 0.039144, 0.038646, 0.038232, 0.037928, 0.037772, 0.037924", \
            "0.052213, 0.049526, 0.048913, 0.048374, 0.047835, 0.047521, 0.047403", \
            "0.071078, 0.067793, 0.066958, 0.066145, 0.065424, 0.064815, 0.064432" \
          );
        }
      }
    }
  }
}
