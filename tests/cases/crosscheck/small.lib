library (small) {
  cell (INV) {
    leakage_power () {
      value : 0.3;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0.6;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0047;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDDH;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.041, 0.042", "0.045, 0.046");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("-0.004, -0.005", "-0.006, -0.007");
        }
      }
    }
  }
}
