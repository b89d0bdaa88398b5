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
      value : 949.74;
      when : "!CLK&!A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&!A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&!A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
            "0.11156, 0.14916, 0.17448, 0.21637, 0.28591, 0.40166, 0.59415", \
            "0.1374, 0.17584, 0.20146, 0.24334, 0.31316, 0.42885, 0.6213", \
            "0.15225, 0.19126, 0.21702, 0.25899, 0.32873, 0.44442, 0.63709", \
            "0.17427, 0.21405, 0.23987, 0.28222, 0.35198, 0.46771, 0.6602", \
            "0.21291, 0.25381, 0.28018, 0.32241, 0.39238, 0.50804, 0.70066", \
            "0.27733, 0.32202, 0.34952, 0.39295, 0.46354, 0.57968, 0.77223", \
            "0.37982, 0.43103, 0.46091, 0.50728, 0.58164, 0.70154, 0.89642" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072663, 0.12207, 0.15603, 0.2131, 0.31101, 0.47472, 0.75716", \
            "0.073852, 0.12253, 0.15647, 0.21355, 0.31155, 0.47602, 0.75847", \
            "0.074466, 0.12299, 0.15668, 0.21361, 0.31096, 0.47717, 0.7583", \
            "0.07576, 0.12333, 0.15689, 0.2139, 0.31069, 0.47552, 0.75343", \
            "0.081174, 0.12537, 0.15782, 0.21352, 0.31045, 0.47575, 0.75357", \
            "0.091348, 0.13404, 0.16498, 0.21873, 0.31327, 0.47441, 0.75233", \
            "0.11395, 0.15325, 0.18314, 0.23741, 0.3336, 0.49372, 0.763" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12226, 0.24115, 0.31978, 0.45095, 0.66406, 1.0134, 1.5914", \
            "0.16754, 0.2903, 0.37367, 0.50896, 0.73227, 1.098, 1.6999", \
            "0.20602, 0.33023, 0.41301, 0.54828, 0.77207, 1.137, 1.7376", \
            "0.27162, 0.40429, 0.48882, 0.62374, 0.84478, 1.2078, 1.8069", \
            "0.38097, 0.53531, 0.62798, 0.7725, 0.99972, 1.3634, 1.9597", \
            "0.56451, 0.75089, 0.86044, 1.0281, 1.281, 1.6694, 2.2796", \
            "0.87085, 1.0983, 1.2341, 1.441, 1.7399, 2.1868, 2.8596" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17359, 0.32049, 0.42079, 0.58709, 0.86282, 1.3215, 2.0783", \
            "0.19083, 0.33799, 0.44319, 0.61591, 0.90469, 1.3845, 2.1705", \
            "0.20906, 0.34768, 0.45008, 0.62104, 0.9099, 1.3894, 2.1753", \
            "0.24649, 0.37686, 0.4715, 0.63301, 0.91298, 1.3852, 2.1685", \
            "0.31503, 0.44654, 0.53768, 0.69097, 0.95417, 1.4104, 2.1811", \
            "0.42734, 0.57617, 0.66812, 0.82267, 1.0807, 1.5138, 2.255", \
            "0.59518, 0.77588, 0.8867, 1.0584, 1.3236, 1.7588, 2.478" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026751, 0.02684, 0.027301, 0.02824, 0.030058, 0.033358, 0.039065", \
            "0.024909, 0.025333, 0.025759, 0.026743, 0.028523, 0.031927, 0.037693", \
            "0.024873, 0.025366, 0.025829, 0.026853, 0.028603, 0.031871, 0.037679", \
            "0.025661, 0.026124, 0.026626, 0.027724, 0.029499, 0.032735, 0.038718", \
            "0.028154, 0.02868, 0.029086, 0.030375, 0.031937, 0.03536, 0.041515", \
            "0.033311, 0.034289, 0.034756, 0.03639, 0.037814, 0.041103, 0.047932", \
            "0.14292, 0.057399, 0.048842, 0.04803, 0.049677, 0.053341, 0.059882" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026453, 0.032875, 0.036935, 0.043743, 0.054319, 0.071353, 0.099417", \
            "0.027103, 0.033314, 0.037583, 0.044419, 0.055494, 0.073457, 0.10254", \
            "0.028843, 0.034535, 0.038476, 0.045181, 0.056383, 0.074032, 0.10287", \
            "0.032515, 0.037659, 0.041175, 0.0474, 0.057932, 0.075235, 0.1041", \
            "0.03902, 0.044169, 0.047221, 0.053238, 0.063076, 0.07907, 0.10694", \
            "0.050297, 0.055856, 0.058746, 0.06502, 0.074731, 0.089924, 0.11623", \
            "0.069249, 0.075903, 0.079402, 0.086635, 0.096592, 0.11177, 0.13787" \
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
            "0.13475, 0.26218, 0.3497, 0.49393, 0.73403, 1.1329, 1.7965", \
            "0.18679, 0.30992, 0.39595, 0.53833, 0.77696, 1.1749, 1.8381", \
            "0.242, 0.3633, 0.44759, 0.58801, 0.82394, 1.2188, 1.8809", \
            "0.34787, 0.4731, 0.55702, 0.69464, 0.92643, 1.3161, 1.9718", \
            "0.54523, 0.68314, 0.77201, 0.9132, 1.1435, 1.526, 2.17", \
            "0.9134, 1.0741, 1.1735, 1.3289, 1.573, 1.9616, 2.5958", \
            "1.6118, 1.8039, 1.9218, 2.1027, 2.3777, 2.8013, 3.4633" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20971, 0.36211, 0.46669, 0.6386, 0.92517, 1.3999, 2.1781", \
            "0.2243, 0.36771, 0.47004, 0.64051, 0.92427, 1.4002, 2.1777", \
            "0.2501, 0.38465, 0.48248, 0.64664, 0.92861, 1.4007, 2.1784", \
            "0.30593, 0.43245, 0.52318, 0.67835, 0.94935, 1.4104, 2.1822", \
            "0.41155, 0.53844, 0.62621, 0.77139, 1.021, 1.4586, 2.2075", \
            "0.59596, 0.73905, 0.83029, 0.97719, 1.2197, 1.6238, 2.3249", \
            "0.92333, 1.0951, 1.2008, 1.3646, 1.6152, 2.0226, 2.6947" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064135, 0.085147, 0.099368, 0.12271, 0.16088, 0.22308, 0.32598", \
            "0.067986, 0.087343, 0.10111, 0.12381, 0.16159, 0.22356, 0.32637", \
            "0.073468, 0.091658, 0.10476, 0.12645, 0.1634, 0.22457, 0.3271", \
            "0.085108, 0.10217, 0.11419, 0.13466, 0.16985, 0.22911, 0.33004", \
            "0.10768, 0.12471, 0.13628, 0.15529, 0.18778, 0.24338, 0.34062", \
            "0.14855, 0.16804, 0.18002, 0.1993, 0.23057, 0.28287, 0.37225", \
            "0.22399, 0.24753, 0.26175, 0.28345, 0.3162, 0.36844, 0.45426" \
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
            "0.078113, 0.14733, 0.1934, 0.26891, 0.39094, 0.59343, 0.92314", \
            "0.12146, 0.19172, 0.2381, 0.31304, 0.43571, 0.63674, 0.96805", \
            "0.15947, 0.23446, 0.28202, 0.35732, 0.47977, 0.68089, 1.0113", \
            "0.22448, 0.31067, 0.36278, 0.44251, 0.56813, 0.76929, 1.0996", \
            "0.33422, 0.43864, 0.50034, 0.59175, 0.7305, 0.94219, 1.2771", \
            "0.51772, 0.65033, 0.72687, 0.83879, 1.0041, 1.2469, 1.6106", \
            "0.83828, 1.0003, 1.0968, 1.2409, 1.4517, 1.7511, 2.1816" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10693, 0.1872, 0.23874, 0.32215, 0.45691, 0.68168, 1.0467", \
            "0.12136, 0.19414, 0.24388, 0.32544, 0.4603, 0.68341, 1.0497", \
            "0.14237, 0.20961, 0.25626, 0.33351, 0.46477, 0.68541, 1.0507", \
            "0.18128, 0.24581, 0.2896, 0.36196, 0.48531, 0.69713, 1.0573", \
            "0.24729, 0.31408, 0.35794, 0.42759, 0.5456, 0.74546, 1.086", \
            "0.34852, 0.42879, 0.47554, 0.55002, 0.67005, 0.86509, 1.1909", \
            "0.50164, 0.60244, 0.66143, 0.75008, 0.88819, 1.096, 1.4255" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042153, 0.048132, 0.051791, 0.057831, 0.067305, 0.08333, 0.10819", \
            "0.043914, 0.04925, 0.052848, 0.058748, 0.068375, 0.084054, 0.10935", \
            "0.046123, 0.051149, 0.054538, 0.060129, 0.069417, 0.084868, 0.1103", \
            "0.050341, 0.055333, 0.058515, 0.063824, 0.072604, 0.087329, 0.11188", \
            "0.058068, 0.063214, 0.066517, 0.071654, 0.080246, 0.094159, 0.1175", \
            "0.071365, 0.077397, 0.080942, 0.086426, 0.095083, 0.10894, 0.13143", \
            "0.094409, 0.10152, 0.10571, 0.11226, 0.12224, 0.13704, 0.15987" \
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
            "0.14257, 0.17242, 0.18806, 0.21168, 0.24966, 0.31194, 0.41516", \
            "0.16861, 0.19851, 0.21413, 0.23779, 0.27564, 0.33776, 0.44074", \
            "0.18345, 0.21329, 0.2289, 0.25255, 0.29045, 0.35247, 0.45529", \
            "0.20551, 0.23521, 0.25076, 0.27449, 0.31232, 0.37441, 0.47722", \
            "0.24474, 0.27462, 0.29024, 0.3139, 0.35169, 0.41403, 0.51674", \
            "0.31086, 0.34145, 0.35724, 0.38106, 0.41892, 0.48081, 0.58373", \
            "0.41619, 0.44845, 0.46477, 0.48904, 0.52716, 0.58964, 0.69291" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022372, 0.047199, 0.063846, 0.092306, 0.1417, 0.22638, 0.36953", \
            "0.021847, 0.047144, 0.06371, 0.092042, 0.1419, 0.22649, 0.36904", \
            "0.022214, 0.047113, 0.06373, 0.092262, 0.14162, 0.22603, 0.36872", \
            "0.022168, 0.047109, 0.06382, 0.092274, 0.14204, 0.22639, 0.36855", \
            "0.022503, 0.047273, 0.063885, 0.092239, 0.14184, 0.22617, 0.36869", \
            "0.024353, 0.048383, 0.064724, 0.09271, 0.14215, 0.22668, 0.36915", \
            "0.027251, 0.051177, 0.067123, 0.095115, 0.14375, 0.22778, 0.37076" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15986, 0.20261, 0.22273, 0.25069, 0.29148, 0.3535, 0.45207", \
            "0.20562, 0.24887, 0.26916, 0.29739, 0.33856, 0.4008, 0.49965", \
            "0.24445, 0.28796, 0.30834, 0.33667, 0.3778, 0.44, 0.53866", \
            "0.31106, 0.35596, 0.37665, 0.40526, 0.44662, 0.50906, 0.60763", \
            "0.42249, 0.47083, 0.49264, 0.52203, 0.56401, 0.62703, 0.72578", \
            "0.60783, 0.66005, 0.68292, 0.71475, 0.75814, 0.8217, 0.92066", \
            "0.91634, 0.97483, 1.0011, 1.0338, 1.0791, 1.1437, 1.2433" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042434, 0.070238, 0.086767, 0.11373, 0.15974, 0.23914, 0.37719", \
            "0.042885, 0.071635, 0.088007, 0.11528, 0.16117, 0.2411, 0.37752", \
            "0.044067, 0.072748, 0.088915, 0.11582, 0.16114, 0.24104, 0.37616", \
            "0.047989, 0.075644, 0.091318, 0.11784, 0.16268, 0.24053, 0.37624", \
            "0.053781, 0.080755, 0.096519, 0.12166, 0.16678, 0.24388, 0.37763", \
            "0.06035, 0.089001, 0.10426, 0.12923, 0.17266, 0.24766, 0.38013", \
            "0.068614, 0.097882, 0.11374, 0.13921, 0.18041, 0.2547, 0.38439" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028493, 0.029054, 0.029427, 0.029624, 0.02992, 0.030169, 0.030388", \
            "0.026652, 0.02721, 0.027472, 0.027834, 0.028082, 0.028412, 0.028655", \
            "0.026616, 0.027154, 0.027388, 0.02778, 0.027982, 0.02836, 0.028604", \
            "0.027403, 0.027908, 0.028087, 0.028547, 0.028657, 0.029134, 0.029392", \
            "0.029896, 0.030336, 0.030423, 0.031026, 0.030975, 0.031677, 0.031954", \
            "0.035054, 0.035301, 0.035227, 0.036036, 0.035732, 0.036783, 0.037209", \
            "0.14466, 0.16002, 0.16954, 0.18831, 0.20843, 0.24852, 0.31579" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024711, 0.023506, 0.023398, 0.023408, 0.023466, 0.023544, 0.02362", \
            "0.02536, 0.023912, 0.023699, 0.023648, 0.023697, 0.023703, 0.023818", \
            "0.0271, 0.025474, 0.025202, 0.025141, 0.025174, 0.025079, 0.025184", \
            "0.030772, 0.028791, 0.028377, 0.028261, 0.028296, 0.028115, 0.02827", \
            "0.037277, 0.034798, 0.034208, 0.034065, 0.034023, 0.03356, 0.033884", \
            "0.048554, 0.045255, 0.044343, 0.044322, 0.044273, 0.043293, 0.043596", \
            "0.067507, 0.06384, 0.062928, 0.062589, 0.06234, 0.061086, 0.061166" \
          );
        }
      }
    }
  }
}
