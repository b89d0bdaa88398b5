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
      value : 949.74;
      when : "!CLK&!A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&!A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&!A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&!A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 949.74;
      when : "!CLK&A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 949.74;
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
      value : 5195.7;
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
            "0.11169, 0.14928, 0.17461, 0.21648, 0.286, 0.40178, 0.59432", \
            "0.13754, 0.17595, 0.20157, 0.24344, 0.31327, 0.42895, 0.62141", \
            "0.15239, 0.19138, 0.21715, 0.25911, 0.32885, 0.44454, 0.63719", \
            "0.17441, 0.21416, 0.23998, 0.28233, 0.3521, 0.46783, 0.66032", \
            "0.21307, 0.25397, 0.28031, 0.32249, 0.39252, 0.50818, 0.70079", \
            "0.27752, 0.32217, 0.34965, 0.39308, 0.46368, 0.57988, 0.77237", \
            "0.38005, 0.4312, 0.46097, 0.50742, 0.58173, 0.70167, 0.89655" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072823, 0.12228, 0.15626, 0.21335, 0.31148, 0.47747, 0.75784", \
            "0.073966, 0.12273, 0.15666, 0.21369, 0.31141, 0.47596, 0.758", \
            "0.074605, 0.12319, 0.15688, 0.21382, 0.31116, 0.4768, 0.75845", \
            "0.075885, 0.12354, 0.15694, 0.21409, 0.3111, 0.47574, 0.75432", \
            "0.081309, 0.12547, 0.15799, 0.21384, 0.31071, 0.47568, 0.75396", \
            "0.091503, 0.13422, 0.16515, 0.21888, 0.31305, 0.47507, 0.75251", \
            "0.11401, 0.15341, 0.18347, 0.23751, 0.33271, 0.4943, 0.76312" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12268, 0.24153, 0.32029, 0.45132, 0.66446, 1.0137, 1.5918", \
            "0.168, 0.2907, 0.37414, 0.5093, 0.73255, 1.0984, 1.7004", \
            "0.20649, 0.33064, 0.41339, 0.54868, 0.77249, 1.1374, 1.7379", \
            "0.27232, 0.40476, 0.48925, 0.6242, 0.84518, 1.2085, 1.8069", \
            "0.38233, 0.53583, 0.62851, 0.77276, 1.0005, 1.3637, 1.9603", \
            "0.56507, 0.75194, 0.86099, 1.0286, 1.2813, 1.6698, 2.28", \
            "0.87146, 1.099, 1.2348, 1.4416, 1.7404, 2.1872, 2.86" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17432, 0.32054, 0.4213, 0.5886, 0.86204, 1.322, 2.0811", \
            "0.19143, 0.33861, 0.44355, 0.61693, 0.90408, 1.3844, 2.1704", \
            "0.20945, 0.34823, 0.45045, 0.62164, 0.90912, 1.3896, 2.1748", \
            "0.24701, 0.37741, 0.47203, 0.63368, 0.91186, 1.3852, 2.1722", \
            "0.3161, 0.44716, 0.53849, 0.69135, 0.95508, 1.4108, 2.1815", \
            "0.42782, 0.57666, 0.66866, 0.82322, 1.0812, 1.5144, 2.2555", \
            "0.59651, 0.77638, 0.88729, 1.059, 1.3242, 1.7592, 2.4785" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02698, 0.027085, 0.027525, 0.028459, 0.03026, 0.03356, 0.039267", \
            "0.025116, 0.025545, 0.025965, 0.02695, 0.02869, 0.03215, 0.037789", \
            "0.025066, 0.025567, 0.026026, 0.027059, 0.028735, 0.03215, 0.037649", \
            "0.025838, 0.026315, 0.026814, 0.02794, 0.029561, 0.033005, 0.038491", \
            "0.028318, 0.028861, 0.02937, 0.030612, 0.031891, 0.035701, 0.040898", \
            "0.033426, 0.034465, 0.035248, 0.036648, 0.037613, 0.041579, 0.046806", \
            "0.14243, 0.057468, 0.049288, 0.048284, 0.049464, 0.053799, 0.058751" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026703, 0.033175, 0.037153, 0.043974, 0.054532, 0.07157, 0.099733", \
            "0.027336, 0.033586, 0.037882, 0.044631, 0.055722, 0.07369, 0.1027", \
            "0.029077, 0.034835, 0.038835, 0.045388, 0.056612, 0.074235, 0.10298", \
            "0.032763, 0.038038, 0.041655, 0.047617, 0.058177, 0.075532, 0.1041", \
            "0.039368, 0.044697, 0.047989, 0.053408, 0.063501, 0.079277, 0.10671", \
            "0.050617, 0.05664, 0.059914, 0.065231, 0.075142, 0.090192, 0.11582", \
            "0.069553, 0.076627, 0.080576, 0.086837, 0.097032, 0.11203, 0.13746" \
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
            "0.13516, 0.26262, 0.35017, 0.49408, 0.73429, 1.1333, 1.7971", \
            "0.18722, 0.31038, 0.39617, 0.53868, 0.77779, 1.1754, 1.8387", \
            "0.24244, 0.36374, 0.44803, 0.58847, 0.82439, 1.2199, 1.8816", \
            "0.34835, 0.47354, 0.55745, 0.69509, 0.9269, 1.3165, 1.9723", \
            "0.54574, 0.68361, 0.77249, 0.91364, 1.144, 1.5264, 2.1704", \
            "0.91392, 1.0747, 1.1741, 1.3294, 1.5733, 1.962, 2.5963", \
            "1.6126, 1.8046, 1.9223, 2.1033, 2.3783, 2.8018, 3.4638" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21029, 0.3629, 0.46722, 0.63833, 0.92638, 1.3946, 2.1789", \
            "0.22487, 0.3684, 0.47015, 0.63997, 0.92648, 1.4008, 2.1789", \
            "0.25058, 0.38515, 0.48305, 0.64848, 0.92986, 1.4012, 2.1806", \
            "0.30639, 0.4328, 0.52367, 0.67887, 0.94915, 1.4099, 2.1831", \
            "0.41196, 0.53887, 0.62669, 0.77191, 1.0217, 1.4604, 2.2048", \
            "0.5964, 0.73961, 0.83082, 0.97771, 1.2201, 1.6243, 2.3255", \
            "0.92416, 1.0957, 1.2017, 1.3648, 1.6154, 2.0246, 2.6952" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064436, 0.085463, 0.099605, 0.1228, 0.16107, 0.22306, 0.32636", \
            "0.068271, 0.08765, 0.10127, 0.1241, 0.16197, 0.22387, 0.32657", \
            "0.073745, 0.091939, 0.10505, 0.12677, 0.16366, 0.22515, 0.32754", \
            "0.08539, 0.10243, 0.11446, 0.13493, 0.17017, 0.22927, 0.33034", \
            "0.10793, 0.12497, 0.13655, 0.15555, 0.18809, 0.24371, 0.34084", \
            "0.14879, 0.1683, 0.18029, 0.19959, 0.23081, 0.28312, 0.37252", \
            "0.2243, 0.2478, 0.26202, 0.28372, 0.31649, 0.36871, 0.45453" \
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
            "0.078602, 0.14763, 0.19406, 0.26938, 0.39219, 0.59365, 0.92473", \
            "0.12191, 0.19217, 0.23853, 0.3135, 0.43614, 0.63631, 0.96739", \
            "0.15992, 0.23492, 0.28245, 0.35775, 0.48022, 0.68129, 1.0114", \
            "0.22517, 0.31103, 0.36321, 0.44292, 0.56845, 0.76975, 1.1", \
            "0.33486, 0.43863, 0.50076, 0.59214, 0.73039, 0.94268, 1.2774", \
            "0.5182, 0.6509, 0.72741, 0.83926, 1.0046, 1.2473, 1.6111", \
            "0.83913, 1.0009, 1.0974, 1.2415, 1.4522, 1.7516, 2.182" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10722, 0.1873, 0.23921, 0.32241, 0.45762, 0.6811, 1.0474", \
            "0.12164, 0.19438, 0.24413, 0.32573, 0.46045, 0.68271, 1.0481", \
            "0.14251, 0.20985, 0.25647, 0.33376, 0.46503, 0.68573, 1.0506", \
            "0.18164, 0.2461, 0.28979, 0.36212, 0.48545, 0.69748, 1.0575", \
            "0.24727, 0.3138, 0.35811, 0.42817, 0.5455, 0.74576, 1.0862", \
            "0.34865, 0.42896, 0.47576, 0.55024, 0.67033, 0.86535, 1.1911", \
            "0.5021, 0.60254, 0.66163, 0.7503, 0.88836, 1.0962, 1.425" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042438, 0.048195, 0.051955, 0.058, 0.067721, 0.08335, 0.10903", \
            "0.044014, 0.049337, 0.052956, 0.058918, 0.068434, 0.083834, 0.10918", \
            "0.046207, 0.051218, 0.054634, 0.060224, 0.069513, 0.085073, 0.11002", \
            "0.050461, 0.055379, 0.058571, 0.063899, 0.072654, 0.087433, 0.11197", \
            "0.058226, 0.063185, 0.066561, 0.071724, 0.080153, 0.094246, 0.11759", \
            "0.071469, 0.077458, 0.081011, 0.086502, 0.095151, 0.10901, 0.13151", \
            "0.094547, 0.10157, 0.10577, 0.11234, 0.12228, 0.13711, 0.15993" \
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
            "0.14288, 0.17269, 0.18836, 0.21198, 0.24998, 0.31228, 0.41543", \
            "0.16897, 0.19876, 0.21442, 0.23806, 0.27593, 0.33811, 0.44143", \
            "0.18377, 0.21357, 0.22921, 0.25287, 0.29078, 0.35279, 0.45561", \
            "0.20582, 0.2355, 0.25107, 0.2748, 0.31265, 0.37473, 0.47755", \
            "0.2451, 0.27494, 0.29055, 0.31423, 0.35202, 0.41442, 0.51703", \
            "0.31121, 0.34179, 0.35758, 0.38141, 0.41927, 0.48118, 0.58416", \
            "0.41659, 0.44883, 0.46514, 0.48939, 0.52757, 0.59003, 0.69355" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022564, 0.047318, 0.063972, 0.092423, 0.14178, 0.22624, 0.36956", \
            "0.021996, 0.047267, 0.06383, 0.092163, 0.1419, 0.22675, 0.36962", \
            "0.022325, 0.047284, 0.063847, 0.092392, 0.14175, 0.22613, 0.36951", \
            "0.022279, 0.047266, 0.063946, 0.092377, 0.14214, 0.22649, 0.36862", \
            "0.022631, 0.047402, 0.064047, 0.092226, 0.14197, 0.22627, 0.3688", \
            "0.024562, 0.048502, 0.064843, 0.092824, 0.14225, 0.2268, 0.36923", \
            "0.027223, 0.051296, 0.067285, 0.095123, 0.14384, 0.22794, 0.37132" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16054, 0.20328, 0.22341, 0.25141, 0.29224, 0.35427, 0.45283", \
            "0.20634, 0.24956, 0.26986, 0.29811, 0.33937, 0.40172, 0.50041", \
            "0.24515, 0.28866, 0.30905, 0.33741, 0.37858, 0.4408, 0.53948", \
            "0.31193, 0.35668, 0.37736, 0.40599, 0.44739, 0.50984, 0.60852", \
            "0.42386, 0.47165, 0.49342, 0.5229, 0.56492, 0.62789, 0.72654", \
            "0.60875, 0.66125, 0.68401, 0.71576, 0.75923, 0.82291, 0.92184", \
            "0.91731, 0.97568, 1.0023, 1.0351, 1.0804, 1.1449, 1.2448" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042541, 0.070388, 0.086929, 0.11389, 0.15991, 0.23904, 0.37702", \
            "0.04311, 0.071841, 0.088257, 0.11552, 0.1611, 0.24088, 0.3779", \
            "0.044307, 0.072967, 0.089157, 0.11601, 0.16137, 0.241, 0.37693", \
            "0.047892, 0.075801, 0.091544, 0.11806, 0.16281, 0.24074, 0.37618", \
            "0.053279, 0.081022, 0.096703, 0.12184, 0.16701, 0.24442, 0.37775", \
            "0.060776, 0.089249, 0.10442, 0.12938, 0.17293, 0.24799, 0.38036", \
            "0.068719, 0.098207, 0.1141, 0.13934, 0.18056, 0.25506, 0.38557" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028722, 0.029277, 0.029649, 0.029849, 0.030153, 0.030394, 0.03061", \
            "0.026858, 0.027426, 0.027684, 0.028048, 0.028328, 0.028623, 0.028853", \
            "0.026808, 0.027344, 0.027587, 0.027982, 0.028242, 0.028561, 0.028801", \
            "0.02758, 0.028082, 0.028277, 0.028741, 0.028961, 0.029329, 0.029581", \
            "0.030061, 0.030496, 0.030608, 0.031217, 0.031375, 0.031866, 0.032131", \
            "0.035169, 0.035417, 0.035396, 0.036216, 0.036275, 0.036967, 0.037373", \
            "0.14417, 0.15928, 0.1691, 0.18335, 0.20756, 0.24693, 0.31432" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024961, 0.02376, 0.023644, 0.023653, 0.023701, 0.023789, 0.023859", \
            "0.025594, 0.02415, 0.023927, 0.023879, 0.023867, 0.023967, 0.024028", \
            "0.027335, 0.025707, 0.025418, 0.02536, 0.025287, 0.025351, 0.025405", \
            "0.03102, 0.029022, 0.028577, 0.028466, 0.028298, 0.028409, 0.028459", \
            "0.037625, 0.035048, 0.034394, 0.034266, 0.033842, 0.033931, 0.034051", \
            "0.048875, 0.045618, 0.044536, 0.044516, 0.043795, 0.043802, 0.043795", \
            "0.06781, 0.064158, 0.063105, 0.062792, 0.061866, 0.06161, 0.061355" \
          );
        }
      }
    }
  }
}
