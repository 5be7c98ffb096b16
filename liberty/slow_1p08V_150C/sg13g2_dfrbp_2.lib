/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dfrbp_2
 * --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run 6e0f1f4a0b72990c: 1279 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * CLK-Q rise: the plain table holds state 1 of 1, the only legal state.
 * CLK-Q fall: the plain table holds state 1 of 1, the only legal state.
 * CLK-Q_N rise: the plain table holds state 1 of 1, the only legal state.
 * CLK-Q_N fall: the plain table holds state 1 of 1, the only legal state.
 * RESET_B-Q fall: the plain table holds the slowest state entry by entry: state 2 of 4 (!CLK&D) at
 * 35 of 49 entries, state 4 of 4 (CLK&D) at 14 of 49 entries; per-state tables with when are
 * written too.
 * RESET_B-Q_N rise: the plain table holds the slowest state entry by entry: state 2 of 4 (!CLK&D)
 * at 34 of 49 entries, state 3 of 4 (CLK&!D) at 1 of 49 entries, state 4 of 4 (CLK&D) at 14 of 49
 * entries; per-state tables with when are written too.
 * Setup, hold, recovery, removal and pulse width come from a bisection to 0.5 ps. A switching trial
 * passes when its output delay is at most 1.1 times that of its reference (push-out fraction p =
 * 0.1), and a quiet one when its output moves at most 10% of the supply.
 * D-hold_rising fall: the larger of the quiet and capture trials, the capture rule setting 16 of 16
 * entries and the quiet rule 0. The quiet trial was searched in full at the first entry (-0.148438
 * against -0.0341797 for the capture trial) and passed at the capture value at 15 other entries.
 * D-hold_rising rise: the larger of the quiet and capture trials, the capture rule setting 16 of 16
 * entries and the quiet rule 0. The quiet trial was searched in full at the first entry (-0.160156
 * against -0.0717773 for the capture trial) and passed at the capture value at 15 other entries.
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
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    cell_footprint : "dfrbp";
    cell_leakage_power : 10091.6;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 9258.29;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 9359.48;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 8777.46;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 8878.64;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 9503.75;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 11434.4;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 11287.6;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 10879.5;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 9107.22;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 10645;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 10696.9;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 11270.8;
      related_pg_pin : "VDD";
    }
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00356075;
      rise_capacitance : 0.00355768;
      fall_capacitance : 0.00356075;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.219043, 0.401075, 0.620593, 0.856139" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.21758, 0.354299, 0.489152, 0.614605" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00163243;
      rise_capacitance : 0.00163152;
      fall_capacitance : 0.00163243;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0717773, -0.0174805, 0.0184388, 0.0626168", \
            "-0.215137, -0.17584, -0.141171, -0.0969926", \
            "-0.308987, -0.306565, -0.277208, -0.233968", \
            "-0.393247, -0.433012, -0.420218, -0.380728" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0341797, 0.0896484, 0.177404, 0.270063", \
            "-0.210742, -0.0956641, -0.00947128, 0.0831877", \
            "-0.331142, -0.255751, -0.180808, -0.0937743", \
            "-0.440201, -0.420123, -0.366431, -0.291584" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.205078, 0.107422, 0.0550715, -0.00211796", \
            "0.389844, 0.284062, 0.224837, 0.163585", \
            "0.581578, 0.458297, 0.386572, 0.317195", \
            "0.792173, 0.652641, 0.567478, 0.487789" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.188477, 0.0279297, -0.0813218, -0.192112", \
            "0.391602, 0.23293, 0.120241, 0.00570017", \
            "0.599865, 0.441818, 0.330067, 0.213964", \
            "0.832645, 0.668973, 0.560972, 0.447369" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00423138;
      rise_capacitance : 0.00423138;
      fall_capacitance : 0.00407561;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.177093, 0.409515, 0.622547, 0.851046" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.219727, 0.122461, 0.0703825, 0.0128764", \
            "0.397852, 0.294961, 0.239132, 0.180376", \
            "0.593714, 0.478011, 0.413432, 0.349363", \
            "0.834927, 0.706724, 0.632146, 0.560265" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.175293, -0.0963867, -0.0517751, -0.00242564", \
            "-0.351465, -0.266309, -0.219197, -0.169223", \
            "-0.532217, -0.438624, -0.387137, -0.334975", \
            "-0.748169, -0.649887, -0.594651, -0.539989" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.335344, 0.446927, 0.514053, 0.624653, 0.809585, 1.11768, 1.63109", \
            "0.369609, 0.481195, 0.548321, 0.658921, 0.843853, 1.15194, 1.66536", \
            "0.402156, 0.513744, 0.580869, 0.691469, 0.876401, 1.18449, 1.69791", \
            "0.454411, 0.566002, 0.633128, 0.743727, 0.928659, 1.23675, 1.75017", \
            "0.530431, 0.642045, 0.709167, 0.819766, 1.0047, 1.31279, 1.82621", \
            "0.63754, 0.749168, 0.816287, 0.926886, 1.11182, 1.41992, 1.93334", \
            "0.787814, 0.899542, 0.966649, 1.07725, 1.26219, 1.5703, 2.08372" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0323069, 0.158675, 0.253499, 0.411629, 0.677033, 1.11973, 1.85772", \
            "0.03233, 0.158675, 0.253498, 0.41163, 0.677033, 1.11973, 1.85772", \
            "0.0323204, 0.158677, 0.2535, 0.411629, 0.677033, 1.11973, 1.85772", \
            "0.0323566, 0.158677, 0.2535, 0.41163, 0.677033, 1.11973, 1.85772", \
            "0.0324074, 0.158688, 0.253503, 0.411632, 0.677034, 1.11973, 1.85772", \
            "0.0324716, 0.158698, 0.253509, 0.411634, 0.677035, 1.11973, 1.85772", \
            "0.0328262, 0.158745, 0.253528, 0.411641, 0.677038, 1.11973, 1.85772" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.291683, 0.393022, 0.451869, 0.548379, 0.709542, 0.977906, 1.42503", \
            "0.32594, 0.427278, 0.486126, 0.582636, 0.743799, 1.01216, 1.45929", \
            "0.358642, 0.459978, 0.518825, 0.615335, 0.776498, 1.04486, 1.49199", \
            "0.410089, 0.511427, 0.570275, 0.666785, 0.827948, 1.09631, 1.54344", \
            "0.482758, 0.584102, 0.642949, 0.739459, 0.900623, 1.16899, 1.61611", \
            "0.58017, 0.681519, 0.740368, 0.836878, 0.998042, 1.26641, 1.71353", \
            "0.705889, 0.807233, 0.866083, 0.962593, 1.12376, 1.39212, 1.83925" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0272294, 0.133978, 0.211024, 0.340012, 0.556872, 0.918658, 1.52175", \
            "0.0272251, 0.133979, 0.211023, 0.340012, 0.556872, 0.91866, 1.52175", \
            "0.0272234, 0.133976, 0.211024, 0.340012, 0.556873, 0.91866, 1.52175", \
            "0.0272279, 0.133978, 0.211024, 0.340012, 0.556872, 0.91866, 1.52175", \
            "0.0272332, 0.133983, 0.211025, 0.340012, 0.556873, 0.918661, 1.52175", \
            "0.0272544, 0.133988, 0.21103, 0.340014, 0.556873, 0.918658, 1.52175", \
            "0.0272467, 0.13399, 0.211032, 0.340016, 0.556874, 0.918659, 1.52175" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.458493, 0.562777, 0.621733, 0.718275, 0.8794, 1.14772, 1.59481", \
            "0.492274, 0.596557, 0.655513, 0.752055, 0.913181, 1.1815, 1.6286", \
            "0.52593, 0.63021, 0.689166, 0.785708, 0.946834, 1.21515, 1.66225", \
            "0.582192, 0.686477, 0.745433, 0.841975, 1.0031, 1.27142, 1.71852", \
            "0.663495, 0.767782, 0.826738, 0.92328, 1.08441, 1.35272, 1.79982", \
            "0.830065, 0.931028, 0.989873, 1.0864, 1.24758, 1.51595, 1.96309", \
            "1.06074, 1.16175, 1.2206, 1.31713, 1.47831, 1.7467, 2.19383" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0328615, 0.135757, 0.212077, 0.340559, 0.557095, 0.918713, 1.52175", \
            "0.0328506, 0.135757, 0.212077, 0.340558, 0.557094, 0.918713, 1.52175", \
            "0.0328494, 0.135758, 0.212075, 0.340559, 0.557095, 0.918713, 1.52175", \
            "0.032859, 0.135758, 0.212077, 0.340559, 0.557095, 0.918713, 1.52175", \
            "0.0328706, 0.13576, 0.212078, 0.34056, 0.557095, 0.918713, 1.52175", \
            "0.0268014, 0.133789, 0.210919, 0.339969, 0.556861, 0.918658, 1.52175", \
            "0.0269996, 0.133827, 0.210936, 0.339975, 0.556863, 0.918656, 1.52175" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK&!D";
        sdf_cond : "!CLK&!D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.457932, 0.562216, 0.621173, 0.717715, 0.87884, 1.14716, 1.59425", \
            "0.491718, 0.595999, 0.654956, 0.751498, 0.912623, 1.18094, 1.62804", \
            "0.525371, 0.629654, 0.688611, 0.785153, 0.946278, 1.2146, 1.66169", \
            "0.581723, 0.686006, 0.744963, 0.841505, 1.00263, 1.27095, 1.71804", \
            "0.663201, 0.767489, 0.826445, 0.922987, 1.08411, 1.35243, 1.79953", \
            "0.775986, 0.880282, 0.939239, 1.03578, 1.19691, 1.46522, 1.91232", \
            "0.929626, 1.03395, 1.09291, 1.18945, 1.35057, 1.61889, 2.06599" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0328551, 0.135758, 0.212077, 0.340559, 0.557095, 0.918713, 1.52175", \
            "0.0328539, 0.135756, 0.212075, 0.340559, 0.557095, 0.918713, 1.52175", \
            "0.0328624, 0.135756, 0.212077, 0.340559, 0.557095, 0.918713, 1.52175", \
            "0.032853, 0.135754, 0.212077, 0.340558, 0.557094, 0.918713, 1.52175", \
            "0.032871, 0.13576, 0.212078, 0.34056, 0.557095, 0.918713, 1.52175", \
            "0.0328973, 0.135765, 0.21208, 0.340559, 0.557094, 0.918712, 1.52175", \
            "0.0329623, 0.135782, 0.212091, 0.340565, 0.557097, 0.918712, 1.52175" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK&D";
        sdf_cond : "!CLK&D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.458493, 0.562777, 0.621733, 0.718275, 0.8794, 1.14772, 1.59481", \
            "0.492274, 0.596557, 0.655513, 0.752055, 0.913181, 1.1815, 1.6286", \
            "0.52593, 0.63021, 0.689166, 0.785708, 0.946834, 1.21515, 1.66225", \
            "0.582192, 0.686477, 0.745433, 0.841975, 1.0031, 1.27142, 1.71852", \
            "0.663495, 0.767782, 0.826738, 0.92328, 1.08441, 1.35272, 1.79982", \
            "0.77601, 0.880305, 0.939262, 1.0358, 1.19693, 1.46525, 1.91234", \
            "0.929349, 1.03367, 1.09262, 1.18917, 1.35029, 1.61861, 2.06571" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0328615, 0.135757, 0.212077, 0.340559, 0.557095, 0.918713, 1.52175", \
            "0.0328506, 0.135757, 0.212077, 0.340558, 0.557094, 0.918713, 1.52175", \
            "0.0328494, 0.135758, 0.212075, 0.340559, 0.557095, 0.918713, 1.52175", \
            "0.032859, 0.135758, 0.212077, 0.340559, 0.557095, 0.918713, 1.52175", \
            "0.0328706, 0.13576, 0.212078, 0.34056, 0.557095, 0.918713, 1.52175", \
            "0.0328914, 0.135764, 0.212079, 0.340559, 0.557094, 0.918712, 1.52175", \
            "0.0329445, 0.135779, 0.21209, 0.340564, 0.557096, 0.918712, 1.52175" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        sdf_cond : "CLK&!D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.403612, 0.504553, 0.563395, 0.659916, 0.821093, 1.08947, 1.5366", \
            "0.437946, 0.538887, 0.59773, 0.69425, 0.855427, 1.1238, 1.57093", \
            "0.472519, 0.573458, 0.632301, 0.728822, 0.889999, 1.15837, 1.6055", \
            "0.540924, 0.641864, 0.700707, 0.797228, 0.958405, 1.22678, 1.67391", \
            "0.659154, 0.760098, 0.818941, 0.915463, 1.07664, 1.34501, 1.79215", \
            "0.830059, 0.931022, 0.989867, 1.08639, 1.24757, 1.51595, 1.96308", \
            "1.06072, 1.16172, 1.22057, 1.3171, 1.47829, 1.74667, 2.19381" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0267077, 0.133768, 0.210909, 0.339967, 0.556862, 0.918658, 1.52175", \
            "0.0267035, 0.133769, 0.21091, 0.339967, 0.556862, 0.918659, 1.52175", \
            "0.0267077, 0.133768, 0.210908, 0.339966, 0.556862, 0.918658, 1.52175", \
            "0.0267089, 0.133769, 0.21091, 0.339967, 0.556862, 0.918658, 1.52175", \
            "0.0267067, 0.133772, 0.210913, 0.339968, 0.556862, 0.918658, 1.52175", \
            "0.0268012, 0.133789, 0.210919, 0.339969, 0.556861, 0.918658, 1.52175", \
            "0.0269985, 0.133827, 0.210936, 0.339975, 0.556863, 0.918656, 1.52175" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&D";
        sdf_cond : "CLK&D";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.403574, 0.504515, 0.563357, 0.659879, 0.821055, 1.08943, 1.53656", \
            "0.437909, 0.538851, 0.597693, 0.694214, 0.855391, 1.12376, 1.57089", \
            "0.472487, 0.573427, 0.632269, 0.72879, 0.889966, 1.15834, 1.60547", \
            "0.540897, 0.641838, 0.70068, 0.797201, 0.958378, 1.22675, 1.67388", \
            "0.659142, 0.760086, 0.818929, 0.915451, 1.07663, 1.345, 1.79213", \
            "0.830065, 0.931028, 0.989873, 1.0864, 1.24758, 1.51595, 1.96309", \
            "1.06074, 1.16175, 1.2206, 1.31713, 1.47831, 1.7467, 2.19383" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0267074, 0.133768, 0.210909, 0.339967, 0.556862, 0.918658, 1.52175", \
            "0.0267024, 0.133769, 0.21091, 0.339967, 0.556862, 0.918659, 1.52175", \
            "0.0267079, 0.133769, 0.210908, 0.339967, 0.556862, 0.918658, 1.52175", \
            "0.0267085, 0.133769, 0.21091, 0.339967, 0.556862, 0.918658, 1.52175", \
            "0.0267059, 0.133773, 0.210913, 0.339968, 0.556862, 0.918658, 1.52175", \
            "0.0268014, 0.133789, 0.210919, 0.339969, 0.556861, 0.918658, 1.52175", \
            "0.0269996, 0.133827, 0.210936, 0.339975, 0.556863, 0.918656, 1.52175" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.193479, 0.333496, 0.404208, 0.515966, 0.701338, 1.0097, 1.52332", \
            "0.227745, 0.367748, 0.438456, 0.550212, 0.735585, 1.04395, 1.55757", \
            "0.260453, 0.400437, 0.471138, 0.582892, 0.768267, 1.07664, 1.59026", \
            "0.311877, 0.451871, 0.522566, 0.634319, 0.819697, 1.12807, 1.6417", \
            "0.38447, 0.524533, 0.59522, 0.706969, 0.89235, 1.20073, 1.71437", \
            "0.48185, 0.621937, 0.692653, 0.804411, 0.989797, 1.29818, 1.81183", \
            "0.607838, 0.747569, 0.818299, 0.930062, 1.11545, 1.42385, 1.93751" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0372243, 0.175568, 0.265355, 0.418548, 0.681179, 1.12335, 1.86131", \
            "0.0372217, 0.175561, 0.265354, 0.418548, 0.681178, 1.12335, 1.86131", \
            "0.0372033, 0.175558, 0.265352, 0.418547, 0.681178, 1.12335, 1.86131", \
            "0.0372024, 0.175575, 0.265364, 0.418553, 0.681179, 1.12335, 1.86131", \
            "0.0372694, 0.175613, 0.265384, 0.418552, 0.681179, 1.12335, 1.86131", \
            "0.0372274, 0.175711, 0.265465, 0.418598, 0.68118, 1.12334, 1.8613", \
            "0.0370952, 0.175689, 0.265488, 0.418623, 0.681185, 1.12334, 1.8613" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.217533, 0.374402, 0.442974, 0.544451, 0.707435, 0.97639, 1.42384", \
            "0.251764, 0.408664, 0.477242, 0.578722, 0.741705, 1.01066, 1.45811", \
            "0.284282, 0.441204, 0.509792, 0.611279, 0.774267, 1.04322, 1.49067", \
            "0.336613, 0.493444, 0.562055, 0.663562, 0.826563, 1.09553, 1.54298", \
            "0.412576, 0.569434, 0.638102, 0.739646, 0.902674, 1.17166, 1.61912", \
            "0.519593, 0.676439, 0.745155, 0.846761, 1.00984, 1.27887, 1.72635", \
            "0.667192, 0.826158, 0.89501, 0.996709, 1.15984, 1.42889, 1.87639" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0489104, 0.174783, 0.244018, 0.362131, 0.570253, 0.927952, 1.52997", \
            "0.0489562, 0.1748, 0.24403, 0.362136, 0.570254, 0.927952, 1.52997", \
            "0.0490005, 0.174833, 0.244045, 0.362143, 0.570257, 0.927953, 1.52997", \
            "0.0490199, 0.174881, 0.24407, 0.362153, 0.57026, 0.927954, 1.52997", \
            "0.0492737, 0.175097, 0.244212, 0.36222, 0.570281, 0.927961, 1.52998", \
            "0.0502671, 0.175401, 0.244401, 0.362332, 0.570364, 0.928006, 1.53", \
            "0.0551953, 0.176863, 0.245291, 0.3628, 0.570564, 0.92808, 1.53003" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.328161, 0.499436, 0.575548, 0.690399, 0.876966, 1.18585, 1.6998", \
            "0.36194, 0.533214, 0.609326, 0.724179, 0.910747, 1.21963, 1.73358", \
            "0.395593, 0.566863, 0.642977, 0.757832, 0.944403, 1.25329, 1.76723", \
            "0.45186, 0.62312, 0.699233, 0.814094, 1.00067, 1.30956, 1.82351", \
            "0.56249, 0.704394, 0.780505, 0.895372, 1.08196, 1.39085, 1.90481", \
            "0.732739, 0.869688, 0.939905, 1.05157, 1.23701, 1.54544, 2.05908", \
            "0.961931, 1.10012, 1.17034, 1.28201, 1.46743, 1.77584, 2.28945" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0587521, 0.199946, 0.285854, 0.43385, 0.691759, 1.13153, 1.8689", \
            "0.0587477, 0.19995, 0.285854, 0.43385, 0.69176, 1.13153, 1.8689", \
            "0.0587396, 0.19995, 0.285855, 0.433849, 0.69176, 1.13153, 1.8689", \
            "0.0587532, 0.199956, 0.285859, 0.433852, 0.69176, 1.13153, 1.8689", \
            "0.0382072, 0.199998, 0.285886, 0.433865, 0.691764, 1.13153, 1.8689", \
            "0.0394257, 0.173216, 0.263632, 0.417823, 0.680944, 1.12326, 1.86124", \
            "0.0418204, 0.17389, 0.26398, 0.417928, 0.680889, 1.12311, 1.86111" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK&!D";
        sdf_cond : "!CLK&!D";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.327596, 0.498879, 0.57499, 0.689841, 0.876406, 1.18529, 1.69924", \
            "0.361379, 0.532659, 0.608771, 0.723622, 0.910189, 1.21907, 1.73302", \
            "0.395035, 0.566311, 0.642424, 0.757279, 0.943848, 1.25273, 1.76668", \
            "0.451385, 0.622652, 0.698766, 0.813626, 1.0002, 1.30909, 1.82303", \
            "0.532801, 0.7041, 0.780212, 0.895078, 1.08166, 1.39056, 1.90451", \
            "0.645432, 0.816844, 0.892934, 1.00776, 1.19431, 1.50322, 2.01718", \
            "0.798754, 0.970427, 1.04653, 1.16138, 1.34795, 1.6568, 2.17067" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0587607, 0.199949, 0.285854, 0.433851, 0.69176, 1.13153, 1.8689", \
            "0.0587513, 0.19995, 0.285855, 0.43385, 0.69176, 1.13153, 1.8689", \
            "0.0587607, 0.199949, 0.285855, 0.43385, 0.691759, 1.13153, 1.8689", \
            "0.058757, 0.19996, 0.285861, 0.433852, 0.69176, 1.13153, 1.8689", \
            "0.0588569, 0.200004, 0.285889, 0.433866, 0.691764, 1.13153, 1.8689", \
            "0.0591554, 0.2001, 0.285885, 0.433793, 0.691685, 1.13149, 1.8689", \
            "0.0598166, 0.200383, 0.286085, 0.43389, 0.691645, 1.13131, 1.86871" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK&D";
        sdf_cond : "!CLK&D";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.328161, 0.499436, 0.575548, 0.690399, 0.876966, 1.18585, 1.6998", \
            "0.36194, 0.533214, 0.609326, 0.724179, 0.910747, 1.21963, 1.73358", \
            "0.395593, 0.566863, 0.642977, 0.757832, 0.944403, 1.25329, 1.76723", \
            "0.45186, 0.62312, 0.699233, 0.814094, 1.00067, 1.30956, 1.82351", \
            "0.533105, 0.704394, 0.780505, 0.895372, 1.08196, 1.39085, 1.90481", \
            "0.645492, 0.816873, 0.892962, 1.00779, 1.19434, 1.50325, 2.01721", \
            "0.798566, 0.970165, 1.04627, 1.16112, 1.34768, 1.65654, 2.17041" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0587521, 0.199946, 0.285854, 0.43385, 0.691759, 1.13153, 1.8689", \
            "0.0587477, 0.19995, 0.285854, 0.43385, 0.69176, 1.13153, 1.8689", \
            "0.0587396, 0.19995, 0.285855, 0.433849, 0.69176, 1.13153, 1.8689", \
            "0.0587532, 0.199956, 0.285859, 0.433852, 0.69176, 1.13153, 1.8689", \
            "0.0588287, 0.199998, 0.285886, 0.433865, 0.691764, 1.13153, 1.8689", \
            "0.059081, 0.200082, 0.285877, 0.43379, 0.691684, 1.13149, 1.8689", \
            "0.0596944, 0.200345, 0.286064, 0.433882, 0.691644, 1.13131, 1.86871" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        sdf_cond : "CLK&!D";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.307043, 0.443518, 0.513776, 0.625467, 0.810851, 1.11922, 1.63282", \
            "0.341376, 0.477847, 0.548104, 0.659795, 0.845179, 1.15355, 1.66715", \
            "0.375952, 0.512411, 0.582665, 0.694355, 0.879739, 1.18811, 1.70171", \
            "0.444358, 0.580795, 0.651043, 0.762736, 0.948126, 1.2565, 1.7701", \
            "0.56249, 0.698944, 0.769185, 0.88089, 1.06631, 1.3747, 1.88832", \
            "0.732733, 0.869683, 0.939899, 1.05157, 1.237, 1.54543, 2.05908", \
            "0.961907, 1.1001, 1.17032, 1.28199, 1.46741, 1.77581, 2.28943" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.037875, 0.172829, 0.263517, 0.417853, 0.681022, 1.12332, 1.8613", \
            "0.0378725, 0.172831, 0.263516, 0.417851, 0.681019, 1.12331, 1.86129", \
            "0.0378819, 0.172827, 0.263513, 0.417846, 0.68101, 1.1233, 1.86128", \
            "0.0378997, 0.172837, 0.263514, 0.41784, 0.680999, 1.12329, 1.86126", \
            "0.0382072, 0.172925, 0.26355, 0.417847, 0.680993, 1.12328, 1.86125", \
            "0.039425, 0.173216, 0.263632, 0.417824, 0.680945, 1.12326, 1.86124", \
            "0.0418199, 0.17389, 0.263981, 0.417928, 0.680889, 1.12311, 1.86111" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK&D";
        sdf_cond : "CLK&D";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.307005, 0.443479, 0.513737, 0.625429, 0.810812, 1.11918, 1.63278", \
            "0.34134, 0.477811, 0.548068, 0.659759, 0.845142, 1.15351, 1.66711", \
            "0.37592, 0.512379, 0.582632, 0.694323, 0.879707, 1.18807, 1.70167", \
            "0.444332, 0.580768, 0.651016, 0.762709, 0.948099, 1.25647, 1.77007", \
            "0.562479, 0.698932, 0.769173, 0.880878, 1.06629, 1.37469, 1.88831", \
            "0.732739, 0.869688, 0.939905, 1.05157, 1.23701, 1.54544, 2.05908", \
            "0.961931, 1.10012, 1.17034, 1.28201, 1.46743, 1.77584, 2.28945" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0378748, 0.172829, 0.263516, 0.417852, 0.681021, 1.12332, 1.8613", \
            "0.0378717, 0.172831, 0.263515, 0.41785, 0.681018, 1.12331, 1.86129", \
            "0.0378823, 0.172827, 0.263513, 0.417845, 0.681009, 1.1233, 1.86128", \
            "0.0378996, 0.172837, 0.263513, 0.417839, 0.680999, 1.12329, 1.86126", \
            "0.038208, 0.172925, 0.263549, 0.417846, 0.680993, 1.12328, 1.86125", \
            "0.0394257, 0.173216, 0.263632, 0.417823, 0.680944, 1.12326, 1.86124", \
            "0.0418204, 0.17389, 0.26398, 0.417928, 0.680889, 1.12311, 1.86111" \
          );
        }
      }
    }
  }
}
