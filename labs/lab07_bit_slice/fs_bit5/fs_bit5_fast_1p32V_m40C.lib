library (fs_bit5_fast_1p32V_m40C) {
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
  operating_conditions (fs_bit5_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_bit5_fast_1p32V_m40C;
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
  cell (fs_bit5) {
    area : 217.73;
    cell_footprint : "fs_bit5";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 9.4999e+07;
    leakage_power () {
      value : 1204.8;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1173;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1173;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1130.3;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1130.3;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1130.3;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1130.3;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&!A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&!A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&!A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&!A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&!A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&!A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&!A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1130.3;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1098.6;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 1055.9;
      when : "!CLK&A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1024.2;
      when : "!CLK&A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 981.47;
      when : "!CLK&A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.73;
      when : "!CLK&A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 907.04;
      when : "!CLK&A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8061e+08;
      when : "!CLK&A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 875.31;
      when : "!CLK&A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 5227.5;
      when : "!CLK&A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.8062e+08;
      when : "!CLK&A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5194.3;
      when : "!CLK&A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 5195.8;
      when : "!CLK&A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&!A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&!A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&!A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&!A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 6.4688e+07;
      when : "CLK&A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 2.7867e+08;
      when : "CLK&A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2.3267e+07;
      when : "CLK&A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.1276e+08;
      when : "CLK&A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(A0&A1&A2&A3&A4&!IQ)|(!(A0&A1&A2&A3&A4)&IQ)";
      clear : "CLR";
      preset : "!PRE_N";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.01492;
      rise_capacitance : 0.014413;
      fall_capacitance : 0.015426;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0045548;
      rise_capacitance : 0.0045793;
      fall_capacitance : 0.0045302;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0049139;
      rise_capacitance : 0.0049385;
      fall_capacitance : 0.0048892;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0050078;
      rise_capacitance : 0.0050326;
      fall_capacitance : 0.0049831;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0050742;
      rise_capacitance : 0.0050992;
      fall_capacitance : 0.0050492;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0046727;
      rise_capacitance : 0.0046978;
      fall_capacitance : 0.0046476;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0061395;
      rise_capacitance : 0.0061396;
      fall_capacitance : 0.0061394;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0061359;
      rise_capacitance : 0.0061348;
      fall_capacitance : 0.0061371;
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
            "0.11171, 0.14926, 0.17461, 0.21641, 0.28597, 0.40178, 0.59429", \
            "0.13756, 0.17595, 0.20157, 0.24344, 0.31327, 0.42895, 0.62145", \
            "0.15241, 0.19138, 0.21715, 0.25911, 0.32885, 0.44454, 0.63717", \
            "0.17433, 0.21416, 0.23998, 0.28228, 0.3521, 0.46783, 0.66032", \
            "0.21305, 0.25397, 0.28031, 0.32249, 0.39244, 0.50818, 0.70079", \
            "0.2777, 0.32217, 0.34964, 0.39307, 0.46368, 0.57988, 0.77237", \
            "0.3801, 0.4312, 0.46097, 0.50743, 0.58174, 0.70165, 0.89655" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072801, 0.12225, 0.15625, 0.21344, 0.31056, 0.47679, 0.75595", \
            "0.073939, 0.12273, 0.15653, 0.2137, 0.31132, 0.47663, 0.75553", \
            "0.074727, 0.12318, 0.15687, 0.21382, 0.31113, 0.47726, 0.75659", \
            "0.075343, 0.12349, 0.15701, 0.21397, 0.31107, 0.47575, 0.75432", \
            "0.080217, 0.12548, 0.15801, 0.21379, 0.31082, 0.47576, 0.75392", \
            "0.091171, 0.13421, 0.16514, 0.21894, 0.31294, 0.47481, 0.75242", \
            "0.11337, 0.15344, 0.18349, 0.23758, 0.3335, 0.49417, 0.76403" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12277, 0.24117, 0.31991, 0.45117, 0.66446, 1.0137, 1.5918", \
            "0.16801, 0.2907, 0.37413, 0.50929, 0.73254, 1.0984, 1.7003", \
            "0.2065, 0.33064, 0.41339, 0.54868, 0.77248, 1.1373, 1.7379", \
            "0.27238, 0.40476, 0.48925, 0.6242, 0.84518, 1.2085, 1.8069", \
            "0.3824, 0.53583, 0.62851, 0.77276, 1.0005, 1.3637, 1.9603", \
            "0.5658, 0.75194, 0.86099, 1.0286, 1.2813, 1.6698, 2.28", \
            "0.87302, 1.099, 1.2348, 1.4416, 1.7404, 2.1872, 2.8601" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17426, 0.32037, 0.42078, 0.58838, 0.86318, 1.3213, 2.0779", \
            "0.19142, 0.33889, 0.44314, 0.61699, 0.90623, 1.3849, 2.1725", \
            "0.20947, 0.34823, 0.44989, 0.62131, 0.90936, 1.388, 2.177", \
            "0.24682, 0.37744, 0.47201, 0.63368, 0.91321, 1.3868, 2.1689", \
            "0.31604, 0.44749, 0.53777, 0.69136, 0.95506, 1.4072, 2.1806", \
            "0.42853, 0.57719, 0.66853, 0.82327, 1.0802, 1.514, 2.2555", \
            "0.5981, 0.77637, 0.88705, 1.0591, 1.3242, 1.7599, 2.4786" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027008, 0.027115, 0.027524, 0.028495, 0.030265, 0.033572, 0.039385", \
            "0.025206, 0.025543, 0.025971, 0.02695, 0.028657, 0.032133, 0.037843", \
            "0.025229, 0.025566, 0.026028, 0.027061, 0.028735, 0.032138, 0.037765", \
            "0.026116, 0.026313, 0.026814, 0.027948, 0.029556, 0.033004, 0.038337", \
            "0.028918, 0.028861, 0.029369, 0.030613, 0.031902, 0.035702, 0.040898", \
            "0.034351, 0.034466, 0.035248, 0.036646, 0.037607, 0.041572, 0.046799", \
            "0.14284, 0.057438, 0.049285, 0.048279, 0.049463, 0.053801, 0.058756" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026714, 0.03304, 0.037173, 0.043946, 0.054517, 0.071579, 0.099774", \
            "0.027277, 0.033593, 0.03788, 0.044634, 0.05564, 0.073697, 0.10277", \
            "0.028968, 0.034835, 0.03883, 0.045388, 0.056472, 0.074213, 0.103", \
            "0.032551, 0.038039, 0.041654, 0.047616, 0.057909, 0.075458, 0.10396", \
            "0.038971, 0.044695, 0.047988, 0.053412, 0.062969, 0.079223, 0.10659", \
            "0.049987, 0.05664, 0.059912, 0.065239, 0.074216, 0.090101, 0.11552", \
            "0.069018, 0.076627, 0.080572, 0.086854, 0.096104, 0.11198, 0.13717" \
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
            "0.1353, 0.2626, 0.35018, 0.49428, 0.73481, 1.1336, 1.7977", \
            "0.18722, 0.31038, 0.39633, 0.53869, 0.77785, 1.1756, 1.8386", \
            "0.24244, 0.36374, 0.44803, 0.58847, 0.82476, 1.22, 1.8817", \
            "0.34835, 0.47354, 0.55745, 0.69509, 0.9269, 1.3166, 1.9724", \
            "0.54598, 0.68361, 0.77252, 0.91364, 1.144, 1.5264, 2.1708", \
            "0.91486, 1.0748, 1.1741, 1.3301, 1.5733, 1.9619, 2.5964", \
            "1.6126, 1.8046, 1.9222, 2.1034, 2.3785, 2.8019, 3.4642" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21033, 0.36276, 0.46739, 0.63963, 0.92656, 1.4, 2.1812", \
            "0.22487, 0.36843, 0.47045, 0.64121, 0.92655, 1.4007, 2.1795", \
            "0.25058, 0.38514, 0.4828, 0.64817, 0.93016, 1.3985, 2.181", \
            "0.3064, 0.43283, 0.5237, 0.67887, 0.94897, 1.4101, 2.1836", \
            "0.41196, 0.53887, 0.62669, 0.772, 1.0217, 1.4593, 2.208", \
            "0.59786, 0.73947, 0.83094, 0.97806, 1.2205, 1.6242, 2.3256", \
            "0.9239, 1.0958, 1.2016, 1.3649, 1.6153, 2.0261, 2.6953" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064427, 0.085479, 0.099752, 0.12294, 0.16122, 0.22333, 0.32653", \
            "0.06827, 0.087647, 0.10133, 0.1241, 0.162, 0.22392, 0.32658", \
            "0.073744, 0.091938, 0.10505, 0.12677, 0.16381, 0.22517, 0.3276", \
            "0.085384, 0.10244, 0.11448, 0.13494, 0.17015, 0.22937, 0.33039", \
            "0.1079, 0.12498, 0.13655, 0.15555, 0.1881, 0.24362, 0.34087", \
            "0.14915, 0.16829, 0.18028, 0.1997, 0.23083, 0.28311, 0.37256", \
            "0.22419, 0.24783, 0.26192, 0.28375, 0.31651, 0.36871, 0.45455" \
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
            "0.078586, 0.14763, 0.19376, 0.26919, 0.39217, 0.59359, 0.92473", \
            "0.12191, 0.19217, 0.23853, 0.3135, 0.43613, 0.63632, 0.96739", \
            "0.15992, 0.23492, 0.28245, 0.35775, 0.48022, 0.68129, 1.0114", \
            "0.22519, 0.31103, 0.36321, 0.44292, 0.56845, 0.76975, 1.1", \
            "0.33514, 0.43864, 0.50076, 0.59214, 0.73039, 0.94268, 1.2774", \
            "0.51944, 0.6509, 0.72741, 0.83926, 1.0046, 1.2473, 1.6111", \
            "0.84016, 1.0009, 1.0974, 1.2414, 1.4522, 1.7516, 2.182" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10727, 0.18732, 0.23886, 0.32208, 0.45761, 0.68144, 1.0474", \
            "0.12164, 0.19435, 0.24408, 0.32564, 0.4601, 0.68295, 1.0493", \
            "0.14251, 0.20983, 0.25647, 0.33375, 0.46471, 0.68561, 1.0518", \
            "0.18167, 0.24609, 0.28977, 0.36211, 0.48544, 0.69756, 1.0575", \
            "0.24807, 0.3138, 0.35808, 0.42828, 0.5454, 0.74501, 1.0862", \
            "0.3498, 0.42897, 0.47569, 0.5503, 0.67024, 0.86575, 1.1911", \
            "0.50303, 0.60255, 0.66168, 0.75008, 0.88829, 1.0952, 1.4252" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04244, 0.048324, 0.051857, 0.057941, 0.067577, 0.08334, 0.10901", \
            "0.044016, 0.049336, 0.052949, 0.058917, 0.068435, 0.083837, 0.10919", \
            "0.046207, 0.05122, 0.054634, 0.060217, 0.069514, 0.085044, 0.11002", \
            "0.050466, 0.055378, 0.05857, 0.063886, 0.072657, 0.087433, 0.11197", \
            "0.058259, 0.063186, 0.066561, 0.071699, 0.08016, 0.094244, 0.11759", \
            "0.071635, 0.077454, 0.08101, 0.086461, 0.095176, 0.109, 0.13152", \
            "0.094659, 0.10157, 0.10577, 0.1123, 0.12229, 0.1371, 0.15993" \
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
            "0.14285, 0.17272, 0.18832, 0.21202, 0.24981, 0.31223, 0.41524", \
            "0.16899, 0.19876, 0.2144, 0.23806, 0.27592, 0.33802, 0.44143", \
            "0.18381, 0.21359, 0.22921, 0.25288, 0.29079, 0.35282, 0.45565", \
            "0.20579, 0.23545, 0.25103, 0.27472, 0.31261, 0.37469, 0.47754", \
            "0.24501, 0.27488, 0.29048, 0.31416, 0.35196, 0.41423, 0.5169", \
            "0.31148, 0.34193, 0.35777, 0.38152, 0.4195, 0.4814, 0.58453", \
            "0.41676, 0.44886, 0.46522, 0.48929, 0.52757, 0.59002, 0.69273" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022722, 0.047281, 0.064002, 0.09223, 0.14192, 0.22641, 0.36948", \
            "0.021995, 0.047267, 0.063836, 0.092181, 0.14202, 0.22652, 0.36962", \
            "0.022247, 0.047263, 0.063856, 0.092381, 0.14175, 0.22614, 0.36915", \
            "0.022273, 0.04721, 0.06394, 0.092365, 0.14214, 0.22645, 0.36869", \
            "0.022597, 0.047391, 0.064026, 0.09235, 0.14204, 0.22625, 0.36882", \
            "0.02399, 0.048436, 0.064844, 0.093006, 0.14225, 0.22683, 0.36919", \
            "0.02711, 0.051159, 0.067266, 0.095017, 0.14391, 0.22822, 0.37085" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16058, 0.20328, 0.22341, 0.25141, 0.29224, 0.35427, 0.45283", \
            "0.20635, 0.24956, 0.26986, 0.29811, 0.33937, 0.40172, 0.50041", \
            "0.24516, 0.28866, 0.30905, 0.33741, 0.37858, 0.4408, 0.53948", \
            "0.3119, 0.35668, 0.37736, 0.40599, 0.44739, 0.50984, 0.60852", \
            "0.42394, 0.47165, 0.49342, 0.5229, 0.56492, 0.62789, 0.72654", \
            "0.60944, 0.66126, 0.68401, 0.71576, 0.75923, 0.82292, 0.92183", \
            "0.91926, 0.97562, 1.0023, 1.0351, 1.0804, 1.1449, 1.2446" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042566, 0.070388, 0.086929, 0.11389, 0.15991, 0.23904, 0.37702", \
            "0.043114, 0.07184, 0.088257, 0.11552, 0.1611, 0.24088, 0.3779", \
            "0.044291, 0.072966, 0.089157, 0.11601, 0.16137, 0.241, 0.37693", \
            "0.047503, 0.075801, 0.091544, 0.11806, 0.16281, 0.24074, 0.37618", \
            "0.053308, 0.081022, 0.096703, 0.12184, 0.16701, 0.24442, 0.37775", \
            "0.060851, 0.089247, 0.10442, 0.12938, 0.17293, 0.24791, 0.3802", \
            "0.068713, 0.098211, 0.1141, 0.13934, 0.18056, 0.25506, 0.3851" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028751, 0.029262, 0.029531, 0.029843, 0.030135, 0.030394, 0.030599", \
            "0.026948, 0.027427, 0.02779, 0.028043, 0.028397, 0.02862, 0.028807", \
            "0.026972, 0.02734, 0.027771, 0.027982, 0.028377, 0.028562, 0.028711", \
            "0.027859, 0.028066, 0.028603, 0.028722, 0.029206, 0.029325, 0.029405", \
            "0.030661, 0.030521, 0.031292, 0.03122, 0.031879, 0.031873, 0.031796", \
            "0.036093, 0.035405, 0.036519, 0.036168, 0.037103, 0.036931, 0.036734", \
            "0.14458, 0.15957, 0.16735, 0.18063, 0.20374, 0.24056, 0.30378" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024972, 0.02378, 0.023662, 0.023653, 0.023701, 0.023789, 0.023859", \
            "0.025534, 0.024142, 0.023924, 0.023879, 0.023867, 0.023967, 0.024028", \
            "0.027225, 0.025692, 0.025418, 0.02536, 0.025287, 0.025351, 0.025405", \
            "0.030809, 0.028995, 0.028577, 0.028466, 0.028298, 0.028409, 0.028459", \
            "0.037228, 0.034996, 0.034395, 0.034266, 0.033842, 0.033931, 0.034051", \
            "0.048245, 0.045514, 0.044529, 0.044516, 0.043795, 0.043803, 0.043795", \
            "0.067275, 0.064049, 0.063104, 0.062792, 0.061866, 0.06161, 0.06136" \
          );
        }
      }
    }
  }
}
