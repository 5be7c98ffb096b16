/*
 * Test input of the verdict tests, written by hand: sg13g2_dfrbp_2 cut down to five timing groups at
 * slow_1p08V_150C. Every table holds the kit points of the tests' small kit index and one added point, whose
 * values would give another verdict if they were compared.
 */
library (emberlib_slow_1p08V_150C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 150;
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
            "0.16521, 0.20203, 0.31527" \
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
            "0.02015, 0.12517", \
            "0.03203, 0.10203", \
            "-0.04512, 0.06519" \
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
            "0.07203, -0.03502", \
            "0.15203, 0.05203", \
            "0.20018, 0.09517" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.07018, -0.03004", \
            "0.12203, 0.01203", \
            "0.19031, 0.09035" \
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
            "0.30863, 0.49913, 0.51567", \
            "0.60534, 0.79913, 0.82611" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.02482, 0.10233, 0.29702", \
            "0.11987, 0.20233, 0.36024" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.29688, 0.38233, 0.46891", \
            "0.57025, 0.67233, 0.78102" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.02066, 0.15233, 0.27051", \
            "0.09813, 0.21233, 0.31472" \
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
            "0.41026, 0.51026, 0.62045", \
            "0.69507, 0.79507, 0.91235" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.03356, 0.20356, 0.39526", \
            "0.12113, 0.30113, 0.44618" \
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
            "0.40826, 0.50826, 0.61845", \
            "0.69307, 0.79307, 0.91035" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.03305, 0.20305, 0.39017", \
            "0.11905, 0.29905, 0.44302" \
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
            "0.41026, 0.51026, 0.62045", \
            "0.69507, 0.79507, 0.91235" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.0468, 0.6");
          values ( \
            "0.03356, 0.20356, 0.39526", \
            "0.12113, 0.30113, 0.44618" \
          );
        }
      }
    }
  }
}
