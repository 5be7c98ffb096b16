/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dllrq_1
 * --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run f4aa066de1037ddd: 2883 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q delay index: the kit's points alone (0 rounds of refinement from the index committed before,
 * checked once more, 24 check points; largest miss left -1.66 ps, 0.89 of half the bound, in
 * 1/rise_transition at 2.5074, 0.0085187).
 * GATE_N-Q delay index: the kit's points alone (0 rounds of refinement from the index committed
 * before, checked once more, 24 check points; largest miss left -1.43 ps, 0.93 of half the bound,
 * in 1/fall_transition at 2.5074, 0.0085187).
 * RESET_B-Q delay index: index_2 adds 0.003839, 0.0085187 (0 rounds of refinement from the index
 * committed before, checked once more, 28 check points; largest miss left +6.88 ps, 0.65 of half
 * the bound, in 3/cell_fall at 1.8324, 0.001).
 * RESET_B-Q-release delay index: index_2 adds 0.003839, 0.0085187 (0 rounds of refinement from the
 * index committed before, checked once more, 28 check points; largest miss left +1.17 ps, 0.63 of
 * half the bound, in 1/rise_transition at 1.8324, 0.001).
 * D-hold_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862, 1.8324; index_2
 * adds 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (1 round of refinement from the index
 * committed before, checked once more, 153 check points; 153 of them placed by two trials within
 * half the bound, without their value).
 * D-setup_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862, 1.8324;
 * index_2 adds 0.043746, 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (0 rounds of
 * refinement from the index committed before, checked once more, 178 check points; 178 of them
 * placed by two trials within half the bound, without their value).
 * GATE_N-min_pulse_width constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.67223,
 * 0.84862, 1.8324 (0 rounds of refinement from the index committed before, checked once more, 9
 * check points; 9 of them placed by two trials within half the bound, without their value).
 * RESET_B-min_pulse_width constraint index: index_1 adds 0.079485, 0.12582, 0.18274, 0.25026,
 * 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324 (1 round of refinement from the index
 * committed before, checked once more, 14 check points; 14 of them placed by two trials within half
 * the bound, without their value).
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
 * step below, the recent history failed at 90 of 90 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-hold_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 90 of 90 entries (where one history failed there, the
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
 * lattice step below, the settled history failed at 15 of 15 entries (where one history failed
 * there, the ones not yet tried were not run).
 * RESET_B-recovery_rising rise: the settled history and the recent, searched in the settled history
 * and confirmed in the other at each entry, the smallest lattice point at which all pass. One
 * lattice step below, the recent history failed at 6, the settled history failed at 58 of 64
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
 * at 4 of 63 entries, state 1 of 3 (GATE_N&!D) at 45 of 63 entries, state 2 of 3 (GATE_N&D) at 14
 * of 63 entries (the delay; each transition entry is the largest over the states); per-state tables
 * with when are written too.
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
      value : 5250.51;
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
      capacitance : 0.00265769;
      rise_capacitance : 0.00265769;
      fall_capacitance : 0.00265768;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.1045, -0.077, -0.038, 0, 0.0345, 0.0565, 0.0765, 0.1115, 0.1465, 0.1765", \
            "-0.131, -0.1035, -0.064, -0.0265, 0.008, 0.03, 0.05, 0.085, 0.1195, 0.15", \
            "-0.17, -0.1425, -0.1035, -0.0655, -0.031, -0.009, 0.011, 0.0465, 0.0815, 0.1115", \
            "-0.21, -0.182, -0.143, -0.105, -0.0705, -0.0485, -0.028, 0.008, 0.043, 0.0735", \
            "-0.249, -0.2215, -0.182, -0.144, -0.109, -0.087, -0.0665, -0.03, 0.006, 0.0365", \
            "-0.303, -0.275, -0.2355, -0.1975, -0.162, -0.1395, -0.1185, -0.081, -0.0445, -0.013", \
            "-0.356, -0.328, -0.288, -0.2495, -0.214, -0.191, -0.1695, -0.131, -0.0935, -0.0615", \
            "-0.416, -0.388, -0.3475, -0.308, -0.272, -0.2485, -0.2265, -0.187, -0.148, -0.115", \
            "-0.475, -0.447, -0.4055, -0.366, -0.329, -0.305, -0.283, -0.2425, -0.2025, -0.168" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.133, -0.1165, -0.1085, -0.103, -0.099, -0.097, -0.0955, -0.094, -0.0955, -0.1", \
            "-0.159, -0.1425, -0.134, -0.1285, -0.125, -0.123, -0.1215, -0.12, -0.1215, -0.126", \
            "-0.1965, -0.18, -0.1715, -0.166, -0.162, -0.16, -0.159, -0.1575, -0.159, -0.163", \
            "-0.2335, -0.217, -0.2075, -0.202, -0.198, -0.196, -0.1945, -0.1935, -0.1945, -0.199", \
            "-0.268, -0.2515, -0.2415, -0.235, -0.231, -0.229, -0.2275, -0.226, -0.2275, -0.232", \
            "-0.3135, -0.2965, -0.2855, -0.2785, -0.2735, -0.271, -0.2695, -0.268, -0.2695, -0.274", \
            "-0.3555, -0.338, -0.326, -0.318, -0.3125, -0.31, -0.308, -0.3065, -0.3075, -0.312", \
            "-0.3995, -0.382, -0.3685, -0.3595, -0.353, -0.35, -0.348, -0.3455, -0.3465, -0.3505", \
            "-0.44, -0.4215, -0.4075, -0.397, -0.39, -0.3865, -0.384, -0.381, -0.382, -0.3855" \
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
            "0.432, 0.4205, 0.4035, 0.3625, 0.3225, 0.286, 0.2625, 0.24, 0.2005, 0.1615, 0.1285", \
            "0.491, 0.4795, 0.4625, 0.4205, 0.3805, 0.343, 0.319, 0.2965, 0.2555, 0.2155, 0.1815" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.148, 0.1385, 0.1305, 0.126, 0.1305, 0.143, 0.156, 0.1725, 0.2145, 0.2755, 0.3505", \
            "0.173, 0.1635, 0.1555, 0.1505, 0.1545, 0.1655, 0.1775, 0.1925, 0.2315, 0.288, 0.358", \
            "0.2105, 0.2005, 0.1925, 0.187, 0.1895, 0.1985, 0.209, 0.222, 0.256, 0.307, 0.37", \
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
      capacitance : 0.00306213;
      rise_capacitance : 0.00306208;
      fall_capacitance : 0.00306213;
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
      capacitance : 0.00328544;
      rise_capacitance : 0.00328544;
      fall_capacitance : 0.00321495;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.5074");
          values ( \
            "0.1185, 0.1535, 0.188, 0.224, 0.259, 0.293, 0.3255, 0.3565, 0.3985, 0.438, 0.475, 0.511, 0.549, 0.585, 0.6525" \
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
            "0.1835, 0.1185, 0.0805, 0.045, -0.0015, -0.0435, -0.087, -0.126" \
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
            "0.0665, 0.1325, 0.1715, 0.2085, 0.257, 0.301, 0.346, 0.3865", \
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
            "0.279855, 0.389833, 0.457374, 0.568198, 0.753282, 1.06147, 1.57496", \
            "0.313524, 0.423499, 0.491041, 0.601865, 0.786949, 1.09514, 1.60862", \
            "0.34254, 0.452517, 0.520058, 0.630881, 0.815966, 1.12416, 1.63764", \
            "0.385695, 0.495671, 0.563213, 0.674037, 0.859122, 1.16731, 1.6808", \
            "0.446745, 0.556726, 0.624269, 0.735094, 0.920181, 1.22837, 1.74186", \
            "0.532016, 0.642007, 0.709552, 0.820381, 1.00547, 1.31367, 1.82716", \
            "0.65079, 0.760863, 0.828417, 0.939258, 1.12436, 1.43256, 1.94605" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329003, 0.16173, 0.256221, 0.414192, 0.679652, 1.12242, 1.86044", \
            "0.0329132, 0.161735, 0.256222, 0.414193, 0.679651, 1.12242, 1.86044", \
            "0.0329065, 0.161731, 0.25622, 0.414193, 0.679652, 1.12242, 1.86044", \
            "0.0329175, 0.161735, 0.256221, 0.414193, 0.679652, 1.12242, 1.86044", \
            "0.0329299, 0.16174, 0.256225, 0.414195, 0.679653, 1.12242, 1.86044", \
            "0.032993, 0.161755, 0.256232, 0.414196, 0.679653, 1.12242, 1.86044", \
            "0.033224, 0.161811, 0.25626, 0.414208, 0.679657, 1.12242, 1.86044" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.248658, 0.343701, 0.402367, 0.498783, 0.659899, 0.928237, 1.37535", \
            "0.281534, 0.376578, 0.435244, 0.53166, 0.692777, 0.961114, 1.40823", \
            "0.309535, 0.404576, 0.463243, 0.559659, 0.720776, 0.989113, 1.43623", \
            "0.349803, 0.444851, 0.503519, 0.599936, 0.761054, 1.02939, 1.47651", \
            "0.403535, 0.498593, 0.557264, 0.653683, 0.814803, 1.08314, 1.53026", \
            "0.472989, 0.568069, 0.626747, 0.723172, 0.884295, 1.15264, 1.59975", \
            "0.559103, 0.65429, 0.712984, 0.80942, 0.970552, 1.2389, 1.68602" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259956, 0.132236, 0.209613, 0.33884, 0.555845, 0.91769, 1.5208", \
            "0.0260032, 0.132236, 0.209612, 0.338839, 0.555845, 0.91769, 1.5208", \
            "0.0259984, 0.132237, 0.209613, 0.33884, 0.555845, 0.91769, 1.5208", \
            "0.0260274, 0.132239, 0.209612, 0.338839, 0.555844, 0.91769, 1.5208", \
            "0.0260498, 0.132244, 0.209617, 0.33884, 0.555845, 0.91769, 1.5208", \
            "0.026116, 0.132262, 0.209624, 0.338843, 0.555846, 0.91769, 1.5208", \
            "0.0263624, 0.13231, 0.209646, 0.33885, 0.555847, 0.91769, 1.5208" \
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
            "0.305953, 0.416448, 0.483989, 0.59481, 0.779893, 1.08808, 1.60157", \
            "0.339293, 0.449787, 0.517329, 0.62815, 0.813233, 1.12142, 1.63491", \
            "0.37091, 0.481407, 0.548947, 0.659769, 0.844851, 1.15304, 1.66653", \
            "0.418481, 0.528981, 0.596522, 0.707343, 0.892425, 1.20062, 1.7141", \
            "0.483359, 0.593866, 0.661406, 0.772226, 0.957308, 1.2655, 1.77898", \
            "0.570072, 0.680739, 0.74828, 0.8591, 1.04418, 1.35237, 1.86585", \
            "0.684423, 0.795102, 0.862645, 0.973465, 1.15855, 1.46674, 1.98022" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0335414, 0.161837, 0.25625, 0.414198, 0.679652, 1.12242, 1.86044", \
            "0.0335555, 0.161838, 0.256251, 0.414198, 0.679652, 1.12242, 1.86044", \
            "0.0335542, 0.161835, 0.25625, 0.414198, 0.679652, 1.12242, 1.86044", \
            "0.033558, 0.161838, 0.256252, 0.414198, 0.679652, 1.12242, 1.86044", \
            "0.0335465, 0.161838, 0.25625, 0.414197, 0.679651, 1.12242, 1.86044", \
            "0.0335657, 0.161842, 0.256255, 0.414201, 0.679652, 1.12242, 1.86044", \
            "0.033576, 0.161847, 0.256261, 0.414205, 0.679655, 1.12242, 1.86044" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.236133, 0.331586, 0.390251, 0.486662, 0.647774, 0.916108, 1.36322", \
            "0.269307, 0.364763, 0.423428, 0.519839, 0.680952, 0.949285, 1.3964", \
            "0.301092, 0.396546, 0.455212, 0.551624, 0.712736, 0.981071, 1.42818", \
            "0.353269, 0.448725, 0.507398, 0.603816, 0.764934, 1.03327, 1.48038", \
            "0.427613, 0.523102, 0.581787, 0.678218, 0.839343, 1.10769, 1.5548", \
            "0.529804, 0.625401, 0.68411, 0.780561, 0.941702, 1.21005, 1.65718", \
            "0.667997, 0.7639, 0.822647, 0.91913, 1.0803, 1.34867, 1.79581" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268202, 0.132313, 0.209632, 0.338841, 0.555844, 0.917689, 1.5208", \
            "0.0268028, 0.132315, 0.209634, 0.338842, 0.555845, 0.91769, 1.5208", \
            "0.0268281, 0.132314, 0.209633, 0.338841, 0.555844, 0.917689, 1.5208", \
            "0.0268728, 0.132324, 0.209637, 0.338843, 0.555845, 0.91769, 1.5208", \
            "0.0270268, 0.13235, 0.209645, 0.338844, 0.555847, 0.917691, 1.5208", \
            "0.0273687, 0.132421, 0.209674, 0.338854, 0.555848, 0.917694, 1.5208", \
            "0.0281724, 0.132594, 0.20975, 0.33888, 0.555859, 0.9177, 1.52081" \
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
            "0.093822, 0.11015, 0.132103, 0.193513, 0.254845, 0.351936, 0.512698, 0.780762, 1.2277", \
            "0.127393, 0.143568, 0.165475, 0.227015, 0.288389, 0.38551, 0.546316, 0.81441, 1.26137", \
            "0.16034, 0.176534, 0.198456, 0.260084, 0.321456, 0.418592, 0.579457, 0.847595, 1.29459", \
            "0.211971, 0.230231, 0.253485, 0.315876, 0.376993, 0.47399, 0.634875, 0.903045, 1.35006", \
            "0.281528, 0.30389, 0.330269, 0.395961, 0.457278, 0.554034, 0.714684, 0.982741, 1.4297", \
            "0.370432, 0.398734, 0.430894, 0.503343, 0.564476, 0.660412, 0.82087, 1.08899, 1.53576", \
            "0.479497, 0.515348, 0.556121, 0.6403, 0.700646, 0.795227, 0.954823, 1.2224, 1.66928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263006, 0.0404049, 0.0634619, 0.138504, 0.214809, 0.341205, 0.556411, 0.91825, 1.52136", \
            "0.0263663, 0.0405424, 0.0635472, 0.138455, 0.214724, 0.341115, 0.556416, 0.918252, 1.52136", \
            "0.02752, 0.0412096, 0.0639079, 0.138424, 0.214587, 0.34097, 0.55643, 0.91826, 1.52136", \
            "0.0345128, 0.0472772, 0.0684307, 0.13969, 0.214684, 0.340671, 0.556524, 0.918308, 1.52138", \
            "0.0466145, 0.0593088, 0.0791318, 0.145754, 0.217867, 0.341792, 0.557653, 0.91859, 1.52149", \
            "0.0651601, 0.0794308, 0.0990557, 0.157186, 0.22328, 0.345692, 0.56069, 0.920985, 1.52282", \
            "0.0914342, 0.109042, 0.130878, 0.17614, 0.236301, 0.355033, 0.565982, 0.925114, 1.52633" \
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
            "0.093496, 0.11015, 0.132102, 0.193513, 0.254845, 0.351936, 0.512698, 0.780762, 1.2277", \
            "0.127106, 0.143568, 0.165474, 0.227015, 0.288389, 0.38551, 0.546316, 0.81441, 1.26137", \
            "0.160067, 0.176534, 0.198455, 0.260084, 0.321456, 0.418592, 0.579457, 0.847595, 1.29459", \
            "0.211723, 0.230231, 0.253485, 0.315876, 0.376993, 0.47399, 0.634875, 0.903045, 1.35006", \
            "0.281528, 0.30389, 0.330269, 0.395961, 0.457278, 0.554034, 0.714684, 0.982741, 1.4297", \
            "0.370432, 0.398734, 0.430894, 0.503343, 0.564476, 0.660412, 0.82087, 1.08899, 1.53576", \
            "0.479497, 0.515348, 0.556121, 0.6403, 0.700646, 0.795227, 0.954823, 1.2224, 1.66928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263003, 0.040404, 0.0634615, 0.138504, 0.214809, 0.341205, 0.554859, 0.915533, 1.51858", \
            "0.0263653, 0.0405416, 0.0635468, 0.138455, 0.214724, 0.341115, 0.554819, 0.915531, 1.51857", \
            "0.0275199, 0.041209, 0.0639075, 0.138424, 0.214587, 0.34097, 0.554753, 0.915527, 1.51857", \
            "0.0345126, 0.0472767, 0.0684303, 0.13969, 0.214684, 0.340671, 0.55462, 0.915519, 1.51857", \
            "0.0466141, 0.0593084, 0.0791314, 0.145754, 0.217867, 0.341599, 0.554768, 0.91551, 1.51857", \
            "0.0651597, 0.0794306, 0.0990555, 0.157186, 0.22328, 0.343006, 0.555509, 0.916194, 1.51892", \
            "0.0914339, 0.109042, 0.130878, 0.17614, 0.231987, 0.344243, 0.555605, 0.916698, 1.51968" \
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
            "0.0934955, 0.11015, 0.132103, 0.193513, 0.254845, 0.351936, 0.512698, 0.780762, 1.2277", \
            "0.127105, 0.143568, 0.165475, 0.227015, 0.288389, 0.38551, 0.546316, 0.81441, 1.26137", \
            "0.160067, 0.176534, 0.198456, 0.260084, 0.321456, 0.418592, 0.579457, 0.847595, 1.29459", \
            "0.211723, 0.230231, 0.253485, 0.315876, 0.376993, 0.47399, 0.634875, 0.903045, 1.35006", \
            "0.281527, 0.303889, 0.330269, 0.395961, 0.457278, 0.554034, 0.714684, 0.982741, 1.4297", \
            "0.370432, 0.398734, 0.430894, 0.503343, 0.564476, 0.660412, 0.82087, 1.08899, 1.53576", \
            "0.479497, 0.515348, 0.556121, 0.6403, 0.700646, 0.795227, 0.954823, 1.2224, 1.66928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263006, 0.0404049, 0.0634619, 0.138504, 0.214809, 0.341205, 0.554859, 0.915533, 1.51857", \
            "0.0263663, 0.0405424, 0.0635472, 0.138455, 0.214724, 0.341115, 0.554819, 0.915531, 1.51857", \
            "0.02752, 0.0412096, 0.0639079, 0.138424, 0.214587, 0.34097, 0.554753, 0.915527, 1.51857", \
            "0.0345128, 0.0472772, 0.0684307, 0.13969, 0.214684, 0.340671, 0.55462, 0.915519, 1.51857", \
            "0.0466145, 0.0593088, 0.0791318, 0.145754, 0.217867, 0.341599, 0.554768, 0.91551, 1.51857", \
            "0.0651601, 0.0794308, 0.0990557, 0.157186, 0.223279, 0.343006, 0.555509, 0.916193, 1.51892", \
            "0.0914342, 0.109042, 0.130878, 0.17614, 0.231987, 0.344243, 0.555605, 0.916698, 1.51968" \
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
            "0.093822, 0.109754, 0.130771, 0.189112, 0.247951, 0.344544, 0.505846, 0.774372, 1.22168", \
            "0.127393, 0.143151, 0.164123, 0.222586, 0.281506, 0.378163, 0.539508, 0.808063, 1.25538", \
            "0.16034, 0.176101, 0.19709, 0.255662, 0.314667, 0.411404, 0.572811, 0.841407, 1.28875", \
            "0.211971, 0.229529, 0.251658, 0.311043, 0.370091, 0.466866, 0.628318, 0.896953, 1.34433", \
            "0.281438, 0.302392, 0.327045, 0.388482, 0.448047, 0.545294, 0.706678, 0.975222, 1.42254", \
            "0.369167, 0.395448, 0.424901, 0.49112, 0.551373, 0.648485, 0.810248, 1.07938, 1.52646", \
            "0.475258, 0.508559, 0.545634, 0.622327, 0.685525, 0.78355, 0.945396, 1.21437, 1.6621" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253118, 0.0387204, 0.0606364, 0.132718, 0.210189, 0.339423, 0.556411, 0.91825, 1.52136", \
            "0.0253921, 0.0388484, 0.0607199, 0.13274, 0.210198, 0.339429, 0.556416, 0.918252, 1.52136", \
            "0.0263954, 0.0394678, 0.0610777, 0.13284, 0.210247, 0.339455, 0.55643, 0.91826, 1.52136", \
            "0.0328298, 0.044928, 0.0651495, 0.134459, 0.210952, 0.339674, 0.556524, 0.918308, 1.52138", \
            "0.043967, 0.0555821, 0.0739767, 0.139561, 0.214491, 0.341792, 0.557653, 0.91859, 1.52149", \
            "0.0609876, 0.0735086, 0.0906563, 0.149883, 0.220765, 0.345692, 0.56069, 0.920985, 1.52282", \
            "0.0851586, 0.1005, 0.118709, 0.172014, 0.236301, 0.355033, 0.565982, 0.925114, 1.52633" \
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
            "0.124143, 0.142604, 0.166863, 0.233912, 0.301377, 0.412127, 0.597156, 0.905312, 1.41877", \
            "0.152748, 0.171152, 0.195337, 0.262362, 0.329861, 0.440649, 0.625704, 0.933874, 1.44734", \
            "0.179119, 0.197435, 0.221561, 0.288583, 0.356123, 0.466963, 0.652064, 0.960268, 1.47376", \
            "0.224662, 0.244313, 0.269315, 0.336825, 0.404384, 0.515259, 0.700407, 1.00865, 1.52217", \
            "0.290939, 0.313706, 0.341072, 0.410725, 0.478835, 0.590039, 0.775088, 1.08328, 1.59678", \
            "0.380027, 0.408597, 0.441173, 0.515844, 0.584685, 0.695973, 0.881461, 1.18994, 1.70321", \
            "0.500483, 0.537031, 0.578578, 0.665558, 0.737795, 0.850319, 1.03608, 1.34464, 1.85845" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0320215, 0.0478654, 0.0740514, 0.161542, 0.256133, 0.414156, 0.679636, 1.12241, 1.86044", \
            "0.0319797, 0.0478655, 0.0740714, 0.161547, 0.256133, 0.414156, 0.679636, 1.12241, 1.86044", \
            "0.0322743, 0.0480752, 0.0741958, 0.161572, 0.256137, 0.414155, 0.679634, 1.12241, 1.86043", \
            "0.0368158, 0.0520358, 0.0771165, 0.162557, 0.256422, 0.414198, 0.679636, 1.12241, 1.86043", \
            "0.0461613, 0.0611339, 0.0847964, 0.166992, 0.259253, 0.415633, 0.680192, 1.12241, 1.86042", \
            "0.0625384, 0.0787091, 0.101053, 0.176523, 0.264896, 0.418916, 0.682371, 1.12393, 1.86102", \
            "0.0864173, 0.106328, 0.130484, 0.19935, 0.280489, 0.427848, 0.687215, 1.12728, 1.86335" \
          );
        }
      }
    }
  }
}
