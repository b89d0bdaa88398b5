library (fs_cla6_typ_1p20V_25C) {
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
  operating_conditions (fs_cla6_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_cla6_typ_1p20V_25C;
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
    cell_leakage_power : 133.88;
    leakage_power () {
      value : 248.31;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 225.06;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 225.06;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 225.06;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 225.06;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 225.06;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&!A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&!A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&!A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&!A0&A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 225.06;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 201.81;
      when : "!CLK&A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 178.56;
      when : "!CLK&A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 155.32;
      when : "!CLK&A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 132.07;
      when : "!CLK&A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 123.1;
      when : "!CLK&A0&A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 89.98;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.909;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 89.909;
      when : "CLK&!A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 89.909;
      when : "CLK&!A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 89.909;
      when : "CLK&!A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&!A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 89.909;
      when : "CLK&!A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&!A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&!A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&!A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&!A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&!A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&!A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 88.385;
      when : "CLK&!A0&A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 89.909;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&A0&!A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&A0&!A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&!A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&A0&!A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&!A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&!A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&!A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&A0&!A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&!A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&!A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&!A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&!A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&!A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&!A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 88.385;
      when : "CLK&A0&!A1&A2&A3&A4&A5";
    }
    leakage_power () {
      value : 89.778;
      when : "CLK&A0&A1&!A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&A1&!A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&A1&!A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&A1&!A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&A1&!A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&A1&!A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&A1&!A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 88.385;
      when : "CLK&A0&A1&!A2&A3&A4&A5";
    }
    leakage_power () {
      value : 89.554;
      when : "CLK&A0&A1&A2&!A3&!A4&!A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&A1&A2&!A3&!A4&A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&A1&A2&!A3&A4&!A5";
    }
    leakage_power () {
      value : 88.385;
      when : "CLK&A0&A1&A2&!A3&A4&A5";
    }
    leakage_power () {
      value : 89.166;
      when : "CLK&A0&A1&A2&A3&!A4&!A5";
    }
    leakage_power () {
      value : 88.385;
      when : "CLK&A0&A1&A2&A3&!A4&A5";
    }
    leakage_power () {
      value : 88.385;
      when : "CLK&A0&A1&A2&A3&A4&!A5";
    }
    leakage_power () {
      value : 59.113;
      when : "CLK&A0&A1&A2&A3&A4&A5";
    }
    latch ("IQ", "IQN") {
      enable : "!CLK";
      data_in : "A0&A1&A2&A3&A4&A5";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0071432;
      rise_capacitance : 0.007073;
      fall_capacitance : 0.0072135;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0045052;
      rise_capacitance : 0.004545;
      fall_capacitance : 0.0044654;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0054753;
      rise_capacitance : 0.0055152;
      fall_capacitance : 0.0054354;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0063803;
      rise_capacitance : 0.0064206;
      fall_capacitance : 0.0063401;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0064465;
      rise_capacitance : 0.0064876;
      fall_capacitance : 0.0064054;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0065171;
      rise_capacitance : 0.0065588;
      fall_capacitance : 0.0064755;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A5) {
      direction : "input";
      capacitance : 0.0051259;
      rise_capacitance : 0.0051662;
      fall_capacitance : 0.0050857;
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
            "0.044536, 0.15649, 0.23352, 0.36225, 0.58122, 0.94246, 1.5458", \
            "0.071256, 0.19425, 0.27286, 0.40414, 0.62435, 0.99126, 1.6037", \
            "0.086481, 0.22769, 0.3091, 0.44101, 0.66189, 1.0321, 1.6475", \
            "0.10308, 0.28178, 0.37256, 0.5115, 0.73577, 1.1065, 1.7244", \
            "0.11167, 0.358, 0.47005, 0.63003, 0.87101, 1.2501, 1.8699", \
            "0.084004, 0.44753, 0.59932, 0.80307, 1.0894, 1.5064, 2.1474", \
            "-0.047647, 0.51664, 0.73603, 1.0209, 1.3978, 1.9091, 2.6358" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033806, 0.19476, 0.30528, 0.49011, 0.80437, 1.3167, 2.1713", \
            "0.045538, 0.19999, 0.31292, 0.49956, 0.8132, 1.336, 2.2017", \
            "0.058256, 0.21238, 0.31951, 0.50588, 0.81508, 1.3425, 2.2098", \
            "0.079988, 0.24423, 0.34779, 0.52231, 0.82939, 1.3483, 2.2195", \
            "0.12114, 0.30926, 0.41356, 0.5821, 0.87075, 1.37, 2.2291", \
            "0.19384, 0.42622, 0.5412, 0.71539, 0.99494, 1.467, 2.2825", \
            "0.3254, 0.63415, 0.77329, 0.96681, 1.2638, 1.7284, 2.5044" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14853, 0.22156, 0.26408, 0.33193, 0.44356, 0.62982, 0.938", \
            "0.17787, 0.25153, 0.2943, 0.3625, 0.47475, 0.66054, 0.96931", \
            "0.20042, 0.27583, 0.31894, 0.38711, 0.49915, 0.68561, 0.99401", \
            "0.23553, 0.3147, 0.35844, 0.42713, 0.5395, 0.72517, 1.0338", \
            "0.28501, 0.37102, 0.41637, 0.48579, 0.59867, 0.78486, 1.0933", \
            "0.34591, 0.44488, 0.49269, 0.56436, 0.67813, 0.86478, 1.1735", \
            "0.41532, 0.53619, 0.5896, 0.66541, 0.78153, 0.9683, 1.2783" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038371, 0.11209, 0.16349, 0.25084, 0.39972, 0.65042, 1.0677", \
            "0.037981, 0.1125, 0.16381, 0.25094, 0.3999, 0.65024, 1.0675", \
            "0.040097, 0.11324, 0.16422, 0.25081, 0.39968, 0.64999, 1.0689", \
            "0.041723, 0.11529, 0.16556, 0.25163, 0.39952, 0.64987, 1.0679", \
            "0.047918, 0.12018, 0.16945, 0.25346, 0.40007, 0.64895, 1.0661", \
            "0.060854, 0.13166, 0.17797, 0.259, 0.40237, 0.65001, 1.0664", \
            "0.07797, 0.15191, 0.1963, 0.27336, 0.41049, 0.65317, 1.067" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014274, 0.014241, 0.014094, 0.013949, 0.013546, 0.013763, 0.013788", \
            "0.014138, 0.014113, 0.013963, 0.013817, 0.013434, 0.013624, 0.013656", \
            "0.0141, 0.014084, 0.013928, 0.013776, 0.013374, 0.01356, 0.013615", \
            "0.014075, 0.014064, 0.013914, 0.013759, 0.01336, 0.013474, 0.013571", \
            "0.014114, 0.014068, 0.013923, 0.01378, 0.013601, 0.013362, 0.013507", \
            "0.01423, 0.01412, 0.013956, 0.013836, 0.013746, 0.013686, 0.013549", \
            "0.014395, 0.014214, 0.014022, 0.013886, 0.013777, 0.013739, 0.013718" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023422, 0.022635, 0.022704, 0.022756, 0.022827, 0.022907, 0.022887", \
            "0.0229, 0.022134, 0.02221, 0.022306, 0.022428, 0.02254, 0.022648", \
            "0.022568, 0.021838, 0.021945, 0.022063, 0.022218, 0.022348, 0.022464", \
            "0.022256, 0.02154, 0.021674, 0.021807, 0.022005, 0.022155, 0.022273", \
            "0.022207, 0.021447, 0.021577, 0.021693, 0.021941, 0.022101, 0.02221", \
            "0.023047, 0.022151, 0.022239, 0.022284, 0.022575, 0.022733, 0.02282", \
            "0.025912, 0.024822, 0.02484, 0.02485, 0.025137, 0.025306, 0.025398" \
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
            "0.12923, 0.20284, 0.24531, 0.31272, 0.42455, 0.61034, 0.91696", \
            "0.16229, 0.23604, 0.27848, 0.34598, 0.45826, 0.644, 0.9504", \
            "0.18835, 0.26291, 0.30559, 0.3732, 0.48458, 0.67033, 0.97794", \
            "0.22651, 0.30324, 0.34625, 0.41417, 0.52589, 0.71098, 1.0187", \
            "0.27361, 0.35481, 0.39856, 0.46681, 0.57883, 0.76429, 1.0717", \
            "0.31184, 0.4038, 0.44903, 0.51865, 0.6311, 0.81668, 1.1247", \
            "0.29038, 0.40542, 0.45619, 0.52777, 0.64112, 0.82627, 1.1339" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038209, 0.11181, 0.16349, 0.25066, 0.39973, 0.65035, 1.0691", \
            "0.037479, 0.11205, 0.16347, 0.25079, 0.39942, 0.65039, 1.069", \
            "0.039247, 0.11306, 0.16415, 0.25076, 0.39942, 0.64938, 1.0691", \
            "0.043113, 0.11519, 0.16616, 0.25219, 0.39996, 0.65022, 1.0688", \
            "0.051255, 0.12065, 0.16992, 0.25475, 0.40232, 0.65099, 1.0671", \
            "0.066643, 0.13222, 0.1786, 0.26006, 0.40543, 0.6526, 1.0698", \
            "0.094888, 0.16127, 0.2011, 0.27657, 0.41257, 0.65662, 1.0732" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015462, 0.015767, 0.01582, 0.015858, 0.015888, 0.015918, 0.015948", \
            "0.015446, 0.01575, 0.01581, 0.015846, 0.015881, 0.01592, 0.015954", \
            "0.015434, 0.015724, 0.015791, 0.015824, 0.015864, 0.015914, 0.015957", \
            "0.015454, 0.015694, 0.015764, 0.015786, 0.015834, 0.015903, 0.015958", \
            "0.015561, 0.015693, 0.015746, 0.015728, 0.015785, 0.015892, 0.01597", \
            "0.015936, 0.015801, 0.015824, 0.015715, 0.015752, 0.015897, 0.016014", \
            "0.016279, 0.015892, 0.015845, 0.015709, 0.01573, 0.015875, 0.015996" \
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
            "0.12926, 0.20287, 0.24534, 0.31278, 0.42456, 0.61037, 0.91702", \
            "0.16234, 0.23607, 0.2785, 0.3462, 0.45766, 0.64347, 0.95122", \
            "0.1884, 0.26295, 0.30561, 0.37323, 0.48464, 0.66993, 0.97819", \
            "0.22649, 0.30331, 0.34635, 0.41424, 0.52595, 0.71093, 1.0187", \
            "0.27356, 0.35485, 0.3985, 0.4667, 0.57871, 0.76433, 1.0722", \
            "0.31187, 0.40383, 0.44906, 0.51868, 0.63114, 0.81672, 1.1247", \
            "0.29042, 0.40546, 0.45623, 0.5278, 0.64116, 0.82631, 1.1339" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03825, 0.11178, 0.16354, 0.25061, 0.39972, 0.65035, 1.0691", \
            "0.037421, 0.11209, 0.16368, 0.25078, 0.39987, 0.64937, 1.0689", \
            "0.039249, 0.11306, 0.16418, 0.25075, 0.39978, 0.64996, 1.0691", \
            "0.043218, 0.11517, 0.16622, 0.25214, 0.40009, 0.65038, 1.0679", \
            "0.051333, 0.12043, 0.1699, 0.25477, 0.40233, 0.651, 1.0671", \
            "0.066633, 0.13221, 0.17859, 0.26007, 0.40544, 0.65261, 1.0698", \
            "0.094892, 0.16127, 0.2011, 0.27656, 0.41256, 0.65662, 1.0732" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015471, 0.015777, 0.01583, 0.015867, 0.015898, 0.015927, 0.015958", \
            "0.015457, 0.01576, 0.01582, 0.015854, 0.01589, 0.01593, 0.015968", \
            "0.015442, 0.015733, 0.015801, 0.015833, 0.015874, 0.015924, 0.01597", \
            "0.015469, 0.015704, 0.015777, 0.015798, 0.015847, 0.015916, 0.01597", \
            "0.015563, 0.015699, 0.015755, 0.015738, 0.0158, 0.015904, 0.015986", \
            "0.015945, 0.01581, 0.015834, 0.015725, 0.015761, 0.015907, 0.016023", \
            "0.016288, 0.015901, 0.015855, 0.015719, 0.015739, 0.015884, 0.016006" \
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
            "0.12933, 0.20295, 0.24541, 0.31287, 0.42464, 0.61045, 0.91711", \
            "0.16241, 0.23615, 0.27858, 0.34628, 0.45778, 0.64358, 0.95128", \
            "0.18848, 0.26303, 0.3057, 0.37332, 0.48473, 0.67005, 0.97825", \
            "0.22657, 0.3034, 0.34645, 0.41434, 0.52605, 0.71103, 1.0188", \
            "0.27365, 0.35496, 0.39861, 0.46682, 0.57883, 0.76446, 1.0723", \
            "0.312, 0.40396, 0.44919, 0.51881, 0.63127, 0.81687, 1.1249", \
            "0.29059, 0.40565, 0.4564, 0.52797, 0.64133, 0.82648, 1.1341" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038259, 0.11178, 0.16356, 0.2506, 0.39972, 0.65034, 1.0691", \
            "0.037428, 0.11209, 0.16368, 0.25076, 0.39985, 0.64935, 1.0689", \
            "0.039242, 0.11306, 0.16419, 0.25075, 0.39978, 0.64994, 1.0691", \
            "0.04323, 0.11518, 0.16623, 0.25215, 0.40009, 0.65017, 1.0686", \
            "0.051319, 0.12041, 0.16991, 0.25477, 0.40234, 0.651, 1.0671", \
            "0.066584, 0.13219, 0.17855, 0.2601, 0.40545, 0.65262, 1.0698", \
            "0.094914, 0.16121, 0.20109, 0.27653, 0.41251, 0.65661, 1.0732" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015497, 0.015805, 0.015859, 0.015897, 0.015927, 0.015957, 0.015988", \
            "0.015483, 0.015788, 0.015849, 0.015883, 0.015919, 0.015959, 0.015997", \
            "0.015469, 0.015761, 0.015829, 0.015862, 0.015903, 0.015953, 0.015999", \
            "0.015496, 0.015732, 0.015805, 0.015827, 0.015876, 0.015946, 0.016", \
            "0.01559, 0.015726, 0.015783, 0.015767, 0.015829, 0.015933, 0.016015", \
            "0.015973, 0.015839, 0.015862, 0.015753, 0.01579, 0.015936, 0.016053", \
            "0.016316, 0.015929, 0.015883, 0.015747, 0.015768, 0.015913, 0.016035" \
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
            "0.1295, 0.20312, 0.24555, 0.313, 0.42492, 0.61044, 0.91844", \
            "0.16257, 0.2363, 0.27874, 0.34653, 0.45853, 0.64366, 0.9515", \
            "0.18865, 0.2632, 0.30588, 0.3735, 0.48489, 0.6701, 0.9791", \
            "0.2269, 0.30357, 0.34662, 0.41452, 0.52612, 0.71121, 1.019", \
            "0.27364, 0.35502, 0.39876, 0.46713, 0.57909, 0.76449, 1.0724", \
            "0.3122, 0.40419, 0.44942, 0.51905, 0.63152, 0.81713, 1.1252", \
            "0.29089, 0.40599, 0.45668, 0.52826, 0.64162, 0.82678, 1.1344" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038004, 0.11193, 0.16359, 0.25086, 0.39976, 0.6502, 1.0673", \
            "0.037413, 0.11209, 0.16367, 0.25083, 0.39944, 0.64945, 1.0689", \
            "0.039164, 0.11307, 0.16419, 0.25074, 0.39975, 0.64958, 1.0679", \
            "0.043053, 0.11515, 0.16619, 0.25216, 0.40003, 0.64946, 1.0687", \
            "0.051163, 0.12071, 0.16994, 0.25477, 0.40235, 0.65102, 1.0671", \
            "0.066491, 0.13215, 0.17849, 0.26014, 0.40547, 0.65265, 1.0698", \
            "0.094952, 0.16121, 0.20109, 0.27648, 0.41251, 0.65661, 1.0737" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015584, 0.015891, 0.015945, 0.015983, 0.016014, 0.016044, 0.016074", \
            "0.01557, 0.015875, 0.015936, 0.01597, 0.016006, 0.016047, 0.016085", \
            "0.015557, 0.015851, 0.015917, 0.015951, 0.01599, 0.016041, 0.016085", \
            "0.015578, 0.015817, 0.01589, 0.015914, 0.015962, 0.016032, 0.016086", \
            "0.015694, 0.015822, 0.015876, 0.015859, 0.015913, 0.016016, 0.016099", \
            "0.016058, 0.015926, 0.015948, 0.015839, 0.015876, 0.016022, 0.016139", \
            "0.016401, 0.016015, 0.015969, 0.015833, 0.015854, 0.015999, 0.016122" \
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
            "0.1296, 0.20321, 0.24561, 0.31326, 0.42485, 0.60956, 0.91844", \
            "0.16262, 0.23639, 0.27883, 0.34633, 0.45861, 0.64434, 0.95081", \
            "0.1887, 0.26327, 0.30595, 0.37357, 0.48495, 0.67, 0.97865", \
            "0.22692, 0.30367, 0.34672, 0.41459, 0.52629, 0.71134, 1.0191", \
            "0.27403, 0.3553, 0.39901, 0.4672, 0.57929, 0.76466, 1.0725", \
            "0.31231, 0.40431, 0.44955, 0.51917, 0.63165, 0.81727, 1.1253", \
            "0.29104, 0.40615, 0.45683, 0.52841, 0.64172, 0.82693, 1.1346" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037729, 0.11185, 0.16368, 0.25081, 0.39952, 0.64994, 1.0685", \
            "0.037501, 0.11203, 0.16345, 0.2508, 0.39945, 0.65042, 1.0689", \
            "0.039224, 0.11307, 0.16422, 0.25076, 0.3998, 0.64985, 1.069", \
            "0.043198, 0.11519, 0.1662, 0.25217, 0.4001, 0.65013, 1.0678", \
            "0.051329, 0.12016, 0.16991, 0.25482, 0.40236, 0.65107, 1.067", \
            "0.066444, 0.13212, 0.17846, 0.26016, 0.40548, 0.65267, 1.0699", \
            "0.094972, 0.16121, 0.20109, 0.27645, 0.41256, 0.65661, 1.0732" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015611, 0.015919, 0.015972, 0.01601, 0.016041, 0.016035, 0.016102", \
            "0.015595, 0.015902, 0.015962, 0.015998, 0.016033, 0.016073, 0.016108", \
            "0.015585, 0.015877, 0.015944, 0.015977, 0.016017, 0.016068, 0.016115", \
            "0.015606, 0.015845, 0.015917, 0.015941, 0.01599, 0.016059, 0.016113", \
            "0.015701, 0.015842, 0.015898, 0.015881, 0.015941, 0.01605, 0.016132", \
            "0.016085, 0.015954, 0.015975, 0.015866, 0.015903, 0.016049, 0.016166", \
            "0.016428, 0.016042, 0.015996, 0.01586, 0.015881, 0.016026, 0.016149" \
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
            "0.12941, 0.20295, 0.24534, 0.31299, 0.42452, 0.60939, 0.91817", \
            "0.16235, 0.2361, 0.27853, 0.34603, 0.4583, 0.64403, 0.95047", \
            "0.18841, 0.26296, 0.30563, 0.37322, 0.48461, 0.6698, 0.97831", \
            "0.2266, 0.30332, 0.34636, 0.41423, 0.52591, 0.71095, 1.0187", \
            "0.27354, 0.3549, 0.3986, 0.46677, 0.57884, 0.76434, 1.072", \
            "0.31186, 0.40382, 0.44905, 0.51867, 0.63113, 0.81671, 1.1247", \
            "0.29038, 0.40543, 0.4562, 0.52778, 0.64114, 0.82629, 1.1339" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037919, 0.1118, 0.16355, 0.2508, 0.39958, 0.64995, 1.0684", \
            "0.037499, 0.11205, 0.16348, 0.2508, 0.39943, 0.65041, 1.069", \
            "0.039253, 0.11307, 0.16418, 0.25075, 0.39953, 0.65002, 1.069", \
            "0.043155, 0.11517, 0.16623, 0.25216, 0.40006, 0.64938, 1.0685", \
            "0.051143, 0.12022, 0.1699, 0.25478, 0.40233, 0.651, 1.067", \
            "0.066645, 0.13223, 0.1786, 0.26008, 0.40545, 0.65262, 1.0698", \
            "0.094894, 0.16128, 0.20111, 0.27658, 0.41258, 0.65663, 1.0732" \
          );
        }
      }
      internal_power () {
        related_pin : "A5";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015874, 0.016175, 0.016225, 0.016262, 0.016291, 0.016282, 0.01635", \
            "0.015859, 0.016159, 0.016218, 0.016251, 0.016286, 0.016323, 0.016357", \
            "0.015848, 0.016135, 0.016199, 0.01623, 0.01627, 0.016319, 0.016364", \
            "0.015867, 0.016103, 0.016173, 0.016195, 0.016242, 0.01631, 0.016363", \
            "0.015961, 0.0161, 0.016155, 0.016136, 0.016194, 0.016302, 0.016382", \
            "0.016344, 0.016209, 0.016231, 0.016121, 0.016157, 0.016302, 0.016417", \
            "0.016687, 0.016299, 0.016253, 0.016116, 0.016136, 0.01628, 0.016401" \
          );
        }
      }
    }
  }
}
