library (fs_bit4_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (fs_bit4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_bit4_slow_1p08V_125C;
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
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 3.0888e+07;
    leakage_power () {
      value : 2688.8;
      when : "!CLK&!A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2685.8;
      when : "!CLK&!A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2063.6;
      when : "!CLK&!A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&!A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&!A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&!A0&A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 2703.8;
      when : "!CLK&A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2700.8;
      when : "!CLK&A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2078.6;
      when : "!CLK&A0&A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&!A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&!A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&!A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&!A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&!A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&!A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&!A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&!A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&A0&!A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&A0&!A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&A0&!A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&A0&!A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&A0&!A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&!A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&!A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&A0&A1&!A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&!A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&!A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&!A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&A0&A1&!A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&!A2&A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&A2&!A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&A2&!A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3397e+06;
      when : "CLK&A0&A1&A2&!A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&A2&!A3&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&A2&A3&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5842e+07;
      when : "CLK&A0&A1&A2&A3&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3391e+06;
      when : "CLK&A0&A1&A2&A3&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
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
      capacitance : 0.013186;
      rise_capacitance : 0.013086;
      fall_capacitance : 0.013286;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0042576;
      rise_capacitance : 0.0042918;
      fall_capacitance : 0.0042235;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0046129;
      rise_capacitance : 0.0046472;
      fall_capacitance : 0.0045786;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0047061;
      rise_capacitance : 0.0047405;
      fall_capacitance : 0.0046716;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.004289;
      rise_capacitance : 0.0043234;
      fall_capacitance : 0.0042546;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.005889;
      rise_capacitance : 0.0058891;
      fall_capacitance : 0.0058889;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0058129;
      rise_capacitance : 0.0058123;
      fall_capacitance : 0.0058134;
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
            "0.24499, 0.33623, 0.3987, 0.50213, 0.67399, 0.96064, 1.4378", \
            "0.29093, 0.38375, 0.44646, 0.54951, 0.72166, 1.0086, 1.4861", \
            "0.32408, 0.41732, 0.48021, 0.58368, 0.75611, 1.0428, 1.5201", \
            "0.37433, 0.46912, 0.53232, 0.63597, 0.80828, 1.0949, 1.5721", \
            "0.44753, 0.54409, 0.60779, 0.71191, 0.88468, 1.1713, 1.6483", \
            "0.55314, 0.65268, 0.71677, 0.82143, 0.99428, 1.2813, 1.7583", \
            "0.7194, 0.8233, 0.889, 0.9939, 1.1668, 1.4533, 1.9294" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15064, 0.28118, 0.3662, 0.5046, 0.73877, 1.1348, 1.7991", \
            "0.15171, 0.28179, 0.36639, 0.50493, 0.73974, 1.1341, 1.8013", \
            "0.15292, 0.28226, 0.36667, 0.50506, 0.74018, 1.1373, 1.7986", \
            "0.15562, 0.28333, 0.36741, 0.50549, 0.74067, 1.1353, 1.7992", \
            "0.15849, 0.2849, 0.36841, 0.50644, 0.74046, 1.1349, 1.801", \
            "0.16711, 0.28813, 0.37007, 0.50707, 0.74107, 1.1364, 1.7987", \
            "0.19347, 0.30116, 0.37861, 0.5106, 0.74105, 1.1349, 1.8027" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23605, 0.49216, 0.66987, 0.95266, 1.4281, 2.2093, 3.4919", \
            "0.2911, 0.56527, 0.75077, 1.0511, 1.5538, 2.3811, 3.7369", \
            "0.33855, 0.61898, 0.80844, 1.116, 1.6265, 2.4702, 3.8536", \
            "0.42468, 0.71159, 0.90399, 1.2182, 1.7334, 2.5871, 3.9918", \
            "0.57165, 0.87878, 1.0753, 1.3904, 1.9081, 2.7624, 4.169", \
            "0.81238, 1.1644, 1.378, 1.7082, 2.2326, 3.0799, 4.473", \
            "1.2103, 1.6391, 1.8905, 2.271, 2.8453, 3.7309, 5.1346" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35908, 0.67682, 0.90157, 1.2656, 1.8773, 2.8922, 4.5693", \
            "0.38725, 0.72345, 0.959, 1.3451, 1.9941, 3.065, 4.837", \
            "0.40397, 0.74377, 0.98428, 1.3797, 2.0355, 3.1298, 4.9377", \
            "0.44277, 0.76937, 1.0101, 1.409, 2.0718, 3.1817, 5.0182", \
            "0.52266, 0.82986, 1.0548, 1.4424, 2.0984, 3.2025, 5.0442", \
            "0.6703, 0.96663, 1.1792, 1.5366, 2.1551, 3.2188, 5.027", \
            "0.91972, 1.2392, 1.4516, 1.8047, 2.3928, 3.3954, 5.1247" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018217, 0.017999, 0.018006, 0.01822, 0.01875, 0.019471, 0.021419", \
            "0.017067, 0.016934, 0.016963, 0.017221, 0.017709, 0.01848, 0.020455", \
            "0.016718, 0.016572, 0.016614, 0.01685, 0.017414, 0.018161, 0.020177", \
            "0.016455, 0.016333, 0.016371, 0.016661, 0.017202, 0.017843, 0.020104", \
            "0.016565, 0.016304, 0.016336, 0.016719, 0.017345, 0.018081, 0.020153", \
            "0.017184, 0.016728, 0.016691, 0.017204, 0.018021, 0.018931, 0.021002", \
            "0.018586, 0.018181, 0.018167, 0.018626, 0.019448, 0.020369, 0.022491" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015634, 0.018044, 0.019758, 0.022121, 0.026399, 0.033028, 0.043363", \
            "0.015344, 0.017856, 0.019577, 0.02214, 0.026551, 0.033513, 0.044424", \
            "0.015383, 0.017957, 0.019721, 0.022367, 0.026678, 0.033822, 0.044937", \
            "0.015952, 0.018293, 0.02009, 0.022802, 0.027017, 0.034026, 0.04531", \
            "0.017348, 0.019413, 0.021147, 0.023651, 0.027764, 0.034573, 0.045795", \
            "0.020143, 0.021933, 0.023661, 0.025954, 0.029647, 0.035932, 0.046893", \
            "0.02492, 0.026746, 0.028462, 0.030702, 0.034204, 0.039973, 0.050045" \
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
            "0.31248, 0.63874, 0.86215, 1.2292, 1.8436, 2.8647, 4.56", \
            "0.3652, 0.68769, 0.91058, 1.2774, 1.8903, 2.9113, 4.6078", \
            "0.42405, 0.74166, 0.96215, 1.3268, 1.9392, 2.96, 4.654", \
            "0.54891, 0.85932, 1.0764, 1.4356, 2.043, 3.0591, 4.7501", \
            "0.79353, 1.1079, 1.3206, 1.6728, 2.266, 3.2698, 4.9527", \
            "1.2516, 1.5935, 1.8142, 2.1672, 2.7513, 3.7294, 5.3807", \
            "2.1106, 2.5065, 2.7513, 3.1319, 3.7376, 4.7102, 6.3249" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.50226, 0.8923, 1.1565, 1.591, 2.3152, 3.5065, 5.4768", \
            "0.50791, 0.8934, 1.1588, 1.5916, 2.3155, 3.5046, 5.4775", \
            "0.52322, 0.89787, 1.1603, 1.5928, 2.3158, 3.5057, 5.4793", \
            "0.56664, 0.92358, 1.1757, 1.6001, 2.3161, 3.5077, 5.4768", \
            "0.67201, 1.005, 1.2428, 1.6485, 2.3399, 3.5135, 5.4798", \
            "0.87611, 1.2045, 1.4306, 1.8082, 2.4579, 3.5808, 5.5014", \
            "1.233, 1.5955, 1.8261, 2.1987, 2.8171, 3.8638, 5.6799" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040392, 0.053502, 0.06228, 0.076379, 0.099899, 0.13868, 0.20267", \
            "0.040968, 0.053762, 0.062558, 0.076521, 0.09997, 0.13873, 0.20269", \
            "0.042143, 0.054406, 0.063021, 0.076868, 0.10023, 0.13898, 0.20287", \
            "0.044887, 0.056613, 0.064697, 0.078129, 0.10109, 0.1395, 0.2029", \
            "0.050996, 0.061943, 0.069589, 0.082345, 0.10407, 0.14155, 0.20428", \
            "0.062889, 0.073826, 0.081125, 0.093081, 0.11347, 0.14858, 0.20909", \
            "0.084967, 0.097116, 0.10465, 0.11657, 0.13597, 0.16863, 0.22493" \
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
            "0.17328, 0.3484, 0.46726, 0.65958, 0.97611, 1.4965, 2.3499", \
            "0.22095, 0.3973, 0.51569, 0.7096, 1.0238, 1.5434, 2.3967", \
            "0.26952, 0.4465, 0.56566, 0.75842, 1.0744, 1.5907, 2.4434", \
            "0.35988, 0.54523, 0.66521, 0.85833, 1.1748, 1.6888, 2.5387", \
            "0.51899, 0.72825, 0.85657, 1.0558, 1.3741, 1.8894, 2.7343", \
            "0.79227, 1.0439, 1.1935, 1.4168, 1.757, 2.2854, 3.1305", \
            "1.2683, 1.5809, 1.7674, 2.0344, 2.431, 3.0185, 3.9075" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24714, 0.46128, 0.59984, 0.81356, 1.1605, 1.7288, 2.6572", \
            "0.25307, 0.46554, 0.60204, 0.81941, 1.1634, 1.7296, 2.6568", \
            "0.26847, 0.47152, 0.60718, 0.82151, 1.1672, 1.7304, 2.6574", \
            "0.31082, 0.49784, 0.62523, 0.83255, 1.1751, 1.7328, 2.6582", \
            "0.39924, 0.57178, 0.68944, 0.88194, 1.2051, 1.7513, 2.6609", \
            "0.55152, 0.72427, 0.83582, 1.0179, 1.3192, 1.8303, 2.7055", \
            "0.79505, 0.98498, 1.1051, 1.2866, 1.5833, 2.0712, 2.889" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026568, 0.029669, 0.031694, 0.034766, 0.039737, 0.047931, 0.060819", \
            "0.02663, 0.029889, 0.03184, 0.035101, 0.039793, 0.047867, 0.060753", \
            "0.026987, 0.030101, 0.032178, 0.035287, 0.04015, 0.047998, 0.060856", \
            "0.027943, 0.030859, 0.032766, 0.035817, 0.040793, 0.048343, 0.060957", \
            "0.029951, 0.032705, 0.03453, 0.037397, 0.04202, 0.049535, 0.061767", \
            "0.033743, 0.03638, 0.038206, 0.04097, 0.045377, 0.052433, 0.063981", \
            "0.040493, 0.043211, 0.045122, 0.047871, 0.052223, 0.0591, 0.069982" \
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
            "0.32533, 0.39735, 0.43539, 0.49411, 0.58899, 0.74632, 1.0061", \
            "0.37218, 0.44399, 0.48218, 0.54095, 0.63611, 0.79319, 1.0532", \
            "0.40513, 0.47718, 0.51533, 0.57419, 0.66948, 0.82657, 1.0857", \
            "0.45545, 0.5277, 0.56594, 0.62473, 0.71972, 0.87624, 1.1357", \
            "0.52901, 0.60114, 0.63952, 0.69816, 0.79349, 0.94987, 1.2095", \
            "0.63615, 0.70801, 0.74624, 0.80498, 0.89994, 1.0565, 1.3165", \
            "0.80606, 0.87947, 0.91765, 0.97649, 1.0713, 1.2277, 1.4863" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051429, 0.11198, 0.1525, 0.22213, 0.34361, 0.55092, 0.89824", \
            "0.051702, 0.11182, 0.15245, 0.2224, 0.34388, 0.55109, 0.89855", \
            "0.051122, 0.1119, 0.15232, 0.22241, 0.34376, 0.55108, 0.8989", \
            "0.051792, 0.11215, 0.15248, 0.22236, 0.34359, 0.55028, 0.89892", \
            "0.052795, 0.11211, 0.1527, 0.2224, 0.34412, 0.55052, 0.89774", \
            "0.053048, 0.11213, 0.15278, 0.22243, 0.34431, 0.5517, 0.89834", \
            "0.056931, 0.11365, 0.15338, 0.22283, 0.34425, 0.55107, 0.89811" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34472, 0.44935, 0.49587, 0.56069, 0.65674, 0.80557, 1.0468", \
            "0.40366, 0.51043, 0.55805, 0.62425, 0.72137, 0.87135, 1.1128", \
            "0.45213, 0.55988, 0.60783, 0.67445, 0.77222, 0.9223, 1.1639", \
            "0.54046, 0.6498, 0.69821, 0.7652, 0.86316, 1.0134, 1.2553", \
            "0.69153, 0.8059, 0.85497, 0.9229, 1.0216, 1.172, 1.4134", \
            "0.94058, 1.0626, 1.1144, 1.1843, 1.2844, 1.4356, 1.6768", \
            "1.3491, 1.4837, 1.5386, 1.6126, 1.7153, 1.8676, 2.1094" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.097171, 0.15928, 0.19696, 0.26026, 0.37063, 0.56527, 0.90406", \
            "0.10144, 0.16419, 0.20217, 0.26602, 0.37723, 0.56886, 0.90605", \
            "0.10099, 0.16643, 0.2035, 0.26753, 0.37681, 0.56958, 0.90669", \
            "0.10534, 0.16914, 0.20615, 0.26843, 0.3781, 0.57033, 0.90524", \
            "0.11579, 0.17661, 0.21271, 0.27366, 0.38238, 0.57109, 0.9011", \
            "0.1331, 0.18992, 0.22435, 0.28357, 0.39194, 0.577, 0.90568", \
            "0.15691, 0.2134, 0.24686, 0.30197, 0.40584, 0.58894, 0.91666" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019383, 0.019908, 0.020119, 0.020319, 0.020519, 0.020694, 0.020828", \
            "0.018234, 0.018723, 0.018971, 0.019186, 0.019384, 0.019559, 0.019765", \
            "0.017885, 0.018324, 0.018589, 0.018779, 0.018999, 0.019163, 0.019387", \
            "0.017622, 0.017972, 0.018282, 0.018453, 0.018683, 0.018829, 0.019105", \
            "0.017732, 0.017868, 0.018279, 0.018401, 0.018657, 0.018759, 0.019129", \
            "0.018351, 0.018217, 0.018777, 0.018834, 0.019128, 0.019173, 0.019689", \
            "0.019752, 0.019539, 0.020065, 0.020103, 0.020387, 0.020424, 0.020927" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014467, 0.014488, 0.014591, 0.014718, 0.014836, 0.014907, 0.014187", \
            "0.014178, 0.01403, 0.014139, 0.01424, 0.014367, 0.014443, 0.013745", \
            "0.014217, 0.014055, 0.014167, 0.01425, 0.014385, 0.014457, 0.013781", \
            "0.014786, 0.014508, 0.014649, 0.014691, 0.014817, 0.014871, 0.014228", \
            "0.016182, 0.015722, 0.015897, 0.015883, 0.016043, 0.016041, 0.015685", \
            "0.018976, 0.01816, 0.018415, 0.018286, 0.018425, 0.01845, 0.018863", \
            "0.023754, 0.02263, 0.022782, 0.022572, 0.022598, 0.022507, 0.022833" \
          );
        }
      }
    }
  }
}
