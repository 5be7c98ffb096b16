/*
 * Test input of the change report: sg13g2_dfrbp_2 cut down to a clock arc, a reset arc with two states,
 * setup, hold and the clock pulse width. The tests edit copies of its text.
 */
library (emberlib_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (CONSTRAINT_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 1.263, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (TIMING_DELAY_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.0468, 0.6");
  }
  lu_table_template (mpw_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_2) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 1.263, 2.5074");
          values ( \
            "0.16, 0.201, 0.31" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x2) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.1505, -0.03", \
            "0.151, 0.051", \
            "0.205, 0.1" \
          );
        }
        fall_constraint (CONSTRAINT_3x2) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.065, -0.035", \
            "0.121, 0.011", \
            "0.185, 0.085" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x2) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.0425, 0.0915", \
            "-0.012, 0.0335", \
            "-0.0455, 0.0055" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 0.9" \
          );
        }
        rise_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.02, 0.1, 0.3", \
            "0.12, 0.2, 0.36" \
          );
        }
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.3, 0.35, 0.45", \
            "0.55, 0.65, 0.75" \
          );
        }
        fall_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.025, 0.15, 0.27", \
            "0.095, 0.21, 0.31" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.415, 0.515, 0.62", \
            "0.7, 0.8, 0.92" \
          );
        }
        fall_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.034, 0.204, 0.395", \
            "0.122, 0.302, 0.449" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "!CLK";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.41, 0.51, 0.615", \
            "0.695, 0.795, 0.915" \
          );
        }
        fall_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.033, 0.203, 0.394", \
            "0.121, 0.301, 0.448" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.402, 0.502, 0.611", \
            "0.686, 0.786, 0.902" \
          );
        }
        fall_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.032, 0.202, 0.388", \
            "0.118, 0.298, 0.438" \
          );
        }
      }
    }
  }
}
