/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_lgcp_1
 * --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run 0d41c4d4d51d7d8d: 729 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * CLK-GCLK rise: the plain table holds state 1 of 2 (GATE), the only legal state that gives this
 * edge.
 * CLK-GCLK fall: the plain table holds the slowest state entry by entry: state 1 of 2 (GATE) at 8
 * of 49 entries, state 2 of 2 (!GATE) at 41 of 49 entries, the slowest; all legal states agree
 * within the arc bound.
 * Setup, hold, recovery, removal and pulse width come from a bisection to 0.5 ps. A switching trial
 * passes when its output delay is at most 1.1 times that of its reference (push-out fraction p =
 * 0.1), and a quiet one when its output moves at most 10% of the supply.
 * CLK-min_pulse_width rise: the follow rule, GCLK follows the pulse, reaching within the glitch
 * bound of the far rail, its first edge within 1 + p times its reference delay.
 * GATE-hold_rising fall: the capture rule, GCLK takes the old data on the related edge within 1 + p
 * times its reference delay and keeps it.
 * GATE-setup_rising fall: the quiet rule, GCLK keeps its level, moving at most the glitch bound.
 */
library (emberlib_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    cell_footprint : "lgcp";
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 1799.61;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 1598.22;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 1844.22;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 1633.04;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 1705.14;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 2114.3;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 1902.73;
      related_pg_pin : "VDD";
    }
    statetable ("CLK GATE", "IQ") {
      table : "L L : - : L, \
               L H : - : H, \
               H - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00584591;
      rise_capacitance : 0.00584591;
      fall_capacitance : 0.00578218;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.105388, 0.3507, 0.515517, 0.697456" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.176118, 0.363618, 0.540068, 0.729889" \
          );
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0029356;
      rise_capacitance : 0.00293123;
      fall_capacitance : 0.0029356;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0859375, -0.0515625, -0.0448227, -0.0478032", \
            "-0.252734, -0.190234, -0.175057, -0.17585", \
            "-0.397899, -0.318524, -0.291784, -0.28164", \
            "-0.555985, -0.46786, -0.435808, -0.420663" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0546875, 0.0835937, 0.164534, 0.236339", \
            "-0.198437, -0.0654687, 0.0304719, 0.117277", \
            "-0.29506, -0.183654, -0.0802129, 0.0169043", \
            "-0.376526, -0.29012, -0.191679, -0.0867493" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.147949, 0.0780273, 0.0859195, 0.112371", \
            "0.318262, 0.226777, 0.226544, 0.249558", \
            "0.475561, 0.368451, 0.360406, 0.377795", \
            "0.648973, 0.529676, 0.516631, 0.532145" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0771484, -0.0509766, -0.135473, -0.213185", \
            "0.22793, 0.10168, 0.013121, -0.077404", \
            "0.341634, 0.217259, 0.128387, 0.0322375", \
            "0.451537, 0.324037, 0.234853, 0.135578" \
          );
        }
      }
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK&IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112784, 0.220362, 0.28822, 0.399817, 0.586312, 0.896929, 1.41451", \
            "0.14358, 0.250997, 0.318904, 0.430547, 0.617074, 0.927707, 1.44529", \
            "0.172237, 0.279591, 0.34755, 0.459252, 0.645829, 0.956498, 1.4741", \
            "0.2208, 0.330845, 0.398802, 0.510532, 0.697152, 1.00786, 1.5255", \
            "0.291128, 0.408033, 0.476402, 0.588387, 0.774856, 1.08549, 1.60309", \
            "0.383879, 0.516105, 0.584781, 0.696654, 0.88347, 1.19426, 1.71156", \
            "0.505022, 0.666843, 0.738036, 0.850302, 1.03686, 1.34747, 1.86512" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294078, 0.161805, 0.257417, 0.416478, 0.683221, 1.1279, 1.86907", \
            "0.0294188, 0.161816, 0.257424, 0.416481, 0.683221, 1.1279, 1.86907", \
            "0.0298467, 0.161852, 0.257434, 0.416483, 0.683221, 1.1279, 1.86907", \
            "0.034524, 0.162778, 0.257678, 0.416508, 0.683222, 1.1279, 1.86907", \
            "0.0442604, 0.166745, 0.260197, 0.417823, 0.683745, 1.1279, 1.86907", \
            "0.0621202, 0.1757, 0.265327, 0.420875, 0.685909, 1.12944, 1.86965", \
            "0.0890424, 0.198653, 0.280084, 0.428742, 0.690102, 1.13258, 1.87195" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0904577, 0.182807, 0.243909, 0.340951, 0.498788, 0.762322, 1.20186", \
            "0.125016, 0.217306, 0.278534, 0.375587, 0.533465, 0.797025, 1.23658", \
            "0.158928, 0.251391, 0.312807, 0.409816, 0.567755, 0.831357, 1.27094", \
            "0.212526, 0.308176, 0.370068, 0.466476, 0.624438, 0.888069, 1.32767", \
            "0.286072, 0.38849, 0.4521, 0.547528, 0.70519, 0.968657, 1.40817", \
            "0.380481, 0.497065, 0.562531, 0.65617, 0.813492, 1.07693, 1.51618", \
            "0.496147, 0.639455, 0.705134, 0.796557, 0.952771, 1.2155, 1.655" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241984, 0.130568, 0.211651, 0.337282, 0.545326, 0.897141, 1.48789", \
            "0.0242884, 0.130585, 0.21165, 0.337272, 0.545268, 0.897141, 1.48789", \
            "0.0252391, 0.130677, 0.211669, 0.337256, 0.545145, 0.897141, 1.48789", \
            "0.0314099, 0.132184, 0.212178, 0.337219, 0.544622, 0.89714, 1.48789", \
            "0.0425618, 0.142728, 0.215523, 0.339008, 0.544308, 0.897141, 1.48789", \
            "0.0604969, 0.154241, 0.221875, 0.342014, 0.544583, 0.897865, 1.48826", \
            "0.0867298, 0.175111, 0.233865, 0.34569, 0.544398, 0.898447, 1.4963" \
          );
        }
      }
    }
  }
}
