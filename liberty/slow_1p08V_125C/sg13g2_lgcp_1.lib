/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_lgcp_1
 * --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run 753c53550765463a: 2638 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * CLK-GCLK delay index: index_2 adds 0.003839, 0.0085187, 0.015039 (0 rounds of refinement from the
 * index committed before, checked once more, 30 check points; largest miss left +7.30 ps, 0.66 of
 * half the bound, in 1/cell_fall at 1.8324, 0.001).
 * CLK-min_pulse_width constraint index: index_1 adds 0.043746, 0.079485, 0.10133, 0.12582, 0.18274,
 * 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324 (1 round of refinement from
 * the index committed before, checked once more, 16 check points; 16 of them placed by two trials
 * within half the bound, without their value).
 * GATE-hold_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.67223, 0.84862,
 * 1.5345, 1.8324; index_2 adds 0.043746, 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (1
 * round of refinement from the index committed before, checked once more, 210 check points; 210 of
 * them placed by two trials within half the bound, without their value).
 * GATE-setup_rising constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.67223, 0.84862,
 * 1.8324; index_2 adds 0.079485, 0.12582, 0.18274, 0.32837, 0.84862, 1.8324 (0 rounds of refinement
 * from the index committed before, checked once more, 180 check points; 180 of them placed by two
 * trials within half the bound, without their value).
 * Each delay and slew entry is the larger of two histories: settled (the DC point at the pre-edge
 * inputs) and recent (every node as the set-up transient left it 2 ns after its last edge, given as
 * .ic).
 * CLK-min_pulse_width fall: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 17 of 17 entries (where one history failed there, the
 * ones not yet tried were not run).
 * CLK-min_pulse_width rise: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 17 of 17 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE-hold_rising fall: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 121 of 121 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE-hold_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 121 of 121 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE-setup_rising fall: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 10, the settled history failed at 89 of 100 entries
 * (where one history failed there, the ones not yet tried were not run).
 * GATE-setup_rising rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 26, the settled history failed at 74 of 100 entries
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
      capacitance : 0.0058527;
      rise_capacitance : 0.0058527;
      fall_capacitance : 0.00578281;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.043746, 0.079485, 0.10133, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.5074");
          values ( \
            "0.1055, 0.1185, 0.142, 0.157, 0.174, 0.211, 0.2475, 0.283, 0.3175, 0.3505, 0.3945, 0.4365, 0.4765, 0.5155, 0.559, 0.604, 0.6975" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.043746, 0.079485, 0.10133, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.5074");
          values ( \
            "0.1835, 0.1815, 0.183, 0.189, 0.2015, 0.2325, 0.2665, 0.3005, 0.3345, 0.368, 0.4135, 0.4585, 0.503, 0.5465, 0.5955, 0.6435, 0.738" \
          );
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00293667;
      rise_capacitance : 0.00293529;
      fall_capacitance : 0.00293667;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.5345, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.083, -0.074, -0.067, -0.058, -0.051, -0.0455, -0.0425, -0.04, -0.0365, -0.0355, -0.038", \
            "-0.1075, -0.098, -0.0905, -0.0815, -0.0745, -0.069, -0.066, -0.0635, -0.06, -0.059, -0.061", \
            "-0.1465, -0.1375, -0.1295, -0.117, -0.1085, -0.102, -0.0985, -0.0955, -0.092, -0.0905, -0.0925", \
            "-0.1965, -0.187, -0.178, -0.1625, -0.151, -0.142, -0.1375, -0.134, -0.1295, -0.1275, -0.1295", \
            "-0.249, -0.239, -0.2285, -0.2105, -0.196, -0.185, -0.1795, -0.1745, -0.1685, -0.1655, -0.167", \
            "-0.2855, -0.2755, -0.264, -0.2445, -0.229, -0.2165, -0.21, -0.204, -0.1965, -0.1925, -0.1925", \
            "-0.322, -0.3115, -0.3, -0.279, -0.262, -0.249, -0.241, -0.235, -0.2255, -0.2205, -0.2195", \
            "-0.394, -0.383, -0.371, -0.348, -0.329, -0.314, -0.3055, -0.298, -0.287, -0.279, -0.276", \
            "-0.434, -0.4235, -0.411, -0.387, -0.3675, -0.3515, -0.3425, -0.3345, -0.3225, -0.314, -0.3105", \
            "-0.474, -0.4635, -0.4505, -0.426, -0.406, -0.3895, -0.38, -0.3715, -0.359, -0.35, -0.3455", \
            "-0.5535, -0.543, -0.5295, -0.5045, -0.483, -0.4655, -0.4555, -0.4465, -0.433, -0.4235, -0.418" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.5345, 1.8324, 2.5074");
          index_2 ("0.0186, 0.043746, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.0525, -0.041, -0.026, 0.013, 0.052, 0.088, 0.1105, 0.131, 0.169, 0.207, 0.2405", \
            "-0.0765, -0.0655, -0.0495, -0.011, 0.0275, 0.063, 0.086, 0.1075, 0.146, 0.184, 0.218", \
            "-0.1115, -0.102, -0.086, -0.047, -0.0085, 0.028, 0.0515, 0.074, 0.115, 0.155, 0.1905", \
            "-0.153, -0.144, -0.132, -0.0915, -0.052, -0.014, 0.0105, 0.034, 0.0775, 0.1205, 0.1585", \
            "-0.1935, -0.1845, -0.1735, -0.1375, -0.0965, -0.0575, -0.0315, -0.007, 0.038, 0.0835, 0.124", \
            "-0.22, -0.211, -0.201, -0.1685, -0.1275, -0.0875, -0.061, -0.036, 0.0105, 0.0575, 0.0995", \
            "-0.2445, -0.236, -0.226, -0.1985, -0.1575, -0.117, -0.09, -0.0645, -0.017, 0.031, 0.0745", \
            "-0.289, -0.281, -0.2725, -0.248, -0.2145, -0.1735, -0.1465, -0.12, -0.0705, -0.02, 0.0255", \
            "-0.312, -0.3045, -0.2965, -0.274, -0.2445, -0.204, -0.1765, -0.15, -0.1, -0.0485, -0.002", \
            "-0.333, -0.3265, -0.319, -0.298, -0.27, -0.233, -0.2055, -0.179, -0.1285, -0.0765, -0.0285", \
            "-0.373, -0.367, -0.361, -0.3435, -0.318, -0.287, -0.26, -0.233, -0.1825, -0.129, -0.078" \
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
            "0.154, 0.122, 0.1055, 0.0955, 0.0855, 0.082, 0.084, 0.0915, 0.102, 0.1135", \
            "0.178, 0.1465, 0.13, 0.1195, 0.109, 0.1055, 0.1075, 0.115, 0.126, 0.1375", \
            "0.217, 0.185, 0.1685, 0.157, 0.1445, 0.139, 0.1405, 0.1475, 0.1585, 0.1695", \
            "0.268, 0.2365, 0.22, 0.207, 0.191, 0.183, 0.182, 0.188, 0.198, 0.209", \
            "0.3235, 0.2925, 0.275, 0.2605, 0.242, 0.232, 0.2285, 0.233, 0.2415, 0.251", \
            "0.3625, 0.332, 0.314, 0.299, 0.2785, 0.267, 0.262, 0.2655, 0.273, 0.282", \
            "0.4025, 0.3715, 0.3525, 0.337, 0.3155, 0.3025, 0.2965, 0.299, 0.306, 0.3135", \
            "0.4815, 0.451, 0.4305, 0.413, 0.3885, 0.374, 0.366, 0.3675, 0.373, 0.3795", \
            "0.57, 0.54, 0.519, 0.4985, 0.4715, 0.4545, 0.445, 0.4455, 0.45, 0.456", \
            "0.6585, 0.6285, 0.6065, 0.585, 0.554, 0.5355, 0.524, 0.5235, 0.5285, 0.534" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.12582, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.0775, 0.0535, 0.038, 0.021, -0.014, -0.049, -0.094, -0.1355, -0.176, -0.213", \
            "0.102, 0.078, 0.062, 0.045, 0.0105, -0.024, -0.0695, -0.1105, -0.152, -0.1895", \
            "0.138, 0.114, 0.098, 0.081, 0.046, 0.012, -0.0335, -0.075, -0.118, -0.158", \
            "0.1825, 0.1585, 0.1425, 0.125, 0.0905, 0.056, 0.0105, -0.0315, -0.076, -0.119", \
            "0.228, 0.2035, 0.1875, 0.1705, 0.136, 0.102, 0.056, 0.0135, -0.033, -0.0775", \
            "0.2585, 0.2335, 0.218, 0.201, 0.167, 0.133, 0.087, 0.044, -0.003, -0.0485", \
            "0.2875, 0.2625, 0.247, 0.23, 0.1965, 0.1625, 0.117, 0.0735, 0.026, -0.0205", \
            "0.3415, 0.3165, 0.301, 0.284, 0.2505, 0.2175, 0.172, 0.1285, 0.0805, 0.0325", \
            "0.3975, 0.372, 0.356, 0.3395, 0.306, 0.273, 0.228, 0.1845, 0.1355, 0.0865", \
            "0.4515, 0.4235, 0.4075, 0.3905, 0.357, 0.3245, 0.279, 0.235, 0.1855, 0.1355" \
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
            "0.112792, 0.130128, 0.153624, 0.183466, 0.220371, 0.288229, 0.399826, 0.586321, 0.896938, 1.41451", \
            "0.143579, 0.16084, 0.184255, 0.214072, 0.250997, 0.318904, 0.430547, 0.617073, 0.927707, 1.44529", \
            "0.172236, 0.189446, 0.212822, 0.24264, 0.279589, 0.34755, 0.459252, 0.645829, 0.956498, 1.4741", \
            "0.220799, 0.239371, 0.263607, 0.293841, 0.330845, 0.398802, 0.510531, 0.697152, 1.00786, 1.5255", \
            "0.291128, 0.312766, 0.339151, 0.370461, 0.408033, 0.476402, 0.588387, 0.774857, 1.08549, 1.60309", \
            "0.38388, 0.41149, 0.442972, 0.477266, 0.516105, 0.584781, 0.696654, 0.88347, 1.19426, 1.71156", \
            "0.505023, 0.54112, 0.581868, 0.623536, 0.666845, 0.738037, 0.850304, 1.03686, 1.34747, 1.86512" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294169, 0.0456181, 0.0725825, 0.111234, 0.161826, 0.257427, 0.416482, 0.683221, 1.1279, 1.86907", \
            "0.0294266, 0.0456356, 0.0726109, 0.111252, 0.161836, 0.257435, 0.416486, 0.683221, 1.1279, 1.86907", \
            "0.0299762, 0.0459679, 0.0727926, 0.111342, 0.16188, 0.257446, 0.416488, 0.683221, 1.1279, 1.86907", \
            "0.0348761, 0.050159, 0.0758477, 0.113198, 0.162891, 0.257726, 0.416517, 0.683223, 1.1279, 1.86907", \
            "0.0448398, 0.0594624, 0.0833326, 0.118772, 0.166937, 0.260309, 0.417873, 0.683772, 1.12791, 1.86907", \
            "0.0626862, 0.0780931, 0.100024, 0.131674, 0.175991, 0.265481, 0.420938, 0.685941, 1.12945, 1.86966", \
            "0.0891787, 0.108149, 0.131325, 0.159999, 0.198772, 0.280157, 0.428779, 0.690122, 1.13259, 1.87195" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0904696, 0.105564, 0.125754, 0.151301, 0.182826, 0.243918, 0.34099, 0.498819, 0.762348, 1.20188", \
            "0.125015, 0.139947, 0.160103, 0.185713, 0.217312, 0.278534, 0.375617, 0.533488, 0.797042, 1.23659", \
            "0.158929, 0.173873, 0.194066, 0.219735, 0.251396, 0.312806, 0.409843, 0.567775, 0.831372, 1.27095", \
            "0.21252, 0.229023, 0.250182, 0.276364, 0.308178, 0.370065, 0.466492, 0.624449, 0.888076, 1.32768", \
            "0.286057, 0.305634, 0.32894, 0.356158, 0.388477, 0.452086, 0.547514, 0.705176, 0.968643, 1.40816", \
            "0.380475, 0.405233, 0.43296, 0.462874, 0.497161, 0.562543, 0.656149, 0.813471, 1.07691, 1.51616", \
            "0.496123, 0.528006, 0.563116, 0.598826, 0.640315, 0.705104, 0.796528, 0.952742, 1.21547, 1.655" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242088, 0.0373981, 0.0592099, 0.0902642, 0.134739, 0.21169, 0.33733, 0.546071, 0.900472, 1.4912", \
            "0.0243182, 0.0375196, 0.0592913, 0.0903151, 0.134786, 0.21169, 0.337323, 0.546071, 0.900472, 1.4912", \
            "0.0252393, 0.0381122, 0.0596238, 0.0905236, 0.134957, 0.2117, 0.337303, 0.546078, 0.900476, 1.4912", \
            "0.0314177, 0.0432784, 0.0634696, 0.0932187, 0.136818, 0.212203, 0.337257, 0.546156, 0.900517, 1.49122", \
            "0.0426246, 0.053693, 0.0718843, 0.100232, 0.142733, 0.215535, 0.339019, 0.547302, 0.900795, 1.49133", \
            "0.0606784, 0.0721287, 0.0885453, 0.116178, 0.154239, 0.221889, 0.342025, 0.55051, 0.903303, 1.4927", \
            "0.0870204, 0.100738, 0.117961, 0.1486, 0.175123, 0.233882, 0.348449, 0.555584, 0.907495, 1.4963" \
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
            "0.112792, 0.130128, 0.153624, 0.183466, 0.220371, 0.288229, 0.399826, 0.586321, 0.896938, 1.41451", \
            "0.143579, 0.16084, 0.184255, 0.214072, 0.250997, 0.318904, 0.430547, 0.617073, 0.927707, 1.44529", \
            "0.172236, 0.189446, 0.212822, 0.24264, 0.279589, 0.34755, 0.459252, 0.645829, 0.956498, 1.4741", \
            "0.220799, 0.239371, 0.263607, 0.293841, 0.330845, 0.398802, 0.510531, 0.697152, 1.00786, 1.5255", \
            "0.291128, 0.312766, 0.339151, 0.370461, 0.408033, 0.476402, 0.588387, 0.774857, 1.08549, 1.60309", \
            "0.38388, 0.41149, 0.442972, 0.477266, 0.516105, 0.584781, 0.696654, 0.88347, 1.19426, 1.71156", \
            "0.505023, 0.54112, 0.581868, 0.623536, 0.666845, 0.738037, 0.850304, 1.03686, 1.34747, 1.86512" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294169, 0.0456181, 0.0725825, 0.111234, 0.161826, 0.257427, 0.416482, 0.683221, 1.1279, 1.86907", \
            "0.0294266, 0.0456356, 0.0726109, 0.111252, 0.161836, 0.257435, 0.416486, 0.683221, 1.1279, 1.86907", \
            "0.0299762, 0.0459679, 0.0727926, 0.111342, 0.16188, 0.257446, 0.416488, 0.683221, 1.1279, 1.86907", \
            "0.0348761, 0.050159, 0.0758477, 0.113198, 0.162891, 0.257726, 0.416517, 0.683223, 1.1279, 1.86907", \
            "0.0448398, 0.0594624, 0.0833326, 0.118772, 0.166937, 0.260309, 0.417873, 0.683772, 1.12791, 1.86907", \
            "0.0626862, 0.0780931, 0.100024, 0.131674, 0.175991, 0.265481, 0.420938, 0.685941, 1.12945, 1.86966", \
            "0.0891787, 0.108149, 0.131325, 0.159999, 0.198772, 0.280157, 0.428779, 0.690122, 1.13259, 1.87195" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0904696, 0.105564, 0.125754, 0.151301, 0.182826, 0.240683, 0.335722, 0.494407, 0.758552, 1.19854", \
            "0.125015, 0.139947, 0.160103, 0.185713, 0.217312, 0.27525, 0.370351, 0.529077, 0.793247, 1.23325", \
            "0.158929, 0.173873, 0.194066, 0.219735, 0.251396, 0.309421, 0.404598, 0.563384, 0.827594, 1.26762", \
            "0.212518, 0.229023, 0.250182, 0.276364, 0.308178, 0.366206, 0.461398, 0.620213, 0.884452, 1.3245", \
            "0.286057, 0.305634, 0.32894, 0.356158, 0.388459, 0.446872, 0.542458, 0.701125, 0.965219, 1.40518", \
            "0.380475, 0.405233, 0.43296, 0.462874, 0.496381, 0.555095, 0.650361, 0.809304, 1.07386, 1.51346", \
            "0.496123, 0.528006, 0.563116, 0.598826, 0.63595, 0.696765, 0.792249, 0.950847, 1.21496, 1.655" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241811, 0.0373981, 0.0592099, 0.0901872, 0.130574, 0.206769, 0.333501, 0.546071, 0.900472, 1.4912", \
            "0.0242703, 0.0375196, 0.0592913, 0.0902243, 0.130592, 0.206777, 0.333502, 0.546071, 0.900472, 1.4912", \
            "0.0252323, 0.0381122, 0.0596238, 0.0904035, 0.130679, 0.206813, 0.333518, 0.546078, 0.900476, 1.4912", \
            "0.0314107, 0.0432784, 0.0634696, 0.0928916, 0.132187, 0.207459, 0.333702, 0.546156, 0.900517, 1.49122", \
            "0.0426246, 0.053693, 0.0718843, 0.0992928, 0.136989, 0.210864, 0.335812, 0.547302, 0.900795, 1.49133", \
            "0.0606784, 0.0721287, 0.0885453, 0.112634, 0.146852, 0.216883, 0.339751, 0.55051, 0.903303, 1.4927", \
            "0.0870204, 0.100738, 0.117434, 0.138864, 0.168467, 0.231593, 0.348449, 0.555584, 0.907495, 1.4963" \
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
            "0.0904603, 0.105556, 0.125688, 0.15114, 0.182665, 0.243918, 0.34099, 0.498819, 0.762348, 1.20188", \
            "0.125012, 0.139944, 0.160044, 0.185556, 0.217158, 0.278534, 0.375617, 0.533488, 0.797042, 1.23659", \
            "0.158927, 0.173863, 0.193999, 0.219576, 0.251251, 0.312806, 0.409843, 0.567775, 0.831372, 1.27095", \
            "0.21252, 0.228996, 0.250084, 0.276176, 0.308093, 0.370065, 0.466492, 0.624449, 0.888076, 1.32768", \
            "0.286055, 0.305571, 0.328757, 0.355839, 0.388477, 0.452086, 0.547514, 0.705176, 0.968643, 1.40816", \
            "0.380458, 0.405098, 0.432604, 0.462321, 0.497161, 0.562543, 0.656149, 0.813471, 1.07691, 1.51616", \
            "0.496094, 0.527823, 0.562581, 0.598252, 0.640315, 0.705104, 0.796528, 0.952742, 1.21547, 1.65472" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003839, 0.0085187, 0.015039, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242088, 0.0373515, 0.0590314, 0.0902642, 0.134739, 0.21169, 0.33733, 0.545604, 0.897142, 1.48789", \
            "0.0243182, 0.0374872, 0.0591201, 0.0903151, 0.134786, 0.21169, 0.337323, 0.545543, 0.897141, 1.48789", \
            "0.0252393, 0.0380565, 0.0594519, 0.0905236, 0.134957, 0.2117, 0.337303, 0.545383, 0.897141, 1.48789", \
            "0.0314177, 0.0431958, 0.0632597, 0.0932187, 0.136818, 0.212203, 0.337257, 0.54476, 0.89714, 1.48789", \
            "0.0425675, 0.0534739, 0.0715402, 0.100232, 0.142733, 0.215535, 0.339019, 0.544328, 0.897141, 1.48789", \
            "0.0605104, 0.0716724, 0.0880421, 0.116178, 0.154239, 0.221889, 0.342025, 0.544589, 0.897866, 1.48826", \
            "0.0867404, 0.0999861, 0.117961, 0.1486, 0.175123, 0.233882, 0.345708, 0.544404, 0.89845, 1.48908" \
          );
        }
      }
    }
  }
}
