/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_lgcp_1
 * --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run 186ce54c3896fc72: 2416 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * CLK-GCLK delay index: index_2 adds 0.003839, 0.0085187, 0.015039 (0 rounds of refinement from the
 * index committed before, checked once more, 30 check points; largest miss left +6.65 ps, 0.65 of
 * half the bound, in 2/cell_fall at 1.8324, 0.001).
 * CLK-min_pulse_width constraint index: index_1 adds 0.079485, 0.12582, 0.18274, 0.25026, 0.32837,
 * 0.67223, 0.84862, 1.0455, 1.5345, 1.8324 (0 rounds of refinement from the index committed before,
 * checked once more, 13 check points; 13 of them placed by two trials within half the bound,
 * without their value).
 * GATE-hold_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.67223, 0.84862,
 * 1.5345, 1.8324; index_2 adds 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 (0 rounds of refinement
 * from the index committed before, checked once more, 178 check points; 178 of them placed by two
 * trials within half the bound, without their value).
 * GATE-setup_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.67223, 0.84862,
 * 1.8324; index_2 adds 0.079485, 0.12582, 0.18274, 0.32837, 0.84862, 1.8324 (0 rounds of refinement
 * from the index committed before, checked once more, 180 check points; 180 of them placed by two
 * trials within half the bound, without their value).
 * Each delay and slew entry is the larger of two histories: settled (the DC point at the pre-edge
 * inputs) and recent (every node as the set-up transient left it 2 ns after its last edge, given as
 * .ic).
 * CLK-min_pulse_width fall: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 14 of 14 entries (where one history failed there, the
 * ones not yet tried were not run).
 * CLK-min_pulse_width rise: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 14 of 14 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE-hold_rising fall: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 99 of 99 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE-hold_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 99 of 99 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE-setup_rising fall: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 14, the settled history failed at 85 of 100 entries
 * (where one history failed there, the ones not yet tried were not run).
 * GATE-setup_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 36, the settled history failed at 64 of 100 entries
 * (where one history failed there, the ones not yet tried were not run).
 * CLK-GCLK rise: the plain table holds state 1 of 2 (GATE), the only legal state that gives this
 * edge.
 * CLK-GCLK fall: the plain table holds the slowest state entry by entry: state 1 of 2 (GATE) at 34
 * of 70 entries, state 2 of 2 (!GATE) at 36 of 70 entries (the delay; each transition entry is the
 * largest over the states); per-state tables with when are written too.
 * Setup, hold, recovery, removal and pulse width are the smallest passing offset on a lattice of
 * 0.5 ps, found by bisection. A switching trial passes when its output delay is at most 1.1 times
 * that of its reference (push-out fraction p = 0.1), and a quiet one when its output moves at most
 * 10% of the supply.
 * CLK-min_pulse_width rise: the follow rule, GCLK follows the pulse, reaching within the glitch
 * bound of the far rail, its first edge within 1 + p times its reference delay.
 * GATE-hold_rising fall: the capture rule, GCLK takes the old data on the related edge within 1 + p
 * times its reference delay and keeps it.
 * GATE-setup_rising fall: the quiet rule, GCLK keeps its level, moving at most the glitch bound.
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
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    cell_footprint : "lgcp";
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 5661.96;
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
      value : 4916.55;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 6035.91;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 5032.49;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 5237.17;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 6637.53;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 6112.13;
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
      capacitance : 0.00585773;
      rise_capacitance : 0.00585773;
      fall_capacitance : 0.00579547;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.5074");
          values ( \
            "0.106, 0.141, 0.1705, 0.2045, 0.2385, 0.2715, 0.333, 0.373, 0.4115, 0.449, 0.4875, 0.5325, 0.578, 0.669" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.5074");
          values ( \
            "0.1815, 0.1815, 0.199, 0.2275, 0.259, 0.291, 0.3535, 0.396, 0.4375, 0.479, 0.5195, 0.565, 0.6095, 0.6965" \
          );
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294598;
      rise_capacitance : 0.00294598;
      fall_capacitance : 0.00294146;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.5345, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.085, -0.069, -0.061, -0.0555, -0.052, -0.0485, -0.0475, -0.049, -0.0535", \
            "-0.108, -0.092, -0.0835, -0.078, -0.074, -0.071, -0.0695, -0.071, -0.0755", \
            "-0.1455, -0.129, -0.118, -0.11, -0.105, -0.1005, -0.099, -0.1005, -0.1045", \
            "-0.1935, -0.175, -0.1605, -0.15, -0.143, -0.1365, -0.134, -0.1345, -0.138", \
            "-0.2425, -0.2225, -0.2055, -0.193, -0.1835, -0.1745, -0.17, -0.169, -0.1725", \
            "-0.2765, -0.256, -0.2375, -0.2235, -0.2125, -0.202, -0.196, -0.194, -0.196", \
            "-0.3105, -0.2895, -0.27, -0.2545, -0.2425, -0.231, -0.2235, -0.2205, -0.221", \
            "-0.378, -0.356, -0.3345, -0.3175, -0.304, -0.2905, -0.2815, -0.2765, -0.2755", \
            "-0.416, -0.3935, -0.3715, -0.3535, -0.3395, -0.3255, -0.316, -0.31, -0.3085", \
            "-0.454, -0.4315, -0.4085, -0.39, -0.3755, -0.3605, -0.351, -0.3445, -0.3425", \
            "-0.5295, -0.5065, -0.483, -0.4635, -0.4485, -0.4325, -0.422, -0.4155, -0.4135" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.5345, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.052, -0.026, 0.0115, 0.048, 0.081, 0.1205, 0.155, 0.189, 0.219", \
            "-0.075, -0.0485, -0.0115, 0.0245, 0.0575, 0.098, 0.133, 0.1675, 0.198", \
            "-0.108, -0.083, -0.0455, -0.0095, 0.0245, 0.067, 0.104, 0.1405, 0.1725", \
            "-0.146, -0.1255, -0.087, -0.0495, -0.014, 0.0305, 0.07, 0.109, 0.144", \
            "-0.1815, -0.163, -0.1285, -0.09, -0.053, -0.0065, 0.035, 0.0765, 0.1135", \
            "-0.2045, -0.1865, -0.1565, -0.1175, -0.08, -0.0325, 0.0105, 0.0535, 0.0925", \
            "-0.226, -0.2085, -0.1825, -0.144, -0.106, -0.0575, -0.0135, 0.031, 0.071", \
            "-0.264, -0.2485, -0.225, -0.194, -0.156, -0.106, -0.0605, -0.014, 0.0295", \
            "-0.2835, -0.269, -0.2475, -0.22, -0.182, -0.132, -0.086, -0.0385, 0.0065", \
            "-0.302, -0.2885, -0.2685, -0.2425, -0.2075, -0.157, -0.111, -0.0625, -0.0155", \
            "-0.3355, -0.324, -0.307, -0.283, -0.254, -0.2035, -0.1565, -0.106, -0.057" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.12582, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.155, 0.1245, 0.1085, 0.0985, 0.0905, 0.0895, 0.0945, 0.104, 0.1155, 0.1275", \
            "0.1785, 0.148, 0.1315, 0.122, 0.1135, 0.112, 0.117, 0.1265, 0.138, 0.15", \
            "0.2155, 0.185, 0.169, 0.158, 0.1475, 0.1445, 0.1485, 0.157, 0.1685, 0.18", \
            "0.264, 0.2345, 0.218, 0.2055, 0.192, 0.1865, 0.1885, 0.1955, 0.2055, 0.2165", \
            "0.3165, 0.287, 0.2695, 0.256, 0.24, 0.2325, 0.2325, 0.238, 0.2465, 0.256", \
            "0.3535, 0.324, 0.306, 0.2915, 0.274, 0.2655, 0.264, 0.269, 0.276, 0.2845", \
            "0.3905, 0.361, 0.343, 0.327, 0.3085, 0.299, 0.2965, 0.3005, 0.307, 0.3145", \
            "0.4645, 0.4355, 0.416, 0.3985, 0.377, 0.3655, 0.3615, 0.3645, 0.37, 0.3765", \
            "0.5485, 0.5195, 0.499, 0.4805, 0.4555, 0.4415, 0.4365, 0.4385, 0.4435, 0.4495", \
            "0.632, 0.6025, 0.582, 0.5625, 0.5355, 0.519, 0.512, 0.5135, 0.5185, 0.5245" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.12582, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.0755, 0.053, 0.0385, 0.0225, -0.0095, -0.0415, -0.0825, -0.12, -0.158, -0.193", \
            "0.099, 0.076, 0.061, 0.045, 0.0135, -0.0175, -0.059, -0.096, -0.135, -0.171", \
            "0.133, 0.11, 0.095, 0.079, 0.0475, 0.0165, -0.025, -0.0625, -0.1035, -0.1415", \
            "0.1735, 0.1505, 0.1355, 0.1195, 0.088, 0.057, 0.016, -0.0225, -0.0655, -0.106", \
            "0.214, 0.191, 0.176, 0.16, 0.129, 0.098, 0.0565, 0.017, -0.0265, -0.07", \
            "0.2405, 0.2175, 0.2025, 0.1865, 0.1555, 0.125, 0.084, 0.044, -0.0005, -0.045", \
            "0.266, 0.2425, 0.2275, 0.2115, 0.181, 0.1505, 0.1095, 0.0695, 0.024, -0.021", \
            "0.313, 0.289, 0.274, 0.2585, 0.228, 0.198, 0.157, 0.1165, 0.07, 0.0235", \
            "0.3615, 0.3375, 0.3225, 0.3065, 0.2765, 0.247, 0.205, 0.1645, 0.117, 0.0695", \
            "0.41, 0.3825, 0.367, 0.351, 0.3215, 0.2915, 0.2495, 0.2075, 0.1595, 0.1105" \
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
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112898, 0.130367, 0.153906, 0.183641, 0.220312, 0.287663, 0.398386, 0.583404, 0.891549, 1.405", \
            "0.142462, 0.15985, 0.183304, 0.213015, 0.249707, 0.317106, 0.427875, 0.612926, 0.921088, 1.43454", \
            "0.169875, 0.187222, 0.21064, 0.240353, 0.277068, 0.344519, 0.455346, 0.640446, 0.948643, 1.46212", \
            "0.215235, 0.234079, 0.258474, 0.288699, 0.325509, 0.392954, 0.503799, 0.688936, 0.997169, 1.51068", \
            "0.279603, 0.301624, 0.328346, 0.359766, 0.397217, 0.465121, 0.576292, 0.761269, 1.06941, 1.58288", \
            "0.364548, 0.392337, 0.424282, 0.458949, 0.497905, 0.566317, 0.677391, 0.862743, 1.17112, 1.68428", \
            "0.478976, 0.51444, 0.555247, 0.597308, 0.641043, 0.712564, 0.824625, 1.01017, 1.31853, 1.83212" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299599, 0.046087, 0.0728426, 0.111186, 0.161435, 0.256516, 0.414836, 0.680423, 1.1232, 1.86121", \
            "0.0299733, 0.0461101, 0.0728734, 0.111207, 0.16145, 0.256525, 0.414839, 0.680423, 1.1232, 1.86121", \
            "0.0306736, 0.0465237, 0.0730987, 0.111322, 0.161507, 0.256542, 0.414843, 0.680424, 1.1232, 1.86121", \
            "0.0359222, 0.0511143, 0.0765484, 0.113482, 0.162725, 0.256926, 0.414886, 0.680425, 1.1232, 1.86121", \
            "0.0461204, 0.0608891, 0.0845473, 0.119519, 0.167137, 0.25977, 0.416407, 0.681071, 1.12322, 1.86121", \
            "0.0635352, 0.0795007, 0.101695, 0.133147, 0.176941, 0.265488, 0.419766, 0.683379, 1.12488, 1.86188", \
            "0.0890716, 0.108564, 0.132555, 0.161788, 0.200686, 0.28162, 0.429096, 0.688632, 1.1286, 1.86441" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0896524, 0.104962, 0.12548, 0.151453, 0.183506, 0.245841, 0.343985, 0.504485, 0.772427, 1.21929", \
            "0.123277, 0.138419, 0.158901, 0.184936, 0.217063, 0.279524, 0.377692, 0.538237, 0.806207, 1.25309", \
            "0.155949, 0.171126, 0.191647, 0.217736, 0.249924, 0.312565, 0.410686, 0.571293, 0.839306, 1.28622", \
            "0.206089, 0.222915, 0.244469, 0.271097, 0.30349, 0.366524, 0.464078, 0.6247, 0.892738, 1.33967", \
            "0.273513, 0.293422, 0.317165, 0.344859, 0.377861, 0.442334, 0.53906, 0.69939, 0.967261, 1.4141", \
            "0.358611, 0.383468, 0.411584, 0.441998, 0.476989, 0.542875, 0.638033, 0.798022, 1.06589, 1.51247", \
            "0.461544, 0.492977, 0.528232, 0.564381, 0.605442, 0.671743, 0.764871, 0.923741, 1.19188, 1.63938" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246472, 0.0380511, 0.0602854, 0.0921086, 0.137417, 0.215561, 0.343841, 0.557291, 0.919102, 1.52218", \
            "0.0247446, 0.0381877, 0.0603797, 0.092164, 0.137459, 0.21556, 0.343833, 0.557292, 0.919103, 1.52218", \
            "0.0260003, 0.0389455, 0.060796, 0.0924285, 0.137641, 0.215577, 0.343805, 0.5573, 0.919108, 1.52218", \
            "0.032419, 0.0444675, 0.0649397, 0.0954117, 0.139579, 0.216171, 0.343744, 0.557386, 0.919152, 1.52221", \
            "0.0436757, 0.0550739, 0.0735694, 0.102636, 0.145422, 0.219551, 0.345521, 0.558612, 0.919472, 1.52232", \
            "0.0612504, 0.073274, 0.0901942, 0.11845, 0.156664, 0.225747, 0.348372, 0.561866, 0.922034, 1.52375", \
            "0.0867649, 0.10114, 0.118874, 0.149373, 0.177389, 0.237642, 0.355997, 0.567541, 0.92664, 1.52755" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        when : "GATE";
        sdf_cond : "GATE";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112898, 0.130367, 0.153906, 0.183641, 0.220312, 0.287663, 0.398386, 0.583404, 0.891549, 1.405", \
            "0.142462, 0.15985, 0.183304, 0.213015, 0.249707, 0.317106, 0.427875, 0.612926, 0.921088, 1.43454", \
            "0.169875, 0.187222, 0.21064, 0.240353, 0.277068, 0.344519, 0.455346, 0.640446, 0.948643, 1.46212", \
            "0.215235, 0.234079, 0.258474, 0.288699, 0.325509, 0.392954, 0.503799, 0.688936, 0.997169, 1.51068", \
            "0.279603, 0.301624, 0.328346, 0.359766, 0.397217, 0.465121, 0.576292, 0.761269, 1.06941, 1.58288", \
            "0.364548, 0.392337, 0.424282, 0.458949, 0.497905, 0.566317, 0.677391, 0.862743, 1.17112, 1.68428", \
            "0.478976, 0.51444, 0.555247, 0.597308, 0.641043, 0.712564, 0.824625, 1.01017, 1.31853, 1.83212" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299599, 0.046087, 0.0728426, 0.111186, 0.161435, 0.256516, 0.414836, 0.680423, 1.1232, 1.86121", \
            "0.0299733, 0.0461101, 0.0728734, 0.111207, 0.16145, 0.256525, 0.414839, 0.680423, 1.1232, 1.86121", \
            "0.0306736, 0.0465237, 0.0730987, 0.111322, 0.161507, 0.256542, 0.414843, 0.680424, 1.1232, 1.86121", \
            "0.0359222, 0.0511143, 0.0765484, 0.113482, 0.162725, 0.256926, 0.414886, 0.680425, 1.1232, 1.86121", \
            "0.0461204, 0.0608891, 0.0845473, 0.119519, 0.167137, 0.25977, 0.416407, 0.681071, 1.12322, 1.86121", \
            "0.0635352, 0.0795007, 0.101695, 0.133147, 0.176941, 0.265488, 0.419766, 0.683379, 1.12488, 1.86188", \
            "0.0890716, 0.108564, 0.132555, 0.161788, 0.200686, 0.28162, 0.429096, 0.688632, 1.1286, 1.86441" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0896524, 0.104962, 0.12548, 0.151453, 0.183506, 0.242332, 0.338956, 0.500286, 0.768828, 1.21614", \
            "0.123277, 0.138419, 0.158901, 0.184936, 0.217063, 0.275974, 0.372663, 0.534037, 0.802607, 1.24993", \
            "0.155949, 0.171126, 0.191647, 0.217736, 0.249924, 0.308916, 0.405683, 0.567116, 0.835727, 1.28308", \
            "0.206089, 0.222915, 0.244469, 0.271097, 0.30349, 0.362481, 0.459249, 0.620704, 0.88934, 1.33671", \
            "0.273513, 0.293422, 0.317165, 0.344859, 0.377702, 0.437078, 0.53425, 0.695601, 0.964088, 1.41137", \
            "0.358611, 0.383468, 0.411584, 0.441998, 0.476084, 0.53581, 0.6327, 0.794323, 1.06332, 1.51027", \
            "0.461544, 0.492977, 0.528232, 0.564381, 0.602127, 0.664129, 0.761534, 0.923127, 1.19188, 1.63938" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246094, 0.0380511, 0.0602854, 0.0918901, 0.133115, 0.210899, 0.340278, 0.557291, 0.919102, 1.52218", \
            "0.0247055, 0.0381877, 0.0603797, 0.0919326, 0.133131, 0.210906, 0.34028, 0.557292, 0.919103, 1.52218", \
            "0.0259864, 0.0389455, 0.060796, 0.0921562, 0.133244, 0.210949, 0.340297, 0.5573, 0.919108, 1.52218", \
            "0.032419, 0.0444675, 0.0649397, 0.0948974, 0.134928, 0.211709, 0.340512, 0.557386, 0.919152, 1.52221", \
            "0.0436757, 0.0550739, 0.0735694, 0.101419, 0.139809, 0.215179, 0.342714, 0.558612, 0.919472, 1.52232", \
            "0.0612504, 0.073274, 0.0901942, 0.114827, 0.149768, 0.221262, 0.346691, 0.561866, 0.922034, 1.52375", \
            "0.0867649, 0.10114, 0.118654, 0.140888, 0.171455, 0.236356, 0.355997, 0.567541, 0.92664, 1.52755" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!GATE";
        sdf_cond : "!GATE";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0896416, 0.104951, 0.125414, 0.151295, 0.183404, 0.245841, 0.343985, 0.504485, 0.772427, 1.21929", \
            "0.123271, 0.138412, 0.158841, 0.184783, 0.216972, 0.279524, 0.377692, 0.538237, 0.806207, 1.25309", \
            "0.155945, 0.171113, 0.191578, 0.21758, 0.249845, 0.312565, 0.410686, 0.571293, 0.839306, 1.28622", \
            "0.206088, 0.222886, 0.244367, 0.270912, 0.30349, 0.366524, 0.464078, 0.6247, 0.892738, 1.33967", \
            "0.273511, 0.293351, 0.31698, 0.344556, 0.377861, 0.442334, 0.53906, 0.69939, 0.967261, 1.4141", \
            "0.358591, 0.383344, 0.411262, 0.441521, 0.476989, 0.542875, 0.638033, 0.798022, 1.06589, 1.51247", \
            "0.461525, 0.492841, 0.527823, 0.563869, 0.605442, 0.671743, 0.764871, 0.923741, 1.19087, 1.63745" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246472, 0.0380138, 0.0601158, 0.0921086, 0.137417, 0.215561, 0.343841, 0.556341, 0.915817, 1.51892", \
            "0.0247446, 0.0381603, 0.0602055, 0.092164, 0.137459, 0.21556, 0.343833, 0.556289, 0.915817, 1.51892", \
            "0.0260003, 0.0388986, 0.0606261, 0.0924285, 0.137641, 0.215577, 0.343805, 0.556133, 0.915816, 1.51892", \
            "0.0324006, 0.0443677, 0.0647407, 0.0954117, 0.139579, 0.216171, 0.343744, 0.555589, 0.915816, 1.51892", \
            "0.0436301, 0.0548576, 0.0732459, 0.102636, 0.145422, 0.219551, 0.345521, 0.555354, 0.915819, 1.51892", \
            "0.0611068, 0.0728745, 0.089791, 0.11845, 0.156664, 0.225747, 0.348372, 0.555783, 0.916555, 1.5193", \
            "0.0865478, 0.100561, 0.118874, 0.149373, 0.177389, 0.237642, 0.352474, 0.555716, 0.917096, 1.5201" \
          );
        }
      }
    }
  }
}
