/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_lgcp_1
 * --corner slow_1p08V_150C --refine production --from-index, rendered again by python -m emberlib
 * render --cell sg13g2_lgcp_1 --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run 546d78772fb2f604: 6276 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * CLK-GCLK delay index: index_2 adds 0.003839, 0.0085187, 0.015039 (0 rounds of refinement from the
 * index committed before, checked once more, 30 check points; largest miss left +6.66 ps, 0.65 of
 * half the bound, in 2/cell_fall at 1.8324, 0.001).
 * CLK-min_pulse_width constraint index: index_1 adds 0.079485, 0.12582, 0.18274, 0.25026, 0.32837,
 * 0.67223, 0.84862, 1.0455, 1.5345, 1.8324 (1 round of refinement from the index committed before,
 * checked once more, 13 check points; 13 of them placed by two trials within half the bound,
 * without their value).
 * GATE-hold_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.67223, 0.84862,
 * 1.5345, 1.8324; index_2 adds 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 (1 round of refinement
 * from the index committed before, checked once more, 170 check points; 170 of them placed by two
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
 * step below, the recent history failed at 9, the settled history failed at 85 of 100 entries
 * (where one history failed there, the ones not yet tried were not run).
 * GATE-setup_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 64, the settled history failed at 36 of 100 entries
 * (where one history failed there, the ones not yet tried were not run).
 * CLK-GCLK rise: the plain table holds state 1 of 2 (GATE), the only legal state that gives this
 * edge.
 * CLK-GCLK fall: the plain table holds the slowest state entry by entry: state 1 of 2 (GATE) at 32
 * of 70 entries, state 2 of 2 (!GATE) at 38 of 70 entries (the delay; each transition entry is the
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
      value : 6035.92;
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
      value : 6112.12;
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
      capacitance : 0.00585114;
      rise_capacitance : 0.00585114;
      fall_capacitance : 0.00579482;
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
            "0.182, 0.182, 0.199, 0.228, 0.2595, 0.291, 0.3535, 0.396, 0.4375, 0.479, 0.5195, 0.565, 0.6095, 0.6965" \
          );
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294201;
      rise_capacitance : 0.00294201;
      fall_capacitance : 0.00294037;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.5345, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.085, -0.069, -0.061, -0.0555, -0.052, -0.0485, -0.0475, -0.049, -0.0535", \
            "-0.108, -0.092, -0.0835, -0.078, -0.074, -0.071, -0.07, -0.071, -0.0755", \
            "-0.1455, -0.129, -0.118, -0.11, -0.105, -0.1005, -0.099, -0.1005, -0.1045", \
            "-0.1935, -0.175, -0.1605, -0.1505, -0.143, -0.1365, -0.134, -0.1345, -0.138", \
            "-0.2425, -0.2225, -0.2055, -0.193, -0.1835, -0.1745, -0.17, -0.169, -0.1725", \
            "-0.2765, -0.256, -0.2375, -0.2235, -0.2125, -0.202, -0.1965, -0.194, -0.196", \
            "-0.3105, -0.2895, -0.27, -0.2545, -0.2425, -0.231, -0.224, -0.2205, -0.2215", \
            "-0.378, -0.356, -0.3345, -0.3175, -0.304, -0.2905, -0.282, -0.2765, -0.2755", \
            "-0.416, -0.3935, -0.3715, -0.3535, -0.3395, -0.3255, -0.316, -0.31, -0.3085", \
            "-0.454, -0.4315, -0.4085, -0.39, -0.3755, -0.361, -0.351, -0.3445, -0.343", \
            "-0.5295, -0.5065, -0.483, -0.4635, -0.4485, -0.4325, -0.4225, -0.4155, -0.4135" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.5345, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.052, -0.0255, 0.0115, 0.048, 0.081, 0.1205, 0.155, 0.189, 0.219", \
            "-0.075, -0.0485, -0.0115, 0.0245, 0.0575, 0.098, 0.133, 0.1675, 0.198", \
            "-0.108, -0.083, -0.0455, -0.0095, 0.0245, 0.067, 0.104, 0.1405, 0.1725", \
            "-0.146, -0.1255, -0.087, -0.0495, -0.014, 0.0305, 0.07, 0.1095, 0.144", \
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
            "0.155, 0.1245, 0.1085, 0.0975, 0.088, 0.086, 0.091, 0.101, 0.114, 0.127", \
            "0.178, 0.148, 0.1315, 0.1205, 0.1105, 0.1085, 0.1135, 0.1235, 0.1365, 0.1495", \
            "0.2155, 0.185, 0.169, 0.157, 0.1445, 0.141, 0.1445, 0.154, 0.167, 0.1795", \
            "0.264, 0.2345, 0.218, 0.2045, 0.189, 0.1825, 0.184, 0.1925, 0.2045, 0.216", \
            "0.3165, 0.287, 0.2695, 0.255, 0.237, 0.2285, 0.2275, 0.2345, 0.245, 0.2555", \
            "0.3535, 0.324, 0.306, 0.2905, 0.2715, 0.2615, 0.259, 0.265, 0.2745, 0.2845", \
            "0.3905, 0.361, 0.343, 0.3265, 0.306, 0.295, 0.292, 0.2965, 0.3055, 0.314", \
            "0.4645, 0.4355, 0.416, 0.3985, 0.376, 0.363, 0.358, 0.3605, 0.3685, 0.376", \
            "0.5485, 0.5195, 0.499, 0.4805, 0.4555, 0.441, 0.434, 0.436, 0.442, 0.449", \
            "0.632, 0.6025, 0.582, 0.5625, 0.5355, 0.519, 0.511, 0.512, 0.517, 0.524" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.12582, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.0755, 0.053, 0.0385, 0.022, -0.0095, -0.0415, -0.0825, -0.12, -0.158, -0.193", \
            "0.099, 0.076, 0.061, 0.045, 0.0135, -0.0175, -0.059, -0.096, -0.135, -0.171", \
            "0.133, 0.11, 0.095, 0.0785, 0.0475, 0.0165, -0.025, -0.0625, -0.1035, -0.1415", \
            "0.174, 0.1505, 0.1355, 0.1195, 0.088, 0.057, 0.016, -0.0225, -0.0655, -0.106", \
            "0.214, 0.191, 0.176, 0.16, 0.129, 0.098, 0.0565, 0.017, -0.0265, -0.07", \
            "0.2405, 0.2175, 0.2025, 0.1865, 0.1555, 0.125, 0.084, 0.044, -0.0005, -0.045", \
            "0.266, 0.2425, 0.2275, 0.2115, 0.181, 0.1505, 0.1095, 0.0695, 0.024, -0.021", \
            "0.313, 0.289, 0.274, 0.2585, 0.228, 0.198, 0.157, 0.1165, 0.0705, 0.0235", \
            "0.362, 0.3375, 0.3225, 0.3065, 0.2765, 0.247, 0.205, 0.1645, 0.117, 0.0695", \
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
            "0.11289, 0.130358, 0.153897, 0.183632, 0.220304, 0.287655, 0.398376, 0.583394, 0.891539, 1.40499", \
            "0.142463, 0.159851, 0.183304, 0.213016, 0.249707, 0.317105, 0.427875, 0.612924, 0.921087, 1.43454", \
            "0.169875, 0.187222, 0.210638, 0.240352, 0.277067, 0.344518, 0.455346, 0.640445, 0.948642, 1.46212", \
            "0.215235, 0.234079, 0.258473, 0.288698, 0.325509, 0.392953, 0.503798, 0.688935, 0.997168, 1.51067", \
            "0.279602, 0.301624, 0.328346, 0.359765, 0.397217, 0.46512, 0.576291, 0.761267, 1.06941, 1.58287", \
            "0.364546, 0.392338, 0.424282, 0.458948, 0.497904, 0.566316, 0.67739, 0.86274, 1.17112, 1.68427", \
            "0.478974, 0.514438, 0.555245, 0.597306, 0.641041, 0.712562, 0.824623, 1.01016, 1.31853, 1.83212" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299399, 0.0460829, 0.0728417, 0.111185, 0.161438, 0.256517, 0.414833, 0.680421, 1.1232, 1.86121", \
            "0.0299693, 0.0461049, 0.0728718, 0.111207, 0.161452, 0.256526, 0.414839, 0.680422, 1.1232, 1.86121", \
            "0.0306904, 0.0465368, 0.0731031, 0.111321, 0.161506, 0.256541, 0.414843, 0.680424, 1.1232, 1.86121", \
            "0.0358986, 0.0511252, 0.0765444, 0.113484, 0.162724, 0.256924, 0.414886, 0.680425, 1.1232, 1.86121", \
            "0.0461199, 0.0608877, 0.0845468, 0.119518, 0.167138, 0.259771, 0.416406, 0.68107, 1.12322, 1.86121", \
            "0.0635387, 0.0795073, 0.101693, 0.133147, 0.176943, 0.265489, 0.419765, 0.683375, 1.12488, 1.86188", \
            "0.0890727, 0.108565, 0.132555, 0.16179, 0.200686, 0.28162, 0.429084, 0.688622, 1.12859, 1.86441" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0896405, 0.104951, 0.125469, 0.151441, 0.183493, 0.245834, 0.343978, 0.504479, 0.772421, 1.21929", \
            "0.123277, 0.138419, 0.158902, 0.184936, 0.217063, 0.279523, 0.377691, 0.538237, 0.806207, 1.25309", \
            "0.155948, 0.171126, 0.191647, 0.217736, 0.249923, 0.312565, 0.410686, 0.571293, 0.839306, 1.28622", \
            "0.206088, 0.222915, 0.244469, 0.271098, 0.303491, 0.366524, 0.464077, 0.6247, 0.892738, 1.33967", \
            "0.273513, 0.293422, 0.317165, 0.344859, 0.377861, 0.442332, 0.539059, 0.699389, 0.96726, 1.4141", \
            "0.358609, 0.383466, 0.411584, 0.441998, 0.476994, 0.542879, 0.638035, 0.798025, 1.06589, 1.51247", \
            "0.46155, 0.49298, 0.528235, 0.564384, 0.605472, 0.671762, 0.76489, 0.923761, 1.19188, 1.63938" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246264, 0.038062, 0.0602799, 0.092106, 0.137417, 0.215561, 0.343841, 0.557289, 0.919102, 1.52218", \
            "0.0247546, 0.0381961, 0.0603827, 0.092164, 0.137458, 0.21556, 0.343832, 0.557292, 0.919103, 1.52218", \
            "0.0260012, 0.0389504, 0.0608014, 0.0924261, 0.137641, 0.215579, 0.343805, 0.5573, 0.919108, 1.52218", \
            "0.0324202, 0.044471, 0.0649374, 0.0954058, 0.139577, 0.21617, 0.343744, 0.557386, 0.919152, 1.52221", \
            "0.0436783, 0.0550728, 0.0735685, 0.102633, 0.145421, 0.219543, 0.345522, 0.558611, 0.919472, 1.52232", \
            "0.0612582, 0.0732741, 0.0901947, 0.11845, 0.15666, 0.225732, 0.34836, 0.561861, 0.922034, 1.52375", \
            "0.0867652, 0.101139, 0.118872, 0.149373, 0.177376, 0.237625, 0.355988, 0.567535, 0.926637, 1.52755" \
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
            "0.11289, 0.130358, 0.153897, 0.183632, 0.220304, 0.287655, 0.398376, 0.583394, 0.891539, 1.40499", \
            "0.142463, 0.159851, 0.183304, 0.213016, 0.249707, 0.317105, 0.427875, 0.612924, 0.921087, 1.43454", \
            "0.169875, 0.187222, 0.210638, 0.240352, 0.277067, 0.344518, 0.455346, 0.640445, 0.948642, 1.46212", \
            "0.215235, 0.234079, 0.258473, 0.288698, 0.325509, 0.392953, 0.503798, 0.688935, 0.997168, 1.51067", \
            "0.279602, 0.301624, 0.328346, 0.359765, 0.397217, 0.46512, 0.576291, 0.761267, 1.06941, 1.58287", \
            "0.364546, 0.392338, 0.424282, 0.458948, 0.497904, 0.566316, 0.67739, 0.86274, 1.17112, 1.68427", \
            "0.478974, 0.514438, 0.555245, 0.597306, 0.641041, 0.712562, 0.824623, 1.01016, 1.31853, 1.83212" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299399, 0.0460829, 0.0728417, 0.111185, 0.161438, 0.256517, 0.414833, 0.680421, 1.1232, 1.86121", \
            "0.0299693, 0.0461049, 0.0728718, 0.111207, 0.161452, 0.256526, 0.414839, 0.680422, 1.1232, 1.86121", \
            "0.0306904, 0.0465368, 0.0731031, 0.111321, 0.161506, 0.256541, 0.414843, 0.680424, 1.1232, 1.86121", \
            "0.0358986, 0.0511252, 0.0765444, 0.113484, 0.162724, 0.256924, 0.414886, 0.680425, 1.1232, 1.86121", \
            "0.0461199, 0.0608877, 0.0845468, 0.119518, 0.167138, 0.259771, 0.416406, 0.68107, 1.12322, 1.86121", \
            "0.0635387, 0.0795073, 0.101693, 0.133147, 0.176943, 0.265489, 0.419765, 0.683375, 1.12488, 1.86188", \
            "0.0890727, 0.108565, 0.132555, 0.16179, 0.200686, 0.28162, 0.429084, 0.688622, 1.12859, 1.86441" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0896405, 0.104951, 0.125469, 0.151441, 0.183493, 0.242319, 0.338944, 0.500274, 0.768816, 1.21613", \
            "0.123277, 0.138419, 0.158902, 0.184936, 0.217063, 0.275974, 0.372663, 0.534037, 0.802607, 1.24993", \
            "0.155948, 0.171126, 0.191647, 0.217736, 0.249923, 0.308916, 0.405683, 0.567116, 0.835727, 1.28308", \
            "0.206088, 0.222915, 0.244469, 0.271098, 0.30349, 0.362481, 0.459249, 0.620705, 0.88934, 1.33671", \
            "0.273513, 0.293422, 0.317165, 0.344859, 0.377702, 0.437078, 0.53425, 0.695601, 0.964088, 1.41137", \
            "0.358609, 0.383466, 0.411584, 0.441998, 0.476084, 0.53581, 0.632701, 0.794323, 1.06332, 1.51027", \
            "0.461547, 0.49298, 0.528235, 0.564384, 0.602129, 0.664131, 0.761536, 0.923129, 1.19188, 1.63938" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024596, 0.038062, 0.0602799, 0.0918893, 0.133114, 0.210897, 0.340275, 0.557289, 0.919102, 1.52218", \
            "0.0247275, 0.0381961, 0.0603827, 0.0919345, 0.133131, 0.210906, 0.34028, 0.557292, 0.919103, 1.52218", \
            "0.0259839, 0.0389504, 0.0608014, 0.0921557, 0.133246, 0.210947, 0.340296, 0.5573, 0.919108, 1.52218", \
            "0.0324202, 0.044471, 0.0649374, 0.0948982, 0.134932, 0.211707, 0.34051, 0.557386, 0.919152, 1.52221", \
            "0.0436783, 0.0550728, 0.0735685, 0.101419, 0.13981, 0.215179, 0.342712, 0.558611, 0.919472, 1.52232", \
            "0.0612582, 0.0732741, 0.0901947, 0.114829, 0.149765, 0.221261, 0.34669, 0.561861, 0.922034, 1.52375", \
            "0.0867652, 0.101139, 0.118655, 0.140887, 0.171454, 0.236356, 0.355988, 0.567535, 0.926637, 1.52755" \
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
            "0.0896354, 0.104945, 0.125408, 0.151288, 0.183398, 0.245834, 0.343978, 0.504479, 0.772421, 1.21929", \
            "0.123272, 0.138412, 0.15884, 0.184783, 0.216972, 0.279523, 0.377691, 0.538237, 0.806207, 1.25309", \
            "0.155945, 0.171113, 0.191577, 0.21758, 0.249845, 0.312565, 0.410686, 0.571293, 0.839306, 1.28622", \
            "0.206087, 0.222885, 0.244367, 0.270911, 0.303491, 0.366524, 0.464077, 0.6247, 0.892738, 1.33967", \
            "0.273508, 0.293353, 0.31698, 0.344555, 0.377861, 0.442332, 0.539059, 0.699389, 0.96726, 1.4141", \
            "0.358596, 0.383348, 0.411266, 0.441524, 0.476994, 0.542879, 0.638035, 0.798025, 1.06589, 1.51247", \
            "0.46155, 0.492865, 0.527846, 0.563892, 0.605472, 0.671762, 0.76489, 0.923761, 1.19089, 1.63747" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246264, 0.0380214, 0.0601128, 0.092106, 0.137417, 0.215561, 0.343841, 0.556341, 0.915817, 1.51892", \
            "0.0247546, 0.0381521, 0.0602106, 0.092164, 0.137458, 0.21556, 0.343832, 0.556288, 0.915817, 1.51892", \
            "0.0260012, 0.0388947, 0.0606294, 0.0924261, 0.137641, 0.215579, 0.343805, 0.556133, 0.915816, 1.51892", \
            "0.0324155, 0.0443729, 0.0647302, 0.0954058, 0.139577, 0.21617, 0.343744, 0.555589, 0.915815, 1.51892", \
            "0.0436208, 0.0548618, 0.0732403, 0.102633, 0.145421, 0.219543, 0.345522, 0.555352, 0.915819, 1.51892", \
            "0.0611093, 0.07287, 0.089797, 0.11845, 0.15666, 0.225732, 0.34836, 0.555778, 0.916554, 1.5193", \
            "0.0865436, 0.100557, 0.118872, 0.149373, 0.177376, 0.237625, 0.352458, 0.55571, 0.917093, 1.5201" \
          );
        }
      }
    }
  }
}
