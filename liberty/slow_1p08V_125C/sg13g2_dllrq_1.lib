/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dllrq_1
 * --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run e1f521b8125795e0: 2601 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q delay index: the kit's points alone (0 rounds of refinement from the index committed before,
 * checked once more, 24 check points; largest miss left -1.70 ps, 0.92 of half the bound, in
 * 1/rise_transition at 2.5074, 0.0085187).
 * GATE_N-Q delay index: the kit's points alone (0 rounds of refinement from the index committed
 * before, checked once more, 24 check points; largest miss left -1.65 ps, 0.89 of half the bound,
 * in 1/rise_transition at 2.5074, 0.0085187).
 * RESET_B-Q delay index: index_2 adds 0.003839, 0.0085187 (0 rounds of refinement from the index
 * committed before, checked once more, 28 check points; largest miss left +7.50 ps, 0.66 of half
 * the bound, in 3/cell_fall at 1.8324, 0.001).
 * RESET_B-Q-release delay index: index_2 adds 0.003839, 0.0085187 (0 rounds of refinement from the
 * index committed before, checked once more, 28 check points; largest miss left +1.15 ps, 0.62 of
 * half the bound, in 1/rise_transition at 1.8324, 0.001).
 * D-hold_rising constraint index: index_1 adds 0.18274, 0.32837, 0.84862, 1.8324; index_2 adds
 * 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (0 rounds of refinement from the index
 * committed before, checked once more, 142 check points; 142 of them placed by two trials within
 * half the bound, without their value).
 * D-setup_rising constraint index: index_1 adds 0.18274, 0.32837, 0.84862, 1.8324; index_2 adds
 * 0.043746, 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (1 round of refinement from the
 * index committed before, checked once more, 150 check points; 150 of them placed by two trials
 * within half the bound, without their value).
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
 * step below, the settled history failed at 88 of 88 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-setup_rising rise: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 88 of 88 entries (where one history failed there, the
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
 * lattice step below, the recent history failed at 3, the settled history failed at 61 of 64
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
 * at 4 of 63 entries, state 1 of 3 (GATE_N&!D) at 50 of 63 entries, state 2 of 3 (GATE_N&D) at 9 of
 * 63 entries (the delay; each transition entry is the largest over the states); per-state tables
 * with when are written too.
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
      capacitance : 0.00265475;
      rise_capacitance : 0.00265475;
      fall_capacitance : 0.00265472;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.105, -0.0765, -0.036, 0.0045, 0.042, 0.0655, 0.087, 0.126, 0.1645, 0.1985", \
            "-0.1725, -0.1445, -0.1035, -0.0635, -0.0265, -0.0025, 0.0195, 0.0585, 0.097, 0.131", \
            "-0.215, -0.1865, -0.1455, -0.1055, -0.068, -0.0445, -0.022, 0.0175, 0.0565, 0.0905", \
            "-0.2565, -0.228, -0.187, -0.147, -0.1095, -0.0855, -0.063, -0.0225, 0.017, 0.0515", \
            "-0.314, -0.2855, -0.244, -0.2035, -0.166, -0.1415, -0.1185, -0.0775, -0.037, -0.002", \
            "-0.3705, -0.342, -0.3, -0.2595, -0.221, -0.1965, -0.173, -0.131, -0.0895, -0.0535", \
            "-0.4335, -0.405, -0.363, -0.3215, -0.2825, -0.2575, -0.2335, -0.1905, -0.1475, -0.1105", \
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
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.1315, 0.119, 0.101, 0.058, 0.016, -0.023, -0.0475, -0.07, -0.1095, -0.1465, -0.178", \
            "0.196, 0.1835, 0.166, 0.1235, 0.082, 0.0435, 0.019, -0.0035, -0.043, -0.081, -0.1125", \
            "0.237, 0.2245, 0.207, 0.1645, 0.123, 0.085, 0.0605, 0.0375, -0.0025, -0.041, -0.0735", \
            "0.2775, 0.2655, 0.248, 0.2055, 0.164, 0.126, 0.1015, 0.0785, 0.0375, -0.0015, -0.0345", \
            "0.334, 0.322, 0.3045, 0.262, 0.2205, 0.182, 0.1575, 0.134, 0.0925, 0.0525, 0.018", \
            "0.39, 0.378, 0.3605, 0.3175, 0.276, 0.2375, 0.2125, 0.189, 0.1465, 0.105, 0.0695", \
            "0.453, 0.441, 0.4235, 0.3805, 0.338, 0.299, 0.2735, 0.2495, 0.206, 0.1635, 0.1265", \
            "0.515, 0.503, 0.4855, 0.442, 0.3995, 0.3595, 0.3335, 0.309, 0.265, 0.221, 0.183" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.148, 0.138, 0.1295, 0.1245, 0.129, 0.1405, 0.153, 0.1685, 0.209, 0.2685, 0.341", \
            "0.213, 0.203, 0.195, 0.189, 0.191, 0.199, 0.2085, 0.2205, 0.253, 0.302, 0.3625", \
            "0.253, 0.243, 0.235, 0.2275, 0.228, 0.234, 0.242, 0.252, 0.2805, 0.3235, 0.3775", \
            "0.291, 0.2815, 0.273, 0.2645, 0.263, 0.2675, 0.274, 0.2825, 0.3075, 0.346, 0.3945", \
            "0.3415, 0.332, 0.323, 0.313, 0.3095, 0.312, 0.3165, 0.3235, 0.3435, 0.3765, 0.419", \
            "0.389, 0.379, 0.3705, 0.3585, 0.3535, 0.3535, 0.3565, 0.362, 0.3785, 0.407, 0.444", \
            "0.439, 0.429, 0.42, 0.407, 0.4, 0.398, 0.3995, 0.403, 0.416, 0.44, 0.473", \
            "0.4855, 0.4755, 0.466, 0.452, 0.443, 0.439, 0.4395, 0.4415, 0.452, 0.472, 0.501" \
          );
        }
      }
    }
    pin (GATE_N) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00305897;
      rise_capacitance : 0.00305892;
      fall_capacitance : 0.00305897;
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
      capacitance : 0.00328328;
      rise_capacitance : 0.00328328;
      fall_capacitance : 0.00320399;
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
            "0.127, 0.0595, 0.019, -0.0195, -0.0705, -0.117, -0.1655, -0.209", \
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
            "-0.0325, 0.0345, 0.0755, 0.115, 0.167, 0.2145, 0.264, 0.3085", \
            "-0.066, 0.0015, 0.042, 0.0815, 0.1335, 0.1805, 0.2295, 0.274", \
            "-0.099, -0.0315, 0.0095, 0.049, 0.1005, 0.1475, 0.1965, 0.2405", \
            "-0.1365, -0.069, -0.0285, 0.011, 0.0625, 0.1095, 0.158, 0.202", \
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
            "0.28165, 0.391629, 0.459663, 0.571358, 0.757918, 1.06858, 1.58619", \
            "0.316251, 0.426229, 0.494264, 0.605958, 0.792518, 1.10318, 1.62079", \
            "0.346576, 0.456554, 0.524588, 0.636282, 0.822842, 1.1335, 1.65111", \
            "0.392324, 0.502301, 0.570335, 0.682029, 0.868591, 1.17925, 1.69686", \
            "0.457612, 0.567593, 0.635628, 0.747324, 0.933886, 1.24455, 1.76216", \
            "0.548734, 0.658721, 0.726758, 0.838457, 1.02502, 1.33569, 1.8533", \
            "0.674882, 0.784929, 0.852973, 0.964683, 1.15126, 1.46193, 1.97955" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322294, 0.162013, 0.25707, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322244, 0.162013, 0.25707, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322335, 0.162011, 0.257071, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322421, 0.162013, 0.257071, 0.415813, 0.682442, 1.12711, 1.86829", \
            "0.0322476, 0.16202, 0.257072, 0.415816, 0.682443, 1.12711, 1.86829", \
            "0.0322995, 0.162029, 0.257077, 0.415816, 0.682443, 1.12711, 1.86829", \
            "0.0324977, 0.16207, 0.257099, 0.415825, 0.682446, 1.12711, 1.86829" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.248849, 0.34237, 0.40007, 0.494902, 0.653377, 0.917318, 1.35711", \
            "0.282777, 0.3763, 0.434, 0.528832, 0.687307, 0.951248, 1.39104", \
            "0.312505, 0.406028, 0.463728, 0.55856, 0.717035, 0.980976, 1.42077", \
            "0.356237, 0.449762, 0.507464, 0.602298, 0.760773, 1.02472, 1.46451", \
            "0.415675, 0.509209, 0.566913, 0.661749, 0.820226, 1.08417, 1.52396", \
            "0.493419, 0.586974, 0.644685, 0.739526, 0.898006, 1.16195, 1.60175", \
            "0.591239, 0.684886, 0.742611, 0.837463, 0.995951, 1.2599, 1.6997" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254584, 0.129667, 0.205469, 0.332056, 0.544617, 0.899048, 1.4898", \
            "0.025472, 0.129667, 0.205472, 0.332056, 0.544616, 0.899048, 1.4898", \
            "0.0254748, 0.129666, 0.205472, 0.332056, 0.544617, 0.899047, 1.4898", \
            "0.0254803, 0.12967, 0.205472, 0.332056, 0.544616, 0.899047, 1.4898", \
            "0.025505, 0.129676, 0.205474, 0.332057, 0.544617, 0.899048, 1.4898", \
            "0.0255641, 0.129689, 0.20548, 0.332058, 0.544617, 0.899047, 1.4898", \
            "0.0257715, 0.129732, 0.2055, 0.332065, 0.544619, 0.899048, 1.4898" \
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
            "0.308974, 0.419425, 0.487458, 0.59915, 0.785709, 1.09637, 1.61398", \
            "0.343203, 0.453654, 0.521687, 0.633379, 0.819938, 1.1306, 1.64821", \
            "0.376181, 0.486633, 0.554666, 0.666357, 0.852917, 1.16358, 1.68118", \
            "0.427092, 0.537548, 0.605581, 0.717273, 0.903832, 1.21449, 1.7321", \
            "0.497438, 0.607901, 0.675934, 0.787625, 0.974183, 1.28484, 1.80245", \
            "0.591763, 0.702438, 0.770471, 0.882161, 1.06872, 1.37938, 1.89698", \
            "0.71542, 0.826108, 0.894143, 1.00583, 1.19239, 1.50305, 2.02066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328683, 0.162112, 0.257096, 0.415818, 0.682442, 1.12711, 1.86829", \
            "0.0328787, 0.162109, 0.257097, 0.415818, 0.682442, 1.12711, 1.86829", \
            "0.0328809, 0.162109, 0.257097, 0.415818, 0.682442, 1.12711, 1.86829", \
            "0.0328823, 0.16211, 0.257097, 0.415818, 0.682442, 1.12711, 1.86829", \
            "0.032875, 0.162111, 0.257095, 0.415818, 0.682442, 1.12711, 1.86829", \
            "0.0328911, 0.162114, 0.257101, 0.415821, 0.682443, 1.12711, 1.86828", \
            "0.032916, 0.162124, 0.257106, 0.415826, 0.682445, 1.12711, 1.86829" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.237764, 0.331675, 0.389375, 0.484202, 0.642672, 0.906609, 1.3464", \
            "0.271879, 0.365791, 0.42349, 0.518317, 0.676787, 0.940724, 1.38052", \
            "0.304984, 0.398896, 0.456596, 0.551424, 0.709895, 0.973833, 1.41362", \
            "0.360396, 0.454303, 0.51201, 0.606843, 0.765317, 1.02926, 1.46905", \
            "0.440625, 0.534561, 0.592278, 0.687124, 0.845606, 1.10955, 1.54935", \
            "0.551505, 0.645536, 0.703277, 0.798142, 0.95664, 1.22059, 1.6604", \
            "0.700987, 0.795293, 0.85307, 0.947967, 1.10649, 1.37046, 1.81028" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262824, 0.129746, 0.205493, 0.332059, 0.544616, 0.899047, 1.4898", \
            "0.0262965, 0.129748, 0.205493, 0.332058, 0.544617, 0.899048, 1.4898", \
            "0.0263076, 0.129748, 0.205493, 0.332058, 0.544617, 0.899048, 1.4898", \
            "0.0263391, 0.129755, 0.205495, 0.332058, 0.544617, 0.899048, 1.4898", \
            "0.0264657, 0.129778, 0.205502, 0.33206, 0.544618, 0.899049, 1.4898", \
            "0.0267792, 0.12984, 0.205529, 0.332069, 0.54462, 0.899051, 1.48981", \
            "0.027518, 0.129993, 0.205593, 0.332091, 0.544628, 0.899057, 1.48981" \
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
            "0.0947038, 0.110856, 0.132506, 0.193074, 0.253581, 0.349087, 0.507186, 0.770847, 1.21047", \
            "0.12919, 0.145196, 0.166804, 0.227504, 0.28805, 0.383582, 0.541722, 0.805411, 1.24505", \
            "0.163315, 0.17932, 0.200944, 0.261743, 0.322292, 0.417839, 0.576039, 0.839772, 1.27944", \
            "0.218383, 0.236323, 0.259182, 0.320634, 0.380951, 0.476374, 0.634603, 0.898373, 1.33807", \
            "0.29405, 0.316118, 0.342083, 0.406908, 0.467442, 0.562594, 0.720595, 0.984256, 1.4239", \
            "0.392178, 0.420566, 0.452509, 0.524466, 0.584921, 0.67926, 0.83706, 1.10076, 1.5402", \
            "0.513778, 0.550546, 0.59176, 0.676944, 0.736749, 0.829671, 0.98658, 1.24974, 1.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258549, 0.0397576, 0.0624485, 0.136224, 0.210889, 0.33453, 0.545163, 0.89959, 1.49034", \
            "0.0259189, 0.039885, 0.0625303, 0.13618, 0.2108, 0.334442, 0.545168, 0.899593, 1.49034", \
            "0.0267761, 0.0403989, 0.0628092, 0.13613, 0.210661, 0.334295, 0.545181, 0.8996, 1.49035", \
            "0.033438, 0.0460466, 0.0669053, 0.137199, 0.210663, 0.333993, 0.545269, 0.899646, 1.49037", \
            "0.0455165, 0.0578787, 0.0774512, 0.143257, 0.213845, 0.334877, 0.54632, 0.8999, 1.49048", \
            "0.0646397, 0.0784106, 0.0977045, 0.155154, 0.219623, 0.338712, 0.549308, 0.90223, 1.49175", \
            "0.0920476, 0.109328, 0.131155, 0.175831, 0.231449, 0.347456, 0.554013, 0.905949, 1.49506" \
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
            "0.0943999, 0.110856, 0.132505, 0.193073, 0.253581, 0.349087, 0.507186, 0.770847, 1.21047", \
            "0.128924, 0.145196, 0.166804, 0.227504, 0.28805, 0.383582, 0.541722, 0.805411, 1.24505", \
            "0.163063, 0.17932, 0.200944, 0.261743, 0.322292, 0.417839, 0.576039, 0.839772, 1.27944", \
            "0.218146, 0.236323, 0.259182, 0.320634, 0.380951, 0.476374, 0.634603, 0.898373, 1.33807", \
            "0.29405, 0.316118, 0.342083, 0.406908, 0.467442, 0.562594, 0.720595, 0.984256, 1.4239", \
            "0.392178, 0.420566, 0.452509, 0.524465, 0.584921, 0.67926, 0.83706, 1.10076, 1.5402", \
            "0.513778, 0.550546, 0.59176, 0.676944, 0.736749, 0.829671, 0.98658, 1.24974, 1.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258548, 0.0397569, 0.062448, 0.136224, 0.210889, 0.33453, 0.543588, 0.89684, 1.48753", \
            "0.0259189, 0.0398845, 0.0625296, 0.13618, 0.2108, 0.334442, 0.543548, 0.896838, 1.48753", \
            "0.026776, 0.0403982, 0.0628087, 0.13613, 0.210661, 0.334295, 0.543483, 0.896834, 1.48753", \
            "0.0334378, 0.046046, 0.0669049, 0.137199, 0.210663, 0.333993, 0.54335, 0.896827, 1.48753", \
            "0.0455161, 0.0578783, 0.0774509, 0.143257, 0.213845, 0.334877, 0.54346, 0.896818, 1.48753", \
            "0.0646393, 0.0784102, 0.0977043, 0.155154, 0.219623, 0.336426, 0.544214, 0.897486, 1.48786", \
            "0.0920473, 0.109327, 0.131155, 0.175831, 0.229443, 0.337897, 0.544352, 0.898029, 1.48864" \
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
            "0.0943993, 0.110856, 0.132506, 0.193074, 0.253581, 0.349087, 0.507186, 0.770847, 1.21047", \
            "0.128923, 0.145196, 0.166804, 0.227504, 0.28805, 0.383582, 0.541722, 0.805411, 1.24505", \
            "0.163063, 0.17932, 0.200944, 0.261743, 0.322292, 0.417839, 0.576039, 0.839771, 1.27944", \
            "0.218145, 0.236323, 0.259182, 0.320634, 0.380951, 0.476374, 0.634603, 0.898373, 1.33807", \
            "0.294049, 0.316118, 0.342083, 0.406908, 0.467442, 0.562594, 0.720595, 0.984256, 1.4239", \
            "0.392178, 0.420566, 0.452509, 0.524466, 0.584921, 0.67926, 0.83706, 1.10076, 1.5402", \
            "0.513778, 0.550546, 0.59176, 0.676944, 0.736749, 0.829671, 0.98658, 1.24974, 1.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258549, 0.0397576, 0.0624485, 0.136224, 0.210888, 0.334529, 0.543588, 0.89684, 1.48753", \
            "0.0259187, 0.039885, 0.0625303, 0.136179, 0.2108, 0.334442, 0.543548, 0.896838, 1.48753", \
            "0.0267761, 0.0403989, 0.0628092, 0.13613, 0.210661, 0.334295, 0.543483, 0.896834, 1.48753", \
            "0.033438, 0.0460466, 0.0669053, 0.137199, 0.210663, 0.333993, 0.543349, 0.896827, 1.48753", \
            "0.0455165, 0.0578787, 0.0774512, 0.143257, 0.213845, 0.334877, 0.54346, 0.896818, 1.48753", \
            "0.0646397, 0.0784106, 0.0977045, 0.155154, 0.219623, 0.336426, 0.544214, 0.897485, 1.48786", \
            "0.0920476, 0.109328, 0.131155, 0.175831, 0.229443, 0.337897, 0.544352, 0.898029, 1.48864" \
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
            "0.0947038, 0.110411, 0.13109, 0.188471, 0.246339, 0.341344, 0.5, 0.764126, 1.20411", \
            "0.12919, 0.144733, 0.165371, 0.222873, 0.280821, 0.375887, 0.534582, 0.798734, 1.23873", \
            "0.163315, 0.178838, 0.199494, 0.257111, 0.315145, 0.410291, 0.569049, 0.833242, 1.27326", \
            "0.218383, 0.235595, 0.257306, 0.315643, 0.373727, 0.468921, 0.627731, 0.891966, 1.33202", \
            "0.294012, 0.314627, 0.338816, 0.399201, 0.457798, 0.553438, 0.712157, 0.976308, 1.41631", \
            "0.391175, 0.417382, 0.446436, 0.511556, 0.570802, 0.6663, 0.825394, 1.09008, 1.52981", \
            "0.510191, 0.54401, 0.580965, 0.656612, 0.718663, 0.81482, 0.973715, 1.23807, 1.67838" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248423, 0.0380049, 0.0595066, 0.130144, 0.206032, 0.332618, 0.545163, 0.89959, 1.49034", \
            "0.0249063, 0.0381201, 0.0595938, 0.130163, 0.20604, 0.332625, 0.545168, 0.899593, 1.49034", \
            "0.0256427, 0.0386034, 0.0598716, 0.130245, 0.206082, 0.332649, 0.545181, 0.8996, 1.49035", \
            "0.0317765, 0.0436683, 0.0635859, 0.131673, 0.206667, 0.332842, 0.545269, 0.899646, 1.49037", \
            "0.0428388, 0.0540957, 0.0721903, 0.136664, 0.210123, 0.334862, 0.54632, 0.8999, 1.49048", \
            "0.0603734, 0.072228, 0.0888323, 0.146844, 0.216312, 0.338712, 0.549308, 0.90223, 1.49175", \
            "0.0854497, 0.0999488, 0.117217, 0.168845, 0.231449, 0.347456, 0.554013, 0.905949, 1.49506" \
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
            "0.124286, 0.142586, 0.166761, 0.234091, 0.302047, 0.413666, 0.60017, 0.910796, 1.42838", \
            "0.154107, 0.172354, 0.196458, 0.263764, 0.331754, 0.443411, 0.629941, 0.94058, 1.45817", \
            "0.181631, 0.199791, 0.223837, 0.29114, 0.359173, 0.470883, 0.657461, 0.968134, 1.48575", \
            "0.230194, 0.249554, 0.274364, 0.342024, 0.410078, 0.52183, 0.70846, 1.01918, 1.53682", \
            "0.302277, 0.324647, 0.351653, 0.42126, 0.489809, 0.601818, 0.788357, 1.09904, 1.61667", \
            "0.399249, 0.427607, 0.459701, 0.533859, 0.602942, 0.715016, 0.901968, 1.21286, 1.73027", \
            "0.526705, 0.563809, 0.605239, 0.691378, 0.763303, 0.876056, 1.06288, 1.37371, 1.89159" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314082, 0.0473092, 0.0736796, 0.161845, 0.256994, 0.415782, 0.682429, 1.1271, 1.86828", \
            "0.0313721, 0.0473032, 0.0737047, 0.16185, 0.256992, 0.415782, 0.682428, 1.1271, 1.86828", \
            "0.0315847, 0.0474613, 0.0737994, 0.161868, 0.256993, 0.415781, 0.682427, 1.1271, 1.86828", \
            "0.0357857, 0.0510407, 0.0763416, 0.162662, 0.257202, 0.415811, 0.682428, 1.1271, 1.86828", \
            "0.0448826, 0.0596774, 0.0835256, 0.166724, 0.25974, 0.417078, 0.682891, 1.1271, 1.86828", \
            "0.0616443, 0.0772242, 0.0993064, 0.175507, 0.264842, 0.420065, 0.684932, 1.12851, 1.86879", \
            "0.086533, 0.105764, 0.12906, 0.197329, 0.278985, 0.427539, 0.688745, 1.13132, 1.87091" \
          );
        }
      }
    }
  }
}
