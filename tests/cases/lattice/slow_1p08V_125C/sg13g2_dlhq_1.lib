/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1
 * --corner slow_1p08V_125C --refine production --from-index, rendered again by python -m emberlib
 * render --cell sg13g2_dlhq_1 --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run 55f7ce0288493885: 4462 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q delay index: index_2 adds 0.0085187 (0 rounds of refinement from the index committed before,
 * checked once more, 26 check points; largest miss left -0.79 ps, 0.77 of half the bound, in
 * 1/rise_transition at 2.5074, 0.003839).
 * GATE-Q delay index: index_2 adds 0.0085187 (0 rounds of refinement from the index committed
 * before, checked once more, 26 check points; largest miss left -0.82 ps, 0.78 of half the bound,
 * in 1/rise_transition at 2.5074, 0.003839).
 * D-hold_falling constraint index: index_1 adds 0.18274, 0.32837, 0.84862, 1.8324; index_2 adds
 * 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (0 rounds of refinement from the index
 * committed before, checked once more, 142 check points; 142 of them placed by two trials within
 * half the bound, without their value).
 * D-setup_falling constraint index: index_1 adds 0.18274, 0.32837, 0.84862, 1.8324; index_2 adds
 * 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 (0 rounds of refinement from the index
 * committed before, checked once more, 142 check points; 142 of them placed by two trials within
 * half the bound, without their value).
 * GATE-min_pulse_width constraint index: index_1 adds 0.043746, 0.079485, 0.18274, 0.25026,
 * 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 (1 round of refinement from
 * the index committed before, checked once more, 15 check points; 15 of them placed by two trials
 * within half the bound, without their value).
 * Each delay and slew entry is the larger of two histories: settled (the DC point at the pre-edge
 * inputs) and recent (every node as the set-up transient left it 2 ns after its last edge, given as
 * .ic).
 * D-hold_falling fall: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 80 of 80 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-hold_falling rise: the settled history and the recent, searched in the recent history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the recent history failed at 80 of 80 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-setup_falling fall: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 80 of 80 entries (where one history failed there, the
 * ones not yet tried were not run).
 * D-setup_falling rise: the settled history and the recent, searched in the settled history and
 * confirmed in the other at each entry, the smallest lattice point at which all pass. One lattice
 * step below, the settled history failed at 80 of 80 entries (where one history failed there, the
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
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_footprint : "dlhq";
    cell_leakage_power : 1680.15;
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
      value : 1631.57;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 1374.67;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 1835.28;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 2103.73;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 1545.62;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 1590.05;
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
      capacitance : 0.00265427;
      rise_capacitance : 0.00265228;
      fall_capacitance : 0.00265427;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.139, -0.121, -0.109, -0.1005, -0.091, -0.084, -0.077, -0.0625, -0.0465, -0.0315", \
            "-0.207, -0.189, -0.177, -0.168, -0.159, -0.152, -0.145, -0.131, -0.115, -0.0995", \
            "-0.25, -0.232, -0.219, -0.2095, -0.2005, -0.1935, -0.187, -0.173, -0.1575, -0.142", \
            "-0.2925, -0.2745, -0.26, -0.25, -0.241, -0.2345, -0.2275, -0.2145, -0.199, -0.1835", \
            "-0.351, -0.3325, -0.317, -0.3055, -0.296, -0.2895, -0.283, -0.2695, -0.2545, -0.2395", \
            "-0.4085, -0.39, -0.373, -0.3605, -0.35, -0.343, -0.3365, -0.323, -0.308, -0.2935", \
            "-0.4725, -0.454, -0.4355, -0.4215, -0.4095, -0.4025, -0.3955, -0.382, -0.3675, -0.3525", \
            "-0.5355, -0.5165, -0.497, -0.4815, -0.4685, -0.4605, -0.4535, -0.44, -0.425, -0.4105" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.0545, -0.03, 0.0115, 0.056, 0.0975, 0.125, 0.1515, 0.202, 0.2565, 0.3085", \
            "-0.122, -0.097, -0.055, -0.011, 0.031, 0.0585, 0.085, 0.1355, 0.19, 0.242", \
            "-0.1635, -0.138, -0.0955, -0.051, -0.0085, 0.0195, 0.046, 0.097, 0.1515, 0.2035", \
            "-0.2025, -0.177, -0.134, -0.089, -0.046, -0.018, 0.009, 0.0605, 0.1155, 0.1675", \
            "-0.2545, -0.228, -0.1845, -0.1385, -0.095, -0.066, -0.0385, 0.0135, 0.069, 0.122", \
            "-0.3025, -0.2755, -0.2315, -0.1845, -0.14, -0.1105, -0.0825, -0.0295, 0.027, 0.08", \
            "-0.353, -0.3255, -0.2805, -0.233, -0.1875, -0.1575, -0.1285, -0.0745, -0.017, 0.0375", \
            "-0.3995, -0.372, -0.326, -0.277, -0.231, -0.2005, -0.171, -0.116, -0.057, -0.002" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.153, 0.1345, 0.1275, 0.1325, 0.1455, 0.158, 0.1735, 0.2115, 0.266, 0.3325", \
            "0.22, 0.202, 0.193, 0.195, 0.204, 0.213, 0.225, 0.2545, 0.2975, 0.3505", \
            "0.263, 0.2445, 0.234, 0.234, 0.24, 0.2475, 0.257, 0.282, 0.3185, 0.3645", \
            "0.305, 0.287, 0.275, 0.2725, 0.2765, 0.282, 0.2895, 0.31, 0.3415, 0.381", \
            "0.3635, 0.3455, 0.3315, 0.326, 0.327, 0.33, 0.3355, 0.3505, 0.3755, 0.4075", \
            "0.421, 0.403, 0.3875, 0.379, 0.377, 0.3785, 0.3815, 0.3925, 0.4115, 0.4375", \
            "0.4855, 0.467, 0.45, 0.439, 0.434, 0.433, 0.434, 0.441, 0.455, 0.475", \
            "0.549, 0.53, 0.512, 0.4985, 0.491, 0.488, 0.4875, 0.49, 0.4995, 0.515" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "0.0745, 0.049, 0.007, -0.038, -0.08, -0.107, -0.133, -0.181, -0.2315, -0.2785", \
            "0.1395, 0.114, 0.072, 0.027, -0.015, -0.0425, -0.0685, -0.117, -0.1685, -0.217", \
            "0.1805, 0.1545, 0.112, 0.0665, 0.024, -0.0035, -0.03, -0.0795, -0.132, -0.1815", \
            "0.2195, 0.1935, 0.1505, 0.1045, 0.0615, 0.0335, 0.0065, -0.0435, -0.097, -0.147", \
            "0.2715, 0.245, 0.201, 0.1545, 0.1105, 0.0815, 0.0545, 0.003, -0.0515, -0.103", \
            "0.3205, 0.293, 0.2485, 0.201, 0.156, 0.1265, 0.0985, 0.046, -0.0095, -0.062", \
            "0.372, 0.344, 0.2985, 0.25, 0.204, 0.174, 0.1455, 0.0915, 0.0345, -0.019", \
            "0.4195, 0.3915, 0.3445, 0.295, 0.2485, 0.2175, 0.1885, 0.133, 0.075, 0.02" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00305856;
      rise_capacitance : 0.00305613;
      fall_capacitance : 0.00305856;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.043746, 0.079485, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.1567, 2.5074");
          values ( \
            "0.1215, 0.126, 0.141, 0.2055, 0.2425, 0.2795, 0.316, 0.3525, 0.401, 0.447, 0.491, 0.5325, 0.5775, 0.6195, 0.6595, 0.697" \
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
            "0.259436, 0.296462, 0.361928, 0.429573, 0.541056, 0.727487, 1.03807, 1.55562", \
            "0.294029, 0.331055, 0.39652, 0.464166, 0.575649, 0.76208, 1.07266, 1.59021", \
            "0.324775, 0.3618, 0.427265, 0.494911, 0.606394, 0.792825, 1.1034, 1.62096", \
            "0.37141, 0.408434, 0.473901, 0.541545, 0.65303, 0.839462, 1.15004, 1.6676", \
            "0.438125, 0.475155, 0.540618, 0.608264, 0.71975, 0.906183, 1.21676, 1.73432", \
            "0.531477, 0.568514, 0.633973, 0.701622, 0.813112, 0.99955, 1.31013, 1.82769", \
            "0.66116, 0.69825, 0.763712, 0.831369, 0.94287, 1.12932, 1.43991, 1.95747" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253543, 0.0675518, 0.158008, 0.254072, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0253545, 0.0675517, 0.158008, 0.254072, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0253399, 0.0675554, 0.158008, 0.254071, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0253491, 0.0675556, 0.15801, 0.254071, 0.413282, 0.680057, 1.12476, 1.86594", \
            "0.0253642, 0.067566, 0.158011, 0.254072, 0.413284, 0.680057, 1.12476, 1.86594", \
            "0.0254171, 0.0675863, 0.158017, 0.254076, 0.413285, 0.680057, 1.12476, 1.86594", \
            "0.0256934, 0.0676834, 0.158046, 0.254088, 0.41329, 0.680059, 1.12476, 1.86594" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.228158, 0.26262, 0.319036, 0.376605, 0.471381, 0.629826, 0.893751, 1.33354", \
            "0.262248, 0.296709, 0.353125, 0.410694, 0.50547, 0.663915, 0.92784, 1.36762", \
            "0.292468, 0.326928, 0.383344, 0.440914, 0.53569, 0.694135, 0.95806, 1.39784", \
            "0.337248, 0.371712, 0.428131, 0.485702, 0.580479, 0.738925, 1.00285, 1.44264", \
            "0.398363, 0.432832, 0.489257, 0.546831, 0.64161, 0.800058, 1.06398, 1.50377", \
            "0.478249, 0.512737, 0.569178, 0.626759, 0.721544, 0.879996, 1.14393, 1.58371", \
            "0.578156, 0.612725, 0.669212, 0.726809, 0.821607, 0.980066, 1.244, 1.68379" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232302, 0.0574459, 0.128511, 0.204722, 0.331513, 0.544129, 0.898569, 1.48933", \
            "0.0232149, 0.0574407, 0.128511, 0.204723, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0232144, 0.0574402, 0.128511, 0.204723, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0232508, 0.057457, 0.128513, 0.204722, 0.331512, 0.544128, 0.898569, 1.48933", \
            "0.0232647, 0.0574686, 0.12852, 0.204727, 0.331514, 0.544129, 0.898569, 1.48933", \
            "0.0233532, 0.0575143, 0.128536, 0.204733, 0.331516, 0.544129, 0.898569, 1.48932", \
            "0.0236258, 0.0576641, 0.128585, 0.204753, 0.331523, 0.544131, 0.898569, 1.48932" \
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
            "0.226573, 0.263838, 0.329318, 0.396962, 0.508439, 0.694862, 1.00544, 1.52299", \
            "0.260698, 0.297961, 0.363442, 0.431086, 0.542564, 0.728987, 1.03956, 1.55711", \
            "0.290757, 0.328022, 0.3935, 0.461144, 0.572623, 0.759047, 1.06962, 1.58717", \
            "0.338242, 0.37551, 0.440982, 0.508628, 0.620111, 0.806539, 1.11712, 1.63467", \
            "0.407382, 0.444657, 0.510118, 0.577769, 0.68926, 0.875696, 1.18628, 1.70384", \
            "0.50299, 0.5403, 0.605751, 0.673413, 0.784924, 0.971377, 1.28197, 1.79954", \
            "0.625542, 0.66308, 0.728525, 0.796204, 0.907741, 1.09422, 1.40484, 1.92242" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257721, 0.0677446, 0.158022, 0.25407, 0.413282, 0.680053, 1.12475, 1.86594", \
            "0.0257706, 0.0677483, 0.158022, 0.254072, 0.413282, 0.680055, 1.12476, 1.86594", \
            "0.0257671, 0.0677533, 0.158022, 0.254072, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0258127, 0.0677686, 0.158023, 0.254073, 0.413284, 0.680056, 1.12476, 1.86594", \
            "0.0259137, 0.0678036, 0.158032, 0.254076, 0.413285, 0.680056, 1.12476, 1.86594", \
            "0.0262609, 0.0679263, 0.158059, 0.254087, 0.413289, 0.680056, 1.12476, 1.86594", \
            "0.0273925, 0.0683254, 0.15817, 0.254134, 0.413307, 0.68006, 1.12476, 1.86595" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23585, 0.270597, 0.327026, 0.384593, 0.479368, 0.637812, 0.901736, 1.34152", \
            "0.271045, 0.305792, 0.36222, 0.419787, 0.514562, 0.673006, 0.936931, 1.37671", \
            "0.302283, 0.337031, 0.393459, 0.451026, 0.5458, 0.704245, 0.968169, 1.40795", \
            "0.349125, 0.383874, 0.440302, 0.497868, 0.592643, 0.751087, 1.01501, 1.4548", \
            "0.414239, 0.448988, 0.505417, 0.562984, 0.657758, 0.816202, 1.08013, 1.51991", \
            "0.497851, 0.532604, 0.589036, 0.646603, 0.741377, 0.899821, 1.16375, 1.60353", \
            "0.599326, 0.634272, 0.690719, 0.748287, 0.84306, 1.0015, 1.26543, 1.70521" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239833, 0.0577503, 0.128563, 0.204734, 0.331514, 0.544127, 0.898566, 1.48933", \
            "0.0239994, 0.0577541, 0.128563, 0.204733, 0.331513, 0.544127, 0.898569, 1.48933", \
            "0.023986, 0.0577522, 0.128562, 0.204734, 0.331514, 0.544128, 0.898569, 1.48933", \
            "0.0239896, 0.0577566, 0.12856, 0.204732, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0239838, 0.0577505, 0.128561, 0.204733, 0.331513, 0.544127, 0.898569, 1.48933", \
            "0.0240019, 0.0577537, 0.128566, 0.204734, 0.331513, 0.544125, 0.898568, 1.48933", \
            "0.0240184, 0.0577655, 0.128576, 0.204743, 0.331517, 0.544127, 0.898566, 1.48933" \
          );
        }
      }
    }
  }
}
