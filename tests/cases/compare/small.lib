library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.0648, 0.3");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.0648, 0.3");
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_footprint : "xor2";
    cell_leakage_power : 184.8;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.01, 0.02, 0.03", \
            "0.04, 0.05, 0.06", \
            "0.07, 0.08, 0.09" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.005, 0.015, 0.025", \
            "0.035, 0.045, 0.055", \
            "0.065, 0.075, 0.085" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.011, 0.021, 0.031", \
            "0.041, 0.0456, 0.061", \
            "0.071, 0.081, 0.091" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.004, 0.014, 0.024", \
            "0.034, 0.044, 0.054", \
            "0.064, 0.074, 0.084" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.002, 0.012, 0.022", \
            "0.032, 0.042, 0.052", \
            "0.062, 0.072, 0.082" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.001, 0.011, 0.021", \
            "0.031, 0.041, 0.051", \
            "0.061, 0.071, 0.081" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0057;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0057;
    }
  }
  cell (egret_xor2_1) {
    area : 29.0304;
    cell_footprint : "xor2";
    cell_leakage_power : 369.6;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.02, 0.04, 0.06", \
            "0.08, 0.1, 0.12", \
            "0.14, 0.16, 0.18" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.01, 0.03, 0.05", \
            "0.07, 0.09, 0.11", \
            "0.13, 0.15, 0.17" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.022, 0.042, 0.062", \
            "0.082, 0.0912, 0.122", \
            "0.142, 0.162, 0.182" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.008, 0.028, 0.048", \
            "0.068, 0.088, 0.108", \
            "0.128, 0.148, 0.168" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.004, 0.024, 0.044", \
            "0.064, 0.084, 0.104", \
            "0.124, 0.144, 0.164" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.002, 0.022, 0.042", \
            "0.062, 0.082, 0.102", \
            "0.122, 0.142, 0.162" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0114;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0114;
    }
  }
}
