/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dllrq_1
 * --corner slow_1p08V_150C --refine production --from-index). Do not edit; characterise again
 * instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run e6d03eac1c1d6136: 6981 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q delay index: the kit's points alone (0 rounds of refinement from the index committed before,
 * checked once more, 24 check points; largest miss left -1.65 ps, 0.88 of half the bound, in
 * 1/rise_transition at 2.5074, 0.0085187).
 * GATE_N-Q delay index: the kit's points alone (0 rounds of refinement from the index committed
 * before, checked once more, 24 check points; largest miss left -1.41 ps, 0.91 of half the bound,
 * in 1/fall_transition at 2.5074, 0.0085187).
 * RESET_B-Q delay index: index_2 adds 0.003839, 0.0085187 (0 rounds of refinement from the index
 * committed before, checked once more, 28 check points; largest miss left +6.87 ps, 0.65 of half
 * the bound, in 3/cell_fall at 1.8324, 0.001).
 * RESET_B-Q-release delay index: index_2 adds 0.003839, 0.0085187 (0 rounds of refinement from the
 * index committed before, checked once more, 28 check points; largest miss left +1.05 ps, 0.56 of
 * half the bound, in 1/rise_transition at 1.8324, 0.001).
 * D-hold_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862, 1.8324; index_2
 * adds 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 (0 rounds of refinement from the index committed
 * before, checked once more, 144 check points; 144 of them placed by two trials within half the
 * bound, without their value).
 * D-setup_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862, 1.8324;
 * index_2 adds 0.043746, 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (0 rounds of
 * refinement from the index committed before, checked once more, 178 check points; 178 of them
 * placed by two trials within half the bound, without their value).
 * GATE_N-min_pulse_width constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.67223,
 * 0.84862, 1.8324 (0 rounds of refinement from the index committed before, checked once more, 9
 * check points; 9 of them placed by two trials within half the bound, without their value).
 * RESET_B-min_pulse_width constraint index: index_1 adds 0.079485, 0.12582, 0.18274, 0.25026,
 * 0.32837, 0.41707, 0.67223, 0.84862, 1.5345, 1.8324 (0 rounds of refinement from the index
 * committed before, checked once more, 13 check points; 13 of them placed by two trials within half
 * the bound, without their value).
 * RESET_B-recovery_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862;
 * index_2 adds 0.18274, 0.32837, 0.84862, 1.8324 (0 rounds of refinement from the index committed
 * before, checked once more, 112 check points; 112 of them placed by two trials within half the
 * bound, without their value).
 * RESET_B-removal_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862,
 * 1.8324; index_2 adds 0.18274, 0.32837, 0.84862, 1.8324 (1 round of refinement from the index
 * committed before, checked once more, 120 check points; 120 of them placed by two trials within
 * half the bound, without their value).
 * Each delay and slew entry is the larger of two histories: settled (the DC point at the pre-edge
 * inputs) and recent (every node as the set-up transient left it 2 ns after its last edge, given as
 * .ic).
 * D-hold_rising fall: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 81 of 81 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-hold_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 81 of 81 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-setup_rising fall: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 99 of 99 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-setup_rising rise: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 99 of 99 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE_N-min_pulse_width fall: the settled history and the recent, searched in the settled history
 * and confirmed in the other at each entry, the smallest lattice point at which all pass. One
 * lattice step below, the settled history failed at 9 of 10 entries (where one history failed
 * there, the ones not yet tried were not run).
 * RESET_B-min_pulse_width fall: the settled history and the recent, searched in the settled history
 * and confirmed in the other at each entry, the smallest lattice point at which all pass. One
 * lattice step below, the settled history failed at 14 of 14 entries (where one history failed
 * there, the ones not yet tried were not run).
 * RESET_B-recovery_rising rise: the settled history and the recent, searched in the settled history
 * and confirmed in the other at each entry, the smallest lattice point at which all pass. One
 * lattice step below, the recent history failed at 4, the settled history failed at 58 of 64
 * entries (where one history failed there, the ones not yet tried were not run).
 * RESET_B-removal_rising rise: the settled history and the recent, searched in the recent history
 * and confirmed in the other at each entry, the smallest lattice point at which all pass. One
 * lattice step below, the recent history failed at 65, the settled history failed at 7 of 72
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
library (emberlib_slow_1p08V_150C) {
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
  nom_temperature : 150;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_150C) {
    process : 1;
    temperature : 150;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_150C;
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
    cell_leakage_power : 5708.13;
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
      value : 5761.51;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&GATE_N&!RESET_B&!Q";
      value : 4999.04;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&!GATE_N&!RESET_B&!Q";
      value : 4884.13;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&GATE_N&!RESET_B&!Q";
      value : 6412.86;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&!Q";
      value : 5250.52;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&Q";
      value : 5212.87;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&!Q";
      value : 6664.35;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&Q";
      value : 5896.64;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&!GATE_N&RESET_B&!Q";
      value : 6012.97;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&!GATE_N&RESET_B&Q";
      value : 5986.41;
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
      capacitance : 0.0026573;
      rise_capacitance : 0.00265531;
      fall_capacitance : 0.0026573;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.1045, -0.077, -0.038, 0, 0.0345, 0.0765, 0.1115, 0.1465, 0.1765", \
            "-0.131, -0.1035, -0.064, -0.0265, 0.008, 0.05, 0.085, 0.1195, 0.15", \
            "-0.17, -0.1425, -0.1035, -0.0655, -0.031, 0.011, 0.0465, 0.0815, 0.1115", \
            "-0.21, -0.182, -0.143, -0.105, -0.0705, -0.0285, 0.008, 0.043, 0.0735", \
            "-0.249, -0.2215, -0.182, -0.144, -0.109, -0.0665, -0.03, 0.006, 0.0365", \
            "-0.303, -0.275, -0.2355, -0.1975, -0.162, -0.1185, -0.081, -0.0445, -0.013", \
            "-0.356, -0.328, -0.288, -0.2495, -0.214, -0.1695, -0.131, -0.0935, -0.0615", \
            "-0.416, -0.388, -0.3475, -0.308, -0.272, -0.2265, -0.187, -0.148, -0.115", \
            "-0.475, -0.447, -0.4055, -0.366, -0.329, -0.283, -0.2425, -0.2025, -0.168" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.133, -0.1165, -0.1085, -0.103, -0.099, -0.0955, -0.094, -0.0955, -0.1", \
            "-0.159, -0.1425, -0.134, -0.1285, -0.125, -0.1215, -0.12, -0.1215, -0.126", \
            "-0.1965, -0.18, -0.1715, -0.166, -0.162, -0.159, -0.1575, -0.159, -0.163", \
            "-0.2335, -0.217, -0.2075, -0.202, -0.198, -0.1945, -0.1935, -0.1945, -0.199", \
            "-0.2685, -0.2515, -0.2415, -0.235, -0.231, -0.2275, -0.226, -0.2275, -0.232", \
            "-0.3135, -0.2965, -0.2855, -0.2785, -0.2735, -0.2695, -0.268, -0.2695, -0.274", \
            "-0.3555, -0.338, -0.326, -0.318, -0.3125, -0.308, -0.3065, -0.3075, -0.312", \
            "-0.3995, -0.382, -0.3685, -0.3595, -0.353, -0.348, -0.346, -0.3465, -0.3505", \
            "-0.44, -0.4215, -0.4075, -0.397, -0.39, -0.384, -0.381, -0.382, -0.3855" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.1285, 0.1165, 0.099, 0.058, 0.0185, -0.0175, -0.0405, -0.061, -0.097, -0.1305, -0.1585", \
            "0.1535, 0.1415, 0.1245, 0.0835, 0.044, 0.008, -0.0145, -0.035, -0.071, -0.1045, -0.1325", \
            "0.191, 0.179, 0.162, 0.121, 0.082, 0.0465, 0.024, 0.003, -0.033, -0.067, -0.0955", \
            "0.23, 0.218, 0.201, 0.16, 0.121, 0.0855, 0.063, 0.042, 0.0055, -0.0295, -0.0585", \
            "0.268, 0.256, 0.239, 0.1985, 0.1595, 0.124, 0.101, 0.08, 0.043, 0.0075, -0.0225", \
            "0.3205, 0.309, 0.292, 0.251, 0.212, 0.1765, 0.1535, 0.132, 0.094, 0.0575, 0.0265", \
            "0.373, 0.3615, 0.3445, 0.3035, 0.264, 0.228, 0.205, 0.183, 0.1445, 0.1065, 0.0745", \
            "0.4325, 0.4205, 0.4035, 0.3625, 0.3225, 0.286, 0.2625, 0.2405, 0.2005, 0.1615, 0.1285", \
            "0.491, 0.4795, 0.4625, 0.4205, 0.3805, 0.343, 0.319, 0.2965, 0.2555, 0.2155, 0.1815" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.148, 0.1385, 0.1305, 0.126, 0.1305, 0.143, 0.156, 0.1725, 0.2145, 0.2755, 0.3505", \
            "0.173, 0.1635, 0.1555, 0.1505, 0.1545, 0.1655, 0.1775, 0.1925, 0.2315, 0.288, 0.358", \
            "0.2105, 0.2005, 0.193, 0.187, 0.1895, 0.1985, 0.209, 0.222, 0.256, 0.307, 0.37", \
            "0.247, 0.2375, 0.2295, 0.2225, 0.2235, 0.231, 0.2395, 0.2505, 0.2805, 0.326, 0.383", \
            "0.2815, 0.272, 0.264, 0.256, 0.2555, 0.261, 0.268, 0.278, 0.3045, 0.3455, 0.397", \
            "0.3265, 0.3175, 0.309, 0.2995, 0.297, 0.3005, 0.306, 0.3135, 0.336, 0.3715, 0.417", \
            "0.369, 0.3595, 0.351, 0.3405, 0.336, 0.3375, 0.341, 0.3475, 0.366, 0.397, 0.4375", \
            "0.413, 0.404, 0.395, 0.383, 0.377, 0.376, 0.3785, 0.383, 0.398, 0.425, 0.4605", \
            "0.454, 0.4445, 0.435, 0.422, 0.4145, 0.412, 0.413, 0.416, 0.428, 0.451, 0.483" \
          );
        }
      }
    }
    pin (GATE_N) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00306174;
      rise_capacitance : 0.00305948;
      fall_capacitance : 0.00306174;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.1625, 0.1595, 0.2015, 0.256, 0.3125, 0.352, 0.391, 0.4665, 0.5495, 0.631" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00328072;
      rise_capacitance : 0.00328072;
      fall_capacitance : 0.00321475;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.263, 1.5345, 1.8324, 2.5074");
          values ( \
            "0.1185, 0.1535, 0.188, 0.224, 0.259, 0.293, 0.3255, 0.3565, 0.3985, 0.438, 0.511, 0.549, 0.585, 0.6525" \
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
            "-0.0315, -0.0965, -0.1345, -0.171, -0.2175, -0.26, -0.303, -0.3405", \
            "-0.013, -0.078, -0.116, -0.152, -0.1985, -0.2405, -0.2835, -0.3215", \
            "0.0125, -0.0525, -0.0905, -0.1265, -0.173, -0.2155, -0.259, -0.2975", \
            "0.036, -0.029, -0.067, -0.103, -0.1495, -0.192, -0.236, -0.2755", \
            "0.057, -0.008, -0.046, -0.082, -0.1285, -0.171, -0.215, -0.2545", \
            "0.0845, 0.0195, -0.0185, -0.0545, -0.101, -0.1435, -0.187, -0.227", \
            "0.112, 0.047, 0.009, -0.027, -0.073, -0.1155, -0.159, -0.1985", \
            "0.1835, 0.1185, 0.0805, 0.0445, -0.0015, -0.0435, -0.087, -0.126" \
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
            "0.067, 0.1325, 0.1715, 0.2085, 0.257, 0.301, 0.3465, 0.3865", \
            "0.0455, 0.1105, 0.1495, 0.1865, 0.2345, 0.2785, 0.3235, 0.364", \
            "0.021, 0.086, 0.1245, 0.1615, 0.2095, 0.253, 0.298, 0.338", \
            "-0.003, 0.062, 0.1005, 0.1375, 0.185, 0.2285, 0.273, 0.313", \
            "-0.0255, 0.0395, 0.078, 0.1145, 0.162, 0.2055, 0.25, 0.2895", \
            "-0.0555, 0.0095, 0.0475, 0.084, 0.1315, 0.1745, 0.2185, 0.2585", \
            "-0.0865, -0.0215, 0.017, 0.0535, 0.1005, 0.1435, 0.1875, 0.227", \
            "-0.1225, -0.0575, -0.0195, 0.017, 0.0635, 0.1065, 0.15, 0.1895", \
            "-0.1585, -0.0935, -0.056, -0.02, 0.0265, 0.069, 0.1125, 0.1515" \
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
            "0.279846, 0.38982, 0.457362, 0.568187, 0.753272, 1.06146, 1.57495", \
            "0.313527, 0.423501, 0.491042, 0.601867, 0.786951, 1.09514, 1.60863", \
            "0.342541, 0.452518, 0.520058, 0.630882, 0.815966, 1.12416, 1.63764", \
            "0.385696, 0.495671, 0.563212, 0.674037, 0.859121, 1.16731, 1.6808", \
            "0.446745, 0.556724, 0.624265, 0.735094, 0.92018, 1.22837, 1.74186", \
            "0.532014, 0.642007, 0.709549, 0.820381, 1.00547, 1.31367, 1.82715", \
            "0.65079, 0.760863, 0.828417, 0.939258, 1.12436, 1.43256, 1.94605" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032904, 0.161729, 0.256221, 0.414192, 0.679652, 1.12242, 1.86044", \
            "0.032916, 0.161733, 0.25622, 0.414193, 0.679652, 1.12242, 1.86044", \
            "0.0328987, 0.16173, 0.25622, 0.414193, 0.679652, 1.12242, 1.86044", \
            "0.032923, 0.161736, 0.256222, 0.414193, 0.679652, 1.12242, 1.86044", \
            "0.0329318, 0.161737, 0.256224, 0.414194, 0.679652, 1.12242, 1.86044", \
            "0.0329801, 0.16175, 0.25623, 0.414197, 0.679653, 1.12242, 1.86044", \
            "0.0332242, 0.161811, 0.25626, 0.414208, 0.679657, 1.12242, 1.86044" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.248647, 0.343692, 0.402358, 0.498774, 0.65989, 0.928227, 1.37534", \
            "0.281535, 0.37658, 0.435247, 0.531662, 0.692779, 0.961116, 1.40823", \
            "0.309535, 0.404577, 0.463243, 0.55966, 0.720777, 0.989114, 1.43623", \
            "0.349804, 0.444851, 0.503519, 0.599937, 0.761055, 1.02939, 1.47651", \
            "0.403537, 0.498593, 0.557264, 0.653684, 0.814803, 1.08314, 1.53026", \
            "0.472987, 0.56807, 0.626747, 0.723172, 0.884295, 1.15264, 1.59975", \
            "0.559103, 0.65429, 0.712984, 0.80942, 0.970552, 1.2389, 1.68602" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260081, 0.132236, 0.209613, 0.338839, 0.555845, 0.91769, 1.5208", \
            "0.026006, 0.132235, 0.209611, 0.33884, 0.555845, 0.91769, 1.5208", \
            "0.0260092, 0.132236, 0.209613, 0.33884, 0.555845, 0.91769, 1.5208", \
            "0.0260252, 0.132239, 0.209614, 0.33884, 0.555845, 0.91769, 1.5208", \
            "0.0260616, 0.132246, 0.209618, 0.338841, 0.555846, 0.91769, 1.5208", \
            "0.0261162, 0.13226, 0.209623, 0.338843, 0.555846, 0.91769, 1.5208", \
            "0.026359, 0.13231, 0.209646, 0.33885, 0.555847, 0.91769, 1.5208" \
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
            "0.305949, 0.416444, 0.483984, 0.594806, 0.779889, 1.08808, 1.60156", \
            "0.339293, 0.449789, 0.51733, 0.628151, 0.813234, 1.12142, 1.63491", \
            "0.370911, 0.481408, 0.548948, 0.65977, 0.844852, 1.15304, 1.66653", \
            "0.418481, 0.528982, 0.596521, 0.707343, 0.892425, 1.20062, 1.7141", \
            "0.48336, 0.593866, 0.661406, 0.772226, 0.957308, 1.2655, 1.77898", \
            "0.570072, 0.680739, 0.74828, 0.8591, 1.04418, 1.35237, 1.86585", \
            "0.684422, 0.795102, 0.862645, 0.973466, 1.15855, 1.46674, 1.98022" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0335481, 0.161834, 0.25625, 0.414197, 0.679652, 1.12242, 1.86044", \
            "0.0335556, 0.161837, 0.256251, 0.414198, 0.679651, 1.12242, 1.86044", \
            "0.0335463, 0.161836, 0.256251, 0.414197, 0.679651, 1.12242, 1.86044", \
            "0.0335593, 0.161838, 0.256251, 0.414198, 0.679652, 1.12242, 1.86044", \
            "0.033557, 0.161838, 0.25625, 0.414197, 0.679652, 1.12242, 1.86044", \
            "0.0335692, 0.161842, 0.256256, 0.414201, 0.679652, 1.12242, 1.86044", \
            "0.0335867, 0.16185, 0.256263, 0.414205, 0.679655, 1.12242, 1.86044" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.236124, 0.33158, 0.390245, 0.486656, 0.647768, 0.916102, 1.36321", \
            "0.269308, 0.364763, 0.423428, 0.519839, 0.680952, 0.949286, 1.3964", \
            "0.30109, 0.396545, 0.455211, 0.551624, 0.712737, 0.981071, 1.42818", \
            "0.353272, 0.448725, 0.507398, 0.603816, 0.764934, 1.03327, 1.48038", \
            "0.427611, 0.523102, 0.581787, 0.678218, 0.839343, 1.10769, 1.5548", \
            "0.529804, 0.625401, 0.68411, 0.780561, 0.941702, 1.21005, 1.65718", \
            "0.667996, 0.763901, 0.822647, 0.91913, 1.0803, 1.34867, 1.79581" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268055, 0.132312, 0.209634, 0.338842, 0.555845, 0.917689, 1.5208", \
            "0.0268245, 0.132315, 0.209634, 0.338842, 0.555845, 0.91769, 1.5208", \
            "0.0268191, 0.132315, 0.209634, 0.338842, 0.555845, 0.917689, 1.5208", \
            "0.0268855, 0.132325, 0.209637, 0.338843, 0.555845, 0.91769, 1.5208", \
            "0.0270123, 0.132349, 0.209646, 0.338844, 0.555847, 0.917691, 1.5208", \
            "0.0273738, 0.132422, 0.209675, 0.338854, 0.555849, 0.917694, 1.5208", \
            "0.0281767, 0.132591, 0.209749, 0.338879, 0.555858, 0.9177, 1.52081" \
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
            "0.0938178, 0.110145, 0.132097, 0.193509, 0.254841, 0.351932, 0.512693, 0.780757, 1.2277", \
            "0.127392, 0.143568, 0.165475, 0.227016, 0.288389, 0.385509, 0.546316, 0.81441, 1.26137", \
            "0.16034, 0.176535, 0.198456, 0.260083, 0.321456, 0.418592, 0.579457, 0.847595, 1.29459", \
            "0.211971, 0.230231, 0.253485, 0.315876, 0.376993, 0.47399, 0.634875, 0.903045, 1.35006", \
            "0.281528, 0.303889, 0.330269, 0.395961, 0.457278, 0.554034, 0.714684, 0.982741, 1.4297", \
            "0.370431, 0.398734, 0.430895, 0.503343, 0.564477, 0.660412, 0.82087, 1.08899, 1.53576", \
            "0.479498, 0.515349, 0.556122, 0.640301, 0.700647, 0.795228, 0.954824, 1.2224, 1.66928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263049, 0.0403959, 0.0634597, 0.138501, 0.214811, 0.341203, 0.556412, 0.91825, 1.52136", \
            "0.026373, 0.0405397, 0.0635519, 0.138459, 0.214723, 0.341116, 0.556416, 0.918252, 1.52136", \
            "0.0275241, 0.0412028, 0.0639007, 0.138422, 0.214586, 0.340969, 0.55643, 0.918259, 1.52136", \
            "0.0345112, 0.0472761, 0.0684313, 0.13969, 0.214684, 0.340672, 0.556524, 0.918307, 1.52138", \
            "0.0466107, 0.0593114, 0.0791367, 0.145755, 0.217866, 0.341792, 0.557653, 0.918589, 1.52149", \
            "0.0651572, 0.079431, 0.0990499, 0.157186, 0.223279, 0.34569, 0.560689, 0.920984, 1.52282", \
            "0.091434, 0.109042, 0.130877, 0.17614, 0.236301, 0.355033, 0.565982, 0.925113, 1.52633" \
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
            "0.0934905, 0.110145, 0.132096, 0.193508, 0.254839, 0.35193, 0.512692, 0.780756, 1.2277", \
            "0.127107, 0.143567, 0.165474, 0.227015, 0.288388, 0.385508, 0.546315, 0.814408, 1.26137", \
            "0.160067, 0.176534, 0.198455, 0.260082, 0.321455, 0.418591, 0.579456, 0.847594, 1.29458", \
            "0.211722, 0.23023, 0.253484, 0.315875, 0.376992, 0.473988, 0.634873, 0.903044, 1.35006", \
            "0.281528, 0.303887, 0.330267, 0.395959, 0.457275, 0.554031, 0.714681, 0.982738, 1.4297", \
            "0.370429, 0.398731, 0.430892, 0.503339, 0.564472, 0.660408, 0.820866, 1.08898, 1.53575", \
            "0.479493, 0.515344, 0.556116, 0.640294, 0.700639, 0.79522, 0.954816, 1.2224, 1.66927" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263041, 0.0403946, 0.0634589, 0.1385, 0.214811, 0.341203, 0.554859, 0.915534, 1.51858", \
            "0.0263723, 0.0405384, 0.0635511, 0.138459, 0.214723, 0.341116, 0.554818, 0.915531, 1.51858", \
            "0.0275234, 0.0412016, 0.0638999, 0.138421, 0.214586, 0.340969, 0.554754, 0.915527, 1.51857", \
            "0.0345102, 0.047275, 0.0684305, 0.13969, 0.214683, 0.340671, 0.55462, 0.915519, 1.51857", \
            "0.0466091, 0.0593099, 0.0791358, 0.145754, 0.217865, 0.341598, 0.554768, 0.91551, 1.51857", \
            "0.0651547, 0.0794292, 0.0990489, 0.157184, 0.223276, 0.343005, 0.555508, 0.916193, 1.51892", \
            "0.0914304, 0.109039, 0.130876, 0.176137, 0.231983, 0.344241, 0.555604, 0.916697, 1.51968" \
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
            "0.0934904, 0.110145, 0.132097, 0.193509, 0.254841, 0.351932, 0.512693, 0.780757, 1.2277", \
            "0.127107, 0.143568, 0.165475, 0.227016, 0.288389, 0.385509, 0.546316, 0.81441, 1.26137", \
            "0.160067, 0.176535, 0.198456, 0.260083, 0.321456, 0.418592, 0.579457, 0.847595, 1.29459", \
            "0.211723, 0.230231, 0.253485, 0.315876, 0.376993, 0.47399, 0.634875, 0.903045, 1.35006", \
            "0.281528, 0.303889, 0.330269, 0.395961, 0.457278, 0.554034, 0.714684, 0.982741, 1.4297", \
            "0.370431, 0.398734, 0.430895, 0.503343, 0.564477, 0.660412, 0.82087, 1.08899, 1.53576", \
            "0.479498, 0.515349, 0.556122, 0.640301, 0.700647, 0.795228, 0.954824, 1.2224, 1.66928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263049, 0.0403959, 0.0634597, 0.138501, 0.214811, 0.341203, 0.554859, 0.915534, 1.51857", \
            "0.026373, 0.0405397, 0.0635519, 0.138459, 0.214723, 0.341116, 0.554818, 0.915531, 1.51857", \
            "0.0275241, 0.0412028, 0.0639007, 0.138422, 0.214586, 0.340969, 0.554754, 0.915527, 1.51857", \
            "0.0345112, 0.0472761, 0.0684313, 0.13969, 0.214684, 0.340672, 0.55462, 0.915519, 1.51857", \
            "0.0466107, 0.0593114, 0.0791367, 0.145755, 0.217866, 0.341599, 0.554768, 0.91551, 1.51857", \
            "0.0651572, 0.079431, 0.0990499, 0.157186, 0.223279, 0.343006, 0.555509, 0.916193, 1.51892", \
            "0.091434, 0.109042, 0.130877, 0.17614, 0.231987, 0.344242, 0.555604, 0.916697, 1.51968" \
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
            "0.0938178, 0.109749, 0.130766, 0.189107, 0.247946, 0.34454, 0.505841, 0.774368, 1.22167", \
            "0.127392, 0.143151, 0.164123, 0.222586, 0.281506, 0.378164, 0.539509, 0.808063, 1.25538", \
            "0.16034, 0.176101, 0.19709, 0.255662, 0.314667, 0.411405, 0.572812, 0.841408, 1.28876", \
            "0.211971, 0.229529, 0.251658, 0.311044, 0.370091, 0.466866, 0.628318, 0.896953, 1.34433", \
            "0.281439, 0.302392, 0.327045, 0.388481, 0.448047, 0.545294, 0.706678, 0.975222, 1.42254", \
            "0.369166, 0.395445, 0.424902, 0.49112, 0.551373, 0.648485, 0.810248, 1.07938, 1.52646", \
            "0.475259, 0.50856, 0.545634, 0.622327, 0.685526, 0.78355, 0.945396, 1.21437, 1.6621" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253128, 0.0387195, 0.0606352, 0.132718, 0.210189, 0.339423, 0.556412, 0.91825, 1.52136", \
            "0.0253997, 0.0388525, 0.0607185, 0.132738, 0.210199, 0.339429, 0.556416, 0.918252, 1.52136", \
            "0.0263998, 0.0394656, 0.0610776, 0.13284, 0.210247, 0.339455, 0.55643, 0.918259, 1.52136", \
            "0.0328335, 0.0449282, 0.0651514, 0.134458, 0.210952, 0.339674, 0.556524, 0.918307, 1.52138", \
            "0.0439586, 0.0555747, 0.0739855, 0.13956, 0.214491, 0.341792, 0.557653, 0.918589, 1.52149", \
            "0.0609975, 0.0735126, 0.0906541, 0.149882, 0.220762, 0.34569, 0.560689, 0.920984, 1.52282", \
            "0.085158, 0.100501, 0.118709, 0.172014, 0.236301, 0.355033, 0.565982, 0.925113, 1.52633" \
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
            "0.124134, 0.142596, 0.166854, 0.233905, 0.301367, 0.412118, 0.597147, 0.905302, 1.41876", \
            "0.152747, 0.171152, 0.195336, 0.262362, 0.32986, 0.440648, 0.625703, 0.933873, 1.44734", \
            "0.179117, 0.197434, 0.22156, 0.288582, 0.356122, 0.466962, 0.652063, 0.960267, 1.47376", \
            "0.224662, 0.244312, 0.269315, 0.336824, 0.404383, 0.515258, 0.700407, 1.00865, 1.52217", \
            "0.290938, 0.313705, 0.341071, 0.410724, 0.478834, 0.590038, 0.775087, 1.08328, 1.59678", \
            "0.380026, 0.408596, 0.441173, 0.515843, 0.584685, 0.695973, 0.881461, 1.18994, 1.70321", \
            "0.500483, 0.537031, 0.578578, 0.665558, 0.737795, 0.850319, 1.03608, 1.34464, 1.85845" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319949, 0.0478669, 0.074041, 0.161539, 0.256132, 0.414156, 0.679636, 1.12241, 1.86043", \
            "0.0319706, 0.0478531, 0.0740697, 0.161546, 0.256131, 0.414156, 0.679636, 1.12241, 1.86044", \
            "0.0322705, 0.0480686, 0.0741971, 0.161572, 0.256137, 0.414155, 0.679635, 1.12241, 1.86043", \
            "0.0368149, 0.0520367, 0.0771156, 0.162559, 0.256421, 0.414199, 0.679636, 1.1224, 1.86043", \
            "0.0461607, 0.061135, 0.0847965, 0.166992, 0.259253, 0.415633, 0.680191, 1.12241, 1.86042", \
            "0.0625397, 0.0787118, 0.101057, 0.176523, 0.264896, 0.418917, 0.682371, 1.12393, 1.86102", \
            "0.0864173, 0.106328, 0.130484, 0.19935, 0.280489, 0.427848, 0.687215, 1.12728, 1.86335" \
          );
        }
      }
    }
  }
}
