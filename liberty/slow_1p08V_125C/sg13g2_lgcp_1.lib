/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_lgcp_1
 * --corner slow_1p08V_125C --refine production --from-index, rendered again by python -m emberlib
 * render --cell sg13g2_lgcp_1 --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run 51f6727c059df9ac: 6581 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * CLK-GCLK delay index: index_2 adds 0.003839, 0.0085187, 0.015039 (0 rounds of refinement from the
 * index committed before, checked once more, 30 check points; largest miss left +7.30 ps, 0.66 of
 * half the bound, in 2/cell_fall at 1.8324, 0.001).
 * CLK-min_pulse_width constraint index: index_1 adds 0.043746, 0.079485, 0.12582, 0.18274, 0.25026,
 * 0.32837, 0.41707, 0.67223, 0.84862, 1.8324 (0 rounds of refinement from the index committed
 * before, checked once more, 13 check points; 13 of them placed by two trials within half the
 * bound, without their value).
 * GATE-hold_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.67223, 0.84862,
 * 1.5345, 1.8324; index_2 adds 0.043746, 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 (0 rounds of
 * refinement from the index committed before, checked once more, 199 check points; 199 of them
 * placed by two trials within half the bound, without their value).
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
 * step below, the recent history failed at 110 of 110 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE-hold_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 110 of 110 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE-setup_rising fall: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 7, the settled history failed at 88 of 100 entries
 * (where one history failed there, the ones not yet tried were not run).
 * GATE-setup_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 57, the settled history failed at 43 of 100 entries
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
          index_1 ("0.0186, 0.043746, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.1055, 0.1185, 0.142, 0.174, 0.211, 0.2475, 0.283, 0.3175, 0.3505, 0.3945, 0.4365, 0.5155, 0.604, 0.6975" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.043746, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.184, 0.1815, 0.1835, 0.2015, 0.2325, 0.2665, 0.301, 0.3345, 0.368, 0.414, 0.459, 0.547, 0.6435, 0.738" \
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
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.5345, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.083, -0.074, -0.067, -0.058, -0.051, -0.046, -0.04, -0.0365, -0.0355, -0.038", \
            "-0.1075, -0.098, -0.0905, -0.0815, -0.0745, -0.0695, -0.0635, -0.0605, -0.059, -0.061", \
            "-0.1465, -0.1375, -0.1295, -0.117, -0.1085, -0.102, -0.0955, -0.092, -0.091, -0.0925", \
            "-0.1965, -0.187, -0.178, -0.1625, -0.151, -0.142, -0.134, -0.1295, -0.128, -0.1295", \
            "-0.249, -0.239, -0.2285, -0.2105, -0.196, -0.1855, -0.1745, -0.1685, -0.1655, -0.167", \
            "-0.2855, -0.2755, -0.264, -0.2445, -0.229, -0.2165, -0.2045, -0.1965, -0.1925, -0.193", \
            "-0.322, -0.3115, -0.3, -0.279, -0.262, -0.249, -0.235, -0.226, -0.2205, -0.2195", \
            "-0.394, -0.3835, -0.371, -0.348, -0.329, -0.314, -0.298, -0.287, -0.2795, -0.276", \
            "-0.434, -0.4235, -0.411, -0.387, -0.3675, -0.3515, -0.3345, -0.323, -0.314, -0.3105", \
            "-0.474, -0.4635, -0.4505, -0.426, -0.406, -0.3895, -0.3715, -0.359, -0.35, -0.3455", \
            "-0.5535, -0.543, -0.5295, -0.5045, -0.483, -0.4655, -0.447, -0.4335, -0.4235, -0.4185" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.5345, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.0525, -0.041, -0.026, 0.013, 0.0525, 0.088, 0.131, 0.169, 0.207, 0.2405", \
            "-0.0765, -0.0655, -0.0495, -0.011, 0.0275, 0.063, 0.1075, 0.146, 0.184, 0.218", \
            "-0.112, -0.102, -0.086, -0.047, -0.0085, 0.028, 0.074, 0.115, 0.1555, 0.1905", \
            "-0.153, -0.144, -0.132, -0.0915, -0.052, -0.014, 0.034, 0.0775, 0.1205, 0.1585", \
            "-0.1935, -0.1845, -0.1735, -0.1375, -0.0965, -0.0575, -0.007, 0.038, 0.0835, 0.124", \
            "-0.22, -0.211, -0.201, -0.1685, -0.1275, -0.0875, -0.036, 0.0105, 0.0575, 0.0995", \
            "-0.2445, -0.236, -0.226, -0.1985, -0.1575, -0.117, -0.0645, -0.017, 0.031, 0.0745", \
            "-0.289, -0.281, -0.2725, -0.248, -0.2145, -0.1735, -0.12, -0.0705, -0.02, 0.0255", \
            "-0.312, -0.3045, -0.2965, -0.274, -0.2445, -0.204, -0.15, -0.1, -0.0485, -0.002", \
            "-0.3335, -0.3265, -0.319, -0.298, -0.27, -0.233, -0.179, -0.1285, -0.0765, -0.0285", \
            "-0.373, -0.367, -0.361, -0.3435, -0.318, -0.287, -0.233, -0.1825, -0.129, -0.078" \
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
            "0.154, 0.122, 0.105, 0.093, 0.0825, 0.078, 0.079, 0.086, 0.099, 0.1125", \
            "0.178, 0.146, 0.129, 0.117, 0.106, 0.1015, 0.1025, 0.11, 0.1225, 0.136", \
            "0.2165, 0.185, 0.168, 0.1545, 0.141, 0.135, 0.135, 0.1425, 0.155, 0.1685", \
            "0.268, 0.2365, 0.219, 0.2045, 0.1875, 0.1785, 0.1765, 0.1825, 0.1945, 0.2075", \
            "0.3235, 0.2925, 0.274, 0.258, 0.238, 0.227, 0.222, 0.2265, 0.2375, 0.2495", \
            "0.3625, 0.332, 0.313, 0.2965, 0.2745, 0.262, 0.2555, 0.259, 0.269, 0.2805", \
            "0.4025, 0.3715, 0.352, 0.335, 0.3115, 0.2975, 0.29, 0.2925, 0.3015, 0.312", \
            "0.4815, 0.451, 0.4305, 0.4115, 0.3855, 0.369, 0.36, 0.3605, 0.3685, 0.3775", \
            "0.5705, 0.54, 0.519, 0.4985, 0.47, 0.4515, 0.4405, 0.44, 0.4455, 0.4545", \
            "0.6585, 0.6285, 0.6065, 0.585, 0.554, 0.534, 0.521, 0.52, 0.5245, 0.5325" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.12582, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.0775, 0.0535, 0.038, 0.021, -0.014, -0.049, -0.0945, -0.1355, -0.176, -0.213", \
            "0.102, 0.078, 0.062, 0.045, 0.0105, -0.024, -0.0695, -0.1105, -0.152, -0.1895", \
            "0.138, 0.114, 0.098, 0.0805, 0.046, 0.012, -0.0335, -0.075, -0.118, -0.158", \
            "0.1825, 0.1585, 0.1425, 0.125, 0.0905, 0.056, 0.0105, -0.0315, -0.0765, -0.119", \
            "0.228, 0.2035, 0.1875, 0.1705, 0.136, 0.102, 0.056, 0.0135, -0.033, -0.0775", \
            "0.2585, 0.2335, 0.218, 0.201, 0.167, 0.133, 0.087, 0.044, -0.003, -0.0485", \
            "0.2875, 0.2625, 0.247, 0.23, 0.1965, 0.1625, 0.117, 0.0735, 0.026, -0.0205", \
            "0.3415, 0.3165, 0.301, 0.284, 0.2505, 0.2175, 0.172, 0.1285, 0.0805, 0.0325", \
            "0.3975, 0.372, 0.356, 0.3395, 0.306, 0.273, 0.228, 0.1845, 0.1355, 0.0865", \
            "0.4515, 0.4235, 0.4075, 0.3905, 0.357, 0.3245, 0.279, 0.235, 0.1855, 0.136" \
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
            "0.112784, 0.130119, 0.153615, 0.183457, 0.220362, 0.28822, 0.399815, 0.58631, 0.896928, 1.4145", \
            "0.14358, 0.160841, 0.184254, 0.214072, 0.250996, 0.318904, 0.430547, 0.617072, 0.927706, 1.44529", \
            "0.172236, 0.189445, 0.212822, 0.242639, 0.27959, 0.34755, 0.459252, 0.645828, 0.956497, 1.4741", \
            "0.220799, 0.23937, 0.263607, 0.293841, 0.330844, 0.398802, 0.510531, 0.697152, 1.00786, 1.5255", \
            "0.291127, 0.312765, 0.33915, 0.37046, 0.408032, 0.476402, 0.588386, 0.774856, 1.08549, 1.60309", \
            "0.383878, 0.41149, 0.442971, 0.477266, 0.516104, 0.584781, 0.696654, 0.883468, 1.19426, 1.71156", \
            "0.505022, 0.541118, 0.581866, 0.623534, 0.666843, 0.738035, 0.850302, 1.03686, 1.34747, 1.86512" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294195, 0.0456272, 0.072583, 0.111234, 0.161825, 0.257428, 0.416479, 0.68322, 1.1279, 1.86907", \
            "0.0294333, 0.0456426, 0.0726148, 0.111253, 0.161837, 0.257435, 0.416486, 0.683221, 1.1279, 1.86907", \
            "0.0299878, 0.0459739, 0.0727954, 0.111342, 0.161878, 0.257448, 0.416488, 0.683222, 1.1279, 1.86907", \
            "0.0348866, 0.0501572, 0.0758526, 0.113199, 0.162892, 0.257725, 0.416516, 0.683222, 1.1279, 1.86907", \
            "0.0448409, 0.0594612, 0.0833337, 0.118772, 0.166937, 0.260308, 0.417873, 0.683771, 1.12791, 1.86907", \
            "0.0626776, 0.0781017, 0.100028, 0.131675, 0.17599, 0.265483, 0.420939, 0.685936, 1.12945, 1.86966", \
            "0.089177, 0.108148, 0.131326, 0.16, 0.198772, 0.280158, 0.428777, 0.690113, 1.13258, 1.87195" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0904577, 0.105551, 0.12574, 0.151287, 0.182813, 0.243909, 0.340981, 0.498811, 0.762339, 1.20188", \
            "0.125016, 0.139947, 0.160104, 0.185713, 0.217311, 0.278534, 0.375617, 0.533488, 0.797043, 1.23659", \
            "0.158928, 0.173873, 0.194067, 0.219734, 0.251397, 0.312806, 0.409843, 0.567775, 0.831372, 1.27095", \
            "0.212522, 0.229021, 0.250182, 0.276364, 0.308178, 0.370064, 0.466492, 0.624449, 0.888076, 1.32768", \
            "0.286057, 0.305634, 0.32894, 0.356158, 0.388475, 0.452084, 0.547514, 0.705176, 0.968642, 1.40816", \
            "0.380475, 0.405234, 0.432959, 0.462874, 0.49717, 0.56255, 0.656156, 0.813478, 1.07692, 1.51616", \
            "0.496126, 0.52801, 0.563118, 0.598828, 0.640345, 0.705125, 0.796549, 0.952763, 1.21549, 1.655" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024231, 0.0373955, 0.0592086, 0.0902635, 0.134739, 0.21169, 0.337329, 0.54607, 0.900471, 1.4912", \
            "0.0243189, 0.0375233, 0.059297, 0.0903132, 0.134787, 0.211689, 0.337322, 0.546071, 0.900472, 1.4912", \
            "0.0252589, 0.0381139, 0.059632, 0.0905239, 0.134958, 0.211703, 0.337301, 0.546079, 0.900477, 1.4912", \
            "0.0314115, 0.0432943, 0.0634701, 0.0932124, 0.136819, 0.212201, 0.337259, 0.546156, 0.900517, 1.49122", \
            "0.0426249, 0.0536918, 0.0718838, 0.100225, 0.142733, 0.215528, 0.339019, 0.547301, 0.900795, 1.49133", \
            "0.0606699, 0.0721288, 0.0885431, 0.116183, 0.154243, 0.221876, 0.342015, 0.550505, 0.903303, 1.4927", \
            "0.0870222, 0.100737, 0.117959, 0.148598, 0.175114, 0.233865, 0.348449, 0.555577, 0.907491, 1.4963" \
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
            "0.112784, 0.130119, 0.153615, 0.183457, 0.220362, 0.28822, 0.399815, 0.58631, 0.896928, 1.4145", \
            "0.14358, 0.160841, 0.184254, 0.214072, 0.250996, 0.318904, 0.430547, 0.617072, 0.927706, 1.44529", \
            "0.172236, 0.189445, 0.212822, 0.242639, 0.27959, 0.34755, 0.459252, 0.645828, 0.956497, 1.4741", \
            "0.220799, 0.23937, 0.263607, 0.293841, 0.330844, 0.398802, 0.510531, 0.697152, 1.00786, 1.5255", \
            "0.291127, 0.312765, 0.33915, 0.37046, 0.408032, 0.476402, 0.588386, 0.774856, 1.08549, 1.60309", \
            "0.383878, 0.41149, 0.442971, 0.477266, 0.516104, 0.584781, 0.696654, 0.883468, 1.19426, 1.71156", \
            "0.505022, 0.541118, 0.581866, 0.623534, 0.666843, 0.738035, 0.850302, 1.03686, 1.34747, 1.86512" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294195, 0.0456272, 0.072583, 0.111234, 0.161825, 0.257428, 0.416479, 0.68322, 1.1279, 1.86907", \
            "0.0294333, 0.0456426, 0.0726148, 0.111253, 0.161837, 0.257435, 0.416486, 0.683221, 1.1279, 1.86907", \
            "0.0299878, 0.0459739, 0.0727954, 0.111342, 0.161878, 0.257448, 0.416488, 0.683222, 1.1279, 1.86907", \
            "0.0348866, 0.0501572, 0.0758526, 0.113199, 0.162892, 0.257725, 0.416516, 0.683222, 1.1279, 1.86907", \
            "0.0448409, 0.0594612, 0.0833337, 0.118772, 0.166937, 0.260308, 0.417873, 0.683771, 1.12791, 1.86907", \
            "0.0626776, 0.0781017, 0.100028, 0.131675, 0.17599, 0.265483, 0.420939, 0.685936, 1.12945, 1.86966", \
            "0.089177, 0.108148, 0.131326, 0.16, 0.198772, 0.280158, 0.428777, 0.690113, 1.13258, 1.87195" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0904577, 0.105551, 0.12574, 0.151287, 0.182813, 0.24067, 0.335708, 0.494394, 0.758539, 1.19853", \
            "0.125016, 0.139947, 0.160104, 0.185713, 0.217311, 0.27525, 0.37035, 0.529077, 0.793247, 1.23325", \
            "0.158928, 0.173873, 0.194067, 0.219734, 0.251397, 0.30942, 0.404598, 0.563384, 0.827595, 1.26762", \
            "0.212518, 0.229021, 0.250182, 0.276364, 0.308178, 0.366207, 0.461398, 0.620213, 0.884452, 1.3245", \
            "0.286057, 0.305634, 0.32894, 0.356158, 0.388459, 0.446872, 0.542458, 0.701125, 0.96522, 1.40518", \
            "0.380475, 0.405234, 0.432959, 0.462874, 0.496381, 0.555095, 0.650361, 0.809304, 1.07386, 1.51346", \
            "0.496126, 0.52801, 0.563118, 0.598828, 0.635952, 0.696767, 0.792251, 0.950849, 1.21496, 1.655" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241984, 0.0373955, 0.0592086, 0.0901853, 0.130575, 0.206771, 0.333498, 0.54607, 0.900471, 1.4912", \
            "0.0242884, 0.0375233, 0.059297, 0.090225, 0.130592, 0.206777, 0.333502, 0.546071, 0.900472, 1.4912", \
            "0.0252391, 0.0381139, 0.059632, 0.0904021, 0.130683, 0.206812, 0.333517, 0.546079, 0.900477, 1.4912", \
            "0.0314115, 0.0432943, 0.0634701, 0.0928851, 0.132187, 0.20746, 0.333702, 0.546156, 0.900517, 1.49122", \
            "0.0426249, 0.0536918, 0.0718838, 0.0992925, 0.136989, 0.210862, 0.335811, 0.547301, 0.900795, 1.49133", \
            "0.0606699, 0.0721288, 0.0885431, 0.112636, 0.146852, 0.216883, 0.33975, 0.550505, 0.903303, 1.4927", \
            "0.0870222, 0.100737, 0.117433, 0.138864, 0.168467, 0.231592, 0.348449, 0.555577, 0.907491, 1.4963" \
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
            "0.0904545, 0.105549, 0.125682, 0.151132, 0.182657, 0.243909, 0.340981, 0.498811, 0.762339, 1.20188", \
            "0.125012, 0.139944, 0.160044, 0.185557, 0.217159, 0.278534, 0.375617, 0.533488, 0.797043, 1.23659", \
            "0.158927, 0.173863, 0.193999, 0.219576, 0.251252, 0.312806, 0.409843, 0.567775, 0.831372, 1.27095", \
            "0.212522, 0.228996, 0.250084, 0.276176, 0.308093, 0.370064, 0.466492, 0.624449, 0.888076, 1.32768", \
            "0.286057, 0.305569, 0.328757, 0.355839, 0.388475, 0.452084, 0.547514, 0.705176, 0.968642, 1.40816", \
            "0.380465, 0.405104, 0.432612, 0.462329, 0.49717, 0.56255, 0.656156, 0.813478, 1.07692, 1.51616", \
            "0.49612, 0.527848, 0.562604, 0.598276, 0.640345, 0.705125, 0.796549, 0.952763, 1.21549, 1.65474" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024231, 0.0373555, 0.0590321, 0.0902635, 0.134739, 0.21169, 0.337329, 0.545604, 0.897142, 1.48789", \
            "0.0243189, 0.037482, 0.0591219, 0.0903132, 0.134787, 0.211689, 0.337322, 0.545544, 0.897142, 1.48789", \
            "0.0252589, 0.0380608, 0.0594543, 0.0905239, 0.134958, 0.211703, 0.337301, 0.545382, 0.897141, 1.48789", \
            "0.0314106, 0.0431976, 0.0632535, 0.0932124, 0.136819, 0.212201, 0.337259, 0.544761, 0.89714, 1.48789", \
            "0.0425645, 0.0534768, 0.0715302, 0.100225, 0.142733, 0.215528, 0.339019, 0.544327, 0.897141, 1.48789", \
            "0.0605004, 0.0716772, 0.0880405, 0.116183, 0.154243, 0.221876, 0.342015, 0.544584, 0.897865, 1.48826", \
            "0.0867372, 0.0999798, 0.117959, 0.148598, 0.175114, 0.233865, 0.345693, 0.544399, 0.898447, 1.48908" \
          );
        }
      }
    }
  }
}
