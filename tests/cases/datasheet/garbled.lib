library (tulsync_cold) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (cold) {
    temperature : -40;
    voltage : 3.3;
  }
  cell (CASEINV) {
    area : 4.8384;
    cell_footprint : "inv";
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 0.4526;
    leakage_power () {
      value : 0.315;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0.59;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      capacitance : 0.00468;
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.09, 0.101, 0.201", "0.2, 0.301, 0.692", "0.9, 1.1, 1.5");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.0879, 0.7", "0.2, 0.25, 1.2345", "0.9, 1.1, 1.5");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.07, 0.0816, 0.2", "0.2, 0.3, 0.548", "0.9, 1.1, 1.5");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.04, 0.069, 0.3", "0.1, 0.2, 0.555", "0.9, 1.1, 1.5");
        }
      }
    }
  }
  cell (CASETAP) {
    area : 2.4192;
    cell_footprint : "tap";
    dont_use : true;
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 0;
  }
}
