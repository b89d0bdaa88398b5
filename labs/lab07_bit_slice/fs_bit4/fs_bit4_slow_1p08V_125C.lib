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
      value : 4.778e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.778e+07;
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
      value : 4.778e+07;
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
            "0.24488, 0.33623, 0.3987, 0.50206, 0.67411, 0.96068, 1.4377", \
            "0.29093, 0.38375, 0.44644, 0.54947, 0.72171, 1.0086, 1.4853", \
            "0.32408, 0.41732, 0.48021, 0.58368, 0.7561, 1.0428, 1.5197", \
            "0.37427, 0.46912, 0.53232, 0.63597, 0.80828, 1.0949, 1.5721", \
            "0.44759, 0.54409, 0.60779, 0.71191, 0.88468, 1.1713, 1.6483", \
            "0.55348, 0.65268, 0.71677, 0.82125, 0.99428, 1.2813, 1.7583", \
            "0.71944, 0.8233, 0.889, 0.99391, 1.1666, 1.4533, 1.9294" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15024, 0.28125, 0.36621, 0.50473, 0.73957, 1.1356, 1.8009", \
            "0.15173, 0.28169, 0.36643, 0.50488, 0.73956, 1.1345, 1.7988", \
            "0.15292, 0.28227, 0.3666, 0.50497, 0.73969, 1.1376, 1.7991", \
            "0.15554, 0.28332, 0.36742, 0.50553, 0.74036, 1.1342, 1.799", \
            "0.15884, 0.28497, 0.36841, 0.50631, 0.74053, 1.1349, 1.7998", \
            "0.16684, 0.28821, 0.37006, 0.507, 0.74122, 1.1366, 1.7986", \
            "0.19169, 0.30113, 0.3786, 0.51047, 0.74064, 1.1357, 1.8027" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2362, 0.49222, 0.6699, 0.95255, 1.4279, 2.2093, 3.4918", \
            "0.2911, 0.56527, 0.75085, 1.0512, 1.5542, 2.3811, 3.7368", \
            "0.33855, 0.61896, 0.80856, 1.1159, 1.6263, 2.4702, 3.8535", \
            "0.42468, 0.71159, 0.90399, 1.2181, 1.7336, 2.5871, 3.9917", \
            "0.57177, 0.87878, 1.0753, 1.3904, 1.9081, 2.7634, 4.169", \
            "0.81239, 1.1645, 1.378, 1.7082, 2.2326, 3.0799, 4.4729", \
            "1.2105, 1.6391, 1.8905, 2.271, 2.8453, 3.7309, 5.1346" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35912, 0.67601, 0.90254, 1.2666, 1.8792, 2.8901, 4.5683", \
            "0.38666, 0.72396, 0.95913, 1.3459, 1.9946, 3.0656, 4.8375", \
            "0.40408, 0.74394, 0.98207, 1.3778, 2.0376, 3.1308, 4.9388", \
            "0.44275, 0.76988, 1.0075, 1.4058, 2.0718, 3.182, 5.0177", \
            "0.52302, 0.82985, 1.0548, 1.4418, 2.0954, 3.2026, 5.0436", \
            "0.67044, 0.9667, 1.1794, 1.5364, 2.1547, 3.2189, 5.0266", \
            "0.91965, 1.2391, 1.4524, 1.8045, 2.3928, 3.3954, 5.1247" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018207, 0.017998, 0.018004, 0.018212, 0.018747, 0.019435, 0.021417", \
            "0.017066, 0.016934, 0.016965, 0.017214, 0.01773, 0.018481, 0.020463", \
            "0.016718, 0.016572, 0.016613, 0.01685, 0.01742, 0.018162, 0.020177", \
            "0.016462, 0.016334, 0.016371, 0.016661, 0.017225, 0.017846, 0.020103", \
            "0.016569, 0.0163, 0.016336, 0.016722, 0.01734, 0.018078, 0.020151", \
            "0.017182, 0.016727, 0.016691, 0.017199, 0.018012, 0.01893, 0.021003", \
            "0.018572, 0.018182, 0.018168, 0.018628, 0.019451, 0.02037, 0.022489" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015645, 0.018046, 0.01977, 0.022118, 0.026362, 0.033039, 0.04336", \
            "0.015336, 0.017863, 0.01958, 0.022137, 0.026547, 0.033518, 0.044413", \
            "0.015383, 0.017962, 0.019722, 0.022353, 0.026708, 0.033847, 0.044857", \
            "0.015956, 0.018293, 0.020057, 0.022778, 0.027035, 0.034057, 0.045176", \
            "0.017371, 0.019414, 0.021146, 0.023607, 0.027879, 0.034642, 0.045493", \
            "0.020152, 0.021937, 0.02366, 0.025874, 0.029819, 0.036082, 0.046414", \
            "0.024914, 0.026746, 0.028462, 0.030624, 0.034375, 0.040124, 0.049555" \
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
            "0.31188, 0.6388, 0.86215, 1.2293, 1.8438, 2.8647, 4.56", \
            "0.36519, 0.68769, 0.91059, 1.278, 1.8906, 2.9113, 4.6078", \
            "0.42405, 0.74159, 0.96222, 1.3274, 1.9394, 2.96, 4.654", \
            "0.54891, 0.85932, 1.0764, 1.4359, 2.043, 3.0591, 4.7501", \
            "0.79353, 1.1079, 1.3206, 1.6728, 2.266, 3.2698, 4.9527", \
            "1.2516, 1.5935, 1.8142, 2.1672, 2.7513, 3.7294, 5.3807", \
            "2.1121, 2.507, 2.7513, 3.1319, 3.7376, 4.7102, 6.3249" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.50204, 0.89296, 1.1567, 1.5909, 2.3154, 3.5063, 5.4765", \
            "0.50824, 0.89311, 1.1588, 1.5916, 2.3128, 3.5017, 5.4774", \
            "0.52283, 0.89825, 1.1604, 1.5933, 2.3146, 3.506, 5.4793", \
            "0.56664, 0.92357, 1.1754, 1.6021, 2.3171, 3.5082, 5.4765", \
            "0.67216, 1.0051, 1.2428, 1.6485, 2.3402, 3.5137, 5.4796", \
            "0.87598, 1.2046, 1.4307, 1.8082, 2.458, 3.5806, 5.5012", \
            "1.2352, 1.596, 1.8262, 2.1988, 2.8169, 3.8637, 5.6796" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04036, 0.053552, 0.062294, 0.076388, 0.099917, 0.13869, 0.20266", \
            "0.04097, 0.053726, 0.062567, 0.076611, 0.1, 0.13868, 0.20268", \
            "0.042132, 0.054427, 0.06304, 0.076896, 0.10024, 0.13898, 0.20289", \
            "0.044889, 0.056614, 0.064662, 0.07824, 0.10109, 0.1395, 0.2029", \
            "0.051012, 0.061935, 0.069589, 0.082345, 0.10407, 0.14154, 0.20426", \
            "0.062889, 0.07383, 0.081135, 0.093092, 0.11347, 0.14858, 0.20909", \
            "0.085107, 0.097168, 0.10466, 0.11658, 0.13595, 0.16862, 0.22492" \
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
            "0.17331, 0.3484, 0.46729, 0.65959, 0.97612, 1.4964, 2.3497", \
            "0.22095, 0.39731, 0.51571, 0.70964, 1.0231, 1.5433, 2.3966", \
            "0.26952, 0.4465, 0.56566, 0.75849, 1.0744, 1.5906, 2.4432", \
            "0.35988, 0.54523, 0.66521, 0.85833, 1.1748, 1.6888, 2.5386", \
            "0.51899, 0.72825, 0.85657, 1.0558, 1.3741, 1.8894, 2.7342", \
            "0.79222, 1.0439, 1.1935, 1.4168, 1.7568, 2.2854, 3.1305", \
            "1.2694, 1.5809, 1.7674, 2.0348, 2.431, 3.0185, 3.9075" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24706, 0.46141, 0.59977, 0.81346, 1.1604, 1.728, 2.6546", \
            "0.25317, 0.46551, 0.60208, 0.81901, 1.1618, 1.7295, 2.6571", \
            "0.26846, 0.47161, 0.60717, 0.82122, 1.1672, 1.7294, 2.6547", \
            "0.31091, 0.49787, 0.62526, 0.83254, 1.1747, 1.7325, 2.6578", \
            "0.39928, 0.57186, 0.68936, 0.88172, 1.2051, 1.7499, 2.6608", \
            "0.55151, 0.72405, 0.83571, 1.0178, 1.3191, 1.8298, 2.7041", \
            "0.79615, 0.98496, 1.1051, 1.2864, 1.5827, 2.0713, 2.8892" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02649, 0.029698, 0.031686, 0.034771, 0.039742, 0.047923, 0.060813", \
            "0.02663, 0.029822, 0.031846, 0.035069, 0.039722, 0.047868, 0.060757", \
            "0.026987, 0.030101, 0.032182, 0.03527, 0.040155, 0.047997, 0.060848", \
            "0.027943, 0.030859, 0.032765, 0.035817, 0.04078, 0.048338, 0.060948", \
            "0.029957, 0.032705, 0.034527, 0.0374, 0.042029, 0.049531, 0.061772", \
            "0.033751, 0.036371, 0.038203, 0.040965, 0.045377, 0.052428, 0.063978", \
            "0.04052, 0.043211, 0.045128, 0.047864, 0.052221, 0.059095, 0.069985" \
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
            "0.32503, 0.39728, 0.43539, 0.49407, 0.58884, 0.74619, 1.0057", \
            "0.37218, 0.444, 0.48218, 0.54097, 0.6361, 0.79315, 1.0522", \
            "0.40513, 0.47718, 0.51533, 0.57421, 0.66947, 0.82638, 1.0859", \
            "0.45542, 0.52764, 0.56587, 0.62467, 0.71964, 0.87616, 1.1357", \
            "0.52913, 0.60118, 0.63948, 0.6982, 0.79349, 0.94991, 1.2095", \
            "0.63619, 0.70845, 0.74664, 0.8053, 0.90027, 1.0568, 1.3168", \
            "0.80594, 0.87937, 0.91764, 0.97641, 1.0713, 1.2278, 1.4866" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053146, 0.112, 0.15257, 0.22233, 0.34367, 0.55053, 0.8983", \
            "0.051719, 0.11185, 0.15247, 0.2224, 0.34389, 0.55117, 0.89892", \
            "0.051431, 0.1119, 0.15232, 0.22241, 0.34375, 0.55131, 0.8989", \
            "0.051751, 0.11216, 0.15246, 0.22236, 0.34359, 0.55029, 0.8989", \
            "0.053033, 0.11211, 0.15275, 0.22239, 0.3441, 0.55053, 0.89763", \
            "0.053819, 0.11215, 0.15273, 0.22234, 0.34419, 0.55146, 0.89829", \
            "0.057684, 0.11345, 0.15351, 0.22275, 0.34419, 0.55102, 0.89825" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34473, 0.44935, 0.49587, 0.56069, 0.65674, 0.80557, 1.0468", \
            "0.40448, 0.51043, 0.55805, 0.62424, 0.72137, 0.87135, 1.1128", \
            "0.45213, 0.55988, 0.60783, 0.67445, 0.77222, 0.9223, 1.1639", \
            "0.54046, 0.6498, 0.69821, 0.7652, 0.86316, 1.0134, 1.2553", \
            "0.69196, 0.8059, 0.85497, 0.9229, 1.0216, 1.172, 1.4134", \
            "0.9408, 1.0626, 1.1144, 1.1843, 1.2844, 1.4356, 1.6768", \
            "1.3489, 1.4837, 1.5386, 1.6126, 1.7153, 1.8676, 2.1094" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09675, 0.15928, 0.19696, 0.26026, 0.37063, 0.56527, 0.90406", \
            "0.10088, 0.16419, 0.20217, 0.26569, 0.37723, 0.56886, 0.90605", \
            "0.10099, 0.16643, 0.2035, 0.26753, 0.37681, 0.56958, 0.90669", \
            "0.10534, 0.16914, 0.20615, 0.26843, 0.3781, 0.57033, 0.90524", \
            "0.11555, 0.17661, 0.21271, 0.27366, 0.38238, 0.57109, 0.9011", \
            "0.13394, 0.18992, 0.22435, 0.28357, 0.39194, 0.577, 0.90568", \
            "0.1566, 0.2134, 0.24686, 0.30197, 0.40584, 0.58894, 0.91666" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019374, 0.019904, 0.02011, 0.02031, 0.02051, 0.020688, 0.020846", \
            "0.018233, 0.018733, 0.018971, 0.019172, 0.019385, 0.019565, 0.019712", \
            "0.017884, 0.018324, 0.018588, 0.018753, 0.019, 0.019174, 0.019296", \
            "0.017628, 0.017977, 0.018288, 0.018408, 0.018691, 0.018853, 0.018936", \
            "0.017735, 0.017883, 0.018286, 0.018305, 0.018662, 0.018801, 0.018796", \
            "0.018348, 0.018218, 0.018771, 0.018659, 0.019132, 0.019241, 0.019108", \
            "0.019738, 0.019522, 0.020054, 0.01993, 0.020389, 0.020491, 0.02035" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014478, 0.014501, 0.014591, 0.014718, 0.014836, 0.014907, 0.014187", \
            "0.01417, 0.014034, 0.014139, 0.014241, 0.014367, 0.014443, 0.013745", \
            "0.014217, 0.014055, 0.014167, 0.01425, 0.014385, 0.014457, 0.013781", \
            "0.01479, 0.014509, 0.014649, 0.014691, 0.014817, 0.014871, 0.014228", \
            "0.016205, 0.015722, 0.015897, 0.015883, 0.016043, 0.016041, 0.015685", \
            "0.018985, 0.01816, 0.018415, 0.018286, 0.018425, 0.01845, 0.018863", \
            "0.023748, 0.02263, 0.022782, 0.022572, 0.022598, 0.022507, 0.022833" \
          );
        }
      }
    }
  }
}
