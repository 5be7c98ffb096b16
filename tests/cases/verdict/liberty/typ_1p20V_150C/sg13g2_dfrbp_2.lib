/*
 * Test input of the verdict tests, written by hand: sg13g2_dfrbp_2 at typ_1p20V_150C with its CLK to Q arc
 * alone, the only temperature built at this supply.
 */
library (emberlib_typ_1p20V_150C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 150;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.6");
  }
  cell (sg13g2_dfrbp_2) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.6");
          values ( \
            "0.25113, 0.41025", \
            "0.50118, 0.69027" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.6");
          values ( \
            "0.02113, 0.25025", \
            "0.10118, 0.30027" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.6");
          values ( \
            "0.24113, 0.38025", \
            "0.47118, 0.66027" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.6");
          values ( \
            "0.01813, 0.23025", \
            "0.08118, 0.27027" \
          );
        }
      }
    }
  }
}
