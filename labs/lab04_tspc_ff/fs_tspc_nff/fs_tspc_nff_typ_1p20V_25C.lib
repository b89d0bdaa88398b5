library (fs_tspc_nff_typ_1p20V_25C) {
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
  operating_conditions (fs_tspc_nff_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_tspc_nff_typ_1p20V_25C;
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
  lu_table_template (MPW_CONSTRAINT_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
    index_2 ("0.0186, 0.51636, 1.263");
  }
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (fs_tspc_nff) {
    area : 58.061;
    cell_footprint : "fs_tspc_nff";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 2466.6;
    leakage_power () {
      value : 4411.8;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 4421.9;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 922.01;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 110.62;
      when : "CLK&D";
    }
    ff ("IQ", "IQN") {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0064274;
      rise_capacitance : 0.0063006;
      fall_capacitance : 0.0065542;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.6408;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636");
          values ("0.087646, 0.8606");
        }
        fall_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636");
          values ("0.049755, 0.8606");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0018209;
      rise_capacitance : 0.0018181;
      fall_capacitance : 0.0018236;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.089045, 0.22334, 0.27718", \
            "0.20436, 0.29707, 0.32871" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.088949, -0.22319, -0.27696", \
            "-0.20422, -0.29688, -0.32843" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.046048, -0.14378, -0.15601", \
            "-0.14335, -0.2143, -0.21614" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.046143, 0.14393, 0.15624", \
            "0.14349, 0.2145, 0.21641" \
          );
        }
      }
    }
    pin (QN) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046337, 0.15947, 0.23726, 0.36639, 0.58494, 0.9441, 1.5443", \
            "0.074646, 0.19778, 0.2768, 0.40869, 0.62966, 0.99476, 1.6055", \
            "0.091623, 0.23171, 0.31348, 0.4459, 0.66723, 1.0373, 1.6509", \
            "0.11165, 0.28688, 0.37785, 0.51735, 0.74224, 1.1137, 1.7325", \
            "0.12559, 0.36521, 0.47718, 0.63764, 0.87984, 1.2608, 1.8836" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03503, 0.19764, 0.3113, 0.49773, 0.81464, 1.3304, 2.1968", \
            "0.045637, 0.20385, 0.31826, 0.50567, 0.82872, 1.3557, 2.2343", \
            "0.05755, 0.21564, 0.32508, 0.5144, 0.83114, 1.3643, 2.2482", \
            "0.078096, 0.24673, 0.35324, 0.53203, 0.84374, 1.3746, 2.2609", \
            "0.11705, 0.31149, 0.41828, 0.59201, 0.88887, 1.4016, 2.281" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073667, 0.17852, 0.24866, 0.36478, 0.55908, 0.87965, 1.4164", \
            "0.10555, 0.21155, 0.28269, 0.40042, 0.59775, 0.9237, 1.4677", \
            "0.12714, 0.23419, 0.30582, 0.42405, 0.6223, 0.95289, 1.5009", \
            "0.15743, 0.26627, 0.33832, 0.45742, 0.65687, 0.98951, 1.5442", \
            "0.19575, 0.30813, 0.38052, 0.5006, 0.70156, 1.0373, 1.5977" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035949, 0.17257, 0.26884, 0.43042, 0.69926, 1.1471, 1.8904", \
            "0.03583, 0.17466, 0.27368, 0.43659, 0.71114, 1.1648, 1.9225", \
            "0.036879, 0.17538, 0.27499, 0.43994, 0.71724, 1.1785, 1.9424", \
            "0.038514, 0.17492, 0.27567, 0.44301, 0.72248, 1.1895, 1.9642", \
            "0.043247, 0.17488, 0.27569, 0.44386, 0.72775, 1.1995, 1.9858" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0093053, 0.0093856, 0.0092923, 0.0092066, 0.0089928, 0.0090516, 0.0090636", \
            "0.0091128, 0.0091808, 0.0090895, 0.0090158, 0.0086652, 0.0088128, 0.008856", \
            "0.0090728, 0.0091212, 0.0090282, 0.0089623, 0.0086196, 0.0087336, 0.0087792", \
            "0.0090723, 0.0090541, 0.0089827, 0.0089466, 0.008478, 0.0086052, 0.0087204", \
            "0.0091664, 0.0089959, 0.0089396, 0.0089794, 0.0087564, 0.0084288, 0.0086292" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015813, 0.015502, 0.015481, 0.015468, 0.015468, 0.015474, 0.015478", \
            "0.015461, 0.015175, 0.015165, 0.015146, 0.015151, 0.01516, 0.015161", \
            "0.015428, 0.015161, 0.015156, 0.015131, 0.01514, 0.015155, 0.01515", \
            "0.015615, 0.015357, 0.015372, 0.015332, 0.015353, 0.015369, 0.015361", \
            "0.016304, 0.016036, 0.016078, 0.01601, 0.016056, 0.016086, 0.016064" \
          );
        }
      }
    }
  }
}
