/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dllrq_1
 * --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run f8d4493d0a1a9d33: 1074 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.109863, 0.0307617, 0.108334, 0.173505", \
            "-0.254785, -0.114473, -0.0344006, 0.0329583", \
            "-0.362848, -0.220036, -0.136839, -0.0663546", \
            "-0.482291, -0.336041, -0.249093, -0.174547" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.136719, -0.103906, -0.101067, -0.108158", \
            "-0.272656, -0.236406, -0.233567, -0.240658", \
            "-0.361028, -0.318528, -0.314126, -0.32153", \
            "-0.446574, -0.396574, -0.389046, -0.395513" \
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
            "0.128906, -0.0175781, -0.0970412, -0.15842", \
            "0.267969, 0.123672, 0.0429588, -0.0224825", \
            "0.372891, 0.227969, 0.144131, 0.074627", \
            "0.490958, 0.342911, 0.255636, 0.181132" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.147949, 0.142871, 0.214336, 0.350394", \
            "0.281543, 0.26084, 0.30418, 0.3968", \
            "0.368908, 0.337268, 0.36592, 0.43729", \
            "0.453625, 0.411672, 0.428137, 0.482632" \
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.162459, 0.312459, 0.466245, 0.630671" \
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.118558, 0.356839, 0.510824, 0.652352" \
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
            "-0.03125, -0.171094, -0.260309, -0.340562", \
            "0.0570313, -0.081875, -0.171091, -0.254781", \
            "0.111918, -0.0269878, -0.115578, -0.198331", \
            "0.181985, 0.0437041, -0.0442617, -0.126077" \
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
            "0.0639648, 0.205371, 0.297862, 0.382767", \
            "-0.0293945, 0.110137, 0.200753, 0.285033", \
            "-0.088129, 0.0514023, 0.141081, 0.224423", \
            "-0.158809, -0.0199032, 0.0688377, 0.151243" \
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
            "0.279846, 0.389824, 0.457364, 0.568189, 0.753272, 1.06146, 1.57495", \
            "0.313527, 0.423503, 0.491045, 0.601868, 0.786952, 1.09514, 1.60863", \
            "0.342541, 0.452518, 0.520059, 0.630883, 0.815967, 1.12416, 1.63764", \
            "0.385696, 0.495671, 0.563213, 0.674037, 0.859122, 1.16731, 1.6808", \
            "0.446745, 0.556727, 0.624268, 0.735095, 0.920181, 1.22837, 1.74186", \
            "0.532014, 0.642007, 0.709551, 0.820381, 1.00547, 1.31367, 1.82716", \
            "0.65079, 0.760863, 0.828417, 0.939258, 1.12436, 1.43256, 1.94605" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032904, 0.161732, 0.256222, 0.414192, 0.679651, 1.12242, 1.86044", \
            "0.032916, 0.161734, 0.256221, 0.414193, 0.679652, 1.12242, 1.86044", \
            "0.0328987, 0.16173, 0.256221, 0.414193, 0.679652, 1.12242, 1.86044", \
            "0.032923, 0.161736, 0.256223, 0.414193, 0.679652, 1.12242, 1.86044", \
            "0.0329318, 0.161739, 0.256225, 0.414194, 0.679652, 1.12242, 1.86044", \
            "0.0329801, 0.161751, 0.256231, 0.414196, 0.679653, 1.12242, 1.86044", \
            "0.0332242, 0.161811, 0.25626, 0.414208, 0.679656, 1.12242, 1.86044" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.248647, 0.343691, 0.402358, 0.498773, 0.65989, 0.928227, 1.37534", \
            "0.281535, 0.37658, 0.435246, 0.531662, 0.692779, 0.961116, 1.40823", \
            "0.309535, 0.404577, 0.463243, 0.55966, 0.720777, 0.989114, 1.43623", \
            "0.349804, 0.444851, 0.503519, 0.599937, 0.761054, 1.02939, 1.47651", \
            "0.403537, 0.498593, 0.557264, 0.653684, 0.814803, 1.08314, 1.53026", \
            "0.472987, 0.56807, 0.626747, 0.723172, 0.884295, 1.15264, 1.59975", \
            "0.559103, 0.65429, 0.712984, 0.80942, 0.970552, 1.2389, 1.68602" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260081, 0.132236, 0.209612, 0.338839, 0.555845, 0.91769, 1.5208", \
            "0.026006, 0.132236, 0.209611, 0.338839, 0.555844, 0.91769, 1.5208", \
            "0.0260092, 0.132236, 0.209613, 0.33884, 0.555845, 0.91769, 1.5208", \
            "0.0260252, 0.132239, 0.209614, 0.33884, 0.555845, 0.91769, 1.5208", \
            "0.0260616, 0.132246, 0.209618, 0.338841, 0.555846, 0.91769, 1.5208", \
            "0.0261162, 0.13226, 0.209622, 0.338842, 0.555845, 0.91769, 1.5208", \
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
            "0.30359, 0.414245, 0.481785, 0.592606, 0.777689, 1.08588, 1.59936", \
            "0.336967, 0.447622, 0.515163, 0.625984, 0.811066, 1.11926, 1.63274", \
            "0.368912, 0.479568, 0.547107, 0.657929, 0.843011, 1.1512, 1.66468", \
            "0.417185, 0.527842, 0.595382, 0.706203, 0.891285, 1.19947, 1.71296", \
            "0.483112, 0.593772, 0.661311, 0.772131, 0.957213, 1.2654, 1.77889", \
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
            "0.0335593, 0.161838, 0.256251, 0.414198, 0.679651, 1.12242, 1.86044", \
            "0.033557, 0.161838, 0.25625, 0.414197, 0.679652, 1.12242, 1.86044", \
            "0.0335692, 0.161842, 0.256256, 0.414201, 0.679652, 1.12242, 1.86044", \
            "0.0335867, 0.16185, 0.256263, 0.414205, 0.679654, 1.12242, 1.86044" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2318, 0.327461, 0.386123, 0.482531, 0.643641, 0.911974, 1.35908", \
            "0.265017, 0.360678, 0.41934, 0.515748, 0.676859, 0.945191, 1.3923", \
            "0.296821, 0.39248, 0.451143, 0.547552, 0.708663, 0.976996, 1.42411", \
            "0.348929, 0.44459, 0.503261, 0.599677, 0.760793, 1.02913, 1.47624", \
            "0.423078, 0.518779, 0.577463, 0.673893, 0.835018, 1.10336, 1.55048", \
            "0.524809, 0.620632, 0.679345, 0.775797, 0.93694, 1.20529, 1.65242", \
            "0.66216, 0.758329, 0.817082, 0.913568, 1.07474, 1.34311, 1.79025" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268055, 0.132312, 0.209634, 0.338842, 0.555844, 0.917689, 1.5208", \
            "0.0268245, 0.132315, 0.209634, 0.338842, 0.555845, 0.917689, 1.5208", \
            "0.0268191, 0.132315, 0.209634, 0.338842, 0.555844, 0.917689, 1.5208", \
            "0.0268855, 0.132325, 0.209637, 0.338843, 0.555845, 0.91769, 1.5208", \
            "0.0270123, 0.132349, 0.209646, 0.338844, 0.555846, 0.917691, 1.5208", \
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
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0938178, 0.193509, 0.254841, 0.351932, 0.512693, 0.780757, 1.2277", \
            "0.127392, 0.227016, 0.288389, 0.385509, 0.546316, 0.81441, 1.26137", \
            "0.16034, 0.260083, 0.321456, 0.418592, 0.579457, 0.847595, 1.29459", \
            "0.211971, 0.315876, 0.376993, 0.47399, 0.634875, 0.903045, 1.35006", \
            "0.281528, 0.395961, 0.457278, 0.554034, 0.714684, 0.982741, 1.4297", \
            "0.370431, 0.503343, 0.564477, 0.660412, 0.82087, 1.08899, 1.53576", \
            "0.479498, 0.640301, 0.700647, 0.795228, 0.954824, 1.2224, 1.66928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253128, 0.138501, 0.214811, 0.341203, 0.554859, 0.915534, 1.51857", \
            "0.0253997, 0.138459, 0.214723, 0.341116, 0.554818, 0.915531, 1.51857", \
            "0.0263998, 0.138422, 0.214586, 0.340969, 0.554754, 0.915527, 1.51857", \
            "0.0328335, 0.13969, 0.214684, 0.340672, 0.55462, 0.915519, 1.51857", \
            "0.0466108, 0.145755, 0.217867, 0.341599, 0.554768, 0.91551, 1.51857", \
            "0.0651572, 0.157186, 0.22328, 0.343006, 0.555509, 0.916193, 1.51891", \
            "0.0914341, 0.17614, 0.231988, 0.344243, 0.555605, 0.916698, 1.51968" \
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
            "0.0934905, 0.193508, 0.254839, 0.35193, 0.512692, 0.780756, 1.2277", \
            "0.127107, 0.227015, 0.288388, 0.385508, 0.546315, 0.814408, 1.26137", \
            "0.160067, 0.260082, 0.321455, 0.418591, 0.579456, 0.847594, 1.29458", \
            "0.211722, 0.315875, 0.376992, 0.473988, 0.634873, 0.903044, 1.35006", \
            "0.281527, 0.395959, 0.457275, 0.554031, 0.714681, 0.982738, 1.4297", \
            "0.370429, 0.503339, 0.564472, 0.660408, 0.820866, 1.08898, 1.53575", \
            "0.479493, 0.640293, 0.700639, 0.79522, 0.954816, 1.2224, 1.66927" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263041, 0.1385, 0.214811, 0.341203, 0.554859, 0.915534, 1.51857", \
            "0.0263723, 0.138459, 0.214723, 0.341116, 0.554818, 0.915531, 1.51857", \
            "0.0275234, 0.138421, 0.214586, 0.340969, 0.554754, 0.915527, 1.51857", \
            "0.0345102, 0.13969, 0.214683, 0.340671, 0.55462, 0.915519, 1.51857", \
            "0.0466092, 0.145754, 0.217866, 0.341598, 0.554768, 0.91551, 1.51857", \
            "0.0651547, 0.157184, 0.223278, 0.343006, 0.555509, 0.916193, 1.51891", \
            "0.0914304, 0.176137, 0.231985, 0.344242, 0.555605, 0.916698, 1.51968" \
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
            "0.0934904, 0.193509, 0.254841, 0.351932, 0.512693, 0.780757, 1.2277", \
            "0.127107, 0.227016, 0.288389, 0.385509, 0.546316, 0.81441, 1.26137", \
            "0.160067, 0.260083, 0.321456, 0.418592, 0.579457, 0.847595, 1.29459", \
            "0.211723, 0.315876, 0.376993, 0.47399, 0.634875, 0.903045, 1.35006", \
            "0.281528, 0.395961, 0.457278, 0.554034, 0.714684, 0.982741, 1.4297", \
            "0.370431, 0.503343, 0.564477, 0.660412, 0.82087, 1.08899, 1.53576", \
            "0.479498, 0.640301, 0.700647, 0.795228, 0.954824, 1.2224, 1.66928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263049, 0.138501, 0.214811, 0.341203, 0.554859, 0.915534, 1.51857", \
            "0.026373, 0.138459, 0.214723, 0.341116, 0.554818, 0.915531, 1.51857", \
            "0.0275241, 0.138422, 0.214586, 0.340969, 0.554754, 0.915527, 1.51857", \
            "0.0345112, 0.13969, 0.214684, 0.340672, 0.55462, 0.915519, 1.51857", \
            "0.0466108, 0.145755, 0.217867, 0.341599, 0.554768, 0.91551, 1.51857", \
            "0.0651572, 0.157186, 0.22328, 0.343006, 0.555509, 0.916193, 1.51891", \
            "0.0914341, 0.17614, 0.231988, 0.344243, 0.555605, 0.916698, 1.51968" \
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
            "0.0938178, 0.189107, 0.247946, 0.344539, 0.505841, 0.774368, 1.22167", \
            "0.127392, 0.222586, 0.281506, 0.378163, 0.539508, 0.808063, 1.25538", \
            "0.16034, 0.255662, 0.314667, 0.411404, 0.572811, 0.841407, 1.28875", \
            "0.211971, 0.311044, 0.370091, 0.466866, 0.628318, 0.896953, 1.34433", \
            "0.281439, 0.388481, 0.448047, 0.545294, 0.706678, 0.975222, 1.42254", \
            "0.369167, 0.49112, 0.551374, 0.648485, 0.810249, 1.07938, 1.52646", \
            "0.47526, 0.622328, 0.685526, 0.78355, 0.945397, 1.21437, 1.6621" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253128, 0.132718, 0.210189, 0.339423, 0.556411, 0.91825, 1.52136", \
            "0.0253997, 0.132738, 0.210199, 0.339429, 0.556415, 0.918252, 1.52136", \
            "0.0263998, 0.13284, 0.210247, 0.339455, 0.55643, 0.918259, 1.52136", \
            "0.0328335, 0.134455, 0.210941, 0.33967, 0.556522, 0.918307, 1.52138", \
            "0.0439586, 0.139544, 0.214468, 0.341776, 0.557642, 0.918586, 1.52149", \
            "0.0609974, 0.14983, 0.220714, 0.345658, 0.560667, 0.920971, 1.52281", \
            "0.0851579, 0.171851, 0.236152, 0.354928, 0.565921, 0.92508, 1.52631" \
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
            "0.124134, 0.233905, 0.301368, 0.412119, 0.597148, 0.905303, 1.41877", \
            "0.152748, 0.262363, 0.329861, 0.440649, 0.625704, 0.933874, 1.44734", \
            "0.179118, 0.288583, 0.356123, 0.466962, 0.652064, 0.960268, 1.47376", \
            "0.224662, 0.336824, 0.404384, 0.515259, 0.700408, 1.00865, 1.52217", \
            "0.290938, 0.410725, 0.478834, 0.590038, 0.775088, 1.08328, 1.59678", \
            "0.380026, 0.515843, 0.584685, 0.695973, 0.881461, 1.18994, 1.70321", \
            "0.500299, 0.66534, 0.737582, 0.85011, 1.03587, 1.34444, 1.85825" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319686, 0.161538, 0.256132, 0.414155, 0.679636, 1.12241, 1.86043", \
            "0.0319181, 0.16154, 0.256129, 0.414155, 0.679636, 1.12241, 1.86043", \
            "0.0321352, 0.161561, 0.256133, 0.414155, 0.679635, 1.12241, 1.86043", \
            "0.0365024, 0.162471, 0.25639, 0.414193, 0.679636, 1.1224, 1.86043", \
            "0.0456717, 0.166851, 0.259174, 0.415598, 0.680173, 1.12241, 1.86042", \
            "0.0621233, 0.176373, 0.264817, 0.418882, 0.682356, 1.12393, 1.86101", \
            "0.086205, 0.199341, 0.280489, 0.427848, 0.687215, 1.12728, 1.86335" \
          );
        }
      }
    }
  }
}
