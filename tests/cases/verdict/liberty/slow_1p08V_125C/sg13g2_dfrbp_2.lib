/*
 * Test input of the verdict tests, written by hand: sg13g2_dfrbp_2 cut down to five timing groups at
 * slow_1p08V_125C, of which D-hold_rising is left out on purpose. Every table holds the kit points of the tests'
 * small kit index and one added point.
 */
library (emberlib_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.6");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (sg13g2_dfrbp_2) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263, 2.5074");
          values ( \
            "0.16017, 0.20102, 0.31023" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.07512, -0.03011", \
            "0.15102, 0.05102", \
            "0.20517, 0.10023" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.06512, -0.03512", \
            "0.12102, 0.01102", \
            "0.18524, 0.08527" \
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
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.30412, 0.40102, 0.51022", \
            "0.60117, 0.70102, 0.82045" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.02403, 0.10122, 0.29318", \
            "0.11642, 0.20122, 0.35531" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.29135, 0.37122, 0.46218", \
            "0.56342, 0.66122, 0.77311" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.02017, 0.15122, 0.27", \
            "0.09524, 0.21122, 0.31007" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.41512, 0.51512, 0.62231", \
            "0.70118, 0.80118, 0.92017" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.03401, 0.20401, 0.39522", \
            "0.12218, 0.30218, 0.44916" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "!CLK";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.41512, 0.51512, 0.62231", \
            "0.70118, 0.80118, 0.92017" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.03401, 0.20401, 0.39522", \
            "0.12218, 0.30218, 0.44916" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.40218, 0.50218, 0.61104", \
            "0.6863, 0.7863, 0.90207" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.03208, 0.20208, 0.38815", \
            "0.11826, 0.29826, 0.43824" \
          );
        }
      }
    }
  }
}
