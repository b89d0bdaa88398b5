library (fs_bit5_typ_1p20V_25C) {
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
  operating_conditions (fs_bit5_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_bit5_typ_1p20V_25C;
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
    cell_leakage_power : 5.6029e+07;
    leakage_power () {
      value : 532.2;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 527.84;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 527.84;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 508.95;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 498.52;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 504.59;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 508.95;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 498.52;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 504.59;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&!A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 508.95;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 498.52;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 504.59;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&!A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.71;
      when : "!CLK&!A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&!A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 508.95;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 498.52;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 504.59;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&!A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&!A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&!A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&!A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&!A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&!A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&!A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&!A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&!A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&!A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&!A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&!A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 508.95;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 498.52;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 504.59;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 485.7;
      when : "!CLK&A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 481.35;
      when : "!CLK&A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 462.46;
      when : "!CLK&A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 452.02;
      when : "!CLK&A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 458.1;
      when : "!CLK&A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 439.21;
      when : "!CLK&A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 434.85;
      when : "!CLK&A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 434.33;
      when : "!CLK&A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4757e+08;
      when : "!CLK&A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 423.9;
      when : "!CLK&A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 429.97;
      when : "!CLK&A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&!A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&!A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&!A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&!A0&A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&!A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&!A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&!A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&!A1&A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&!A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&!A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&!A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&!A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&!A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&!A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&!A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&!A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&!A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&!A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&!A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&!A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&!A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&!A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&!A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&!A2&A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&A2&!A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&A2&!A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&A2&!A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&A2&!A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&A2&!A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&A2&!A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&A2&!A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&A2&!A3&A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&A2&A3&!A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&A2&A3&!A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&A2&A3&!A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
      when : "CLK&A0&A1&A2&A3&!A4&PRE_N&CLR";
    }
    leakage_power () {
      value : 7.4117e+07;
      when : "CLK&A0&A1&A2&A3&A4&!PRE_N&!CLR";
    }
    leakage_power () {
      value : 1.4707e+08;
      when : "CLK&A0&A1&A2&A3&A4&!PRE_N&CLR";
    }
    leakage_power () {
      value : 1.1976e+07;
      when : "CLK&A0&A1&A2&A3&A4&PRE_N&!CLR";
    }
    leakage_power () {
      value : 6.7497e+07;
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
      capacitance : 0.013946;
      rise_capacitance : 0.013697;
      fall_capacitance : 0.014196;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0044043;
      rise_capacitance : 0.0044337;
      fall_capacitance : 0.0043749;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0047633;
      rise_capacitance : 0.0047928;
      fall_capacitance : 0.0047338;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0048572;
      rise_capacitance : 0.0048868;
      fall_capacitance : 0.0048275;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0049233;
      rise_capacitance : 0.0049533;
      fall_capacitance : 0.0048933;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0045218;
      rise_capacitance : 0.0045518;
      fall_capacitance : 0.0044917;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : "input";
      capacitance : 0.0060694;
      rise_capacitance : 0.0060695;
      fall_capacitance : 0.0060693;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLR) {
      direction : "input";
      capacitance : 0.0060675;
      rise_capacitance : 0.0060665;
      fall_capacitance : 0.0060685;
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
            "0.15958, 0.21764, 0.25749, 0.32319, 0.43266, 0.6151, 0.91882", \
            "0.19561, 0.25483, 0.29485, 0.36077, 0.47031, 0.65286, 0.95665", \
            "0.21944, 0.27946, 0.31956, 0.38541, 0.49505, 0.67776, 0.98153", \
            "0.25382, 0.31479, 0.3552, 0.42128, 0.53112, 0.71359, 1.0175", \
            "0.303, 0.36502, 0.4058, 0.47209, 0.5821, 0.76497, 1.0685", \
            "0.38186, 0.44574, 0.48688, 0.55345, 0.66344, 0.84612, 1.1497", \
            "0.5068, 0.57782, 0.62046, 0.68827, 0.79927, 0.98189, 1.2853" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1047, 0.18544, 0.23908, 0.32877, 0.48113, 0.74009, 1.1673", \
            "0.1058, 0.18574, 0.23921, 0.32859, 0.48183, 0.74028, 1.1715", \
            "0.10668, 0.18627, 0.2396, 0.32898, 0.48045, 0.73662, 1.174", \
            "0.10818, 0.18672, 0.24002, 0.32935, 0.48155, 0.73828, 1.1733", \
            "0.11106, 0.1876, 0.24038, 0.32942, 0.48139, 0.7375, 1.1682", \
            "0.12278, 0.19247, 0.24287, 0.32972, 0.48027, 0.7393, 1.1691", \
            "0.14525, 0.20762, 0.25511, 0.3379, 0.4847, 0.73536, 1.1668" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15815, 0.32286, 0.43406, 0.6146, 0.91096, 1.4033, 2.2173", \
            "0.20881, 0.38298, 0.50031, 0.69212, 1.0059, 1.5254, 2.387", \
            "0.25265, 0.42916, 0.54841, 0.74216, 1.061, 1.5855, 2.4584", \
            "0.32965, 0.51355, 0.63354, 0.82764, 1.1489, 1.6754, 2.5468", \
            "0.45778, 0.66228, 0.78885, 0.98703, 1.3067, 1.8293, 2.6917", \
            "0.6701, 0.91416, 1.0605, 1.2798, 1.6197, 2.1523, 3.0101", \
            "1.0254, 1.3366, 1.5107, 1.7773, 2.1717, 2.7636, 3.6671" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23344, 0.43533, 0.57558, 0.80418, 1.1859, 1.8225, 2.8763", \
            "0.25442, 0.46538, 0.61188, 0.85647, 1.2604, 1.9281, 3.0451", \
            "0.2731, 0.47807, 0.62654, 0.8715, 1.2815, 1.9594, 3.0891", \
            "0.31303, 0.50499, 0.64529, 0.8854, 1.2947, 1.9741, 3.1048", \
            "0.3876, 0.57079, 0.70295, 0.92532, 1.3118, 1.9742, 3.09", \
            "0.51944, 0.70976, 0.83994, 1.0548, 1.4174, 2.0418, 3.1167", \
            "0.72795, 0.95903, 1.0972, 1.3218, 1.6845, 2.291, 3.3143" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022452, 0.02223, 0.022347, 0.022734, 0.023551, 0.025163, 0.027648", \
            "0.020869, 0.020804, 0.020913, 0.021325, 0.022213, 0.023796, 0.026294", \
            "0.020506, 0.020464, 0.020605, 0.021002, 0.021817, 0.023388, 0.025984", \
            "0.02044, 0.020379, 0.020546, 0.021002, 0.021802, 0.023398, 0.025903", \
            "0.021106, 0.020806, 0.020951, 0.02153, 0.022327, 0.023892, 0.02688", \
            "0.022982, 0.022456, 0.02252, 0.023102, 0.023928, 0.025582, 0.029162", \
            "0.026392, 0.026108, 0.026297, 0.026948, 0.027764, 0.029465, 0.03297" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020447, 0.024387, 0.026897, 0.030855, 0.037064, 0.047561, 0.064397", \
            "0.020293, 0.024356, 0.026959, 0.031133, 0.037715, 0.048568, 0.066076", \
            "0.020952, 0.024811, 0.027442, 0.031506, 0.038253, 0.049005, 0.066968", \
            "0.022665, 0.026166, 0.02857, 0.032414, 0.039178, 0.049834, 0.066983", \
            "0.026093, 0.029391, 0.031564, 0.034901, 0.041205, 0.0513, 0.068286", \
            "0.032058, 0.035521, 0.037695, 0.040549, 0.04653, 0.055783, 0.07134", \
            "0.041871, 0.046266, 0.048357, 0.05159, 0.057505, 0.066613, 0.081162" \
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
            "0.22212, 0.44361, 0.59506, 0.84375, 1.2589, 1.9478, 3.0963", \
            "0.2767, 0.49252, 0.64246, 0.89048, 1.3041, 1.9925, 3.1404", \
            "0.33763, 0.54824, 0.69573, 0.9402, 1.3525, 2.0403, 3.1862", \
            "0.46169, 0.66882, 0.81262, 1.0526, 1.4575, 2.1386, 3.2798", \
            "0.69905, 0.91506, 1.0586, 1.2935, 1.6881, 2.352, 3.4821", \
            "1.144, 1.3856, 1.5393, 1.7815, 2.1759, 2.8267, 3.9245", \
            "1.987, 2.2695, 2.444, 2.7124, 3.1355, 3.8036, 4.884" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.34706, 0.60779, 0.78512, 1.0776, 1.5637, 2.36, 3.6808", \
            "0.35653, 0.60989, 0.78568, 1.0778, 1.5595, 2.3578, 3.6808", \
            "0.37773, 0.61979, 0.79181, 1.079, 1.5599, 2.3611, 3.6808", \
            "0.4316, 0.65777, 0.82164, 1.0984, 1.5721, 2.3631, 3.683", \
            "0.54384, 0.7603, 0.91263, 1.1705, 1.6207, 2.381, 3.689", \
            "0.74715, 0.9751, 1.1253, 1.3707, 1.7876, 2.5076, 3.7534", \
            "1.1062, 1.3646, 1.5289, 1.7824, 2.1986, 2.8809, 4.0444" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054127, 0.072977, 0.085579, 0.10622, 0.13971, 0.19513, 0.28692", \
            "0.055843, 0.073789, 0.086124, 0.10667, 0.13995, 0.19511, 0.28706", \
            "0.058695, 0.075673, 0.087672, 0.10748, 0.14064, 0.19578, 0.28734", \
            "0.06521, 0.081067, 0.092436, 0.11132, 0.14338, 0.19751, 0.28848", \
            "0.078519, 0.093737, 0.10421, 0.12181, 0.15192, 0.20348, 0.2925", \
            "0.10365, 0.11967, 0.13, 0.14683, 0.17483, 0.22303, 0.3069", \
            "0.14999, 0.16848, 0.1799, 0.19705, 0.22528, 0.27108, 0.34833" \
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
            "0.11004, 0.21429, 0.2856, 0.40035, 0.5898, 0.89543, 1.4018", \
            "0.15671, 0.26198, 0.33294, 0.44785, 0.63615, 0.9434, 1.4469", \
            "0.20085, 0.30946, 0.38057, 0.49552, 0.68393, 0.99057, 1.4931", \
            "0.2794, 0.39918, 0.47385, 0.59082, 0.77953, 1.087, 1.5898", \
            "0.41535, 0.5569, 0.64133, 0.76912, 0.96679, 1.2778, 1.781", \
            "0.64972, 0.82376, 0.92599, 1.0771, 1.3024, 1.6392, 2.1594", \
            "1.046, 1.2778, 1.4057, 1.5901, 1.8683, 2.2679, 2.852" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15321, 0.27907, 0.36032, 0.48807, 0.69539, 1.0269, 1.5777", \
            "0.16371, 0.28432, 0.36421, 0.49096, 0.69661, 1.0317, 1.5805", \
            "0.18402, 0.29599, 0.37215, 0.49582, 0.69964, 1.0339, 1.582", \
            "0.22766, 0.33094, 0.4016, 0.51738, 0.71251, 1.0408, 1.588", \
            "0.30672, 0.40653, 0.47361, 0.58208, 0.76419, 1.074, 1.6054", \
            "0.43768, 0.54345, 0.61058, 0.71969, 0.89508, 1.1867, 1.6854", \
            "0.62589, 0.76526, 0.84462, 0.9568, 1.1457, 1.4395, 1.9213" \
          );
        }
      }
      internal_power () {
        related_pin : "CLR";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033746, 0.037934, 0.040658, 0.044857, 0.051722, 0.062031, 0.079569", \
            "0.034303, 0.038445, 0.041166, 0.045348, 0.052012, 0.062607, 0.079864", \
            "0.035317, 0.039196, 0.041768, 0.045917, 0.052616, 0.063098, 0.080276", \
            "0.037468, 0.041163, 0.043631, 0.047505, 0.05386, 0.064419, 0.081236", \
            "0.041695, 0.045267, 0.047692, 0.051375, 0.057401, 0.067286, 0.083653", \
            "0.049274, 0.053068, 0.055413, 0.059096, 0.06508, 0.074529, 0.090081", \
            "0.061735, 0.066913, 0.069547, 0.073076, 0.079551, 0.089363, 0.10472" \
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
            "0.20906, 0.25392, 0.27724, 0.31273, 0.36953, 0.46325, 0.61836", \
            "0.24547, 0.29038, 0.31381, 0.34928, 0.40623, 0.49988, 0.65506", \
            "0.26926, 0.3143, 0.33772, 0.37314, 0.43, 0.52318, 0.67864", \
            "0.30371, 0.34862, 0.37204, 0.40758, 0.4644, 0.55766, 0.71225", \
            "0.35321, 0.39791, 0.42127, 0.45669, 0.51377, 0.60685, 0.76158", \
            "0.43372, 0.47877, 0.50224, 0.53773, 0.59483, 0.6877, 0.84249", \
            "0.56193, 0.60864, 0.63235, 0.66809, 0.72496, 0.81855, 0.97225" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033186, 0.069568, 0.093948, 0.1356, 0.20789, 0.33189, 0.54096", \
            "0.03251, 0.069622, 0.09393, 0.13559, 0.208, 0.33197, 0.54118", \
            "0.032647, 0.069538, 0.093834, 0.13544, 0.20817, 0.33175, 0.54037", \
            "0.033277, 0.069806, 0.093908, 0.13555, 0.2083, 0.33185, 0.54014", \
            "0.033541, 0.069737, 0.093778, 0.13552, 0.20832, 0.33269, 0.54027", \
            "0.034117, 0.070046, 0.094032, 0.13564, 0.20802, 0.33224, 0.54023", \
            "0.037702, 0.071899, 0.095777, 0.13659, 0.20851, 0.33217, 0.54002" \
          );
        }
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22207, 0.28772, 0.31749, 0.3591, 0.42067, 0.51605, 0.67027", \
            "0.27472, 0.3411, 0.37145, 0.41376, 0.47606, 0.57197, 0.72642", \
            "0.31925, 0.38617, 0.41664, 0.4591, 0.52149, 0.61758, 0.77167", \
            "0.39779, 0.46623, 0.49711, 0.53993, 0.60258, 0.6986, 0.85267", \
            "0.52884, 0.60118, 0.63275, 0.67643, 0.73964, 0.83625, 0.9908", \
            "0.74543, 0.82733, 0.86081, 0.90594, 0.97039, 1.0676, 1.2218", \
            "1.1069, 1.2006, 1.2369, 1.2862, 1.3535, 1.452, 1.6069" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062588, 0.10215, 0.12726, 0.16793, 0.24039, 0.36702, 0.58354", \
            "0.063033, 0.10522, 0.13005, 0.17125, 0.24335, 0.36897, 0.58527", \
            "0.064033, 0.10644, 0.13053, 0.17255, 0.24306, 0.36747, 0.58247", \
            "0.067878, 0.10961, 0.13326, 0.1742, 0.24416, 0.36749, 0.58592", \
            "0.075667, 0.11591, 0.1383, 0.17823, 0.24791, 0.36969, 0.58252", \
            "0.085494, 0.12639, 0.14855, 0.18651, 0.25419, 0.37661, 0.58656", \
            "0.10009, 0.14238, 0.1647, 0.20018, 0.26479, 0.38288, 0.59088" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023892, 0.024492, 0.024731, 0.024983, 0.025227, 0.025435, 0.025619", \
            "0.022309, 0.022849, 0.023191, 0.023401, 0.023624, 0.02385, 0.024084", \
            "0.021946, 0.02239, 0.022795, 0.022963, 0.023171, 0.023415, 0.023686", \
            "0.02188, 0.022159, 0.02269, 0.022768, 0.022948, 0.023217, 0.023568", \
            "0.022546, 0.022472, 0.023266, 0.02318, 0.023297, 0.023616, 0.024122", \
            "0.024422, 0.023828, 0.025014, 0.024679, 0.02472, 0.025128, 0.025883", \
            "0.027832, 0.027112, 0.028252, 0.027894, 0.02792, 0.028345, 0.029116" \
          );
        }
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019007, 0.018794, 0.018857, 0.018997, 0.019136, 0.019256, 0.019303", \
            "0.018853, 0.018481, 0.018477, 0.018607, 0.018751, 0.018866, 0.018926", \
            "0.019512, 0.019043, 0.018975, 0.019093, 0.019228, 0.019312, 0.0194", \
            "0.021225, 0.020569, 0.020396, 0.020539, 0.020684, 0.020716, 0.020827", \
            "0.024653, 0.023719, 0.023331, 0.02349, 0.023599, 0.023612, 0.023665", \
            "0.030618, 0.029483, 0.028813, 0.028993, 0.029034, 0.028826, 0.02918", \
            "0.040431, 0.039068, 0.038283, 0.0384, 0.038316, 0.037966, 0.038148" \
          );
        }
      }
    }
  }
}
