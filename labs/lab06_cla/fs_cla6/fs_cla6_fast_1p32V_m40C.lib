library (fs_cla6_fast_1p32V_m40C) {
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
  operating_conditions (fs_cla6_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_cla6_fast_1p32V_m40C;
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
  cell (fs_cla6) {
    area : 123.38;
    cell_footprint : "fs_cla6";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 283.55;
    leakage_power () {
      value : 654.69;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 580.26;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 580.26;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 580.26;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 580.26;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 580.26;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&!A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&!A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&!A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&!A0&A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 580.26;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 505.83;
      when : "!CLK&A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 431.41;
      when : "!CLK&A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 356.98;
      when : "!CLK&A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 282.55;
      when : "!CLK&A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 2083.2;
      when : "!CLK&A0&A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 106.06;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.31;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 106.31;
      when : "CLK&!A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 106.31;
      when : "CLK&!A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 106.31;
      when : "CLK&!A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&!A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 106.31;
      when : "CLK&!A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&!A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&!A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&!A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&!A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&!A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&!A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 106.68;
      when : "CLK&!A0&A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 106.31;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 106.68;
      when : "CLK&A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 106.54;
      when : "CLK&A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 106.68;
      when : "CLK&A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 106.71;
      when : "CLK&A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 106.68;
      when : "CLK&A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 106.8;
      when : "CLK&A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 106.68;
      when : "CLK&A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 106.68;
      when : "CLK&A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 90.603;
      when : "CLK&A0&A1&A2&A3&A4&A5";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2&A3&A4&A5";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0075618;
      rise_capacitance : 0.0075912;
      fall_capacitance : 0.0075325;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0046477;
      rise_capacitance : 0.0046902;
      fall_capacitance : 0.0046052;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0056178;
      rise_capacitance : 0.0056604;
      fall_capacitance : 0.0055752;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.006523;
      rise_capacitance : 0.006566;
      fall_capacitance : 0.00648;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0065893;
      rise_capacitance : 0.0066332;
      fall_capacitance : 0.0065454;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.00666;
      rise_capacitance : 0.0067044;
      fall_capacitance : 0.0066156;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A5) {
      direction : "input";
      capacitance : 0.0052684;
      rise_capacitance : 0.0053115;
      fall_capacitance : 0.0052254;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CO) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030673, 0.10173, 0.15072, 0.23237, 0.37017, 0.60047, 0.98144", \
            "0.048362, 0.13492, 0.18569, 0.26852, 0.40771, 0.64162, 1.0291", \
            "0.054617, 0.16054, 0.21572, 0.3015, 0.44168, 0.67483, 1.0646", \
            "0.054549, 0.19656, 0.2625, 0.3583, 0.50546, 0.74103, 1.1298", \
            "0.030908, 0.23684, 0.32369, 0.44235, 0.61145, 0.86341, 1.2593", \
            "-0.055009, 0.2588, 0.38261, 0.5443, 0.76135, 1.0612, 1.4966", \
            "-0.29486, 0.20306, 0.39027, 0.62484, 0.92977, 1.3251, 1.8603" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022251, 0.1246, 0.19683, 0.31579, 0.51517, 0.84784, 1.3953", \
            "0.035054, 0.13341, 0.2025, 0.3217, 0.5191, 0.85945, 1.4155", \
            "0.04674, 0.14899, 0.21534, 0.32818, 0.52722, 0.85762, 1.418", \
            "0.068053, 0.18225, 0.24796, 0.35584, 0.54218, 0.86415, 1.4166", \
            "0.1089, 0.24319, 0.31362, 0.42316, 0.60105, 0.90655, 1.4363", \
            "0.17274, 0.35453, 0.43782, 0.55499, 0.74064, 1.0342, 1.5356", \
            "0.29552, 0.54863, 0.65304, 0.79485, 0.99761, 1.3106, 1.8035" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09628, 0.14467, 0.173, 0.21814, 0.29242, 0.41621, 0.62276", \
            "0.11872, 0.1683, 0.19687, 0.24217, 0.31672, 0.44013, 0.64686", \
            "0.13405, 0.18541, 0.21434, 0.25989, 0.33449, 0.45792, 0.6632", \
            "0.15527, 0.21042, 0.24003, 0.28618, 0.36095, 0.48449, 0.68967", \
            "0.18259, 0.24393, 0.27498, 0.3221, 0.39744, 0.52129, 0.72637", \
            "0.21512, 0.28743, 0.32115, 0.37017, 0.44688, 0.57164, 0.77688", \
            "0.24895, 0.34043, 0.37966, 0.4337, 0.51483, 0.64262, 0.85074" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025654, 0.076378, 0.11178, 0.17154, 0.27336, 0.44399, 0.73089", \
            "0.026601, 0.077011, 0.11195, 0.17155, 0.27333, 0.44366, 0.7293", \
            "0.027943, 0.077918, 0.11279, 0.17158, 0.27257, 0.44397, 0.73048", \
            "0.030192, 0.080256, 0.11391, 0.17249, 0.27308, 0.4431, 0.73064", \
            "0.035394, 0.084892, 0.11796, 0.17487, 0.27392, 0.44389, 0.72837", \
            "0.04556, 0.095446, 0.12746, 0.18147, 0.27783, 0.44552, 0.72821", \
            "0.061075, 0.11649, 0.14798, 0.19871, 0.29232, 0.45424, 0.73523" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017921, 0.017894, 0.017715, 0.017547, 0.017396, 0.016639, 0.017218", \
            "0.017767, 0.017741, 0.017554, 0.017378, 0.017209, 0.016396, 0.01704", \
            "0.017764, 0.017718, 0.017539, 0.017355, 0.017197, 0.01641, 0.016961", \
            "0.017849, 0.017736, 0.017554, 0.017384, 0.017225, 0.016427, 0.016771", \
            "0.018059, 0.017809, 0.01762, 0.017455, 0.017326, 0.017029, 0.01669", \
            "0.018242, 0.01792, 0.017686, 0.017493, 0.01739, 0.017246, 0.017208", \
            "0.018212, 0.018067, 0.017796, 0.017567, 0.017402, 0.017225, 0.017241" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029512, 0.028279, 0.028178, 0.0282, 0.028383, 0.028421, 0.028568", \
            "0.028509, 0.027321, 0.02745, 0.027597, 0.027746, 0.027892, 0.028019", \
            "0.028144, 0.026962, 0.027142, 0.027329, 0.027511, 0.027687, 0.027831", \
            "0.028228, 0.026938, 0.027147, 0.027358, 0.027559, 0.027759, 0.027914", \
            "0.029741, 0.028191, 0.028419, 0.028621, 0.028809, 0.029037, 0.029194", \
            "0.034559, 0.032638, 0.032846, 0.032973, 0.033119, 0.033371, 0.033534", \
            "0.046252, 0.043842, 0.043889, 0.043889, 0.043946, 0.044187, 0.044389" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083912, 0.1327, 0.16093, 0.2059, 0.2803, 0.40386, 0.61014", \
            "0.11073, 0.16001, 0.18833, 0.23328, 0.30743, 0.43092, 0.6373", \
            "0.12803, 0.17828, 0.20685, 0.25199, 0.32631, 0.44933, 0.65438", \
            "0.14814, 0.20072, 0.22963, 0.27508, 0.34944, 0.4727, 0.67751", \
            "0.16027, 0.21793, 0.24775, 0.29349, 0.36789, 0.49141, 0.69646", \
            "0.13247, 0.20135, 0.2336, 0.28045, 0.35565, 0.47853, 0.68343", \
            "-0.011888, 0.076763, 0.11541, 0.16747, 0.24377, 0.36687, 0.57092" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025433, 0.076404, 0.11172, 0.17145, 0.27332, 0.44477, 0.73135", \
            "0.026232, 0.076809, 0.11184, 0.17159, 0.27328, 0.44424, 0.73098", \
            "0.028518, 0.07813, 0.11292, 0.17192, 0.27289, 0.44355, 0.73087", \
            "0.032303, 0.080425, 0.11503, 0.17333, 0.27422, 0.44396, 0.7303", \
            "0.040843, 0.087063, 0.12011, 0.1765, 0.27631, 0.44557, 0.73018", \
            "0.055107, 0.101, 0.13058, 0.18339, 0.27939, 0.4472, 0.73348", \
            "0.077811, 0.13149, 0.15846, 0.20479, 0.29335, 0.4519, 0.73312" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019067, 0.019429, 0.019521, 0.019504, 0.019579, 0.019643, 0.019629", \
            "0.019014, 0.019373, 0.019418, 0.019511, 0.01956, 0.019589, 0.019605", \
            "0.01902, 0.019332, 0.019351, 0.019481, 0.019535, 0.019565, 0.019577", \
            "0.019098, 0.019311, 0.019264, 0.019448, 0.019516, 0.019535, 0.019532", \
            "0.019461, 0.019407, 0.019215, 0.019467, 0.019521, 0.019506, 0.019465", \
            "0.020076, 0.019722, 0.01922, 0.019547, 0.019561, 0.019475, 0.019366", \
            "0.02174, 0.020516, 0.0198, 0.019943, 0.019802, 0.019622, 0.019454" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083954, 0.13268, 0.16091, 0.20585, 0.28009, 0.40358, 0.60973", \
            "0.1107, 0.16002, 0.18835, 0.23331, 0.30747, 0.43173, 0.63752", \
            "0.12806, 0.1783, 0.20686, 0.25197, 0.32625, 0.44928, 0.65446", \
            "0.14813, 0.2007, 0.22959, 0.27508, 0.3495, 0.47278, 0.6776", \
            "0.16021, 0.21791, 0.24768, 0.29346, 0.3679, 0.49141, 0.69658", \
            "0.13249, 0.20137, 0.23362, 0.28047, 0.35567, 0.47855, 0.68346", \
            "-0.011857, 0.076792, 0.11544, 0.1675, 0.2438, 0.3669, 0.57095" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025648, 0.076409, 0.11165, 0.17113, 0.27308, 0.44384, 0.72993", \
            "0.026291, 0.07682, 0.11185, 0.17135, 0.27295, 0.44365, 0.73155", \
            "0.028071, 0.078125, 0.11294, 0.17193, 0.2729, 0.4438, 0.73065", \
            "0.032236, 0.080408, 0.11506, 0.17333, 0.2741, 0.44397, 0.73051", \
            "0.040789, 0.087038, 0.11966, 0.1765, 0.27629, 0.44557, 0.73018", \
            "0.055109, 0.101, 0.13058, 0.18339, 0.27939, 0.44721, 0.73349", \
            "0.077809, 0.13149, 0.15846, 0.20479, 0.29335, 0.45191, 0.73312" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019079, 0.019516, 0.019499, 0.019623, 0.019591, 0.019553, 0.019642", \
            "0.019024, 0.019384, 0.019429, 0.019522, 0.019572, 0.019601, 0.019617", \
            "0.019035, 0.019342, 0.019364, 0.019494, 0.019553, 0.01958, 0.01959", \
            "0.019126, 0.01932, 0.019279, 0.019456, 0.019527, 0.019546, 0.019542", \
            "0.019432, 0.019404, 0.019205, 0.019488, 0.019539, 0.019523, 0.019481", \
            "0.020087, 0.019733, 0.019231, 0.019558, 0.019573, 0.019487, 0.019377", \
            "0.021751, 0.020528, 0.019812, 0.019955, 0.019813, 0.019634, 0.019466" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083975, 0.13277, 0.161, 0.20597, 0.28036, 0.40392, 0.61021", \
            "0.1108, 0.16008, 0.1884, 0.23335, 0.3075, 0.43095, 0.63737", \
            "0.1281, 0.17835, 0.20692, 0.25207, 0.32638, 0.44941, 0.65453", \
            "0.14822, 0.2008, 0.22971, 0.27516, 0.34953, 0.4728, 0.67759", \
            "0.16034, 0.21801, 0.24761, 0.29357, 0.368, 0.49153, 0.69667", \
            "0.13259, 0.20147, 0.23372, 0.28057, 0.35577, 0.47865, 0.68356", \
            "-0.011703, 0.076937, 0.11557, 0.16762, 0.24393, 0.36703, 0.57108" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025409, 0.076399, 0.11172, 0.17147, 0.27334, 0.44477, 0.73136", \
            "0.026241, 0.076819, 0.11184, 0.1716, 0.27323, 0.44423, 0.73088", \
            "0.028504, 0.078133, 0.11292, 0.17192, 0.27292, 0.44395, 0.73079", \
            "0.032283, 0.080412, 0.11503, 0.17334, 0.27421, 0.44396, 0.72867", \
            "0.040883, 0.087065, 0.11953, 0.1765, 0.27632, 0.44558, 0.73019", \
            "0.055115, 0.10101, 0.13058, 0.1834, 0.27939, 0.44722, 0.7335", \
            "0.077798, 0.13146, 0.15846, 0.20479, 0.29335, 0.45192, 0.73313" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01911, 0.019475, 0.01957, 0.01955, 0.019627, 0.019695, 0.019679", \
            "0.019057, 0.019419, 0.019464, 0.019558, 0.019608, 0.019637, 0.019654", \
            "0.019065, 0.019377, 0.019398, 0.019528, 0.019586, 0.019613, 0.019623", \
            "0.019144, 0.019357, 0.01931, 0.019494, 0.019563, 0.019583, 0.019579", \
            "0.019519, 0.01945, 0.019268, 0.019515, 0.019569, 0.019554, 0.019514", \
            "0.02012, 0.019767, 0.019265, 0.019592, 0.019607, 0.019522, 0.019413", \
            "0.021784, 0.020561, 0.019845, 0.019988, 0.019848, 0.019669, 0.019501" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.084065, 0.13283, 0.16108, 0.20606, 0.28043, 0.40396, 0.61051", \
            "0.11085, 0.16018, 0.18852, 0.23347, 0.30765, 0.43118, 0.63623", \
            "0.12824, 0.17849, 0.20704, 0.25218, 0.32646, 0.44946, 0.65482", \
            "0.14832, 0.20095, 0.22987, 0.27527, 0.34981, 0.47297, 0.67784", \
            "0.16041, 0.21812, 0.24787, 0.29385, 0.36818, 0.49159, 0.69679", \
            "0.13276, 0.20164, 0.23388, 0.28074, 0.35594, 0.47883, 0.68375", \
            "-0.011442, 0.077184, 0.1158, 0.16784, 0.24415, 0.36726, 0.57132" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025213, 0.076455, 0.1117, 0.17139, 0.2732, 0.44474, 0.7308", \
            "0.026299, 0.076829, 0.11187, 0.17158, 0.27312, 0.44456, 0.73017", \
            "0.028014, 0.078139, 0.11293, 0.17193, 0.27291, 0.44438, 0.73076", \
            "0.03239, 0.080415, 0.11503, 0.17335, 0.27425, 0.44398, 0.73037", \
            "0.04075, 0.087047, 0.11934, 0.17659, 0.2763, 0.4456, 0.73021", \
            "0.055126, 0.10102, 0.13058, 0.18342, 0.27941, 0.44724, 0.73351", \
            "0.07778, 0.13143, 0.15845, 0.2048, 0.29336, 0.45195, 0.73315" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019216, 0.01954, 0.019639, 0.019723, 0.019701, 0.019733, 0.019783", \
            "0.019155, 0.019521, 0.019567, 0.019661, 0.019712, 0.019742, 0.019759", \
            "0.01918, 0.019486, 0.019506, 0.019634, 0.019695, 0.019721, 0.019732", \
            "0.019245, 0.019456, 0.019415, 0.019601, 0.019673, 0.019692, 0.019688", \
            "0.01955, 0.019539, 0.019336, 0.019607, 0.019686, 0.019667, 0.019624", \
            "0.020223, 0.019871, 0.019369, 0.019697, 0.019711, 0.019626, 0.019517", \
            "0.021885, 0.020663, 0.019948, 0.020092, 0.019951, 0.019773, 0.019605" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.084137, 0.13292, 0.16115, 0.20613, 0.28051, 0.40406, 0.6104", \
            "0.11096, 0.16024, 0.18856, 0.23351, 0.30767, 0.4311, 0.63752", \
            "0.1283, 0.17855, 0.20711, 0.25224, 0.32652, 0.44953, 0.65491", \
            "0.14841, 0.20104, 0.22995, 0.27536, 0.3499, 0.47306, 0.67794", \
            "0.16053, 0.21823, 0.24801, 0.29396, 0.36828, 0.49173, 0.69693", \
            "0.13285, 0.20172, 0.23397, 0.28083, 0.35603, 0.47893, 0.68385", \
            "-0.011313, 0.077307, 0.11591, 0.16795, 0.24426, 0.36737, 0.57144" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025447, 0.076392, 0.11172, 0.17147, 0.27334, 0.44477, 0.73129", \
            "0.026256, 0.076828, 0.11186, 0.17161, 0.27322, 0.44423, 0.73083", \
            "0.027994, 0.078143, 0.11294, 0.17193, 0.27291, 0.44443, 0.73075", \
            "0.032382, 0.080423, 0.11503, 0.17335, 0.27425, 0.44398, 0.72943", \
            "0.040748, 0.08707, 0.11964, 0.17661, 0.27631, 0.44561, 0.73022", \
            "0.055132, 0.10102, 0.13059, 0.18343, 0.27942, 0.44725, 0.73352", \
            "0.077773, 0.13142, 0.15845, 0.2048, 0.29336, 0.45197, 0.73316" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019247, 0.019612, 0.01971, 0.019683, 0.019764, 0.019834, 0.019816", \
            "0.019194, 0.019556, 0.019602, 0.019695, 0.019746, 0.019775, 0.019791", \
            "0.019212, 0.019518, 0.019538, 0.019666, 0.019727, 0.019753, 0.019764", \
            "0.019279, 0.01949, 0.019448, 0.019634, 0.019707, 0.019726, 0.019721", \
            "0.019586, 0.019572, 0.019371, 0.019642, 0.019717, 0.019699, 0.019656", \
            "0.020255, 0.019903, 0.019401, 0.019729, 0.019743, 0.019659, 0.01955", \
            "0.021917, 0.020695, 0.01998, 0.020124, 0.019983, 0.019805, 0.019638" \
          );
        }
      }
      timing () {
        related_pin : "A5";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083975, 0.13275, 0.16098, 0.20595, 0.28033, 0.40389, 0.61021", \
            "0.11077, 0.16004, 0.18836, 0.23331, 0.30746, 0.43088, 0.63731", \
            "0.12809, 0.17834, 0.20689, 0.25201, 0.32629, 0.44929, 0.65467", \
            "0.14817, 0.20079, 0.22971, 0.2751, 0.34964, 0.47279, 0.67766", \
            "0.16023, 0.21795, 0.24771, 0.29368, 0.36797, 0.4914, 0.69659", \
            "0.13248, 0.20137, 0.23362, 0.28046, 0.35566, 0.47854, 0.68345", \
            "-0.01189, 0.076763, 0.11542, 0.16747, 0.24377, 0.36687, 0.57092" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025414, 0.076406, 0.11172, 0.17147, 0.27333, 0.44477, 0.73128", \
            "0.026245, 0.076825, 0.11185, 0.17161, 0.27321, 0.44422, 0.73082", \
            "0.02803, 0.07814, 0.11294, 0.17193, 0.27291, 0.44443, 0.73076", \
            "0.032404, 0.080403, 0.11513, 0.17334, 0.27423, 0.44396, 0.73049", \
            "0.040769, 0.087041, 0.11959, 0.1766, 0.27628, 0.44558, 0.73019", \
            "0.055112, 0.10101, 0.13058, 0.18339, 0.27939, 0.44721, 0.73349", \
            "0.077815, 0.1315, 0.15847, 0.2048, 0.29335, 0.45191, 0.73313" \
          );
        }
      }
      internal_power () {
        related_pin : "A5";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019568, 0.019923, 0.020014, 0.019992, 0.020067, 0.020133, 0.020116", \
            "0.019512, 0.019868, 0.019911, 0.020002, 0.020051, 0.020078, 0.020093", \
            "0.01953, 0.01983, 0.019848, 0.019974, 0.020033, 0.020057, 0.020066", \
            "0.019593, 0.019801, 0.019758, 0.019942, 0.020013, 0.02003, 0.020024", \
            "0.019898, 0.019883, 0.01968, 0.01995, 0.020024, 0.020005, 0.01996", \
            "0.02057, 0.020214, 0.019712, 0.020038, 0.020051, 0.019965, 0.019854", \
            "0.022233, 0.021009, 0.020293, 0.020435, 0.020293, 0.020113, 0.019944" \
          );
        }
      }
    }
  }
}
