library (tulsync_hot) {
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
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  operating_conditions (hot) {
    temperature : 125;
    voltage : 3.6;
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
    cell_leakage_power : 54.61;
    leakage_power () {
      value : 21.7;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 87.52;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      capacitance : 0.00512;
    }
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
          values ("0.1, 0.138, 0.25", "0.3, 0.4, 0.979", "0.9, 1.1, 1.5");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.06, 0.133, 0.8", "0.3, 0.35, 1.15", "0.9, 1.1, 1.5");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.08, 0.109, 0.3", "0.3, 0.4, 0.746", "0.9, 1.1, 1.5");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.0924, 0.4", "0.2, 0.3, 0.788", "0.9, 1.1, 1.5");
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
