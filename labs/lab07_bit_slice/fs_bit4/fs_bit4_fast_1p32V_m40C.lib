library (fs_bit4_fast_1p32V_m40C) {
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
  operating_conditions (fs_bit4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_bit4_fast_1p32V_m40C;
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
    cell_leakage_power : 9.5e+07;
    leakage_power () {
      value : 1130.3;
      when : "!CLK&!A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&!A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 13143;
      when : "!CLK&A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8063e+08;
      when : "!CLK&A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 13110;
      when : "!CLK&A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 13111;
      when : "!CLK&A0&A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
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
      capacitance : 0.014885;
      rise_capacitance : 0.014378;
      fall_capacitance : 0.015392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0045448;
      rise_capacitance : 0.0045706;
      fall_capacitance : 0.0045189;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0049003;
      rise_capacitance : 0.0049263;
      fall_capacitance : 0.0048743;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0049936;
      rise_capacitance : 0.0050197;
      fall_capacitance : 0.0049675;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0045764;
      rise_capacitance : 0.0046025;
      fall_capacitance : 0.0045504;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0060208;
      rise_capacitance : 0.0060209;
      fall_capacitance : 0.0060207;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0060188;
      rise_capacitance : 0.0060176;
      fall_capacitance : 0.0060199;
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
            "0.11158, 0.14913, 0.17448, 0.21629, 0.28585, 0.40166, 0.5942", \
            "0.13741, 0.17584, 0.20146, 0.24334, 0.31316, 0.42885, 0.62136", \
            "0.15226, 0.19126, 0.21702, 0.25899, 0.32873, 0.44442, 0.63705", \
            "0.17422, 0.21405, 0.23987, 0.28217, 0.35198, 0.46771, 0.6602", \
            "0.21288, 0.25381, 0.28018, 0.32241, 0.39231, 0.50804, 0.70066", \
            "0.27752, 0.32202, 0.3495, 0.39293, 0.46354, 0.57968, 0.77223", \
            "0.37988, 0.43103, 0.46091, 0.50729, 0.58162, 0.70151, 0.89642" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072576, 0.1221, 0.15604, 0.21327, 0.31095, 0.47649, 0.7551", \
            "0.073827, 0.12253, 0.15636, 0.21355, 0.3114, 0.47702, 0.75601", \
            "0.074591, 0.12299, 0.15667, 0.21361, 0.31094, 0.47746, 0.75644", \
            "0.075363, 0.1233, 0.15681, 0.21384, 0.31067, 0.47542, 0.75362", \
            "0.080094, 0.12535, 0.15777, 0.21373, 0.31048, 0.47576, 0.75356", \
            "0.091043, 0.13405, 0.16495, 0.21875, 0.31298, 0.47448, 0.75241", \
            "0.11336, 0.15327, 0.18316, 0.23741, 0.33367, 0.49402, 0.76374" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1223, 0.2407, 0.31949, 0.45079, 0.66407, 1.0134, 1.5914", \
            "0.16754, 0.29031, 0.37366, 0.50895, 0.73228, 1.098, 1.6998", \
            "0.20602, 0.33023, 0.41301, 0.54829, 0.77209, 1.137, 1.7376", \
            "0.27158, 0.40429, 0.4888, 0.62379, 0.84481, 1.2079, 1.8071", \
            "0.38097, 0.53473, 0.62798, 0.7725, 0.99973, 1.3634, 1.9597", \
            "0.56514, 0.75125, 0.86044, 1.0281, 1.281, 1.6694, 2.2796", \
            "0.87243, 1.0983, 1.2341, 1.4411, 1.7399, 2.1868, 2.8597" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17365, 0.31996, 0.42028, 0.58778, 0.86269, 1.319, 2.0791", \
            "0.19081, 0.33824, 0.44283, 0.61644, 0.90502, 1.3836, 2.171", \
            "0.20895, 0.34769, 0.4494, 0.62072, 0.90894, 1.3873, 2.1764", \
            "0.24637, 0.37689, 0.47148, 0.63292, 0.91206, 1.3854, 2.1704", \
            "0.31489, 0.44632, 0.53709, 0.69098, 0.95417, 1.4064, 2.1802", \
            "0.428, 0.57695, 0.66819, 0.82272, 1.0798, 1.5134, 2.2549", \
            "0.59767, 0.77574, 0.88658, 1.0586, 1.3236, 1.7586, 2.4781" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026719, 0.026887, 0.0273, 0.028276, 0.030062, 0.033358, 0.039142", \
            "0.024914, 0.025331, 0.025759, 0.026743, 0.028517, 0.031914, 0.03778", \
            "0.024885, 0.025368, 0.025833, 0.026854, 0.028602, 0.031907, 0.037785", \
            "0.025653, 0.026122, 0.026624, 0.027748, 0.029499, 0.032762, 0.038566", \
            "0.028193, 0.028678, 0.029078, 0.030376, 0.031931, 0.035356, 0.041506", \
            "0.033262, 0.034294, 0.034756, 0.03639, 0.03781, 0.0411, 0.047936", \
            "0.14286, 0.057342, 0.048844, 0.048027, 0.049681, 0.05334, 0.059884" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02646, 0.032876, 0.036865, 0.043714, 0.054298, 0.071363, 0.099505", \
            "0.027025, 0.033328, 0.037582, 0.044428, 0.055463, 0.073483, 0.10262", \
            "0.028707, 0.034537, 0.038472, 0.045187, 0.056303, 0.074024, 0.10296", \
            "0.032284, 0.037664, 0.041174, 0.047424, 0.057771, 0.075256, 0.10422", \
            "0.038525, 0.044095, 0.047225, 0.053262, 0.062778, 0.079067, 0.1069", \
            "0.049505, 0.055897, 0.058748, 0.065063, 0.074209, 0.089923, 0.11627", \
            "0.068557, 0.075905, 0.079405, 0.086683, 0.096066, 0.11176, 0.13792" \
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
            "0.13481, 0.26214, 0.34969, 0.494, 0.73441, 1.1333, 1.7972", \
            "0.18679, 0.30992, 0.39604, 0.53837, 0.777, 1.1751, 1.8388", \
            "0.242, 0.3633, 0.44759, 0.58802, 0.82436, 1.22, 1.8817", \
            "0.34787, 0.4731, 0.55702, 0.69464, 0.92643, 1.3162, 1.9719", \
            "0.54546, 0.68314, 0.77207, 0.9132, 1.1435, 1.526, 2.1704", \
            "0.91425, 1.0743, 1.1735, 1.3296, 1.5729, 1.9615, 2.5959", \
            "1.6119, 1.8039, 1.9216, 2.1028, 2.378, 2.8014, 3.4638" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20974, 0.36223, 0.46674, 0.63954, 0.92454, 1.3995, 2.1808", \
            "0.2243, 0.36771, 0.47015, 0.63962, 0.925, 1.3999, 2.1803", \
            "0.2501, 0.38461, 0.48249, 0.6477, 0.92991, 1.3996, 2.1809", \
            "0.30591, 0.43252, 0.5232, 0.67836, 0.94864, 1.4094, 2.1832", \
            "0.41149, 0.53846, 0.62628, 0.77166, 1.0211, 1.4584, 2.2073", \
            "0.59735, 0.73901, 0.83024, 0.97762, 1.2199, 1.6238, 2.3251", \
            "0.92322, 1.0952, 1.201, 1.3647, 1.6143, 2.0266, 2.6948" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064135, 0.085179, 0.099458, 0.12275, 0.16096, 0.2231, 0.32627", \
            "0.067983, 0.087343, 0.10111, 0.12384, 0.16162, 0.22364, 0.32659", \
            "0.073465, 0.091658, 0.10476, 0.12645, 0.16354, 0.22484, 0.32741", \
            "0.085103, 0.10219, 0.1142, 0.13466, 0.16984, 0.22911, 0.3301", \
            "0.10762, 0.12473, 0.13629, 0.15528, 0.18778, 0.24336, 0.3406", \
            "0.14889, 0.16802, 0.18005, 0.19944, 0.23058, 0.28286, 0.37231", \
            "0.22392, 0.24756, 0.26166, 0.28349, 0.31624, 0.36846, 0.45429" \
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
            "0.078112, 0.14731, 0.19337, 0.26872, 0.3908, 0.59332, 0.92314", \
            "0.12146, 0.19172, 0.2381, 0.31304, 0.43569, 0.63662, 0.96804", \
            "0.15947, 0.23446, 0.28202, 0.35732, 0.47977, 0.68089, 1.0113", \
            "0.22452, 0.31067, 0.36279, 0.44251, 0.56813, 0.76929, 1.0996", \
            "0.3345, 0.43865, 0.50033, 0.59175, 0.7305, 0.94219, 1.2771", \
            "0.51889, 0.65032, 0.72687, 0.83878, 1.0041, 1.247, 1.6106", \
            "0.83934, 1.0003, 1.0968, 1.2409, 1.4518, 1.7511, 2.1816" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10691, 0.18717, 0.23875, 0.32183, 0.45666, 0.68169, 1.0463", \
            "0.12136, 0.19411, 0.24376, 0.32536, 0.46, 0.68335, 1.0505", \
            "0.14238, 0.20961, 0.25626, 0.33351, 0.46464, 0.68564, 1.052", \
            "0.18131, 0.24578, 0.28959, 0.36199, 0.4853, 0.69727, 1.0573", \
            "0.24771, 0.31408, 0.35797, 0.42768, 0.54547, 0.74486, 1.086", \
            "0.34964, 0.42878, 0.47541, 0.55014, 0.67007, 0.86514, 1.1909", \
            "0.50262, 0.60242, 0.66147, 0.74992, 0.8882, 1.0952, 1.425" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042328, 0.048129, 0.051785, 0.057926, 0.067269, 0.083304, 0.10817", \
            "0.043914, 0.049249, 0.052827, 0.058828, 0.068313, 0.084007, 0.10935", \
            "0.04612, 0.05115, 0.054538, 0.060132, 0.069416, 0.084879, 0.11031", \
            "0.050356, 0.055329, 0.05852, 0.063835, 0.072604, 0.087329, 0.11189", \
            "0.058158, 0.063215, 0.066514, 0.071664, 0.080246, 0.094158, 0.1175", \
            "0.071519, 0.077391, 0.080941, 0.086445, 0.095091, 0.10896, 0.13144", \
            "0.094525, 0.10152, 0.10571, 0.11228, 0.12226, 0.13704, 0.15988" \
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
            "0.14252, 0.17244, 0.18804, 0.21171, 0.24948, 0.31154, 0.41501", \
            "0.16866, 0.1985, 0.21412, 0.23777, 0.27561, 0.33774, 0.44112", \
            "0.18348, 0.21331, 0.22892, 0.25257, 0.29046, 0.35251, 0.45533", \
            "0.20545, 0.23518, 0.25072, 0.27441, 0.31226, 0.37436, 0.47719", \
            "0.24465, 0.27456, 0.29016, 0.31391, 0.35161, 0.41393, 0.51659", \
            "0.31112, 0.3416, 0.35743, 0.38122, 0.41915, 0.48105, 0.58417", \
            "0.41627, 0.44848, 0.46485, 0.48901, 0.52719, 0.58962, 0.69238" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022716, 0.047158, 0.063879, 0.092086, 0.14182, 0.22661, 0.36945", \
            "0.021855, 0.047146, 0.063711, 0.092038, 0.1419, 0.22645, 0.36961", \
            "0.022147, 0.047126, 0.06374, 0.092255, 0.14163, 0.22603, 0.36901", \
            "0.022162, 0.047082, 0.063832, 0.092259, 0.14204, 0.22636, 0.36859", \
            "0.022498, 0.047235, 0.063894, 0.092114, 0.14194, 0.22617, 0.3687", \
            "0.023789, 0.048316, 0.064721, 0.092885, 0.14215, 0.22673, 0.36912", \
            "0.0273, 0.051044, 0.067085, 0.094979, 0.1438, 0.22813, 0.37079" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15986, 0.20261, 0.22273, 0.25069, 0.29148, 0.3535, 0.45207", \
            "0.20562, 0.24888, 0.26916, 0.29739, 0.33856, 0.4008, 0.49965", \
            "0.24443, 0.28797, 0.30834, 0.33667, 0.3778, 0.44, 0.53866", \
            "0.31108, 0.35596, 0.37665, 0.40526, 0.44662, 0.50906, 0.60763", \
            "0.42248, 0.47083, 0.49264, 0.52203, 0.56401, 0.62703, 0.72578", \
            "0.60844, 0.66005, 0.68292, 0.71475, 0.75814, 0.8217, 0.92065", \
            "0.91832, 0.97482, 1.0011, 1.0338, 1.0791, 1.1437, 1.2433" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042232, 0.070239, 0.086767, 0.11373, 0.15974, 0.23914, 0.37719", \
            "0.042884, 0.071636, 0.088007, 0.11528, 0.16117, 0.2411, 0.37752", \
            "0.044026, 0.072749, 0.088915, 0.11582, 0.16114, 0.24104, 0.37616", \
            "0.04879, 0.075645, 0.091318, 0.11784, 0.16268, 0.24053, 0.37624", \
            "0.053754, 0.080755, 0.096519, 0.12166, 0.16678, 0.24388, 0.37763", \
            "0.060555, 0.089001, 0.10426, 0.12923, 0.17266, 0.24766, 0.38003", \
            "0.068452, 0.097884, 0.11374, 0.13921, 0.18041, 0.2547, 0.38438" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028462, 0.029035, 0.029287, 0.029624, 0.02991, 0.030157, 0.030395", \
            "0.026657, 0.027216, 0.027479, 0.027863, 0.028184, 0.028389, 0.028693", \
            "0.026627, 0.027151, 0.027393, 0.027824, 0.028159, 0.028313, 0.028661", \
            "0.027396, 0.027895, 0.028084, 0.028593, 0.028988, 0.029044, 0.029502", \
            "0.029935, 0.030362, 0.030443, 0.031095, 0.031629, 0.031504, 0.032167", \
            "0.035004, 0.035287, 0.035208, 0.036149, 0.036814, 0.036434, 0.037517", \
            "0.1446, 0.16031, 0.16637, 0.1795, 0.20486, 0.24182, 0.30689" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024718, 0.023544, 0.023416, 0.023408, 0.023466, 0.023544, 0.02362", \
            "0.025283, 0.023976, 0.023696, 0.023649, 0.023697, 0.023703, 0.023818", \
            "0.026964, 0.025589, 0.025202, 0.025141, 0.025174, 0.025079, 0.025186", \
            "0.030541, 0.029008, 0.028377, 0.028261, 0.028296, 0.028115, 0.02827", \
            "0.036783, 0.035219, 0.034208, 0.034065, 0.034023, 0.03356, 0.033884", \
            "0.047763, 0.045984, 0.044342, 0.044322, 0.044273, 0.043293, 0.043597", \
            "0.066814, 0.06457, 0.062926, 0.062589, 0.06234, 0.061086, 0.061166" \
          );
        }
      }
    }
  }
}
