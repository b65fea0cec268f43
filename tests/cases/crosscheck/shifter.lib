library (shifter) {
  cell (LS) {
    leakage_power () {
      value : 40;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 2;
      when : "!A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 50;
      when : "A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 3;
      when : "A";
      related_pg_pin : VDDL;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      rise_capacitance : 0.012;
      fall_capacitance : 0.013;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.61, 0.62", "0.63, 0.64");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.91, 0.92", "0.93, 0.94");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.011, 0.012", "0.013, 0.014");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.021, 0.022", "0.023, 0.024");
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!A";
      related_power_pin : VDDH;
    }
  }
}
