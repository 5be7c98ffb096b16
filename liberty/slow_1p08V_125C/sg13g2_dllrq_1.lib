/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dllrq_1
 * --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run e192161e77d1c7ad: 1073 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q rise: the plain table holds state 1 of 1 (!GATE_N&RESET_B), the only legal state.
 * D-Q fall: the plain table holds state 1 of 1 (!GATE_N&RESET_B), the only legal state.
 * GATE_N-Q rise: the plain table holds state 1 of 1 (RESET_B), the only legal state.
 * GATE_N-Q fall: the plain table holds state 1 of 1 (RESET_B), the only legal state.
 * RESET_B-Q fall: the plain table holds the slowest state entry by entry: state 3 of 3 (!GATE_N&D)
 * at 4 of 49 entries, state 2 of 3 (GATE_N&D) at 45 of 49 entries; per-state tables with when are
 * written too.
 * RESET_B-Q-release rise: the plain table holds state 1 of 1 (!GATE_N&D), the only legal state.
 * Setup, hold, recovery, removal and pulse width come from a bisection to 0.5 ps. A switching trial
 * passes when its output delay is at most 1.1 times that of its reference (push-out fraction p =
 * 0.1), and a quiet one when its output moves at most 10% of the supply.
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
      capacitance : 0.00265425;
      rise_capacitance : 0.00265231;
      fall_capacitance : 0.00265425;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.11084, 0.0368164, 0.12147, 0.194361", \
            "-0.263574, -0.115918, -0.0284517, 0.046002", \
            "-0.37895, -0.229106, -0.138515, -0.0603115", \
            "-0.506062, -0.352156, -0.257815, -0.175549" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.13623, -0.0999023, -0.0927405, -0.0952424", \
            "-0.281934, -0.242793, -0.235631, -0.238133", \
            "-0.380853, -0.334837, -0.32705, -0.329865", \
            "-0.478049, -0.424221, -0.413309, -0.415811" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.131348, -0.0229492, -0.109413, -0.178107", \
            "0.277441, 0.125645, 0.0376184, -0.0348255", \
            "0.389758, 0.237336, 0.146185, 0.0693657", \
            "0.514962, 0.359415, 0.264826, 0.182695" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.147949, 0.140527, 0.209111, 0.340963", \
            "0.290918, 0.267559, 0.307392, 0.394557", \
            "0.388871, 0.353637, 0.378471, 0.444073", \
            "0.485285, 0.439113, 0.451759, 0.500799" \
          );
        }
      }
    }
    pin (GATE_N) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00305856;
      rise_capacitance : 0.00305618;
      fall_capacitance : 0.00305856;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.16685, 0.330131, 0.496286, 0.672867" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00327844;
      rise_capacitance : 0.00327844;
      fall_capacitance : 0.0032038;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.120021, 0.37549, 0.548001, 0.710542" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0307617, -0.178027, -0.275534, -0.364879", \
            "0.0661133, -0.0805273, -0.178347, -0.271441", \
            "0.126982, -0.0199708, -0.117165, -0.209322", \
            "0.197584, 0.0512558, -0.0456261, -0.136533" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0639648, 0.213965, 0.314938, 0.409775", \
            "-0.0379883, 0.109512, 0.208922, 0.302822", \
            "-0.102705, 0.0447954, 0.143268, 0.235919", \
            "-0.174545, -0.0276697, 0.0701779, 0.161891" \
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
            "0.281641, 0.391619, 0.459653, 0.571347, 0.757907, 1.06857, 1.58618", \
            "0.316256, 0.426234, 0.494268, 0.605961, 0.792522, 1.10318, 1.62079", \
            "0.346578, 0.456556, 0.524589, 0.636283, 0.822844, 1.13351, 1.65111", \
            "0.392324, 0.502301, 0.570335, 0.682029, 0.86859, 1.17925, 1.69686", \
            "0.457612, 0.567593, 0.635627, 0.747324, 0.933886, 1.24455, 1.76216", \
            "0.548734, 0.658721, 0.726757, 0.838457, 1.02502, 1.33569, 1.8533", \
            "0.67488, 0.784929, 0.852973, 0.964683, 1.15126, 1.46193, 1.97955" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322146, 0.162012, 0.257071, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322138, 0.162012, 0.257071, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322138, 0.162012, 0.257071, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322274, 0.162012, 0.257071, 0.415814, 0.682442, 1.12711, 1.86829", \
            "0.0322545, 0.162017, 0.257073, 0.415816, 0.682443, 1.12711, 1.86829", \
            "0.0323064, 0.162028, 0.257078, 0.415817, 0.682443, 1.12711, 1.86829", \
            "0.0324871, 0.16207, 0.257099, 0.415825, 0.682446, 1.12711, 1.86829" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.248837, 0.342361, 0.40006, 0.494892, 0.653367, 0.917308, 1.3571", \
            "0.282781, 0.376302, 0.434003, 0.528834, 0.687309, 0.95125, 1.39104", \
            "0.312506, 0.406028, 0.463729, 0.558561, 0.717036, 0.980977, 1.42077", \
            "0.356237, 0.449763, 0.507464, 0.602297, 0.760773, 1.02472, 1.46451", \
            "0.415674, 0.509209, 0.566913, 0.661749, 0.820225, 1.08417, 1.52396", \
            "0.493421, 0.586975, 0.644685, 0.739526, 0.898006, 1.16195, 1.60175", \
            "0.591239, 0.684886, 0.742611, 0.837463, 0.995951, 1.2599, 1.6997" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254743, 0.129665, 0.205471, 0.332056, 0.544617, 0.899048, 1.4898", \
            "0.0254716, 0.129667, 0.205469, 0.332055, 0.544616, 0.899048, 1.4898", \
            "0.0254707, 0.129668, 0.205472, 0.332056, 0.544616, 0.899047, 1.4898", \
            "0.0254754, 0.129669, 0.205473, 0.332056, 0.544616, 0.899047, 1.4898", \
            "0.025511, 0.129672, 0.205475, 0.332058, 0.544618, 0.899048, 1.4898", \
            "0.0255735, 0.129686, 0.20548, 0.332059, 0.544617, 0.899048, 1.4898", \
            "0.025763, 0.129732, 0.2055, 0.332065, 0.544619, 0.899048, 1.4898" \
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
            "0.306444, 0.417107, 0.48514, 0.596831, 0.78339, 1.09405, 1.61166", \
            "0.340696, 0.451359, 0.519392, 0.631083, 0.817642, 1.1283, 1.64591", \
            "0.374003, 0.484666, 0.552698, 0.664389, 0.850947, 1.16161, 1.67921", \
            "0.425682, 0.536346, 0.604378, 0.716069, 0.902627, 1.21329, 1.73089", \
            "0.497196, 0.607864, 0.675895, 0.787585, 0.974143, 1.2848, 1.80241", \
            "0.591764, 0.702437, 0.77047, 0.882161, 1.06872, 1.37938, 1.89698", \
            "0.71542, 0.826107, 0.894143, 1.00583, 1.19239, 1.50305, 2.02066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328742, 0.162112, 0.257095, 0.415818, 0.682442, 1.12711, 1.86829", \
            "0.032867, 0.162111, 0.257096, 0.415817, 0.682442, 1.12711, 1.86829", \
            "0.0328858, 0.162109, 0.257097, 0.415818, 0.682442, 1.12711, 1.86829", \
            "0.0328858, 0.162108, 0.257097, 0.415818, 0.682443, 1.12711, 1.86829", \
            "0.0328825, 0.162109, 0.257095, 0.415817, 0.682443, 1.12711, 1.86829", \
            "0.0328977, 0.162115, 0.2571, 0.415821, 0.682443, 1.12711, 1.86828", \
            "0.0329118, 0.162124, 0.257107, 0.415826, 0.682445, 1.12711, 1.86829" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.232886, 0.327041, 0.384736, 0.47956, 0.638028, 0.901964, 1.34175", \
            "0.267034, 0.36119, 0.418885, 0.513709, 0.672177, 0.936113, 1.3759", \
            "0.300154, 0.394307, 0.452003, 0.546828, 0.705297, 0.969233, 1.40902", \
            "0.355485, 0.449637, 0.50734, 0.602171, 0.760644, 1.02458, 1.46438", \
            "0.435472, 0.52966, 0.587377, 0.682222, 0.840703, 1.10465, 1.54444", \
            "0.545776, 0.640075, 0.69782, 0.792687, 0.951186, 1.21514, 1.65495", \
            "0.694181, 0.788796, 0.846582, 0.941484, 1.10001, 1.36399, 1.8038" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263016, 0.129744, 0.205492, 0.332059, 0.544616, 0.899047, 1.4898", \
            "0.0263056, 0.129747, 0.205491, 0.332058, 0.544616, 0.899047, 1.4898", \
            "0.0262895, 0.129747, 0.205493, 0.332059, 0.544616, 0.899047, 1.4898", \
            "0.0263345, 0.129754, 0.205495, 0.332059, 0.544616, 0.899047, 1.4898", \
            "0.0264846, 0.129778, 0.205501, 0.33206, 0.544618, 0.899049, 1.4898", \
            "0.026797, 0.129839, 0.205527, 0.332068, 0.54462, 0.899051, 1.48981", \
            "0.0275188, 0.129991, 0.205594, 0.332091, 0.544628, 0.899057, 1.48981" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0946979, 0.193068, 0.253576, 0.349081, 0.50718, 0.770841, 1.21046", \
            "0.129191, 0.227504, 0.28805, 0.383582, 0.541722, 0.805411, 1.24505", \
            "0.163315, 0.261743, 0.322292, 0.41784, 0.576039, 0.839772, 1.27944", \
            "0.218384, 0.320634, 0.380951, 0.476374, 0.634603, 0.898373, 1.33807", \
            "0.294047, 0.406908, 0.467442, 0.562594, 0.720595, 0.984256, 1.4239", \
            "0.39218, 0.524466, 0.584922, 0.679261, 0.83706, 1.10076, 1.5402", \
            "0.513779, 0.676946, 0.73675, 0.829672, 0.986581, 1.24974, 1.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248527, 0.136223, 0.210888, 0.33453, 0.543588, 0.89684, 1.48753", \
            "0.0249226, 0.136177, 0.210801, 0.334442, 0.543547, 0.896838, 1.48753", \
            "0.0256591, 0.136129, 0.210661, 0.334295, 0.543483, 0.896834, 1.48753", \
            "0.0317738, 0.1372, 0.210663, 0.333993, 0.54335, 0.896827, 1.48753", \
            "0.0455032, 0.143256, 0.213845, 0.334877, 0.54346, 0.896818, 1.48753", \
            "0.0646429, 0.155155, 0.219622, 0.336425, 0.544214, 0.897485, 1.48785", \
            "0.0920474, 0.175831, 0.229443, 0.337897, 0.544352, 0.898029, 1.48864" \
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
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0943951, 0.193067, 0.253575, 0.34908, 0.507179, 0.77084, 1.21046", \
            "0.128926, 0.227503, 0.288049, 0.38358, 0.541721, 0.80541, 1.24505", \
            "0.163066, 0.261742, 0.322291, 0.417839, 0.576038, 0.83977, 1.27944", \
            "0.218146, 0.320633, 0.38095, 0.476373, 0.634602, 0.898371, 1.33807", \
            "0.294046, 0.406906, 0.46744, 0.562592, 0.720593, 0.984254, 1.42389", \
            "0.392178, 0.524462, 0.584918, 0.679257, 0.837056, 1.10075, 1.5402", \
            "0.513775, 0.676939, 0.736743, 0.829665, 0.986574, 1.24974, 1.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258572, 0.136223, 0.210888, 0.334529, 0.543587, 0.89684, 1.48753", \
            "0.0259284, 0.136177, 0.210801, 0.334441, 0.543547, 0.896838, 1.48753", \
            "0.0267809, 0.136128, 0.210661, 0.334295, 0.543483, 0.896834, 1.48753", \
            "0.0334366, 0.137199, 0.210663, 0.333993, 0.54335, 0.896827, 1.48753", \
            "0.0455018, 0.143256, 0.213845, 0.334877, 0.543459, 0.896818, 1.48753", \
            "0.0646406, 0.155154, 0.219621, 0.336425, 0.544214, 0.897485, 1.48785", \
            "0.092044, 0.175828, 0.229441, 0.337896, 0.544352, 0.898029, 1.48864" \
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
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0943949, 0.193068, 0.253576, 0.349081, 0.50718, 0.770841, 1.21046", \
            "0.128925, 0.227504, 0.28805, 0.383582, 0.541722, 0.805411, 1.24505", \
            "0.163066, 0.261743, 0.322292, 0.41784, 0.576039, 0.839772, 1.27944", \
            "0.218146, 0.320634, 0.380951, 0.476374, 0.634603, 0.898373, 1.33807", \
            "0.294047, 0.406908, 0.467442, 0.562594, 0.720595, 0.984256, 1.4239", \
            "0.39218, 0.524466, 0.584922, 0.679261, 0.83706, 1.10076, 1.5402", \
            "0.513779, 0.676946, 0.73675, 0.829672, 0.986581, 1.24974, 1.68928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258579, 0.136223, 0.210888, 0.33453, 0.543588, 0.89684, 1.48753", \
            "0.0259291, 0.136177, 0.210801, 0.334442, 0.543547, 0.896838, 1.48753", \
            "0.0267815, 0.136129, 0.210661, 0.334295, 0.543483, 0.896834, 1.48753", \
            "0.0334375, 0.1372, 0.210663, 0.333993, 0.54335, 0.896827, 1.48753", \
            "0.0455032, 0.143256, 0.213845, 0.334877, 0.54346, 0.896818, 1.48753", \
            "0.0646429, 0.155155, 0.219622, 0.336425, 0.544214, 0.897485, 1.48785", \
            "0.0920474, 0.175831, 0.229443, 0.337897, 0.544352, 0.898029, 1.48864" \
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
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0946979, 0.188466, 0.246333, 0.341339, 0.499994, 0.764121, 1.2041", \
            "0.129191, 0.222874, 0.280821, 0.375886, 0.534582, 0.798734, 1.23873", \
            "0.163315, 0.257111, 0.315145, 0.410291, 0.569049, 0.833242, 1.27326", \
            "0.218384, 0.315643, 0.373727, 0.468921, 0.627731, 0.891966, 1.33202", \
            "0.294009, 0.399201, 0.457798, 0.553438, 0.712157, 0.976308, 1.41631", \
            "0.391175, 0.511556, 0.570802, 0.666301, 0.825395, 1.09008, 1.52981", \
            "0.510192, 0.656613, 0.718664, 0.814821, 0.973716, 1.23807, 1.67838" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248527, 0.130143, 0.206032, 0.332618, 0.545162, 0.89959, 1.49034", \
            "0.0249226, 0.130162, 0.206042, 0.332625, 0.545167, 0.899592, 1.49034", \
            "0.0256591, 0.130245, 0.206082, 0.332648, 0.545181, 0.8996, 1.49034", \
            "0.0317738, 0.131664, 0.206659, 0.332839, 0.545267, 0.899645, 1.49037", \
            "0.0428443, 0.136645, 0.2101, 0.334844, 0.546308, 0.899895, 1.49047", \
            "0.0603732, 0.146792, 0.21626, 0.338677, 0.549283, 0.902214, 1.49173", \
            "0.0854491, 0.168677, 0.231298, 0.347351, 0.553955, 0.905917, 1.49504" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.124277, 0.234082, 0.302038, 0.413657, 0.600161, 0.910787, 1.42837", \
            "0.154107, 0.263763, 0.331754, 0.443411, 0.629941, 0.94058, 1.45817", \
            "0.181631, 0.29114, 0.359173, 0.470883, 0.65746, 0.968133, 1.48575", \
            "0.230194, 0.342023, 0.410078, 0.52183, 0.70846, 1.01918, 1.53682", \
            "0.302277, 0.42126, 0.489809, 0.601818, 0.788357, 1.09904, 1.61667", \
            "0.399249, 0.533859, 0.602941, 0.715015, 0.901968, 1.21286, 1.73027", \
            "0.526705, 0.691378, 0.763302, 0.876056, 1.06288, 1.37371, 1.89159" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313721, 0.161844, 0.256994, 0.415781, 0.682428, 1.1271, 1.86828", \
            "0.0313308, 0.161846, 0.25699, 0.415781, 0.682427, 1.1271, 1.86828", \
            "0.0314604, 0.161855, 0.256993, 0.41578, 0.682427, 1.1271, 1.86828", \
            "0.035438, 0.162572, 0.257176, 0.415807, 0.682428, 1.1271, 1.86828", \
            "0.0442926, 0.166565, 0.25965, 0.417035, 0.682868, 1.1271, 1.86827", \
            "0.0609895, 0.175267, 0.264715, 0.420013, 0.684907, 1.1285, 1.86878", \
            "0.0861824, 0.19724, 0.278937, 0.427519, 0.688738, 1.13131, 1.87091" \
          );
        }
      }
    }
  }
}
