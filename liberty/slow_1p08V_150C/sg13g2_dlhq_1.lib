/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1
 * --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run 4d8ad9fd8a03d413: 1893 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q delay index: index_2 adds 0.0085187 (0 rounds of refinement from the index committed before,
 * checked once more, 26 check points; largest miss left -0.83 ps, 0.81 of half the bound, in
 * 1/rise_transition at 2.5074, 0.003839).
 * GATE-Q delay index: index_2 adds 0.0085187 (0 rounds of refinement from the index committed
 * before, checked once more, 26 check points; largest miss left -0.82 ps, 0.77 of half the bound,
 * in 1/rise_transition at 2.5074, 0.003839).
 * D-hold_falling constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862, 1.8324;
 * index_2 adds 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (1 round of refinement from the
 * index committed before, checked once more, 153 check points; 153 of them placed by two trials
 * within half the bound, without their value).
 * D-setup_falling constraint index: index_1 adds 0.079485, 0.18274, 0.32837, 0.84862, 1.8324;
 * index_2 adds 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (0 rounds of refinement from
 * the index committed before, checked once more, 161 check points; 161 of them placed by two trials
 * within half the bound, without their value).
 * GATE-min_pulse_width constraint index: index_1 adds 0.043746, 0.079485, 0.18274, 0.25026,
 * 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 (0 rounds of refinement from
 * the index committed before, checked once more, 15 check points; 15 of them placed by two trials
 * within half the bound, without their value).
 * Each delay and slew entry is the larger of two histories: settled (the DC point at the pre-edge
 * inputs) and recent (every node as the set-up transient left it 2 ns after its last edge, given as
 * .ic).
 * D-hold_falling fall: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 90 of 90 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-hold_falling rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 90 of 90 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-setup_falling fall: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 90 of 90 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-setup_falling rise: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 90 of 90 entries (where one history failed there, the
 * ones not yet tried were not run).
 * GATE-min_pulse_width rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 16 of 16 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-Q rise: the plain table holds state 1 of 1 (GATE), the only legal state.
 * D-Q fall: the plain table holds state 1 of 1 (GATE), the only legal state.
 * GATE-Q rise: the plain table holds state 1 of 1, the only legal state.
 * GATE-Q fall: the plain table holds state 1 of 1, the only legal state.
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
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_footprint : "dlhq";
    cell_leakage_power : 5268.74;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 5257.07;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 4094.07;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 6010.36;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 6670.11;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 4730.27;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 4850.57;
      related_pg_pin : "VDD";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265781;
      rise_capacitance : 0.00265781;
      fall_capacitance : 0.00265777;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.1385, -0.121, -0.11, -0.102, -0.094, -0.0885, -0.0825, -0.07, -0.0565, -0.0435", \
            "-0.1645, -0.1475, -0.1365, -0.1285, -0.1205, -0.115, -0.109, -0.0965, -0.083, -0.0695", \
            "-0.2045, -0.187, -0.1755, -0.1675, -0.1595, -0.154, -0.148, -0.136, -0.1225, -0.109", \
            "-0.245, -0.2275, -0.215, -0.2065, -0.1985, -0.193, -0.1875, -0.1755, -0.162, -0.149", \
            "-0.2845, -0.2675, -0.254, -0.2445, -0.2365, -0.231, -0.225, -0.214, -0.201, -0.188", \
            "-0.3395, -0.322, -0.307, -0.2965, -0.288, -0.282, -0.2765, -0.265, -0.2525, -0.2395", \
            "-0.3935, -0.376, -0.36, -0.348, -0.3385, -0.332, -0.3265, -0.315, -0.302, -0.29", \
            "-0.454, -0.436, -0.4185, -0.4055, -0.3945, -0.388, -0.382, -0.3705, -0.3575, -0.345", \
            "-0.5135, -0.495, -0.4765, -0.4625, -0.4505, -0.4435, -0.4365, -0.4245, -0.412, -0.399" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.0565, -0.0325, 0.008, 0.0495, 0.088, 0.1135, 0.1375, 0.184, 0.234, 0.282", \
            "-0.082, -0.058, -0.018, 0.0235, 0.062, 0.0875, 0.1115, 0.158, 0.208, 0.256", \
            "-0.121, -0.0965, -0.056, -0.0145, 0.0245, 0.0495, 0.074, 0.1205, 0.171, 0.219", \
            "-0.159, -0.134, -0.093, -0.051, -0.012, 0.0135, 0.0385, 0.085, 0.1355, 0.184", \
            "-0.195, -0.1695, -0.128, -0.0855, -0.046, -0.02, 0.005, 0.0525, 0.103, 0.1515", \
            "-0.2415, -0.2155, -0.1735, -0.1305, -0.09, -0.063, -0.0375, 0.0105, 0.0615, 0.1105", \
            "-0.2845, -0.258, -0.2155, -0.1715, -0.13, -0.103, -0.077, -0.028, 0.0245, 0.074", \
            "-0.3295, -0.3025, -0.259, -0.214, -0.172, -0.144, -0.1175, -0.0675, -0.014, 0.0365", \
            "-0.37, -0.343, -0.2985, -0.253, -0.21, -0.1815, -0.1545, -0.103, -0.0485, 0.003" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.151, 0.1335, 0.1265, 0.1315, 0.1435, 0.156, 0.1705, 0.208, 0.2615, 0.3265", \
            "0.177, 0.1595, 0.152, 0.1555, 0.1665, 0.1775, 0.1905, 0.2245, 0.2735, 0.3335", \
            "0.216, 0.1985, 0.19, 0.192, 0.2, 0.209, 0.2205, 0.2495, 0.292, 0.3445", \
            "0.2565, 0.239, 0.229, 0.2285, 0.2345, 0.2415, 0.2505, 0.275, 0.3115, 0.357", \
            "0.296, 0.2785, 0.2675, 0.2645, 0.2685, 0.274, 0.281, 0.3015, 0.333, 0.3725", \
            "0.3505, 0.333, 0.32, 0.315, 0.3155, 0.319, 0.324, 0.3395, 0.3645, 0.3965", \
            "0.4045, 0.387, 0.3725, 0.3645, 0.3625, 0.364, 0.367, 0.378, 0.3975, 0.424", \
            "0.4655, 0.447, 0.431, 0.421, 0.416, 0.4155, 0.4165, 0.4235, 0.4375, 0.4585", \
            "0.525, 0.5065, 0.489, 0.477, 0.47, 0.4675, 0.4665, 0.4695, 0.4795, 0.4955" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.075, 0.0505, 0.0095, -0.033, -0.072, -0.097, -0.1205, -0.165, -0.212, -0.2555", \
            "0.1, 0.0755, 0.0345, -0.0075, -0.0465, -0.0715, -0.0955, -0.14, -0.1875, -0.2315", \
            "0.1375, 0.1125, 0.072, 0.0295, -0.0095, -0.035, -0.059, -0.104, -0.152, -0.197", \
            "0.1755, 0.15, 0.1085, 0.066, 0.0265, 0.0005, -0.0235, -0.0695, -0.118, -0.164", \
            "0.211, 0.1855, 0.1435, 0.1005, 0.0605, 0.034, 0.0095, -0.037, -0.0865, -0.133", \
            "0.2575, 0.2315, 0.189, 0.145, 0.1045, 0.0775, 0.052, 0.0045, -0.046, -0.0935", \
            "0.301, 0.2745, 0.2315, 0.1865, 0.145, 0.1175, 0.0915, 0.043, -0.009, -0.0575", \
            "0.3465, 0.3195, 0.2755, 0.23, 0.187, 0.1595, 0.1325, 0.0825, 0.0295, -0.0205", \
            "0.3885, 0.361, 0.3155, 0.269, 0.2255, 0.197, 0.17, 0.1185, 0.0645, 0.0135" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00306213;
      rise_capacitance : 0.00306211;
      fall_capacitance : 0.00306213;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.043746, 0.079485, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.1567, 2.5074");
          values ( \
            "0.12, 0.1245, 0.1395, 0.2015, 0.2355, 0.27, 0.3045, 0.3375, 0.382, 0.424, 0.4635, 0.5015, 0.5415, 0.5795, 0.615, 0.6485" \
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
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.257337, 0.294353, 0.35934, 0.426454, 0.537052, 0.721999, 1.0301, 1.54352", \
            "0.290991, 0.328006, 0.392993, 0.460106, 0.570705, 0.755652, 1.06375, 1.57718", \
            "0.320442, 0.357456, 0.422443, 0.489557, 0.600156, 0.785103, 1.09321, 1.60663", \
            "0.364477, 0.401493, 0.466479, 0.533592, 0.644192, 0.82914, 1.13724, 1.65067", \
            "0.426895, 0.463915, 0.5289, 0.596014, 0.706615, 0.891565, 1.19967, 1.71309", \
            "0.514285, 0.551316, 0.616298, 0.683416, 0.794022, 0.978975, 1.28708, 1.80051", \
            "0.636446, 0.673553, 0.738538, 0.805665, 0.916282, 1.10125, 1.40936, 1.92279" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258043, 0.0675604, 0.157466, 0.253088, 0.411609, 0.677239, 1.12004, 1.85806", \
            "0.0257742, 0.0675608, 0.157466, 0.253088, 0.411609, 0.677239, 1.12004, 1.85806", \
            "0.0258005, 0.0675626, 0.157467, 0.253089, 0.411609, 0.677239, 1.12004, 1.85806", \
            "0.0258156, 0.067571, 0.15747, 0.25309, 0.411609, 0.677239, 1.12004, 1.85806", \
            "0.0258261, 0.0675812, 0.157471, 0.253091, 0.41161, 0.677239, 1.12004, 1.85806", \
            "0.0259128, 0.0676018, 0.157477, 0.253093, 0.411611, 0.677239, 1.12004, 1.85806", \
            "0.0262144, 0.0677324, 0.157516, 0.253111, 0.411618, 0.677241, 1.12004, 1.85806" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.227873, 0.262879, 0.320248, 0.378783, 0.475143, 0.63623, 0.904551, 1.35166", \
            "0.260916, 0.295922, 0.35329, 0.411825, 0.508185, 0.669273, 0.937594, 1.3847", \
            "0.289434, 0.32444, 0.381809, 0.440344, 0.536704, 0.697792, 0.966114, 1.41322", \
            "0.330728, 0.365738, 0.42311, 0.481647, 0.578009, 0.739098, 1.00742, 1.45452", \
            "0.386043, 0.421059, 0.478437, 0.536978, 0.633342, 0.794433, 1.06276, 1.50986", \
            "0.457415, 0.492453, 0.549848, 0.608396, 0.704767, 0.865861, 1.13419, 1.58129", \
            "0.545277, 0.580406, 0.63785, 0.696415, 0.792798, 0.953901, 1.22223, 1.66934" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0236983, 0.0585592, 0.131072, 0.208867, 0.338306, 0.555368, 0.917222, 1.52034", \
            "0.0237236, 0.0585667, 0.131073, 0.208868, 0.338306, 0.555368, 0.917222, 1.52034", \
            "0.0237006, 0.0585573, 0.131071, 0.208868, 0.338306, 0.555368, 0.917223, 1.52034", \
            "0.0237297, 0.0585691, 0.131075, 0.208869, 0.338306, 0.555368, 0.917222, 1.52034", \
            "0.0237704, 0.058593, 0.131082, 0.208872, 0.338307, 0.555368, 0.917222, 1.52034", \
            "0.0238777, 0.0586483, 0.131101, 0.20888, 0.338309, 0.555368, 0.917222, 1.52034", \
            "0.0241639, 0.0588134, 0.13116, 0.208905, 0.338318, 0.55537, 0.917222, 1.52034" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.224683, 0.261959, 0.326963, 0.394073, 0.504666, 0.689606, 0.997703, 1.51112", \
            "0.257827, 0.295106, 0.360107, 0.427218, 0.537811, 0.722751, 1.03085, 1.54427", \
            "0.28671, 0.32399, 0.388988, 0.456099, 0.566693, 0.751635, 1.05973, 1.57315", \
            "0.331707, 0.368988, 0.433984, 0.501098, 0.611696, 0.796641, 1.10474, 1.61816", \
            "0.396216, 0.433507, 0.498494, 0.565612, 0.67622, 0.861174, 1.16928, 1.6827", \
            "0.484046, 0.521393, 0.58637, 0.653502, 0.764128, 0.9491, 1.25722, 1.77065", \
            "0.594818, 0.632452, 0.697429, 0.764577, 0.875229, 1.06023, 1.36837, 1.88182" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262126, 0.0677572, 0.157483, 0.25309, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0262077, 0.0677648, 0.157481, 0.253089, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0262232, 0.0677688, 0.157481, 0.25309, 0.411609, 0.677239, 1.12004, 1.85806", \
            "0.026259, 0.067777, 0.157486, 0.253091, 0.41161, 0.677239, 1.12004, 1.85806", \
            "0.0264017, 0.0678234, 0.157498, 0.253095, 0.411611, 0.67724, 1.12004, 1.85806", \
            "0.026814, 0.0679808, 0.157534, 0.253109, 0.411617, 0.67724, 1.12004, 1.85806", \
            "0.0280522, 0.0684477, 0.157659, 0.253167, 0.411639, 0.677249, 1.12005, 1.85807" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.235531, 0.270843, 0.328224, 0.386757, 0.483117, 0.644204, 0.912524, 1.35963", \
            "0.26979, 0.305103, 0.362483, 0.421017, 0.517376, 0.678463, 0.946784, 1.39389", \
            "0.299804, 0.335118, 0.392499, 0.451032, 0.547391, 0.708478, 0.976798, 1.4239", \
            "0.34399, 0.379304, 0.436685, 0.495218, 0.591576, 0.752663, 1.02098, 1.46809", \
            "0.404281, 0.439596, 0.496978, 0.555512, 0.65187, 0.812956, 1.08128, 1.52838", \
            "0.480511, 0.515828, 0.573214, 0.631748, 0.728106, 0.889193, 1.15751, 1.60462", \
            "0.5719, 0.607386, 0.664784, 0.723318, 0.819676, 0.980762, 1.24908, 1.69619" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244592, 0.0588695, 0.131119, 0.208878, 0.338306, 0.555367, 0.917222, 1.52034", \
            "0.0244588, 0.05887, 0.131119, 0.208878, 0.338306, 0.555367, 0.917222, 1.52034", \
            "0.0244698, 0.0588698, 0.131123, 0.208877, 0.338306, 0.555367, 0.917222, 1.52034", \
            "0.0244682, 0.0588715, 0.131124, 0.208878, 0.338306, 0.555367, 0.917222, 1.52034", \
            "0.0244617, 0.0588659, 0.131122, 0.208876, 0.338306, 0.555366, 0.917222, 1.52034", \
            "0.0244724, 0.0588619, 0.131124, 0.208881, 0.338307, 0.555366, 0.917222, 1.52034", \
            "0.024503, 0.05888, 0.131136, 0.208887, 0.338309, 0.555367, 0.917222, 1.52034" \
          );
        }
      }
    }
  }
}
