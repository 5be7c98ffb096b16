/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dllrq_1
 * --corner slow_1p08V_125C --refine production --from-index). Do not edit; characterise again
 * instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run 060215e3b29137ba: 6617 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q delay index: the kit's points alone (0 rounds of refinement from the index committed before,
 * checked once more, 24 check points; largest miss left -1.70 ps, 0.91 of half the bound, in
 * 1/rise_transition at 2.5074, 0.0085187).
 * GATE_N-Q delay index: the kit's points alone (0 rounds of refinement from the index committed
 * before, checked once more, 24 check points; largest miss left -1.66 ps, 0.89 of half the bound,
 * in 1/rise_transition at 2.5074, 0.0085187).
 * RESET_B-Q delay index: index_2 adds 0.003839, 0.0085187 (0 rounds of refinement from the index
 * committed before, checked once more, 28 check points; largest miss left +7.52 ps, 0.66 of half
 * the bound, in 3/cell_fall at 1.8324, 0.001).
 * RESET_B-Q-release delay index: index_2 adds 0.003839, 0.0085187 (0 rounds of refinement from the
 * index committed before, checked once more, 28 check points; largest miss left +1.11 ps, 0.60 of
 * half the bound, in 1/rise_transition at 1.8324, 0.001).
 * D-hold_rising constraint index: index_1 adds 0.18274, 0.32837, 0.84862, 1.8324; index_2 adds
 * 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (0 rounds of refinement from the index
 * committed before, checked once more, 142 check points; 142 of them placed by two trials within
 * half the bound, without their value).
 * D-setup_rising constraint index: index_1 adds 0.18274, 0.32837, 0.84862, 1.8324; index_2 adds
 * 0.043746, 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 (0 rounds of refinement from the index
 * committed before, checked once more, 142 check points; 142 of them placed by two trials within
 * half the bound, without their value).
 * GATE_N-min_pulse_width constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.67223,
 * 0.84862, 1.8324 (0 rounds of refinement from the index committed before, checked once more, 9
 * check points; 9 of them placed by two trials within half the bound, without their value).
 * RESET_B-min_pulse_width constraint index: index_1 adds 0.043746, 0.079485, 0.12582, 0.18274,
 * 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 (0 rounds of
 * refinement from the index committed before, checked once more, 16 check points; 16 of them placed
 * by two trials within half the bound, without their value).
 * RESET_B-recovery_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862;
 * index_2 adds 0.18274, 0.32837, 0.84862, 1.8324 (0 rounds of refinement from the index committed
 * before, checked once more, 112 check points; 112 of them placed by two trials within half the
 * bound, without their value).
 * RESET_B-removal_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862,
 * 1.8324; index_2 adds 0.18274, 0.32837, 0.84862, 1.8324 (0 rounds of refinement from the index
 * committed before, checked once more, 127 check points; 127 of them placed by two trials within
 * half the bound, without their value).
 * Each delay and slew entry is the larger of two histories: settled (the DC point at the pre-edge
 * inputs) and recent (every node as the set-up transient left it 2 ns after its last edge, given as
 * .ic).
 * D-hold_rising fall: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 80 of 80 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-hold_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 80 of 80 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-setup_rising fall: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 80 of 80 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-setup_rising rise: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 80 of 80 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE_N-min_pulse_width fall: the settled history and the recent, searched in the settled history
 * and confirmed in the other at each entry, the smallest lattice point at which all pass. One
 * lattice step below, the settled history failed at 10 of 10 entries (where one history failed
 * there, the ones not yet tried were not run).
 * RESET_B-min_pulse_width fall: the settled history and the recent, searched in the settled history
 * and confirmed in the other at each entry, the smallest lattice point at which all pass. One
 * lattice step below, the settled history failed at 17 of 17 entries (where one history failed
 * there, the ones not yet tried were not run).
 * RESET_B-recovery_rising rise: the settled history and the recent, searched in the settled history
 * and confirmed in the other at each entry, the smallest lattice point at which all pass. One
 * lattice step below, the recent history failed at 1, the settled history failed at 61 of 64
 * entries (where one history failed there, the ones not yet tried were not run).
 * RESET_B-removal_rising rise: the settled history and the recent, searched in the recent history
 * and confirmed in the other at each entry, the smallest lattice point at which all pass. One
 * lattice step below, the recent history failed at 69, the settled history failed at 3 of 72
 * entries (where one history failed there, the ones not yet tried were not run).
 * D-Q rise: the plain table holds state 1 of 1 (!GATE_N&RESET_B), the only legal state.
 * D-Q fall: the plain table holds state 1 of 1 (!GATE_N&RESET_B), the only legal state.
 * GATE_N-Q rise: the plain table holds state 1 of 1 (RESET_B), the only legal state.
 * GATE_N-Q fall: the plain table holds state 1 of 1 (RESET_B), the only legal state.
 * RESET_B-Q fall: the plain table holds the slowest state entry by entry: state 3 of 3 (!GATE_N&D)
 * at 4 of 63 entries, state 2 of 3 (GATE_N&D) at 59 of 63 entries (the delay; each transition entry
 * is the largest over the states); per-state tables with when are written too.
 * RESET_B-Q-release rise: the plain table holds state 1 of 1 (!GATE_N&D), the only legal state.
 * Setup, hold, recovery, removal and pulse width are the smallest passing offset on a lattice of
 * 0.5 ps, found by bisection. A switching trial passes when its output delay is at most 1.1 times
 * that of its reference (push-out fraction p = 0.1), and a quiet one when its output moves at most
 * 10% of the supply.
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
  cell (sg13g2_dllrq_1) {
    area : 29.0304;
    cell_footprint : "dllrq";
    cell_leakage_power : 1802.84;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!D&!GATE_N&!RESET_B&!Q";
      value : 1747.97;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&GATE_N&!RESET_B&!Q";
      value : 1535.98;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&!GATE_N&!RESET_B&!Q";
      value : 1603.57;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&GATE_N&!RESET_B&!Q";
      value : 2008.85;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&!Q";
      value : 1625.64;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&Q";
      value : 1717.86;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&!Q";
      value : 2098.51;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&Q";
      value : 1907.07;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&!GATE_N&RESET_B&!Q";
      value : 1837.62;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&!GATE_N&RESET_B&Q";
      value : 1945.33;
      related_pg_pin : "VDD";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "!GATE_N";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265425;
      rise_capacitance : 0.00265231;
      fall_capacitance : 0.00265425;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.105, -0.0765, -0.036, 0.0045, 0.042, 0.0655, 0.087, 0.126, 0.1645, 0.1985", \
            "-0.173, -0.1445, -0.1035, -0.0635, -0.0265, -0.0025, 0.0195, 0.0585, 0.097, 0.131", \
            "-0.215, -0.1865, -0.1455, -0.1055, -0.068, -0.0445, -0.022, 0.0175, 0.0565, 0.0905", \
            "-0.2565, -0.228, -0.187, -0.147, -0.1095, -0.0855, -0.063, -0.0225, 0.017, 0.0515", \
            "-0.314, -0.2855, -0.244, -0.2035, -0.166, -0.1415, -0.1185, -0.0775, -0.037, -0.002", \
            "-0.3705, -0.342, -0.3, -0.2595, -0.221, -0.1965, -0.173, -0.131, -0.0895, -0.0535", \
            "-0.434, -0.405, -0.363, -0.3215, -0.2825, -0.2575, -0.2335, -0.1905, -0.1475, -0.1105", \
            "-0.496, -0.467, -0.4245, -0.3825, -0.343, -0.317, -0.293, -0.2485, -0.2045, -0.1665" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.132, -0.115, -0.106, -0.099, -0.0935, -0.0905, -0.088, -0.0845, -0.083, -0.0855", \
            "-0.1985, -0.1815, -0.1725, -0.1655, -0.16, -0.157, -0.1545, -0.151, -0.1495, -0.1515", \
            "-0.2385, -0.2215, -0.2115, -0.2045, -0.199, -0.196, -0.1935, -0.19, -0.1885, -0.1905", \
            "-0.277, -0.2595, -0.249, -0.2415, -0.236, -0.2325, -0.23, -0.2265, -0.2255, -0.2275", \
            "-0.3275, -0.3095, -0.298, -0.2895, -0.2835, -0.28, -0.2775, -0.274, -0.273, -0.275", \
            "-0.3745, -0.3565, -0.3435, -0.334, -0.3275, -0.324, -0.321, -0.3175, -0.316, -0.318", \
            "-0.424, -0.4055, -0.3915, -0.381, -0.3735, -0.3695, -0.3665, -0.3625, -0.361, -0.363", \
            "-0.47, -0.451, -0.436, -0.4245, -0.416, -0.4115, -0.408, -0.4035, -0.402, -0.4035" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.1315, 0.119, 0.101, 0.058, 0.016, -0.023, -0.07, -0.1095, -0.1465, -0.178", \
            "0.196, 0.1835, 0.166, 0.1235, 0.082, 0.0435, -0.0035, -0.043, -0.081, -0.1125", \
            "0.237, 0.2245, 0.207, 0.1645, 0.123, 0.085, 0.0375, -0.0025, -0.041, -0.0735", \
            "0.2775, 0.2655, 0.248, 0.2055, 0.164, 0.126, 0.0785, 0.038, -0.0015, -0.0345", \
            "0.334, 0.322, 0.3045, 0.262, 0.2205, 0.182, 0.134, 0.0925, 0.052, 0.018", \
            "0.39, 0.378, 0.3605, 0.3175, 0.276, 0.2375, 0.189, 0.1465, 0.105, 0.0695", \
            "0.453, 0.441, 0.4235, 0.3805, 0.338, 0.299, 0.2495, 0.206, 0.1635, 0.1265", \
            "0.515, 0.503, 0.4855, 0.442, 0.3995, 0.3595, 0.309, 0.265, 0.221, 0.183" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.148, 0.138, 0.1295, 0.1245, 0.129, 0.1405, 0.1685, 0.209, 0.2685, 0.341", \
            "0.213, 0.203, 0.195, 0.189, 0.191, 0.199, 0.2205, 0.2535, 0.302, 0.3625", \
            "0.253, 0.243, 0.235, 0.2275, 0.228, 0.234, 0.252, 0.2805, 0.3235, 0.3775", \
            "0.291, 0.2815, 0.273, 0.2645, 0.263, 0.2675, 0.2825, 0.3075, 0.346, 0.3945", \
            "0.3415, 0.332, 0.323, 0.313, 0.3095, 0.312, 0.3235, 0.3435, 0.3765, 0.419", \
            "0.389, 0.379, 0.3705, 0.3585, 0.3535, 0.3535, 0.362, 0.3785, 0.407, 0.444", \
            "0.439, 0.429, 0.42, 0.407, 0.4, 0.398, 0.403, 0.416, 0.44, 0.473", \
            "0.4855, 0.4755, 0.466, 0.452, 0.443, 0.439, 0.4415, 0.452, 0.472, 0.501" \
          );
        }
      }
    }
    pin (GATE_N) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00305856;
      rise_capacitance : 0.00305618;
      fall_capacitance : 0.00305856;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.1665, 0.1625, 0.208, 0.2675, 0.33, 0.373, 0.415, 0.4965, 0.586, 0.673" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00327844;
      rise_capacitance : 0.00327844;
      fall_capacitance : 0.0032038;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.043746, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.1567, 2.5074");
          values ( \
            "0.12, 0.132, 0.156, 0.192, 0.2305, 0.268, 0.305, 0.341, 0.3755, 0.4215, 0.4655, 0.508, 0.548, 0.5915, 0.6335, 0.673, 0.7105" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 2.5074");
          index_2 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.031, -0.0985, -0.139, -0.178, -0.229, -0.2755, -0.323, -0.3645", \
            "-0.012, -0.079, -0.1195, -0.158, -0.2085, -0.255, -0.3025, -0.345", \
            "0.0155, -0.052, -0.0925, -0.131, -0.182, -0.2285, -0.277, -0.32", \
            "0.042, -0.0255, -0.066, -0.1045, -0.1555, -0.2025, -0.251, -0.295", \
            "0.066, -0.001, -0.0415, -0.0805, -0.1315, -0.1785, -0.227, -0.271", \
            "0.0975, 0.03, -0.0105, -0.0495, -0.1005, -0.147, -0.1955, -0.2395", \
            "0.127, 0.0595, 0.019, -0.02, -0.0705, -0.117, -0.1655, -0.209", \
            "0.1985, 0.131, 0.0905, 0.0515, 0.001, -0.0455, -0.0935, -0.1365" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.0675, 0.1355, 0.177, 0.2175, 0.2705, 0.319, 0.369, 0.414", \
            "0.045, 0.1125, 0.154, 0.194, 0.2465, 0.295, 0.3455, 0.3905", \
            "0.019, 0.0865, 0.1275, 0.167, 0.2195, 0.2675, 0.3175, 0.362", \
            "-0.0075, 0.06, 0.101, 0.1405, 0.1925, 0.2405, 0.29, 0.3345", \
            "-0.033, 0.035, 0.0755, 0.115, 0.167, 0.2145, 0.264, 0.3085", \
            "-0.066, 0.0015, 0.042, 0.0815, 0.1335, 0.1805, 0.2295, 0.274", \
            "-0.099, -0.0315, 0.0095, 0.049, 0.1005, 0.1475, 0.1965, 0.2405", \
            "-0.1365, -0.069, -0.028, 0.011, 0.0625, 0.1095, 0.158, 0.202", \
            "-0.1745, -0.107, -0.0665, -0.0275, 0.0235, 0.0705, 0.119, 0.1625" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.281641, 0.391615, 0.459651, 0.571346, 0.757907, 1.06857, 1.58618", \
            "0.316256, 0.426233, 0.494266, 0.605961, 0.792521, 1.10318, 1.62079", \
            "0.346578, 0.456555, 0.524589, 0.636283, 0.822844, 1.1335, 1.65111", \
            "0.392324, 0.502301, 0.570334, 0.682029, 0.86859, 1.17925, 1.69686", \
            "0.457612, 0.567589, 0.635624, 0.747323, 0.933885, 1.24455, 1.76216", \
            "0.548734, 0.65872, 0.726755, 0.838457, 1.02502, 1.33569, 1.8533", \
            "0.67488, 0.784929, 0.852972, 0.964683, 1.15126, 1.46193, 1.97955" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322146, 0.162009, 0.25707, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322138, 0.162011, 0.25707, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322138, 0.162012, 0.25707, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322274, 0.162012, 0.257071, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322545, 0.162016, 0.257072, 0.415816, 0.682443, 1.12711, 1.86829", \
            "0.0323064, 0.162027, 0.257077, 0.415817, 0.682444, 1.12711, 1.86829", \
            "0.0324871, 0.16207, 0.257099, 0.415825, 0.682446, 1.12711, 1.86829" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.248837, 0.342361, 0.40006, 0.494892, 0.653367, 0.917308, 1.3571", \
            "0.282781, 0.376302, 0.434003, 0.528834, 0.687308, 0.95125, 1.39104", \
            "0.312505, 0.406028, 0.463728, 0.55856, 0.717035, 0.980976, 1.42077", \
            "0.356236, 0.449762, 0.507464, 0.602297, 0.760773, 1.02472, 1.46451", \
            "0.415674, 0.509208, 0.566912, 0.661748, 0.820225, 1.08417, 1.52396", \
            "0.49342, 0.586974, 0.644684, 0.739525, 0.898005, 1.16195, 1.60175", \
            "0.591238, 0.684884, 0.74261, 0.837462, 0.99595, 1.2599, 1.6997" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254743, 0.129665, 0.205472, 0.332056, 0.544617, 0.899048, 1.4898", \
            "0.0254715, 0.129667, 0.20547, 0.332056, 0.544617, 0.899048, 1.4898", \
            "0.0254706, 0.129668, 0.205472, 0.332056, 0.544616, 0.899048, 1.4898", \
            "0.0254754, 0.129669, 0.205473, 0.332056, 0.544617, 0.899047, 1.4898", \
            "0.025511, 0.129672, 0.205475, 0.332058, 0.544618, 0.899048, 1.4898", \
            "0.0255734, 0.129686, 0.20548, 0.332059, 0.544618, 0.899048, 1.4898", \
            "0.025763, 0.129732, 0.2055, 0.332065, 0.544619, 0.899048, 1.4898" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.308969, 0.419419, 0.487453, 0.599145, 0.785704, 1.09637, 1.61397", \
            "0.343204, 0.453655, 0.521689, 0.633381, 0.81994, 1.1306, 1.64821", \
            "0.376182, 0.486635, 0.554667, 0.666359, 0.852918, 1.16358, 1.68119", \
            "0.427092, 0.537548, 0.605582, 0.717273, 0.903832, 1.21449, 1.7321", \
            "0.497438, 0.607902, 0.675934, 0.787625, 0.974183, 1.28484, 1.80245", \
            "0.591764, 0.702437, 0.77047, 0.882161, 1.06872, 1.37938, 1.89698", \
            "0.71542, 0.826107, 0.894143, 1.00583, 1.19239, 1.50305, 2.02066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328742, 0.162112, 0.257095, 0.415818, 0.682442, 1.12711, 1.86829", \
            "0.032867, 0.162111, 0.257096, 0.415817, 0.682442, 1.12711, 1.86829", \
            "0.0328858, 0.162109, 0.257097, 0.415818, 0.682442, 1.12711, 1.86829", \
            "0.0328858, 0.162108, 0.257097, 0.415818, 0.682443, 1.12711, 1.86829", \
            "0.0328825, 0.162109, 0.257095, 0.415817, 0.682443, 1.12711, 1.86829", \
            "0.0328977, 0.162115, 0.2571, 0.415821, 0.682443, 1.12711, 1.86828", \
            "0.0329118, 0.162124, 0.257107, 0.415826, 0.682445, 1.12711, 1.86829" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.237755, 0.331668, 0.389367, 0.484195, 0.642664, 0.906602, 1.34639", \
            "0.271878, 0.365791, 0.423489, 0.518317, 0.676787, 0.940724, 1.38052", \
            "0.304984, 0.398896, 0.456596, 0.551425, 0.709895, 0.973833, 1.41362", \
            "0.360394, 0.454303, 0.51201, 0.606843, 0.765318, 1.02926, 1.46905", \
            "0.440622, 0.534561, 0.592278, 0.687124, 0.845607, 1.10955, 1.54935", \
            "0.551504, 0.645536, 0.703278, 0.798143, 0.95664, 1.22059, 1.6604", \
            "0.700989, 0.795293, 0.85307, 0.947967, 1.10649, 1.37046, 1.81028" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263016, 0.129744, 0.205492, 0.332059, 0.544616, 0.899047, 1.4898", \
            "0.0263056, 0.129747, 0.205491, 0.332058, 0.544617, 0.899047, 1.4898", \
            "0.0262895, 0.129747, 0.205493, 0.332059, 0.544616, 0.899047, 1.4898", \
            "0.0263345, 0.129754, 0.205495, 0.332059, 0.544616, 0.899047, 1.4898", \
            "0.0264846, 0.129778, 0.205501, 0.33206, 0.544618, 0.899049, 1.4898", \
            "0.026797, 0.129839, 0.205527, 0.332068, 0.54462, 0.899051, 1.48981", \
            "0.0275188, 0.129991, 0.205594, 0.332091, 0.544628, 0.899057, 1.48981" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0946978, 0.110851, 0.1325, 0.193068, 0.253576, 0.349081, 0.50718, 0.770841, 1.21046", \
            "0.129191, 0.145196, 0.166804, 0.227504, 0.28805, 0.383582, 0.541722, 0.805411, 1.24505", \
            "0.163314, 0.17932, 0.200944, 0.261743, 0.322292, 0.41784, 0.576039, 0.839772, 1.27944", \
            "0.218384, 0.236323, 0.259182, 0.320634, 0.380951, 0.476374, 0.634603, 0.898373, 1.33807", \
            "0.294047, 0.31612, 0.342083, 0.406908, 0.467442, 0.562594, 0.720595, 0.984256, 1.4239", \
            "0.39218, 0.420567, 0.452508, 0.524466, 0.584922, 0.679261, 0.83706, 1.10076, 1.5402", \
            "0.513779, 0.550548, 0.591761, 0.676946, 0.73675, 0.829672, 0.986581, 1.24974, 1.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258579, 0.039751, 0.0624419, 0.136223, 0.210888, 0.33453, 0.545163, 0.899589, 1.49034", \
            "0.0259291, 0.0398697, 0.0625227, 0.136177, 0.210801, 0.334442, 0.545168, 0.899592, 1.49034", \
            "0.0267815, 0.0403939, 0.0628014, 0.136129, 0.210661, 0.334295, 0.545181, 0.899599, 1.49034", \
            "0.0334375, 0.0460445, 0.0669026, 0.1372, 0.210663, 0.333993, 0.545269, 0.899646, 1.49037", \
            "0.0455031, 0.0578815, 0.0774533, 0.143256, 0.213845, 0.334877, 0.546321, 0.899899, 1.49047", \
            "0.0646428, 0.0784096, 0.0977045, 0.155155, 0.219621, 0.338711, 0.549307, 0.90223, 1.49174", \
            "0.0920474, 0.109327, 0.131154, 0.175831, 0.231449, 0.347456, 0.554013, 0.905948, 1.49506" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "GATE_N&!D";
        sdf_cond : "GATE_N&!D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0943951, 0.11085, 0.132499, 0.193067, 0.253575, 0.34908, 0.507179, 0.77084, 1.21046", \
            "0.128926, 0.145195, 0.166803, 0.227503, 0.288049, 0.38358, 0.541721, 0.80541, 1.24505", \
            "0.163066, 0.17932, 0.200943, 0.261742, 0.322291, 0.417839, 0.576038, 0.83977, 1.27944", \
            "0.218146, 0.236322, 0.259181, 0.320633, 0.38095, 0.476373, 0.634602, 0.898371, 1.33807", \
            "0.294046, 0.316119, 0.342081, 0.406906, 0.46744, 0.562592, 0.720593, 0.984254, 1.42389", \
            "0.392178, 0.420564, 0.452506, 0.524463, 0.584918, 0.679257, 0.837056, 1.10075, 1.5402", \
            "0.513776, 0.550543, 0.591757, 0.67694, 0.736743, 0.829666, 0.986574, 1.24974, 1.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258572, 0.0397497, 0.062441, 0.136223, 0.210888, 0.334529, 0.543587, 0.89684, 1.48753", \
            "0.0259284, 0.0398684, 0.0625218, 0.136177, 0.210801, 0.334441, 0.543547, 0.896838, 1.48753", \
            "0.0267809, 0.0403927, 0.0628005, 0.136128, 0.210661, 0.334295, 0.543483, 0.896834, 1.48753", \
            "0.0334366, 0.0460433, 0.0669017, 0.137199, 0.210663, 0.333993, 0.54335, 0.896827, 1.48753", \
            "0.0455017, 0.05788, 0.0774524, 0.143256, 0.213844, 0.334877, 0.543459, 0.896818, 1.48753", \
            "0.0646406, 0.0784078, 0.0977035, 0.155154, 0.219619, 0.336424, 0.544213, 0.897485, 1.48786", \
            "0.0920439, 0.109324, 0.131153, 0.175828, 0.22944, 0.337895, 0.544352, 0.898028, 1.48864" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "GATE_N&D";
        sdf_cond : "GATE_N&D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0943949, 0.110851, 0.1325, 0.193068, 0.253576, 0.349081, 0.50718, 0.770841, 1.21046", \
            "0.128925, 0.145196, 0.166804, 0.227504, 0.28805, 0.383582, 0.541722, 0.805411, 1.24505", \
            "0.163066, 0.17932, 0.200944, 0.261743, 0.322292, 0.41784, 0.576039, 0.839772, 1.27944", \
            "0.218146, 0.236323, 0.259182, 0.320634, 0.380951, 0.476374, 0.634603, 0.898373, 1.33807", \
            "0.294047, 0.31612, 0.342083, 0.406908, 0.467442, 0.562594, 0.720595, 0.984256, 1.4239", \
            "0.39218, 0.420567, 0.452508, 0.524466, 0.584922, 0.679261, 0.83706, 1.10076, 1.5402", \
            "0.513779, 0.550548, 0.591761, 0.676946, 0.73675, 0.829672, 0.986581, 1.24974, 1.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258579, 0.039751, 0.0624419, 0.136223, 0.210888, 0.33453, 0.543588, 0.89684, 1.48753", \
            "0.0259291, 0.0398697, 0.0625227, 0.136177, 0.210801, 0.334442, 0.543547, 0.896838, 1.48753", \
            "0.0267815, 0.0403939, 0.0628014, 0.136129, 0.210661, 0.334295, 0.543483, 0.896834, 1.48753", \
            "0.0334375, 0.0460445, 0.0669026, 0.1372, 0.210663, 0.333993, 0.54335, 0.896827, 1.48753", \
            "0.0455031, 0.0578815, 0.0774533, 0.143256, 0.213845, 0.334877, 0.54346, 0.896818, 1.48753", \
            "0.0646428, 0.0784096, 0.0977045, 0.155155, 0.219621, 0.336424, 0.544213, 0.897485, 1.48786", \
            "0.0920474, 0.109327, 0.131154, 0.175831, 0.229443, 0.337896, 0.544352, 0.898028, 1.48864" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!GATE_N&D";
        sdf_cond : "!GATE_N&D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0946978, 0.110405, 0.131085, 0.188465, 0.246334, 0.341339, 0.499995, 0.764121, 1.2041", \
            "0.129191, 0.144733, 0.165371, 0.222874, 0.280821, 0.375887, 0.534583, 0.798734, 1.23873", \
            "0.163314, 0.178838, 0.199494, 0.257111, 0.315145, 0.410292, 0.569049, 0.833242, 1.27326", \
            "0.218384, 0.235595, 0.257306, 0.315643, 0.373727, 0.468921, 0.627731, 0.891966, 1.33202", \
            "0.294009, 0.314627, 0.338816, 0.399201, 0.457798, 0.553437, 0.712157, 0.976308, 1.41631", \
            "0.391174, 0.417384, 0.446435, 0.511556, 0.570802, 0.666299, 0.825394, 1.09008, 1.52981", \
            "0.510191, 0.54401, 0.580966, 0.656612, 0.718663, 0.81482, 0.973715, 1.23807, 1.67838" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248526, 0.0380143, 0.0595115, 0.130143, 0.206032, 0.332618, 0.545163, 0.899589, 1.49034", \
            "0.0249225, 0.0381326, 0.0595934, 0.130162, 0.206042, 0.332625, 0.545168, 0.899592, 1.49034", \
            "0.0256591, 0.0386062, 0.0598715, 0.130245, 0.206082, 0.332649, 0.545181, 0.899599, 1.49034", \
            "0.0317737, 0.0436676, 0.0635842, 0.131673, 0.206667, 0.332842, 0.545269, 0.899646, 1.49037", \
            "0.0428441, 0.054093, 0.0721828, 0.136664, 0.210123, 0.334862, 0.546321, 0.899899, 1.49047", \
            "0.0603731, 0.0722312, 0.0888371, 0.146848, 0.216311, 0.338711, 0.549307, 0.90223, 1.49174", \
            "0.0854488, 0.0999484, 0.117217, 0.168845, 0.231449, 0.347456, 0.554013, 0.905948, 1.49506" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.124276, 0.142576, 0.166751, 0.234081, 0.302037, 0.413656, 0.60016, 0.910786, 1.42837", \
            "0.154107, 0.172353, 0.196459, 0.263762, 0.331754, 0.44341, 0.62994, 0.940579, 1.45817", \
            "0.181631, 0.199791, 0.223836, 0.29114, 0.359173, 0.470882, 0.65746, 0.968133, 1.48575", \
            "0.230194, 0.249553, 0.274363, 0.342023, 0.410078, 0.521829, 0.708459, 1.01918, 1.53682", \
            "0.302276, 0.324647, 0.351653, 0.421259, 0.489808, 0.601817, 0.788356, 1.09904, 1.61667", \
            "0.399248, 0.427606, 0.4597, 0.533858, 0.602941, 0.715015, 0.901967, 1.21286, 1.73027", \
            "0.526705, 0.563809, 0.605238, 0.691377, 0.763302, 0.876056, 1.06288, 1.37371, 1.89159" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314107, 0.0472948, 0.0736803, 0.161844, 0.256993, 0.415782, 0.682428, 1.1271, 1.86828", \
            "0.0313671, 0.0473066, 0.0736954, 0.161849, 0.256993, 0.415781, 0.682428, 1.1271, 1.86828", \
            "0.0315799, 0.0474533, 0.0738001, 0.161867, 0.256994, 0.415781, 0.682427, 1.1271, 1.86828", \
            "0.0357948, 0.051038, 0.0763385, 0.162661, 0.257203, 0.41581, 0.682428, 1.1271, 1.86828", \
            "0.0448829, 0.0596783, 0.0835247, 0.166724, 0.25974, 0.417078, 0.682891, 1.1271, 1.86828", \
            "0.0616463, 0.0772205, 0.0993032, 0.175507, 0.264842, 0.420064, 0.684932, 1.12851, 1.86879", \
            "0.086533, 0.105763, 0.12906, 0.197329, 0.278985, 0.427539, 0.688745, 1.13132, 1.87091" \
          );
        }
      }
    }
  }
}
