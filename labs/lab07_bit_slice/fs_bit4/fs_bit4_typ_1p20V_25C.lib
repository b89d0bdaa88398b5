library (fs_bit4_typ_1p20V_25C) {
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
  operating_conditions (fs_bit4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_bit4_typ_1p20V_25C;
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
  cell (fs_bit4) {
    area : 217.73;
    cell_footprint : "fs_bit4";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 5.6029e+07;
    leakage_power () {
      value : 508.95;
      when : "!CLK&!A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 504.59;
      when : "!CLK&!A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 504.59;
      when : "!CLK&!A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&!A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&!A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&!A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&!A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&!A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&!A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&!A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 441.68;
      when : "!CLK&A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 431.24;
      when : "!CLK&A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 437.32;
      when : "!CLK&A0&A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&A2&A3&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&A1&A2&A3&!IQ)|(!(A0&A1&A2&A3)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.013944;
      rise_capacitance : 0.013724;
      fall_capacitance : 0.014164;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0043945;
      rise_capacitance : 0.0044261;
      fall_capacitance : 0.0043629;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0047499;
      rise_capacitance : 0.0047817;
      fall_capacitance : 0.0047182;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0048432;
      rise_capacitance : 0.004875;
      fall_capacitance : 0.0048113;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.004426;
      rise_capacitance : 0.0044579;
      fall_capacitance : 0.0043942;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0059507;
      rise_capacitance : 0.0059508;
      fall_capacitance : 0.0059506;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0059503;
      rise_capacitance : 0.0059494;
      fall_capacitance : 0.0059513;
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
            "0.1593, 0.21721, 0.2572, 0.32278, 0.43245, 0.61485, 0.91859", \
            "0.19541, 0.25461, 0.29469, 0.36055, 0.47015, 0.65264, 0.95646", \
            "0.21924, 0.27925, 0.31941, 0.38518, 0.49488, 0.67752, 0.98132", \
            "0.25362, 0.31457, 0.35504, 0.42105, 0.53095, 0.71338, 1.0173", \
            "0.30277, 0.3648, 0.40564, 0.47187, 0.58194, 0.76475, 1.0683", \
            "0.3816, 0.44552, 0.48668, 0.55324, 0.66324, 0.84591, 1.1495", \
            "0.50649, 0.57759, 0.62026, 0.68805, 0.79907, 0.98167, 1.2851" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10446, 0.18515, 0.23883, 0.32843, 0.48096, 0.73959, 1.1692", \
            "0.10563, 0.18544, 0.23887, 0.32847, 0.4806, 0.73885, 1.1726", \
            "0.10653, 0.18596, 0.23927, 0.32869, 0.4811, 0.73755, 1.1688", \
            "0.10805, 0.18643, 0.23973, 0.32902, 0.481, 0.73655, 1.1718", \
            "0.11082, 0.18729, 0.24004, 0.32914, 0.48111, 0.73715, 1.1679", \
            "0.12269, 0.19219, 0.24252, 0.32949, 0.47997, 0.73892, 1.1687", \
            "0.14513, 0.20735, 0.2548, 0.33761, 0.48329, 0.7353, 1.1672" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1577, 0.32225, 0.43284, 0.61416, 0.90966, 1.4023, 2.2166", \
            "0.20817, 0.38241, 0.49996, 0.69147, 1.0055, 1.5253, 2.3865", \
            "0.252, 0.42856, 0.54786, 0.74171, 1.0606, 1.5852, 2.4582", \
            "0.32894, 0.51293, 0.63297, 0.82712, 1.1485, 1.675, 2.5465", \
            "0.45705, 0.6616, 0.78825, 0.98639, 1.3061, 1.8288, 2.6913", \
            "0.66907, 0.91336, 1.0598, 1.2792, 1.6191, 2.1518, 3.0095", \
            "1.0244, 1.3356, 1.5099, 1.7766, 2.1711, 2.763, 3.6665" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23302, 0.43422, 0.57322, 0.80401, 1.1835, 1.8208, 2.8757", \
            "0.25372, 0.46439, 0.6127, 0.85594, 1.2594, 1.9306, 3.0444", \
            "0.27244, 0.47739, 0.62573, 0.87058, 1.2809, 1.9588, 3.0889", \
            "0.31235, 0.50425, 0.64455, 0.88417, 1.2938, 1.9727, 3.1043", \
            "0.38708, 0.5701, 0.70159, 0.92458, 1.311, 1.9718, 3.0889", \
            "0.51835, 0.70947, 0.83918, 1.0544, 1.4166, 2.041, 3.1167", \
            "0.72735, 0.95802, 1.0965, 1.3212, 1.6838, 2.2903, 3.3136" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022244, 0.022047, 0.02213, 0.02253, 0.023399, 0.024998, 0.027479", \
            "0.0206, 0.020658, 0.020712, 0.02118, 0.022038, 0.023648, 0.026092", \
            "0.020172, 0.020364, 0.020393, 0.020862, 0.021659, 0.023231, 0.025757", \
            "0.019966, 0.02035, 0.020315, 0.020898, 0.021619, 0.023214, 0.025588", \
            "0.02035, 0.020916, 0.02064, 0.021487, 0.022139, 0.023786, 0.0264", \
            "0.021796, 0.022768, 0.022099, 0.023147, 0.023711, 0.025518, 0.028457", \
            "0.025213, 0.026421, 0.025878, 0.026996, 0.027548, 0.029429, 0.032231" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020231, 0.024196, 0.026661, 0.030711, 0.036792, 0.047339, 0.064317", \
            "0.020022, 0.024136, 0.026829, 0.031, 0.037462, 0.048463, 0.065931", \
            "0.020621, 0.024599, 0.027268, 0.031401, 0.037964, 0.048863, 0.066956", \
            "0.022211, 0.025918, 0.028401, 0.032299, 0.038779, 0.049736, 0.067088", \
            "0.025383, 0.029077, 0.031402, 0.034839, 0.040634, 0.051281, 0.068667", \
            "0.030942, 0.035102, 0.037538, 0.040568, 0.045757, 0.055845, 0.072027", \
            "0.040775, 0.045855, 0.048201, 0.051614, 0.056736, 0.066678, 0.081849" \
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
            "0.22148, 0.44281, 0.59418, 0.8433, 1.2584, 1.9479, 3.0966", \
            "0.2759, 0.49172, 0.64159, 0.88967, 1.3032, 1.9915, 3.14", \
            "0.33689, 0.54748, 0.69503, 0.93956, 1.3499, 2.0393, 3.1863", \
            "0.461, 0.66805, 0.81184, 1.0515, 1.4561, 2.1377, 3.2789", \
            "0.69829, 0.91421, 1.0579, 1.2927, 1.6875, 2.3513, 3.4782", \
            "1.1431, 1.3847, 1.5386, 1.7807, 2.1752, 2.8259, 3.9236", \
            "1.9858, 2.2686, 2.4431, 2.7115, 3.1346, 3.8028, 4.8833" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.346, 0.60675, 0.78467, 1.0753, 1.5602, 2.3592, 3.6793", \
            "0.35553, 0.60856, 0.78543, 1.0777, 1.5605, 2.3571, 3.6804", \
            "0.37687, 0.61891, 0.79076, 1.0785, 1.5583, 2.3606, 3.6787", \
            "0.43093, 0.65695, 0.82074, 1.0968, 1.5691, 2.3623, 3.6813", \
            "0.54334, 0.75914, 0.9118, 1.1696, 1.6206, 2.382, 3.6856", \
            "0.74625, 0.97432, 1.1238, 1.3698, 1.7868, 2.5067, 3.7529", \
            "1.1052, 1.3637, 1.5279, 1.7817, 2.1979, 2.8817, 4.0436" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053863, 0.072719, 0.085408, 0.10595, 0.13939, 0.19499, 0.28678", \
            "0.05558, 0.073507, 0.085969, 0.10646, 0.13972, 0.19491, 0.28683", \
            "0.058453, 0.075426, 0.087424, 0.10737, 0.13988, 0.19563, 0.28715", \
            "0.064974, 0.080831, 0.092202, 0.11098, 0.14293, 0.19727, 0.28821", \
            "0.078344, 0.093454, 0.10396, 0.12157, 0.15166, 0.20324, 0.29194", \
            "0.10341, 0.11944, 0.12977, 0.1466, 0.1746, 0.22286, 0.30665", \
            "0.14975, 0.16824, 0.17965, 0.19682, 0.22504, 0.27087, 0.3481" \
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
            "0.10931, 0.21406, 0.2844, 0.39996, 0.58766, 0.89481, 1.4017", \
            "0.15604, 0.26129, 0.33224, 0.44721, 0.63521, 0.94155, 1.4468", \
            "0.20017, 0.30877, 0.3799, 0.49483, 0.68321, 0.98968, 1.4926", \
            "0.27876, 0.3986, 0.47319, 0.59016, 0.77883, 1.0862, 1.5889", \
            "0.41444, 0.55593, 0.64055, 0.76841, 0.96612, 1.2773, 1.7804", \
            "0.64882, 0.82293, 0.92522, 1.0764, 1.3016, 1.6386, 2.1588", \
            "1.0446, 1.2768, 1.4048, 1.5893, 1.8676, 2.2672, 2.8513" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15291, 0.27949, 0.35961, 0.48727, 0.69179, 1.0272, 1.5795", \
            "0.1633, 0.28391, 0.36379, 0.49053, 0.69585, 1.0297, 1.5801", \
            "0.18357, 0.2956, 0.37177, 0.49536, 0.69929, 1.0332, 1.582", \
            "0.22754, 0.33071, 0.40133, 0.51698, 0.71206, 1.0401, 1.5862", \
            "0.30624, 0.40715, 0.47321, 0.58185, 0.7638, 1.0738, 1.6057", \
            "0.4374, 0.54317, 0.61026, 0.71947, 0.89472, 1.1865, 1.6852", \
            "0.62515, 0.76498, 0.84431, 0.95651, 1.1456, 1.4392, 1.9223" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033686, 0.037929, 0.040607, 0.044799, 0.051422, 0.061965, 0.079689", \
            "0.034222, 0.038374, 0.04108, 0.045237, 0.051893, 0.062322, 0.079713", \
            "0.035245, 0.039125, 0.041685, 0.045819, 0.052529, 0.062998, 0.080243", \
            "0.037439, 0.041109, 0.04356, 0.047422, 0.053785, 0.064342, 0.081131", \
            "0.041606, 0.045177, 0.047619, 0.05129, 0.057325, 0.067248, 0.083595", \
            "0.049221, 0.053016, 0.055362, 0.059039, 0.065015, 0.07447, 0.09002", \
            "0.061662, 0.066858, 0.069504, 0.073023, 0.079501, 0.089316, 0.10467" \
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
            "0.20848, 0.25345, 0.27678, 0.31226, 0.36917, 0.46253, 0.61755", \
            "0.24498, 0.28991, 0.31333, 0.34879, 0.40577, 0.49944, 0.65465", \
            "0.26875, 0.31383, 0.33723, 0.37264, 0.42952, 0.52267, 0.67811", \
            "0.30321, 0.34816, 0.37155, 0.40708, 0.46395, 0.55719, 0.71174", \
            "0.35269, 0.39741, 0.42076, 0.45619, 0.51327, 0.60635, 0.76107", \
            "0.43322, 0.47826, 0.50172, 0.53721, 0.59431, 0.68716, 0.8426", \
            "0.56131, 0.6081, 0.63181, 0.66754, 0.72437, 0.81798, 0.97169" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032758, 0.069419, 0.093755, 0.1352, 0.20794, 0.33211, 0.54095", \
            "0.03234, 0.069427, 0.093735, 0.13543, 0.20791, 0.33174, 0.541", \
            "0.032413, 0.069353, 0.093655, 0.13526, 0.20798, 0.33159, 0.54027", \
            "0.03318, 0.069605, 0.093701, 0.13538, 0.20813, 0.33169, 0.53975", \
            "0.033523, 0.069534, 0.093627, 0.13538, 0.20816, 0.33253, 0.54013", \
            "0.033851, 0.069883, 0.093819, 0.13548, 0.20782, 0.33204, 0.54025", \
            "0.037746, 0.071713, 0.095593, 0.13642, 0.20837, 0.33203, 0.53998" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22145, 0.28646, 0.3163, 0.35787, 0.41951, 0.51478, 0.66903", \
            "0.27365, 0.34009, 0.37045, 0.41264, 0.47493, 0.57083, 0.72527", \
            "0.31815, 0.38516, 0.41561, 0.458, 0.52034, 0.61646, 0.77073", \
            "0.39666, 0.46518, 0.49603, 0.5388, 0.6014, 0.69744, 0.85147", \
            "0.5277, 0.6, 0.63157, 0.67516, 0.73833, 0.83463, 0.9894", \
            "0.74392, 0.82592, 0.85942, 0.90446, 0.96885, 1.066, 1.2203", \
            "1.1055, 1.1989, 1.2351, 1.2845, 1.3517, 1.4501, 1.6051" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060917, 0.10225, 0.12687, 0.16803, 0.23997, 0.36707, 0.58308", \
            "0.062614, 0.10501, 0.13, 0.17106, 0.24316, 0.3688, 0.58482", \
            "0.063696, 0.10616, 0.13023, 0.17222, 0.24378, 0.36961, 0.58377", \
            "0.067388, 0.10927, 0.13303, 0.17393, 0.24391, 0.36725, 0.5847", \
            "0.075062, 0.11561, 0.13807, 0.17787, 0.24735, 0.36949, 0.58225", \
            "0.084804, 0.12609, 0.14798, 0.18643, 0.25403, 0.37658, 0.5863", \
            "0.1004, 0.14202, 0.16427, 0.19969, 0.26469, 0.38228, 0.59065" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023684, 0.024334, 0.02457, 0.024811, 0.025039, 0.025258, 0.025419", \
            "0.02204, 0.022736, 0.023001, 0.023221, 0.023421, 0.023695, 0.023814", \
            "0.021612, 0.022341, 0.022602, 0.022789, 0.022958, 0.023282, 0.023347", \
            "0.021406, 0.022227, 0.022483, 0.022597, 0.022703, 0.023129, 0.023081", \
            "0.02179, 0.022768, 0.023028, 0.023009, 0.02298, 0.023607, 0.023344", \
            "0.023236, 0.024461, 0.024725, 0.024505, 0.024291, 0.025231, 0.024663", \
            "0.026653, 0.027747, 0.027965, 0.02772, 0.027491, 0.028449, 0.027891" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018791, 0.018572, 0.018639, 0.018774, 0.018914, 0.019056, 0.019086", \
            "0.018582, 0.018293, 0.018261, 0.01839, 0.018486, 0.01868, 0.018742", \
            "0.019181, 0.018863, 0.018739, 0.018863, 0.018906, 0.019134, 0.019212", \
            "0.020771, 0.020401, 0.020122, 0.020276, 0.02025, 0.020532, 0.02064", \
            "0.023943, 0.023571, 0.022976, 0.023155, 0.022936, 0.023447, 0.023483", \
            "0.029502, 0.029354, 0.028324, 0.028544, 0.028018, 0.02871, 0.028997", \
            "0.039335, 0.038938, 0.037791, 0.037951, 0.037298, 0.037844, 0.037964" \
          );
        }
      }
    }
  }
}
