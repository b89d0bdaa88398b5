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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
      value : 4.7777e+07;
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
            "0.24532, 0.33683, 0.39907, 0.50234, 0.67436, 0.961, 1.4382", \
            "0.29126, 0.38408, 0.44686, 0.54976, 0.72201, 1.0087, 1.4859", \
            "0.32442, 0.41767, 0.48053, 0.58392, 0.75644, 1.0431, 1.5203", \
            "0.37467, 0.46946, 0.53263, 0.63619, 0.80858, 1.0952, 1.5725", \
            "0.4479, 0.54444, 0.6081, 0.71215, 0.88501, 1.1717, 1.6486", \
            "0.55353, 0.65303, 0.71711, 0.82182, 0.9946, 1.2816, 1.7586", \
            "0.71949, 0.82366, 0.88933, 0.99423, 1.1671, 1.4536, 1.9297" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15125, 0.28167, 0.3667, 0.50541, 0.73933, 1.1371, 1.7952", \
            "0.15181, 0.28217, 0.36692, 0.50541, 0.73995, 1.1373, 1.8001", \
            "0.15321, 0.2826, 0.36712, 0.50546, 0.74009, 1.138, 1.8001", \
            "0.15589, 0.28373, 0.36788, 0.50604, 0.74092, 1.1372, 1.7983", \
            "0.15879, 0.28541, 0.36887, 0.50692, 0.74096, 1.1353, 1.8003", \
            "0.16728, 0.28852, 0.37054, 0.50755, 0.74153, 1.1368, 1.7991", \
            "0.1933, 0.30154, 0.37904, 0.51111, 0.74091, 1.1349, 1.8033" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23676, 0.49389, 0.67075, 0.95438, 1.4288, 2.2105, 3.4932", \
            "0.29212, 0.56642, 0.75162, 1.0519, 1.5551, 2.3815, 3.7376", \
            "0.33957, 0.61993, 0.80936, 1.1168, 1.6272, 2.4709, 3.8542", \
            "0.42574, 0.71256, 0.90492, 1.219, 1.7344, 2.5878, 3.9923", \
            "0.57285, 0.87976, 1.0763, 1.3913, 1.9091, 2.7642, 4.1696", \
            "0.81387, 1.1656, 1.3791, 1.7093, 2.2336, 3.0809, 4.4739", \
            "1.2121, 1.6405, 1.8917, 2.2721, 2.8463, 3.7319, 5.1356" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35968, 0.67842, 0.9043, 1.2676, 1.8811, 2.8933, 4.5716", \
            "0.38791, 0.72562, 0.96142, 1.3476, 1.9926, 3.0648, 4.8383", \
            "0.40521, 0.7448, 0.98484, 1.3809, 2.0389, 3.1309, 4.9386", \
            "0.44397, 0.77085, 1.0109, 1.4102, 2.0751, 3.183, 5.0189", \
            "0.52385, 0.83105, 1.0561, 1.4438, 2.098, 3.2041, 5.0447", \
            "0.67133, 0.96783, 1.1806, 1.5381, 2.1564, 3.2202, 5.0286", \
            "0.92113, 1.2408, 1.4521, 1.8057, 2.3952, 3.3967, 5.1262" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018374, 0.018154, 0.018171, 0.018357, 0.018899, 0.019605, 0.021599", \
            "0.017216, 0.017129, 0.017183, 0.017381, 0.017863, 0.018644, 0.020615", \
            "0.016862, 0.01679, 0.016831, 0.017009, 0.017491, 0.018292, 0.020325", \
            "0.016591, 0.016616, 0.016643, 0.016831, 0.017226, 0.018021, 0.020245", \
            "0.01669, 0.016722, 0.016729, 0.016896, 0.017202, 0.018194, 0.02029", \
            "0.017297, 0.017345, 0.017265, 0.017393, 0.017685, 0.019034, 0.021143", \
            "0.018692, 0.018799, 0.018742, 0.018821, 0.019116, 0.020464, 0.022632" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015754, 0.018243, 0.01992, 0.022351, 0.026518, 0.033155, 0.043502", \
            "0.015482, 0.018037, 0.019738, 0.022276, 0.026686, 0.033638, 0.044549", \
            "0.01554, 0.018109, 0.019869, 0.022485, 0.026826, 0.033975, 0.045044", \
            "0.016111, 0.018445, 0.020217, 0.022892, 0.027168, 0.034184, 0.045385", \
            "0.01752, 0.019567, 0.02129, 0.02369, 0.027941, 0.034739, 0.045816", \
            "0.020314, 0.022091, 0.0238, 0.025915, 0.029914, 0.036164, 0.046824", \
            "0.025091, 0.026904, 0.0286, 0.030663, 0.03447, 0.040206, 0.049977" \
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
            "0.3136, 0.63988, 0.86335, 1.2304, 1.8449, 2.8661, 4.5611", \
            "0.36633, 0.68879, 0.91177, 1.2787, 1.8916, 2.9123, 4.6096", \
            "0.42523, 0.7429, 0.96328, 1.3282, 1.9405, 2.9612, 4.6548", \
            "0.55006, 0.86047, 1.0776, 1.4369, 2.0433, 3.0601, 4.7513", \
            "0.79474, 1.109, 1.3218, 1.674, 2.2675, 3.2709, 4.9535", \
            "1.253, 1.5948, 1.8153, 2.1683, 2.7524, 3.7304, 5.3824", \
            "2.1122, 2.5079, 2.7525, 3.1331, 3.7388, 4.7113, 6.326" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.50385, 0.89389, 1.1579, 1.5922, 2.3167, 3.5077, 5.4782", \
            "0.50951, 0.89482, 1.1604, 1.5934, 2.3175, 3.5059, 5.4791", \
            "0.52479, 0.89922, 1.1618, 1.5936, 2.3176, 3.5072, 5.4778", \
            "0.56798, 0.92496, 1.1768, 1.6012, 2.3196, 3.5095, 5.4779", \
            "0.67367, 1.0063, 1.244, 1.6501, 2.3416, 3.5151, 5.4807", \
            "0.87748, 1.2058, 1.4317, 1.8096, 2.4592, 3.5808, 5.502", \
            "1.2346, 1.5971, 1.8277, 2.1999, 2.8184, 3.8649, 5.6811" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040604, 0.053697, 0.062474, 0.076569, 0.1001, 0.13888, 0.20285", \
            "0.041177, 0.053959, 0.062767, 0.07674, 0.10018, 0.13892, 0.20288", \
            "0.042341, 0.054599, 0.063217, 0.077026, 0.10043, 0.13917, 0.20299", \
            "0.04508, 0.056805, 0.064855, 0.078359, 0.10127, 0.13966, 0.20308", \
            "0.051201, 0.062129, 0.069778, 0.082534, 0.10439, 0.14173, 0.20443", \
            "0.063081, 0.074016, 0.08131, 0.093272, 0.11365, 0.14887, 0.20922", \
            "0.085168, 0.097327, 0.10484, 0.11676, 0.13615, 0.16881, 0.22511" \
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
            "0.17447, 0.34965, 0.4685, 0.66083, 0.97728, 1.4977, 2.351", \
            "0.22211, 0.39848, 0.51683, 0.71092, 1.024, 1.5446, 2.3978", \
            "0.27065, 0.44765, 0.56683, 0.75959, 1.0754, 1.5918, 2.4445", \
            "0.36103, 0.54635, 0.66633, 0.85947, 1.176, 1.69, 2.5399", \
            "0.52026, 0.72938, 0.85768, 1.0569, 1.3754, 1.8905, 2.7354", \
            "0.79368, 1.0451, 1.1947, 1.4179, 1.758, 2.2865, 3.1316", \
            "1.27, 1.5823, 1.7687, 2.036, 2.4322, 3.0196, 3.9086" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24809, 0.46215, 0.60047, 0.81417, 1.1613, 1.7295, 2.6582", \
            "0.25381, 0.46627, 0.60256, 0.82026, 1.1624, 1.7292, 2.6575", \
            "0.26907, 0.47226, 0.60785, 0.82215, 1.1676, 1.731, 2.6582", \
            "0.3114, 0.49849, 0.62587, 0.83323, 1.1756, 1.7343, 2.6593", \
            "0.39973, 0.57233, 0.68997, 0.8825, 1.2056, 1.7515, 2.6631", \
            "0.55203, 0.72462, 0.83626, 1.0183, 1.3191, 1.8309, 2.7054", \
            "0.79568, 0.98551, 1.1056, 1.2873, 1.5837, 2.0723, 2.8895" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026583, 0.029751, 0.03177, 0.034845, 0.039804, 0.047998, 0.060876", \
            "0.026688, 0.029958, 0.031899, 0.035185, 0.039786, 0.047941, 0.060813", \
            "0.027031, 0.03017, 0.032252, 0.035353, 0.040213, 0.048066, 0.060915", \
            "0.027963, 0.03092, 0.032829, 0.035882, 0.040851, 0.048406, 0.061015", \
            "0.029931, 0.032762, 0.034585, 0.037458, 0.042073, 0.049612, 0.061826", \
            "0.033669, 0.036429, 0.038255, 0.04102, 0.045399, 0.052485, 0.064036", \
            "0.040418, 0.043262, 0.045168, 0.047939, 0.052262, 0.059147, 0.070032" \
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
            "0.32586, 0.39804, 0.43618, 0.49499, 0.59, 0.7471, 1.0069", \
            "0.37279, 0.44474, 0.48292, 0.54181, 0.63684, 0.79401, 1.0541", \
            "0.40597, 0.47795, 0.51608, 0.57496, 0.67026, 0.82736, 1.0872", \
            "0.45625, 0.52845, 0.56669, 0.62554, 0.72051, 0.877, 1.1365", \
            "0.52991, 0.60192, 0.6403, 0.69899, 0.79428, 0.95067, 1.2104", \
            "0.63693, 0.70882, 0.74704, 0.80579, 0.90077, 1.0572, 1.3174", \
            "0.80653, 0.88032, 0.9185, 0.97736, 1.0721, 1.2286, 1.4872" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053438, 0.11213, 0.15287, 0.22263, 0.34384, 0.55057, 0.89847", \
            "0.052625, 0.11209, 0.15271, 0.22258, 0.34382, 0.55125, 0.89862", \
            "0.051689, 0.11221, 0.15262, 0.22267, 0.3441, 0.55131, 0.89842", \
            "0.052093, 0.11243, 0.15274, 0.22263, 0.34385, 0.55052, 0.89919", \
            "0.053075, 0.11238, 0.15296, 0.2227, 0.34437, 0.55077, 0.89797", \
            "0.053034, 0.11239, 0.15307, 0.22272, 0.34451, 0.55186, 0.89851", \
            "0.057434, 0.11395, 0.15367, 0.22308, 0.34451, 0.55129, 0.89842" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34517, 0.45097, 0.49737, 0.56221, 0.65833, 0.80751, 1.0487", \
            "0.40561, 0.51207, 0.55973, 0.62597, 0.72338, 0.87308, 1.1145", \
            "0.45389, 0.56154, 0.60955, 0.67622, 0.77397, 0.92412, 1.1657", \
            "0.54224, 0.65154, 0.69993, 0.76698, 0.86505, 1.0154, 1.257", \
            "0.69379, 0.80771, 0.85686, 0.92484, 1.0236, 1.1741, 1.4153", \
            "0.94293, 1.0647, 1.1165, 1.1861, 1.2867, 1.4379, 1.6792", \
            "1.352, 1.4862, 1.5416, 1.6153, 1.718, 1.8705, 2.1125" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099627, 0.16006, 0.19738, 0.26039, 0.37335, 0.56788, 0.89814", \
            "0.10309, 0.1647, 0.20268, 0.26544, 0.37591, 0.56805, 0.90583", \
            "0.10148, 0.1669, 0.2039, 0.26802, 0.37896, 0.56913, 0.90627", \
            "0.10571, 0.16955, 0.20658, 0.26887, 0.37989, 0.57056, 0.90433", \
            "0.11625, 0.17668, 0.21323, 0.27419, 0.3828, 0.57155, 0.90137", \
            "0.13412, 0.19049, 0.22478, 0.28391, 0.39216, 0.57806, 0.90599", \
            "0.15839, 0.21385, 0.24727, 0.30283, 0.40662, 0.58809, 0.9172" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019541, 0.020065, 0.020272, 0.020469, 0.020677, 0.020847, 0.020979", \
            "0.018382, 0.018881, 0.019121, 0.019318, 0.019541, 0.019711, 0.01991", \
            "0.018029, 0.018475, 0.018736, 0.018909, 0.019146, 0.019312, 0.019528", \
            "0.017757, 0.018114, 0.018426, 0.018565, 0.018829, 0.018977, 0.019233", \
            "0.017857, 0.018008, 0.018424, 0.018482, 0.0188, 0.018908, 0.019237", \
            "0.018464, 0.018358, 0.018923, 0.018871, 0.01927, 0.019327, 0.01977", \
            "0.019859, 0.019681, 0.020213, 0.020142, 0.020531, 0.02058, 0.021011" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014588, 0.014669, 0.014753, 0.014873, 0.015006, 0.015087, 0.014343", \
            "0.014316, 0.014192, 0.014255, 0.014383, 0.014537, 0.014606, 0.013884", \
            "0.014374, 0.01421, 0.014247, 0.014386, 0.014543, 0.01462, 0.013897", \
            "0.014945, 0.014659, 0.014659, 0.014803, 0.014964, 0.01502, 0.014312", \
            "0.016353, 0.015869, 0.015775, 0.015963, 0.016195, 0.016177, 0.015687", \
            "0.019148, 0.018306, 0.018086, 0.018301, 0.018573, 0.018577, 0.018786", \
            "0.023924, 0.02278, 0.022468, 0.022601, 0.022749, 0.022641, 0.022764" \
          );
        }
      }
    }
  }
}
