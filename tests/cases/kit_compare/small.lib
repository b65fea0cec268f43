library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 3.3;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5");
    index_2 ("0.005, 0.02, 0.05");
  }
  power_lut_template (energy_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5");
    index_2 ("0.005, 0.02, 0.05");
  }
  lu_table_template (swapped_template_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.005, 0.02, 0.05");
    index_2 ("0.05, 0.2, 0.5");
  }
  cell (TESTINV) {
    area : 7.2576;
    cell_leakage_power : 0.45;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("0.10, 0.16, 0.30", "0.13, 0.25, 0.40", "0.20, 0.30, 0.50");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("0.08, 0.12, 0.20", "0.10, 0.15, 0.25", "0.15, 0.20, 0.30");
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("0.05, 0.10, 0.20", "0.06, 0.11, 0.21", "0.10, 0.15, 0.25");
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("0.04, 0.08, 0.16", "0.05, 0.09, 0.17", "0.09, 0.13, 0.21");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("0.03, 0.03, 0.03", "0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("-0.01, -0.01, -0.01", "-0.01, -0.01, -0.01", "-0.01, -0.01, -0.01");
        }
      }
    }
  }
  cell (SWAPPED) {
    area : 7.2576;
    cell_leakage_power : 0.45;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (swapped_template_3x3) {
          index_1 ("0.005, 0.02, 0.05");
          index_2 ("0.05, 0.2, 0.5");
          values ("0.10, 0.13, 0.20", "0.16, 0.25, 0.30", "0.30, 0.40, 0.50");
        }
      }
    }
  }
  cell (NOPOWER) {
    area : 7.2576;
    cell_leakage_power : 0.45;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("0.10, 0.16, 0.30", "0.13, 0.25, 0.40", "0.20, 0.30, 0.50");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("0.08, 0.12, 0.20", "0.10, 0.15, 0.25", "0.15, 0.20, 0.30");
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("0.05, 0.10, 0.20", "0.06, 0.11, 0.21", "0.10, 0.15, 0.25");
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.005, 0.02, 0.05");
          values ("0.04, 0.08, 0.16", "0.05, 0.09, 0.17", "0.09, 0.13, 0.21");
        }
      }
    }
  }
}
