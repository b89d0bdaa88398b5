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
      value : 481.34;
      when : "!CLK&!A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.34;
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
      value : 481.34;
      when : "!CLK&!A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.34;
      when : "!CLK&!A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.45;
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
      value : 481.34;
      when : "!CLK&!A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.34;
      when : "!CLK&!A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.45;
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
      value : 462.45;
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
      value : 481.34;
      when : "!CLK&A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.34;
      when : "!CLK&A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.45;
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
      value : 462.45;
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
      value : 462.45;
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
      value : 441.67;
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
      value : 437.31;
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
            "0.15912, 0.21721, 0.2572, 0.32269, 0.43242, 0.61486, 0.91855", \
            "0.1954, 0.25461, 0.29469, 0.36053, 0.47017, 0.65264, 0.95638", \
            "0.21923, 0.27925, 0.31941, 0.38518, 0.49488, 0.67751, 0.98132", \
            "0.25364, 0.31457, 0.35504, 0.42105, 0.53095, 0.71338, 1.0173", \
            "0.30275, 0.3648, 0.40564, 0.47187, 0.58194, 0.76475, 1.0683", \
            "0.3814, 0.44552, 0.48668, 0.55322, 0.66313, 0.84591, 1.1495", \
            "0.50718, 0.57759, 0.62026, 0.68805, 0.79906, 0.98168, 1.2852" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10424, 0.18518, 0.23888, 0.32853, 0.48071, 0.73984, 1.1734", \
            "0.10559, 0.18547, 0.23894, 0.32837, 0.48154, 0.73981, 1.1714", \
            "0.10651, 0.18596, 0.23924, 0.3287, 0.48089, 0.73909, 1.1739", \
            "0.10801, 0.18643, 0.23974, 0.32902, 0.48101, 0.73706, 1.1713", \
            "0.11098, 0.18728, 0.24006, 0.3291, 0.48108, 0.73738, 1.1678", \
            "0.12116, 0.1922, 0.24254, 0.3295, 0.47999, 0.73858, 1.1687", \
            "0.14422, 0.20735, 0.25482, 0.33765, 0.48388, 0.73536, 1.1675" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15758, 0.32215, 0.43282, 0.61411, 0.90961, 1.4025, 2.2166", \
            "0.20816, 0.3824, 0.49994, 0.69126, 1.0055, 1.5252, 2.3865", \
            "0.25199, 0.42856, 0.54783, 0.74164, 1.0605, 1.5853, 2.4582", \
            "0.32893, 0.51293, 0.63295, 0.8271, 1.1484, 1.6752, 2.5465", \
            "0.45713, 0.6616, 0.78822, 0.98639, 1.3061, 1.8288, 2.6913", \
            "0.67045, 0.91337, 1.0598, 1.2792, 1.6191, 2.1518, 3.0095", \
            "1.0279, 1.3356, 1.5099, 1.7766, 2.171, 2.763, 3.6665" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23258, 0.43475, 0.57415, 0.80396, 1.1831, 1.8215, 2.8757", \
            "0.25358, 0.46466, 0.612, 0.85446, 1.2591, 1.9279, 3.0447", \
            "0.27232, 0.47733, 0.62438, 0.87022, 1.2782, 1.9572, 3.0865", \
            "0.31222, 0.50426, 0.64452, 0.88407, 1.2921, 1.9727, 3.1031", \
            "0.387, 0.57005, 0.70258, 0.92477, 1.3105, 1.9748, 3.0893", \
            "0.51968, 0.70909, 0.83911, 1.0531, 1.4165, 2.0407, 3.1167", \
            "0.7304, 0.95844, 1.0971, 1.3211, 1.6835, 2.2903, 3.3135" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022229, 0.022046, 0.022133, 0.022528, 0.02339, 0.025009, 0.027431", \
            "0.020618, 0.020666, 0.020712, 0.021174, 0.022031, 0.023648, 0.026077", \
            "0.020205, 0.020364, 0.020394, 0.020864, 0.021656, 0.023284, 0.025727", \
            "0.020025, 0.020349, 0.020316, 0.020896, 0.021619, 0.02326, 0.02559", \
            "0.02047, 0.020916, 0.020638, 0.021485, 0.02212, 0.023768, 0.026314", \
            "0.022024, 0.022766, 0.022096, 0.023151, 0.023708, 0.025529, 0.028459", \
            "0.025414, 0.026421, 0.025878, 0.026995, 0.027551, 0.029428, 0.032234" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020206, 0.024181, 0.026668, 0.0307, 0.036755, 0.047324, 0.064293", \
            "0.020082, 0.024146, 0.02683, 0.030942, 0.037419, 0.048426, 0.065934", \
            "0.02073, 0.024591, 0.027241, 0.031356, 0.037969, 0.048828, 0.066905", \
            "0.022415, 0.025919, 0.028357, 0.032247, 0.038886, 0.049658, 0.067002", \
            "0.025791, 0.029077, 0.031317, 0.034741, 0.040633, 0.051132, 0.068542", \
            "0.031719, 0.035106, 0.037394, 0.040397, 0.04575, 0.055555, 0.071832", \
            "0.04165, 0.045853, 0.048055, 0.051444, 0.056737, 0.066387, 0.081657" \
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
            "0.22232, 0.44281, 0.59423, 0.84351, 1.2585, 1.9484, 3.0966", \
            "0.2759, 0.49172, 0.64166, 0.88974, 1.304, 1.9916, 3.1401", \
            "0.33689, 0.54748, 0.69508, 0.93971, 1.3511, 2.0401, 3.1863", \
            "0.461, 0.66805, 0.81184, 1.0515, 1.4567, 2.138, 3.2796", \
            "0.69829, 0.91421, 1.0579, 1.2927, 1.6875, 2.3529, 3.4804", \
            "1.1439, 1.3847, 1.5384, 1.7809, 2.1752, 2.8259, 3.9239", \
            "1.9851, 2.2686, 2.4434, 2.7134, 3.1359, 3.8026, 4.8833" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34682, 0.6067, 0.78467, 1.0767, 1.5618, 2.3601, 3.6776", \
            "0.35575, 0.60855, 0.78546, 1.0773, 1.5611, 2.355, 3.6794", \
            "0.37687, 0.61891, 0.79115, 1.0782, 1.5618, 2.3581, 3.6777", \
            "0.43093, 0.65697, 0.82079, 1.0958, 1.5705, 2.3599, 3.68", \
            "0.54335, 0.75917, 0.91195, 1.1696, 1.62, 2.3864, 3.6862", \
            "0.74701, 0.97426, 1.1238, 1.3705, 1.7874, 2.5059, 3.7528", \
            "1.1046, 1.3638, 1.5278, 1.784, 2.1991, 2.8829, 4.0436" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053909, 0.072716, 0.085421, 0.106, 0.13944, 0.19503, 0.2867", \
            "0.055622, 0.073503, 0.085992, 0.10646, 0.13975, 0.19493, 0.28684", \
            "0.058449, 0.075426, 0.087443, 0.10739, 0.14036, 0.19571, 0.28715", \
            "0.064968, 0.080832, 0.092204, 0.11097, 0.14299, 0.1974, 0.28829", \
            "0.078335, 0.093462, 0.10398, 0.12158, 0.15165, 0.20364, 0.29234", \
            "0.10346, 0.11944, 0.12974, 0.14664, 0.17463, 0.22277, 0.30669", \
            "0.14965, 0.16827, 0.17969, 0.19719, 0.22522, 0.27081, 0.3481" \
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
            "0.10931, 0.21408, 0.28441, 0.39996, 0.58766, 0.89485, 1.4014", \
            "0.15604, 0.26129, 0.33225, 0.4472, 0.63522, 0.94159, 1.4466", \
            "0.20017, 0.30877, 0.3799, 0.49483, 0.68321, 0.98967, 1.4923", \
            "0.27878, 0.3986, 0.47319, 0.59016, 0.77883, 1.0862, 1.5888", \
            "0.41447, 0.55593, 0.64055, 0.76842, 0.96612, 1.2773, 1.7804", \
            "0.64923, 0.823, 0.92522, 1.0764, 1.3016, 1.6386, 2.1588", \
            "1.0447, 1.2769, 1.4048, 1.5893, 1.8676, 2.267, 2.8513" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15289, 0.27948, 0.35954, 0.4873, 0.69159, 1.0276, 1.58", \
            "0.1633, 0.28394, 0.36379, 0.49046, 0.69589, 1.0294, 1.5806", \
            "0.18358, 0.29563, 0.37173, 0.49538, 0.69926, 1.0332, 1.5794", \
            "0.22767, 0.33073, 0.40131, 0.51696, 0.71214, 1.0403, 1.5874", \
            "0.30636, 0.40716, 0.47327, 0.58184, 0.76382, 1.0738, 1.6046", \
            "0.43794, 0.54307, 0.6102, 0.71949, 0.89436, 1.1865, 1.6852", \
            "0.62527, 0.76491, 0.84422, 0.95653, 1.1455, 1.4391, 1.9213" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033676, 0.037923, 0.040455, 0.044824, 0.051399, 0.061967, 0.079643", \
            "0.034222, 0.038373, 0.04108, 0.045238, 0.051888, 0.062324, 0.079699", \
            "0.035245, 0.039125, 0.041685, 0.045828, 0.052521, 0.062991, 0.080173", \
            "0.03745, 0.041111, 0.043557, 0.047422, 0.053785, 0.064338, 0.081119", \
            "0.041619, 0.045178, 0.047624, 0.051292, 0.057322, 0.067249, 0.083594", \
            "0.049284, 0.053008, 0.055361, 0.059032, 0.065006, 0.074467, 0.090025", \
            "0.061664, 0.066865, 0.069501, 0.073023, 0.079497, 0.089296, 0.10467" \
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
            "0.20836, 0.25334, 0.27671, 0.31221, 0.369, 0.46244, 0.61776", \
            "0.24498, 0.2899, 0.31335, 0.34882, 0.40575, 0.49944, 0.6535", \
            "0.26874, 0.31382, 0.33724, 0.37266, 0.42951, 0.52267, 0.67817", \
            "0.30329, 0.34819, 0.37162, 0.40708, 0.46395, 0.55727, 0.71175", \
            "0.35254, 0.39731, 0.42067, 0.45611, 0.51318, 0.60625, 0.76109", \
            "0.43276, 0.4781, 0.5015, 0.53692, 0.5939, 0.6868, 0.84182", \
            "0.56192, 0.60863, 0.63233, 0.66806, 0.72511, 0.8182, 0.97228" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032799, 0.0695, 0.093749, 0.13525, 0.20806, 0.33153, 0.54088", \
            "0.032402, 0.069427, 0.093731, 0.13544, 0.20791, 0.33193, 0.54029", \
            "0.032419, 0.069352, 0.093656, 0.1352, 0.20798, 0.33158, 0.54022", \
            "0.03323, 0.069577, 0.093706, 0.13533, 0.20811, 0.33171, 0.53965", \
            "0.033479, 0.069536, 0.093646, 0.13536, 0.20817, 0.33252, 0.5401", \
            "0.035013, 0.069929, 0.093897, 0.13539, 0.20783, 0.33204, 0.54013", \
            "0.037651, 0.071714, 0.095592, 0.13658, 0.20818, 0.33194, 0.53989" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22129, 0.28646, 0.3163, 0.35787, 0.41951, 0.51478, 0.66903", \
            "0.27364, 0.34009, 0.37045, 0.41264, 0.47493, 0.57083, 0.72527", \
            "0.31814, 0.38516, 0.41561, 0.458, 0.52034, 0.61646, 0.77073", \
            "0.39644, 0.46518, 0.49603, 0.5388, 0.6014, 0.69744, 0.85147", \
            "0.5279, 0.6, 0.63157, 0.67516, 0.73833, 0.83463, 0.9894", \
            "0.74547, 0.82592, 0.85942, 0.90446, 0.96885, 1.066, 1.2203", \
            "1.1087, 1.1989, 1.2351, 1.2845, 1.3517, 1.4501, 1.6051" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.061554, 0.10225, 0.12687, 0.16803, 0.23997, 0.36707, 0.58308", \
            "0.062589, 0.10501, 0.13, 0.17106, 0.24316, 0.3688, 0.58482", \
            "0.063692, 0.10616, 0.13023, 0.17222, 0.24378, 0.36961, 0.58377", \
            "0.067545, 0.10927, 0.13303, 0.17393, 0.24391, 0.36725, 0.5847", \
            "0.075438, 0.11561, 0.13807, 0.17787, 0.24735, 0.36949, 0.58225", \
            "0.085303, 0.12609, 0.14798, 0.18643, 0.25403, 0.37658, 0.5863", \
            "0.099464, 0.14202, 0.16427, 0.19969, 0.26469, 0.38228, 0.59065" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023669, 0.024319, 0.024551, 0.024805, 0.025049, 0.025253, 0.025423", \
            "0.022058, 0.022736, 0.022952, 0.023227, 0.023502, 0.02369, 0.023843", \
            "0.021645, 0.022341, 0.022514, 0.022792, 0.023104, 0.023273, 0.023405", \
            "0.021465, 0.022226, 0.022316, 0.022602, 0.022983, 0.023116, 0.023184", \
            "0.02191, 0.022773, 0.022706, 0.023022, 0.023523, 0.023577, 0.023541", \
            "0.023464, 0.024478, 0.024169, 0.024526, 0.025218, 0.025169, 0.02499", \
            "0.026854, 0.027705, 0.027367, 0.027704, 0.028387, 0.028344, 0.028176" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018766, 0.018572, 0.018639, 0.018774, 0.018914, 0.019056, 0.019086", \
            "0.018642, 0.018296, 0.018259, 0.01839, 0.018486, 0.01868, 0.018742", \
            "0.01929, 0.018863, 0.01874, 0.018863, 0.018906, 0.019134, 0.019212", \
            "0.020975, 0.020401, 0.020122, 0.020276, 0.02025, 0.020532, 0.02064", \
            "0.024351, 0.023571, 0.022976, 0.023155, 0.022936, 0.023447, 0.023483", \
            "0.030279, 0.029355, 0.028324, 0.028544, 0.028018, 0.02871, 0.028997", \
            "0.04021, 0.038938, 0.037791, 0.037951, 0.037298, 0.037844, 0.037964" \
          );
        }
      }
    }
  }
}
