library (fs_bit5_slow_1p08V_125C) {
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
  operating_conditions (fs_bit5_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_bit5_slow_1p08V_125C;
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
    cell_leakage_power : 3.0888e+07;
    leakage_power () {
      value : 2695.6;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2692.6;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2070.4;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2688.8;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2685.8;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2063.6;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2688.8;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2685.8;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2063.6;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2688.8;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2685.8;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2063.6;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2688.8;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2685.8;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2063.6;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&!A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&!A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&!A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&!A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&!A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&!A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&!A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&!A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&!A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&!A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2688.8;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2685.8;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2063.6;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2682;
      when : "!CLK&A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2679;
      when : "!CLK&A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2056.8;
      when : "!CLK&A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2675.2;
      when : "!CLK&A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2672.1;
      when : "!CLK&A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2050;
      when : "!CLK&A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2668.4;
      when : "!CLK&A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2665.3;
      when : "!CLK&A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2043.2;
      when : "!CLK&A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 2694.4;
      when : "!CLK&A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5814e+07;
      when : "!CLK&A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 2691.4;
      when : "!CLK&A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 2069.2;
      when : "!CLK&A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&!A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&!A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&!A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&!A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3399e+06;
      when : "CLK&!A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&!A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3399e+06;
      when : "CLK&A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3399e+06;
      when : "CLK&A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.34e+06;
      when : "CLK&A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3399e+06;
      when : "CLK&A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.778e+07;
      when : "CLK&A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3399e+06;
      when : "CLK&A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2322e+07;
      when : "CLK&A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 4.7777e+07;
      when : "CLK&A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 7.5843e+07;
      when : "CLK&A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 5.3392e+06;
      when : "CLK&A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 4.2321e+07;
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
      capacitance : 0.013201;
      rise_capacitance : 0.013085;
      fall_capacitance : 0.013318;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0042681;
      rise_capacitance : 0.0042992;
      fall_capacitance : 0.0042369;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.004627;
      rise_capacitance : 0.0046583;
      fall_capacitance : 0.0045957;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0047207;
      rise_capacitance : 0.0047521;
      fall_capacitance : 0.0046893;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0047865;
      rise_capacitance : 0.0048184;
      fall_capacitance : 0.0047547;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0043849;
      rise_capacitance : 0.0044168;
      fall_capacitance : 0.0043529;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0060077;
      rise_capacitance : 0.0060078;
      fall_capacitance : 0.0060076;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0059301;
      rise_capacitance : 0.0059295;
      fall_capacitance : 0.0059306;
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
            "0.24542, 0.33683, 0.39907, 0.50228, 0.67431, 0.96103, 1.4382", \
            "0.29125, 0.38408, 0.44682, 0.54971, 0.72205, 1.0087, 1.4856", \
            "0.3244, 0.41767, 0.48053, 0.58392, 0.7564, 1.0431, 1.52", \
            "0.37461, 0.46946, 0.53263, 0.63619, 0.80858, 1.0952, 1.5725", \
            "0.44794, 0.54444, 0.6081, 0.71215, 0.88501, 1.1717, 1.6486", \
            "0.55387, 0.65303, 0.71711, 0.82167, 0.9946, 1.2816, 1.7586", \
            "0.71951, 0.82366, 0.88933, 0.99423, 1.167, 1.4536, 1.9297" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15061, 0.28152, 0.36667, 0.50546, 0.74015, 1.1361, 1.7967", \
            "0.15207, 0.28224, 0.36686, 0.50527, 0.74001, 1.1354, 1.8009", \
            "0.15321, 0.2826, 0.36707, 0.50556, 0.74048, 1.1379, 1.8011", \
            "0.15582, 0.28372, 0.36789, 0.50604, 0.74069, 1.1365, 1.7989", \
            "0.15912, 0.28538, 0.36887, 0.50681, 0.74097, 1.1353, 1.7995", \
            "0.1671, 0.28858, 0.37052, 0.50742, 0.74156, 1.1372, 1.7991", \
            "0.19338, 0.30151, 0.37904, 0.51106, 0.74069, 1.1349, 1.8033" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23678, 0.494, 0.67077, 0.95344, 1.4288, 2.2106, 3.493", \
            "0.29212, 0.56647, 0.75166, 1.0521, 1.5551, 2.3816, 3.7377", \
            "0.33957, 0.61992, 0.80943, 1.1168, 1.6272, 2.471, 3.8542", \
            "0.42574, 0.71256, 0.90492, 1.219, 1.7344, 2.5878, 3.9923", \
            "0.57295, 0.87976, 1.0763, 1.3913, 1.9091, 2.7644, 4.1698", \
            "0.81389, 1.1656, 1.3791, 1.7093, 2.2336, 3.0809, 4.4739", \
            "1.2123, 1.6405, 1.8917, 2.2721, 2.8463, 3.7319, 5.1356" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3596, 0.67912, 0.9037, 1.2645, 1.8805, 2.8929, 4.5712", \
            "0.38821, 0.72529, 0.9594, 1.3473, 1.9959, 3.0667, 4.8386", \
            "0.40522, 0.74538, 0.98327, 1.3792, 2.0388, 3.1319, 4.9399", \
            "0.44391, 0.77139, 1.0087, 1.4076, 2.0728, 3.1829, 5.0188", \
            "0.52417, 0.83105, 1.0561, 1.4436, 2.0994, 3.2045, 5.0452", \
            "0.67165, 0.96787, 1.1805, 1.5387, 2.1561, 3.2197, 5.0281", \
            "0.9209, 1.2404, 1.4536, 1.8063, 2.3941, 3.3967, 5.1262" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018333, 0.018155, 0.018169, 0.018354, 0.018874, 0.01959, 0.021599", \
            "0.017173, 0.017129, 0.017181, 0.017373, 0.01786, 0.018612, 0.020613", \
            "0.016782, 0.01679, 0.01683, 0.01701, 0.017466, 0.018303, 0.020321", \
            "0.016446, 0.016618, 0.016643, 0.016831, 0.017226, 0.018031, 0.020244", \
            "0.016399, 0.016716, 0.016729, 0.016903, 0.017205, 0.018192, 0.020289", \
            "0.016786, 0.017344, 0.017265, 0.017388, 0.017683, 0.019029, 0.021143", \
            "0.018153, 0.018799, 0.018742, 0.018821, 0.019117, 0.020465, 0.02263" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015769, 0.018248, 0.019915, 0.022257, 0.026524, 0.033157, 0.043568", \
            "0.015495, 0.01803, 0.01973, 0.022293, 0.026694, 0.03366, 0.044514", \
            "0.01554, 0.018123, 0.019869, 0.022506, 0.026845, 0.033983, 0.044972", \
            "0.016112, 0.018445, 0.0202, 0.022937, 0.027164, 0.034177, 0.045266", \
            "0.017529, 0.019566, 0.02129, 0.023779, 0.027968, 0.034729, 0.045579", \
            "0.020318, 0.022094, 0.023799, 0.026071, 0.029914, 0.036156, 0.046395", \
            "0.025082, 0.026904, 0.028601, 0.03082, 0.03447, 0.040198, 0.049536" \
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
            "0.31297, 0.63996, 0.86335, 1.2304, 1.8449, 2.8661, 4.5611", \
            "0.36633, 0.68879, 0.91178, 1.2792, 1.8918, 2.9123, 4.6096", \
            "0.42523, 0.74284, 0.96333, 1.3282, 1.9406, 2.9612, 4.6548", \
            "0.55006, 0.86047, 1.0776, 1.4371, 2.0434, 3.0601, 4.7513", \
            "0.79474, 1.109, 1.3218, 1.674, 2.2679, 3.2709, 4.9535", \
            "1.253, 1.5948, 1.8153, 2.1683, 2.7524, 3.7304, 5.3824", \
            "2.1136, 2.5083, 2.7525, 3.1331, 3.7388, 4.7113, 6.326" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.50354, 0.89438, 1.1578, 1.5922, 2.3172, 3.5077, 5.4781", \
            "0.50992, 0.89454, 1.1602, 1.5931, 2.3138, 3.503, 5.4789", \
            "0.52421, 0.89953, 1.1618, 1.5935, 2.3163, 3.5072, 5.478", \
            "0.56798, 0.92493, 1.1769, 1.602, 2.3166, 3.5095, 5.4778", \
            "0.6734, 1.0062, 1.244, 1.6501, 2.3409, 3.515, 5.4806", \
            "0.87723, 1.2058, 1.4318, 1.809, 2.4592, 3.5807, 5.502", \
            "1.2366, 1.5972, 1.8275, 2.2, 2.8182, 3.8649, 5.681" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040558, 0.053753, 0.062485, 0.076566, 0.10011, 0.13888, 0.20285", \
            "0.041176, 0.053927, 0.06276, 0.076807, 0.1002, 0.13887, 0.20287", \
            "0.042331, 0.054617, 0.063233, 0.077018, 0.10043, 0.13917, 0.20298", \
            "0.045083, 0.056795, 0.064864, 0.078365, 0.10128, 0.13966, 0.20307", \
            "0.0512, 0.062124, 0.069778, 0.082534, 0.10439, 0.14173, 0.20443", \
            "0.063073, 0.07402, 0.081319, 0.093287, 0.11366, 0.14887, 0.20922", \
            "0.085297, 0.09735, 0.10484, 0.11677, 0.13613, 0.16881, 0.22511" \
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
            "0.1745, 0.34966, 0.46853, 0.66083, 0.97728, 1.4976, 2.3509", \
            "0.22211, 0.39848, 0.51685, 0.71095, 1.024, 1.5446, 2.3978", \
            "0.27065, 0.44765, 0.56683, 0.75963, 1.0754, 1.5918, 2.4444", \
            "0.36103, 0.54635, 0.66633, 0.85947, 1.176, 1.69, 2.5398", \
            "0.52026, 0.72938, 0.85768, 1.0569, 1.3754, 1.8905, 2.7354", \
            "0.79365, 1.0451, 1.1947, 1.4179, 1.7581, 2.2865, 3.1316", \
            "1.2711, 1.5823, 1.7687, 2.0361, 2.4322, 3.0196, 3.9086" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24784, 0.46223, 0.60042, 0.81405, 1.1611, 1.7293, 2.6554", \
            "0.25392, 0.46626, 0.60267, 0.81981, 1.1624, 1.7299, 2.6577", \
            "0.26907, 0.47235, 0.60788, 0.82187, 1.1678, 1.7308, 2.6555", \
            "0.31148, 0.49849, 0.62587, 0.83313, 1.1754, 1.733, 2.6578", \
            "0.39977, 0.57241, 0.68989, 0.88229, 1.2058, 1.7504, 2.6621", \
            "0.55205, 0.72447, 0.83618, 1.0182, 1.3191, 1.8305, 2.7054", \
            "0.79666, 0.98549, 1.1055, 1.287, 1.5834, 2.0709, 2.8897" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026563, 0.029775, 0.031763, 0.034849, 0.039806, 0.047993, 0.060875", \
            "0.026689, 0.029896, 0.031904, 0.035148, 0.039782, 0.047938, 0.060816", \
            "0.02703, 0.03017, 0.032248, 0.035339, 0.040213, 0.048063, 0.060913", \
            "0.027963, 0.030921, 0.032829, 0.035881, 0.040845, 0.048403, 0.061007", \
            "0.029937, 0.032762, 0.034584, 0.03746, 0.042073, 0.049592, 0.061828", \
            "0.033676, 0.036424, 0.038253, 0.041016, 0.045398, 0.052483, 0.064036", \
            "0.040444, 0.043263, 0.045173, 0.047911, 0.05226, 0.059145, 0.070033" \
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
            "0.32592, 0.39818, 0.43623, 0.49494, 0.58962, 0.74703, 1.0065", \
            "0.37278, 0.44473, 0.48292, 0.5417, 0.63683, 0.79406, 1.0537", \
            "0.40595, 0.47793, 0.51608, 0.57492, 0.67026, 0.82722, 1.0872", \
            "0.45622, 0.52839, 0.56663, 0.62543, 0.72043, 0.87694, 1.1365", \
            "0.52997, 0.60196, 0.64028, 0.69897, 0.7943, 0.95071, 1.2104", \
            "0.63704, 0.70926, 0.74745, 0.80609, 0.9011, 1.0577, 1.3176", \
            "0.80697, 0.88021, 0.91849, 0.97723, 1.0721, 1.2287, 1.4871" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053393, 0.11226, 0.15286, 0.22253, 0.34402, 0.55076, 0.89868", \
            "0.052461, 0.1121, 0.15272, 0.22268, 0.3439, 0.5509, 0.89853", \
            "0.051868, 0.11223, 0.15257, 0.22267, 0.3441, 0.55153, 0.89833", \
            "0.052066, 0.11245, 0.15275, 0.22263, 0.34385, 0.55052, 0.89916", \
            "0.053249, 0.11238, 0.15301, 0.22268, 0.34434, 0.55074, 0.89787", \
            "0.054216, 0.11241, 0.15301, 0.22264, 0.34439, 0.55169, 0.8985", \
            "0.055569, 0.11375, 0.15379, 0.22303, 0.34445, 0.55124, 0.89885" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34511, 0.45097, 0.49737, 0.56221, 0.65833, 0.80751, 1.0487", \
            "0.40475, 0.51207, 0.55973, 0.62597, 0.72338, 0.87308, 1.1145", \
            "0.45389, 0.56154, 0.60955, 0.67622, 0.77397, 0.92412, 1.1657", \
            "0.54224, 0.65154, 0.69993, 0.76698, 0.86505, 1.0154, 1.257", \
            "0.69403, 0.80771, 0.85686, 0.92484, 1.0236, 1.1741, 1.4153", \
            "0.94301, 1.0647, 1.1165, 1.1861, 1.2867, 1.4379, 1.6792", \
            "1.3518, 1.4862, 1.5416, 1.6153, 1.718, 1.8705, 2.1125" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099607, 0.16006, 0.19738, 0.26039, 0.37335, 0.56788, 0.89814", \
            "0.10317, 0.1647, 0.20268, 0.26544, 0.37591, 0.56805, 0.90583", \
            "0.10148, 0.1669, 0.2039, 0.26802, 0.37896, 0.56913, 0.90627", \
            "0.10571, 0.16955, 0.20658, 0.26887, 0.37989, 0.57056, 0.90433", \
            "0.11603, 0.17668, 0.21323, 0.27419, 0.3828, 0.57155, 0.90137", \
            "0.13448, 0.19049, 0.22478, 0.28391, 0.39216, 0.57806, 0.90599", \
            "0.15708, 0.21385, 0.24727, 0.30283, 0.40662, 0.58809, 0.9172" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0195, 0.020057, 0.020263, 0.020463, 0.020669, 0.020842, 0.021024", \
            "0.01834, 0.01889, 0.019121, 0.019326, 0.019543, 0.019712, 0.019938", \
            "0.017948, 0.018471, 0.018739, 0.018905, 0.019146, 0.019314, 0.019538", \
            "0.017613, 0.018119, 0.018432, 0.018563, 0.018834, 0.018981, 0.019255", \
            "0.017566, 0.018023, 0.018431, 0.01847, 0.018802, 0.01891, 0.019277", \
            "0.017952, 0.018358, 0.018917, 0.018842, 0.019271, 0.019326, 0.019833", \
            "0.019319, 0.019665, 0.020204, 0.020116, 0.02053, 0.020579, 0.021079" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014602, 0.01468, 0.014753, 0.014873, 0.015006, 0.015087, 0.014343", \
            "0.014329, 0.014195, 0.014255, 0.014383, 0.014537, 0.014606, 0.013884", \
            "0.014374, 0.01421, 0.014247, 0.014386, 0.014543, 0.01462, 0.013897", \
            "0.014946, 0.01466, 0.014659, 0.014803, 0.014964, 0.01502, 0.014312", \
            "0.016363, 0.015869, 0.015775, 0.015963, 0.016195, 0.016177, 0.015687", \
            "0.019152, 0.018306, 0.018086, 0.018301, 0.018573, 0.018577, 0.018786", \
            "0.023915, 0.02278, 0.022469, 0.022601, 0.022749, 0.022641, 0.022764" \
          );
        }
      }
    }
  }
}
