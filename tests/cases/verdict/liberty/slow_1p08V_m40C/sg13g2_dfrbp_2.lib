/*
 * Test input of the verdict tests, written by hand: sg13g2_dfrbp_2 cut down to five timing groups at
 * slow_1p08V_m40C. Every table holds the kit points of the tests' small kit index and one added point.
 */
library (emberlib_slow_1p08V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : -40;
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
            "0.15012, 0.20001, 0.30018" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.01512, 0.12018", \
            "0.03001, 0.10001", \
            "-0.05014, 0.06017" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.08015, -0.02518", \
            "0.15001, 0.05001", \
            "0.21034, 0.10512" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.06011, -0.04017", \
            "0.12001, 0.01001", \
            "0.18013, 0.08016" \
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
            "0.31274, 0.40001, 0.52318", \
            "0.61205, 0.70001, 0.83317" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.02561, 0.10011, 0.30127", \
            "0.11205, 0.20011, 0.35108" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.28012, 0.36011, 0.45023", \
            "0.55107, 0.65011, 0.76034" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.01893, 0.15011, 0.26118", \
            "0.09105, 0.21011, 0.30214" \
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
            "0.4201, 0.5201, 0.63014", \
            "0.71033, 0.81033, 0.93022" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.03512, 0.20512, 0.40118", \
            "0.12534, 0.30534, 0.45527" \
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
            "0.4201, 0.5201, 0.63014", \
            "0.71033, 0.81033, 0.93022" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.03512, 0.20512, 0.40118", \
            "0.12534, 0.30534, 0.45527" \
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
            "0.39552, 0.49552, 0.60119", \
            "0.67541, 0.77541, 0.89018" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.03101, 0.20101, 0.38004", \
            "0.11517, 0.29517, 0.43012" \
          );
        }
      }
    }
  }
}
