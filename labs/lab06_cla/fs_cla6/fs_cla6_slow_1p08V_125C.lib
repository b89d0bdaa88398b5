library (fs_cla6_slow_1p08V_125C) {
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
  operating_conditions (fs_cla6_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fs_cla6_slow_1p08V_125C;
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
    cell_leakage_power : 1404.7;
    leakage_power () {
      value : 832.78;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 825.96;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 825.96;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 825.96;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 825.96;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 825.96;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&!A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&!A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&!A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&!A0&A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 825.96;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 819.14;
      when : "!CLK&A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 812.32;
      when : "!CLK&A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 805.51;
      when : "!CLK&A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 798.69;
      when : "!CLK&A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 818.79;
      when : "!CLK&A0&A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 2038.9;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 2032.1;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 2032.1;
      when : "CLK&!A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 2032.1;
      when : "CLK&!A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 2032.1;
      when : "CLK&!A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&!A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 2032.1;
      when : "CLK&!A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&!A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&!A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&!A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&!A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&!A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&!A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 1971.2;
      when : "CLK&!A0&A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 2032.1;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 1971.2;
      when : "CLK&A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 2023.8;
      when : "CLK&A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 1971.2;
      when : "CLK&A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 2012.9;
      when : "CLK&A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 1971.2;
      when : "CLK&A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 1997.6;
      when : "CLK&A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 1971.2;
      when : "CLK&A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 1971.2;
      when : "CLK&A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 1153.3;
      when : "CLK&A0&A1&A2&A3&A4&A5";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2&A3&A4&A5";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0068082;
      rise_capacitance : 0.0066869;
      fall_capacitance : 0.0069295;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0043824;
      rise_capacitance : 0.0044144;
      fall_capacitance : 0.0043504;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0053525;
      rise_capacitance : 0.0053846;
      fall_capacitance : 0.0053203;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0062575;
      rise_capacitance : 0.00629;
      fall_capacitance : 0.0062251;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0063236;
      rise_capacitance : 0.0063567;
      fall_capacitance : 0.0062905;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0063942;
      rise_capacitance : 0.0064277;
      fall_capacitance : 0.0063607;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A5) {
      direction : "input";
      capacitance : 0.0050031;
      rise_capacitance : 0.0050354;
      fall_capacitance : 0.0049707;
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
            "0.064992, 0.23921, 0.36024, 0.56282, 0.90048, 1.4655, 2.4106", \
            "0.098547, 0.28009, 0.40309, 0.60779, 0.95146, 1.5248, 2.4832", \
            "0.12173, 0.31865, 0.44242, 0.64756, 0.99324, 1.5708, 2.5348", \
            "0.1529, 0.38697, 0.51754, 0.72646, 1.0741, 1.6545, 2.6241", \
            "0.18652, 0.4941, 0.64493, 0.87075, 1.2282, 1.8126, 2.7857", \
            "0.20475, 0.64148, 0.83526, 1.105, 1.5016, 2.1105, 3.0914", \
            "0.15045, 0.81472, 1.0837, 1.4406, 1.9296, 2.624, 3.6634" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052639, 0.29982, 0.47239, 0.75991, 1.2349, 2.0244, 3.3449", \
            "0.061507, 0.30547, 0.47859, 0.77089, 1.2516, 2.0516, 3.3931", \
            "0.074221, 0.3124, 0.48569, 0.7717, 1.2599, 2.0629, 3.4114", \
            "0.098819, 0.34048, 0.50374, 0.78316, 1.2682, 2.0743, 3.4282", \
            "0.14285, 0.40627, 0.56534, 0.83158, 1.2937, 2.0915, 3.4415", \
            "0.2256, 0.53487, 0.69936, 0.96258, 1.4016, 2.1582, 3.4733", \
            "0.37615, 0.7661, 0.9534, 1.2323, 1.6643, 2.3878, 3.6257" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23289, 0.35221, 0.42272, 0.5359, 0.72377, 1.0342, 1.5505", \
            "0.26803, 0.38748, 0.4582, 0.57147, 0.7596, 1.0701, 1.5872", \
            "0.29729, 0.41781, 0.48874, 0.60247, 0.79066, 1.1018, 1.6186", \
            "0.34615, 0.47016, 0.5417, 0.65561, 0.84342, 1.1553, 1.6726", \
            "0.42113, 0.55244, 0.6253, 0.74004, 0.92817, 1.2399, 1.7574", \
            "0.52486, 0.67024, 0.74579, 0.86187, 1.051, 1.3631, 1.8811", \
            "0.64796, 0.82161, 0.90235, 1.0227, 1.2141, 1.5263, 2.0449" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060661, 0.18315, 0.26891, 0.41432, 0.66329, 1.0803, 1.7738", \
            "0.059456, 0.18287, 0.26923, 0.41493, 0.66331, 1.0805, 1.7756", \
            "0.060835, 0.1833, 0.26921, 0.41439, 0.66299, 1.0804, 1.7744", \
            "0.063077, 0.18535, 0.27027, 0.41509, 0.66325, 1.0798, 1.7765", \
            "0.070447, 0.1891, 0.27312, 0.41637, 0.6626, 1.0783, 1.7763", \
            "0.080634, 0.19851, 0.28051, 0.42049, 0.66415, 1.0792, 1.7722", \
            "0.11006, 0.22331, 0.29899, 0.43293, 0.66955, 1.0817, 1.7726" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01121, 0.011168, 0.011055, 0.010943, 0.010879, 0.010872, 0.01083", \
            "0.011115, 0.011073, 0.010963, 0.010851, 0.010788, 0.010772, 0.010738", \
            "0.011081, 0.011039, 0.010924, 0.01081, 0.010741, 0.01075, 0.01071", \
            "0.011051, 0.011011, 0.010903, 0.010656, 0.010669, 0.010707, 0.01069", \
            "0.011043, 0.010987, 0.0109, 0.010763, 0.010598, 0.010663, 0.010688", \
            "0.011088, 0.010974, 0.010908, 0.010823, 0.01076, 0.010668, 0.010689", \
            "0.011206, 0.011025, 0.010948, 0.010857, 0.010802, 0.010785, 0.010764" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018494, 0.017981, 0.018012, 0.018064, 0.018135, 0.018222, 0.018308", \
            "0.018214, 0.017673, 0.017731, 0.017807, 0.017903, 0.018007, 0.018105", \
            "0.018025, 0.017484, 0.017561, 0.017652, 0.017764, 0.01788, 0.017986", \
            "0.017775, 0.017251, 0.017353, 0.017462, 0.017595, 0.017716, 0.017837", \
            "0.017576, 0.017042, 0.017167, 0.017283, 0.017442, 0.017583, 0.01771", \
            "0.017598, 0.017013, 0.017146, 0.017249, 0.01743, 0.017584, 0.017716", \
            "0.018396, 0.017644, 0.017739, 0.017821, 0.017987, 0.018131, 0.018249" \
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
            "0.20303, 0.32282, 0.39297, 0.50559, 0.69313, 1.003, 1.5176", \
            "0.23961, 0.35933, 0.42956, 0.54218, 0.72933, 1.0395, 1.5541", \
            "0.27233, 0.39248, 0.46276, 0.57548, 0.76213, 1.0729, 1.588", \
            "0.32529, 0.44762, 0.51838, 0.63119, 0.8177, 1.128, 1.644", \
            "0.4023, 0.52857, 0.59996, 0.71342, 0.90043, 1.2106, 1.7262", \
            "0.4957, 0.6314, 0.70394, 0.81815, 1.0052, 1.316, 1.8317", \
            "0.57144, 0.73019, 0.80643, 0.92271, 1.11, 1.4178, 1.935" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060486, 0.18249, 0.26884, 0.41478, 0.66248, 1.079, 1.7752", \
            "0.05866, 0.1828, 0.26903, 0.4145, 0.66269, 1.079, 1.7749", \
            "0.060092, 0.18286, 0.26917, 0.41478, 0.66282, 1.0801, 1.7731", \
            "0.063666, 0.18477, 0.27027, 0.41506, 0.66346, 1.0803, 1.7741", \
            "0.072158, 0.18942, 0.27364, 0.41769, 0.66419, 1.079, 1.7738", \
            "0.088686, 0.19979, 0.28073, 0.42275, 0.66733, 1.0814, 1.7747", \
            "0.11954, 0.22539, 0.30082, 0.43533, 0.67275, 1.0856, 1.7787" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01237, 0.012607, 0.012646, 0.012664, 0.012703, 0.012728, 0.012735", \
            "0.012343, 0.012601, 0.012633, 0.012672, 0.012706, 0.012733, 0.01275", \
            "0.012319, 0.012589, 0.012614, 0.012658, 0.012703, 0.012732, 0.012754", \
            "0.012283, 0.012565, 0.012574, 0.012632, 0.012696, 0.012725, 0.012761", \
            "0.012247, 0.012542, 0.012505, 0.012582, 0.01268, 0.012717, 0.012772", \
            "0.012265, 0.012546, 0.01243, 0.01252, 0.012663, 0.012709, 0.012793", \
            "0.012458, 0.012594, 0.012446, 0.012522, 0.012659, 0.012704, 0.012792" \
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
            "0.2032, 0.32284, 0.39302, 0.50591, 0.69198, 1.0021, 1.5183", \
            "0.23963, 0.35938, 0.4297, 0.54214, 0.72852, 1.039, 1.5547", \
            "0.27218, 0.39251, 0.4628, 0.57536, 0.76257, 1.0729, 1.5877", \
            "0.32541, 0.44769, 0.51844, 0.63135, 0.81786, 1.1282, 1.6438", \
            "0.40246, 0.52868, 0.60007, 0.71353, 0.90045, 1.2105, 1.7263", \
            "0.49574, 0.63144, 0.70399, 0.81819, 1.0053, 1.316, 1.8317", \
            "0.57149, 0.73024, 0.80648, 0.92276, 1.1101, 1.4179, 1.9351" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060522, 0.18267, 0.26858, 0.41475, 0.66259, 1.0806, 1.7758", \
            "0.058621, 0.18261, 0.26895, 0.41504, 0.66229, 1.0803, 1.7763", \
            "0.060437, 0.18282, 0.26893, 0.41457, 0.66331, 1.0794, 1.7754", \
            "0.063387, 0.18475, 0.27026, 0.41505, 0.66302, 1.0795, 1.7745", \
            "0.072223, 0.18942, 0.27369, 0.41769, 0.66419, 1.079, 1.7757", \
            "0.088681, 0.1998, 0.28074, 0.42275, 0.66733, 1.0814, 1.7747", \
            "0.11953, 0.22539, 0.30082, 0.43533, 0.67275, 1.0856, 1.7787" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012377, 0.012614, 0.01264, 0.012672, 0.012711, 0.012737, 0.012749", \
            "0.012351, 0.012609, 0.012641, 0.012679, 0.012715, 0.01274, 0.012758", \
            "0.012326, 0.012597, 0.012621, 0.012666, 0.012711, 0.012739, 0.012762", \
            "0.01229, 0.012572, 0.012581, 0.012639, 0.012703, 0.012732, 0.012768", \
            "0.012258, 0.012553, 0.012515, 0.012593, 0.01269, 0.012727, 0.012781", \
            "0.012272, 0.012553, 0.012437, 0.012527, 0.012671, 0.012717, 0.012801", \
            "0.012466, 0.012601, 0.012454, 0.012529, 0.012667, 0.012712, 0.0128" \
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
            "0.20317, 0.32296, 0.39313, 0.50605, 0.69211, 1.0023, 1.5184", \
            "0.23974, 0.3595, 0.42983, 0.54228, 0.72869, 1.039, 1.5549", \
            "0.27229, 0.39264, 0.46293, 0.57547, 0.76277, 1.0731, 1.5879", \
            "0.32555, 0.44783, 0.51858, 0.63149, 0.81801, 1.1283, 1.6439", \
            "0.40261, 0.52884, 0.60023, 0.7137, 0.90062, 1.2107, 1.7264", \
            "0.49592, 0.63163, 0.70418, 0.81839, 1.0055, 1.3163, 1.8319", \
            "0.57173, 0.73047, 0.80671, 0.92299, 1.1103, 1.4181, 1.9353" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060434, 0.18267, 0.26856, 0.41471, 0.66259, 1.0806, 1.7757", \
            "0.058618, 0.18263, 0.26892, 0.41506, 0.66225, 1.0804, 1.7763", \
            "0.060464, 0.18291, 0.26894, 0.41448, 0.66338, 1.0795, 1.7755", \
            "0.063374, 0.18475, 0.27027, 0.41505, 0.66294, 1.0794, 1.7747", \
            "0.072227, 0.18944, 0.2737, 0.4177, 0.66419, 1.079, 1.774", \
            "0.088656, 0.19981, 0.28075, 0.42275, 0.66734, 1.0814, 1.7747", \
            "0.11951, 0.22539, 0.30079, 0.43531, 0.67276, 1.0856, 1.7787" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012399, 0.012637, 0.012663, 0.012694, 0.012735, 0.012761, 0.012773", \
            "0.012372, 0.012632, 0.012665, 0.012703, 0.012739, 0.012764, 0.012783", \
            "0.012348, 0.01262, 0.012644, 0.01269, 0.012735, 0.012763, 0.012787", \
            "0.012312, 0.012595, 0.012604, 0.012663, 0.012726, 0.012756, 0.012792", \
            "0.01228, 0.012576, 0.012538, 0.012616, 0.012713, 0.012751, 0.012805", \
            "0.012294, 0.012576, 0.01246, 0.01255, 0.012694, 0.012741, 0.012825", \
            "0.012488, 0.012624, 0.012477, 0.012552, 0.01269, 0.012735, 0.012823" \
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
            "0.20341, 0.32321, 0.39337, 0.5063, 0.69244, 1.0027, 1.5187", \
            "0.23997, 0.35973, 0.43007, 0.54252, 0.72896, 1.0392, 1.5551", \
            "0.27252, 0.39288, 0.46317, 0.57572, 0.76307, 1.0733, 1.5881", \
            "0.32581, 0.44809, 0.51884, 0.63175, 0.81827, 1.1286, 1.6441", \
            "0.40289, 0.52912, 0.60052, 0.714, 0.90092, 1.211, 1.7268", \
            "0.49624, 0.63196, 0.70452, 0.81873, 1.0058, 1.3166, 1.8323", \
            "0.57214, 0.73086, 0.80711, 0.92339, 1.1107, 1.4186, 1.9358" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060091, 0.18266, 0.26861, 0.41467, 0.6626, 1.0806, 1.7756", \
            "0.058617, 0.18264, 0.26891, 0.41508, 0.66222, 1.0804, 1.7763", \
            "0.06052, 0.18291, 0.26895, 0.41438, 0.66343, 1.0796, 1.7756", \
            "0.063369, 0.18474, 0.27028, 0.41506, 0.66286, 1.0793, 1.7748", \
            "0.072241, 0.18947, 0.27371, 0.41772, 0.6642, 1.0791, 1.7765", \
            "0.088616, 0.19984, 0.28079, 0.42277, 0.66735, 1.0814, 1.7747", \
            "0.11949, 0.22539, 0.30074, 0.43528, 0.67278, 1.0857, 1.7787" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012468, 0.012707, 0.012732, 0.012763, 0.012805, 0.012831, 0.012843", \
            "0.012442, 0.012702, 0.012735, 0.012773, 0.012809, 0.012834, 0.012853", \
            "0.012418, 0.01269, 0.012715, 0.01276, 0.012805, 0.012834, 0.012857", \
            "0.012382, 0.012665, 0.012674, 0.012733, 0.012797, 0.012827, 0.012863", \
            "0.01235, 0.012646, 0.012608, 0.012686, 0.012784, 0.012821, 0.012875", \
            "0.012364, 0.012646, 0.01253, 0.01262, 0.012764, 0.012811, 0.012894", \
            "0.012558, 0.012693, 0.012547, 0.012622, 0.01276, 0.012806, 0.012894" \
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
            "0.20357, 0.32337, 0.39363, 0.50646, 0.69275, 1.003, 1.5188", \
            "0.24011, 0.35986, 0.43021, 0.54267, 0.72915, 1.0392, 1.5553", \
            "0.27264, 0.39301, 0.4633, 0.57586, 0.76329, 1.0734, 1.5883", \
            "0.32596, 0.44823, 0.519, 0.63189, 0.81841, 1.1287, 1.6442", \
            "0.40303, 0.52928, 0.60068, 0.71416, 0.90109, 1.2112, 1.7269", \
            "0.49641, 0.63213, 0.70469, 0.81891, 1.006, 1.3168, 1.8325", \
            "0.57235, 0.73106, 0.80732, 0.92359, 1.111, 1.4188, 1.9361" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060005, 0.18266, 0.26879, 0.41457, 0.66267, 1.0804, 1.7753", \
            "0.058618, 0.18268, 0.26886, 0.41509, 0.66229, 1.0805, 1.7763", \
            "0.060543, 0.18292, 0.26895, 0.41443, 0.66349, 1.0797, 1.7758", \
            "0.063444, 0.18474, 0.27028, 0.41506, 0.66272, 1.0791, 1.775", \
            "0.07225, 0.18949, 0.27372, 0.41773, 0.66421, 1.0791, 1.7765", \
            "0.088599, 0.19997, 0.28081, 0.42278, 0.66736, 1.0814, 1.7747", \
            "0.11947, 0.2254, 0.30072, 0.43527, 0.6728, 1.0857, 1.7788" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01249, 0.012729, 0.012767, 0.012782, 0.012827, 0.012853, 0.012865", \
            "0.012464, 0.012724, 0.012757, 0.012795, 0.012831, 0.012855, 0.012874", \
            "0.012439, 0.012712, 0.012737, 0.012782, 0.012827, 0.012855, 0.012879", \
            "0.012403, 0.012687, 0.012696, 0.012755, 0.012819, 0.012849, 0.012885", \
            "0.012372, 0.012667, 0.01263, 0.012708, 0.012806, 0.012843, 0.012897", \
            "0.012386, 0.012668, 0.012552, 0.012642, 0.012786, 0.012833, 0.012916", \
            "0.012579, 0.012715, 0.012568, 0.012644, 0.012782, 0.012827, 0.012916" \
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
            "0.2032, 0.32295, 0.3932, 0.50589, 0.69235, 1.0026, 1.5184", \
            "0.23971, 0.35942, 0.42975, 0.54221, 0.7287, 1.0387, 1.5548", \
            "0.2722, 0.39255, 0.46282, 0.57538, 0.7628, 1.0729, 1.5878", \
            "0.32545, 0.44772, 0.51845, 0.63135, 0.81786, 1.1281, 1.6436", \
            "0.40249, 0.5287, 0.60009, 0.71355, 0.90046, 1.2105, 1.7263", \
            "0.49574, 0.63144, 0.70399, 0.81819, 1.0053, 1.316, 1.8317", \
            "0.57145, 0.73021, 0.80645, 0.92273, 1.1101, 1.4179, 1.935" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060048, 0.18269, 0.26878, 0.41423, 0.66269, 1.0803, 1.7752", \
            "0.058654, 0.18272, 0.26883, 0.4151, 0.66232, 1.0805, 1.7763", \
            "0.060444, 0.18292, 0.26894, 0.41445, 0.6635, 1.0797, 1.7758", \
            "0.063584, 0.18476, 0.27028, 0.41506, 0.66268, 1.0791, 1.7751", \
            "0.072238, 0.18944, 0.2737, 0.4177, 0.6642, 1.079, 1.7758", \
            "0.088702, 0.19981, 0.28075, 0.42276, 0.66735, 1.0814, 1.7747", \
            "0.11955, 0.22541, 0.30083, 0.43535, 0.67276, 1.0856, 1.7787" \
          );
        }
      }
      internal_power () {
        related_pin : "A5";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012704, 0.012936, 0.012973, 0.013003, 0.013029, 0.013054, 0.013001", \
            "0.012679, 0.012933, 0.012963, 0.013, 0.013034, 0.013058, 0.013076", \
            "0.012653, 0.012921, 0.012944, 0.012987, 0.013031, 0.013058, 0.013081", \
            "0.012616, 0.012896, 0.012904, 0.012961, 0.013024, 0.013052, 0.013087", \
            "0.012583, 0.012876, 0.012838, 0.012915, 0.013011, 0.013047, 0.0131", \
            "0.012596, 0.012876, 0.01276, 0.012849, 0.012992, 0.013037, 0.01312", \
            "0.012789, 0.012924, 0.012777, 0.012851, 0.012989, 0.013033, 0.01312" \
          );
        }
      }
    }
  }
}
