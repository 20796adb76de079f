library (adder) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  cell (egret_fa_1) {
    area : 89.5104;
    cell_leakage_power : 400;
    pin (S) {
      direction : "output";
      function : "A^B^CI";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.11, 0.11", "0.11, 0.11");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.12, 0.12", "0.12, 0.12");
        }
      }
      timing () {
        related_pin : "A";
        when : "B&!CI";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.91, 0.91", "0.91, 0.91");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.92, 0.92", "0.92, 0.92");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.93, 0.93", "0.93, 0.93");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.94, 0.94", "0.94, 0.94");
        }
      }
      timing () {
        related_pin : "CI";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.95, 0.95", "0.95, 0.95");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.96, 0.96", "0.96, 0.96");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.011, 0.011", "0.011, 0.011");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.012, 0.012", "0.012, 0.012");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!CI";
        rise_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.091, 0.091", "0.091, 0.091");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.092, 0.092", "0.092, 0.092");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.093, 0.093", "0.093, 0.093");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.094, 0.094", "0.094, 0.094");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.095, 0.095", "0.095, 0.095");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.096, 0.096", "0.096, 0.096");
        }
      }
    }
    pin (CO) {
      direction : "output";
      function : "(A&B)|(CI&(A|B))";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.81, 0.81", "0.81, 0.81");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.82, 0.82", "0.82, 0.82");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.83, 0.83", "0.83, 0.83");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.84, 0.84", "0.84, 0.84");
        }
      }
      timing () {
        related_pin : "CI";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.21, 0.21", "0.21, 0.21");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.22, 0.22", "0.22, 0.22");
        }
      }
      timing () {
        related_pin : "CI";
        when : "A&!B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.85, 0.85", "0.85, 0.85");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.86, 0.86", "0.86, 0.86");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.081, 0.081", "0.081, 0.081");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.082, 0.082", "0.082, 0.082");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.083, 0.083", "0.083, 0.083");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.084, 0.084", "0.084, 0.084");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.021, 0.021", "0.021, 0.021");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.022, 0.022", "0.022, 0.022");
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "A&!B";
        rise_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.085, 0.085", "0.085, 0.085");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.086, 0.086", "0.086, 0.086");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (CI) {
      direction : "input";
    }
  }
}
