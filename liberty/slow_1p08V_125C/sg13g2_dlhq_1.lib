/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1
 * --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run 62451cc9bdbc890c: 1686 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q delay index: index_2 adds 0.0085187 (0 rounds of refinement from the index committed before,
 * checked once more, 26 check points; largest miss left -0.78 ps, 0.76 of half the bound, in
 * 1/rise_transition at 2.5074, 0.003839).
 * GATE-Q delay index: index_2 adds 0.0085187 (0 rounds of refinement from the index committed
 * before, checked once more, 26 check points; largest miss left -0.81 ps, 0.77 of half the bound,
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
 * 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 (0 rounds of refinement from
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
      capacitance : 0.00265467;
      rise_capacitance : 0.00265467;
      fall_capacitance : 0.00265467;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074");
          index_2 ("0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074");
          values ( \
            "-0.139, -0.121, -0.109, -0.1005, -0.091, -0.084, -0.0765, -0.0625, -0.0465, -0.0315", \
            "-0.207, -0.189, -0.177, -0.168, -0.159, -0.152, -0.145, -0.131, -0.115, -0.0995", \
            "-0.25, -0.232, -0.219, -0.2095, -0.2005, -0.1935, -0.187, -0.173, -0.157, -0.142", \
            "-0.2925, -0.2745, -0.2605, -0.25, -0.241, -0.2345, -0.2275, -0.214, -0.1985, -0.1835", \
            "-0.351, -0.3325, -0.317, -0.3055, -0.296, -0.2895, -0.283, -0.2695, -0.2545, -0.2395", \
            "-0.4085, -0.39, -0.373, -0.3605, -0.3495, -0.343, -0.336, -0.323, -0.308, -0.2935", \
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
            "-0.353, -0.3255, -0.2805, -0.233, -0.1875, -0.1575, -0.129, -0.0745, -0.017, 0.037", \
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
            "0.153, 0.1345, 0.1275, 0.1325, 0.1455, 0.158, 0.1735, 0.2115, 0.266, 0.332", \
            "0.22, 0.202, 0.193, 0.195, 0.204, 0.213, 0.225, 0.2545, 0.2975, 0.3505", \
            "0.2625, 0.2445, 0.234, 0.234, 0.24, 0.2475, 0.257, 0.2815, 0.3185, 0.3645", \
            "0.305, 0.287, 0.275, 0.2725, 0.2765, 0.282, 0.2895, 0.31, 0.3415, 0.381", \
            "0.3635, 0.3455, 0.3315, 0.326, 0.327, 0.33, 0.3355, 0.3505, 0.3755, 0.4075", \
            "0.421, 0.403, 0.3875, 0.379, 0.377, 0.3785, 0.3815, 0.3925, 0.4115, 0.4375", \
            "0.4855, 0.467, 0.45, 0.439, 0.434, 0.433, 0.434, 0.441, 0.455, 0.475", \
            "0.549, 0.53, 0.512, 0.4985, 0.491, 0.4885, 0.4875, 0.49, 0.4995, 0.515" \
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
            "0.3205, 0.293, 0.2485, 0.201, 0.156, 0.127, 0.0985, 0.046, -0.0095, -0.062", \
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
      capacitance : 0.00305896;
      rise_capacitance : 0.00305896;
      fall_capacitance : 0.00305896;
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
            "0.259444, 0.296472, 0.361938, 0.429582, 0.541066, 0.727497, 1.03808, 1.55563", \
            "0.294023, 0.331049, 0.396516, 0.464162, 0.575645, 0.762076, 1.07266, 1.59021", \
            "0.32477, 0.361798, 0.427264, 0.494909, 0.606392, 0.792824, 1.1034, 1.62096", \
            "0.371409, 0.408436, 0.4739, 0.541546, 0.65303, 0.839462, 1.15004, 1.6676", \
            "0.438124, 0.475156, 0.540618, 0.608264, 0.71975, 0.906183, 1.21676, 1.73432", \
            "0.531477, 0.568513, 0.633973, 0.701622, 0.813112, 0.99955, 1.31013, 1.82769", \
            "0.661159, 0.698251, 0.763712, 0.831368, 0.94287, 1.12932, 1.43991, 1.95747" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025328, 0.0675509, 0.158008, 0.254071, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0253559, 0.0675518, 0.158008, 0.254071, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0253503, 0.0675541, 0.15801, 0.254071, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0253296, 0.0675501, 0.158007, 0.254072, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0253655, 0.0675637, 0.15801, 0.254072, 0.413284, 0.680057, 1.12476, 1.86594", \
            "0.0254199, 0.0675811, 0.158016, 0.254076, 0.413285, 0.680057, 1.12476, 1.86594", \
            "0.0257001, 0.06768, 0.158045, 0.254089, 0.413291, 0.680059, 1.12476, 1.86594" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.228167, 0.262629, 0.319045, 0.376613, 0.47139, 0.629835, 0.89376, 1.33354", \
            "0.262246, 0.296706, 0.353122, 0.410691, 0.505467, 0.663912, 0.927837, 1.36762", \
            "0.292466, 0.326928, 0.383344, 0.440912, 0.535689, 0.694134, 0.958059, 1.39784", \
            "0.337249, 0.371711, 0.42813, 0.485702, 0.580479, 0.738925, 1.00285, 1.44264", \
            "0.398364, 0.432831, 0.489257, 0.54683, 0.64161, 0.800058, 1.06398, 1.50377", \
            "0.478248, 0.512737, 0.569178, 0.626759, 0.721544, 0.879996, 1.14393, 1.58371", \
            "0.578156, 0.612725, 0.669212, 0.726809, 0.821607, 0.980066, 1.244, 1.68379" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232224, 0.0574446, 0.128508, 0.204722, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0232172, 0.0574455, 0.128512, 0.204722, 0.331513, 0.544129, 0.898569, 1.48933", \
            "0.023218, 0.0574449, 0.128509, 0.204722, 0.331513, 0.544129, 0.898569, 1.48933", \
            "0.0232344, 0.0574564, 0.128514, 0.204724, 0.331512, 0.544128, 0.898569, 1.48933", \
            "0.0232645, 0.0574675, 0.12852, 0.204726, 0.331514, 0.544129, 0.898569, 1.48933", \
            "0.0233558, 0.0575213, 0.128535, 0.204733, 0.331516, 0.544129, 0.898569, 1.48933", \
            "0.0236136, 0.057659, 0.128585, 0.204755, 0.331524, 0.544131, 0.898569, 1.48933" \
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
            "0.226587, 0.263852, 0.329332, 0.396975, 0.508453, 0.694877, 1.00545, 1.523", \
            "0.260698, 0.297963, 0.363443, 0.431086, 0.542564, 0.728988, 1.03956, 1.55711", \
            "0.290757, 0.328022, 0.3935, 0.461144, 0.572623, 0.759048, 1.06962, 1.58717", \
            "0.338242, 0.37551, 0.440982, 0.508628, 0.620111, 0.80654, 1.11712, 1.63467", \
            "0.407382, 0.444654, 0.510119, 0.577769, 0.68926, 0.875697, 1.18628, 1.70384", \
            "0.50299, 0.5403, 0.60575, 0.673413, 0.784923, 0.971378, 1.28197, 1.79954", \
            "0.625541, 0.663079, 0.728526, 0.796205, 0.907742, 1.09423, 1.40484, 1.92243" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257752, 0.0677489, 0.158022, 0.25407, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0257777, 0.0677503, 0.158023, 0.254071, 0.413282, 0.680056, 1.12476, 1.86594", \
            "0.0257824, 0.0677537, 0.158022, 0.254071, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0258045, 0.0677578, 0.158025, 0.254074, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0258915, 0.0678021, 0.158033, 0.254076, 0.413285, 0.680058, 1.12476, 1.86594", \
            "0.0262618, 0.0679219, 0.158062, 0.254086, 0.413289, 0.680058, 1.12476, 1.86594", \
            "0.0273877, 0.0683365, 0.15817, 0.254134, 0.413307, 0.680064, 1.12476, 1.86595" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.235861, 0.270608, 0.327036, 0.384603, 0.479378, 0.637823, 0.901747, 1.34153", \
            "0.271046, 0.305792, 0.362219, 0.419787, 0.514562, 0.673006, 0.936931, 1.37671", \
            "0.302284, 0.337031, 0.393458, 0.451025, 0.5458, 0.704245, 0.968169, 1.40795", \
            "0.349127, 0.383875, 0.440301, 0.497868, 0.592643, 0.751087, 1.01501, 1.4548", \
            "0.414239, 0.448988, 0.505417, 0.562984, 0.657757, 0.816202, 1.08013, 1.51991", \
            "0.49785, 0.532604, 0.589035, 0.646602, 0.741377, 0.899821, 1.16375, 1.60353", \
            "0.599326, 0.634272, 0.690719, 0.748286, 0.84306, 1.0015, 1.26543, 1.70521" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239831, 0.057754, 0.128562, 0.204734, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0239947, 0.0577508, 0.128562, 0.204731, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0239861, 0.0577491, 0.128562, 0.204731, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0239841, 0.057754, 0.128561, 0.204734, 0.331514, 0.544128, 0.898569, 1.48933", \
            "0.0239808, 0.0577511, 0.128564, 0.204733, 0.331513, 0.544127, 0.898569, 1.48933", \
            "0.023998, 0.0577523, 0.128567, 0.204736, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0240136, 0.0577682, 0.128576, 0.204743, 0.331517, 0.544129, 0.898569, 1.48933" \
          );
        }
      }
    }
  }
}
