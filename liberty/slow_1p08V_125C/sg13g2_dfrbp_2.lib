/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dfrbp_2
 * --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run bd9802bad0cd8e26: 1280 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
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
 * entries and the quiet rule 0. The quiet trial was searched in full at the first entry (-0.152344
 * against -0.034668 for the capture trial) and passed at the capture value at 15 other entries.
 * D-hold_rising rise: the larger of the quiet and capture trials, the capture rule setting 16 of 16
 * entries and the quiet rule 0. The quiet trial was searched in full at the first entry (-0.15918
 * against -0.0708008 for the capture trial) and passed at the capture value at 15 other entries.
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
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    cell_footprint : "dfrbp";
    cell_leakage_power : 3170.52;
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
      value : 2857.79;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 2893.18;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 2726.51;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 2761.9;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 2943.36;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 3695.38;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 3576.29;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 3451.08;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 2842.92;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 3412.18;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 3338.58;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 3547.08;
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
      capacitance : 0.00355684;
      rise_capacitance : 0.00355358;
      fall_capacitance : 0.00355684;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.222946, 0.41279, 0.646496, 0.897196" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.218068, 0.370412, 0.521453, 0.664955" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00163069;
      rise_capacitance : 0.00162978;
      fall_capacitance : 0.00163069;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0708008, -0.0114258, 0.0270907, 0.0729646", \
            "-0.221582, -0.17752, -0.140253, -0.0940667", \
            "-0.323411, -0.318099, -0.285519, -0.240583", \
            "-0.416408, -0.457345, -0.440704, -0.398267" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.034668, 0.0961914, 0.190716, 0.28949", \
            "-0.219824, -0.0970898, -0.00444034, 0.0946465", \
            "-0.350268, -0.270034, -0.188322, -0.0951724", \
            "-0.471033, -0.449861, -0.390336, -0.309687" \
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
            "0.203613, 0.102441, 0.0476439, -0.0120086", \
            "0.39502, 0.28541, 0.223738, 0.16096", \
            "0.597626, 0.469892, 0.395407, 0.323879", \
            "0.823052, 0.67813, 0.588958, 0.506493" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.193359, 0.0246094, -0.0928521, -0.211392", \
            "0.404297, 0.236797, 0.115898, -0.00639197", \
            "0.627061, 0.461124, 0.34085, 0.216372", \
            "0.878788, 0.708475, 0.591951, 0.469974" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0042252;
      rise_capacitance : 0.0042252;
      fall_capacitance : 0.0040557;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.175142, 0.429439, 0.664572, 0.91189" \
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
            "0.218262, 0.11748, 0.0626424, 0.0029438", \
            "0.404199, 0.29748, 0.239517, 0.178569", \
            "0.609874, 0.489718, 0.422692, 0.356744", \
            "0.860656, 0.727062, 0.648474, 0.573775" \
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
            "-0.174316, -0.0911133, -0.0435108, 0.00829358", \
            "-0.358301, -0.269473, -0.21937, -0.166941", \
            "-0.549491, -0.450976, -0.396498, -0.341881", \
            "-0.774157, -0.669703, -0.610538, -0.552484" \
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
            "0.340098, 0.451753, 0.519413, 0.630905, 0.81733, 1.12791, 1.64546", \
            "0.37528, 0.486938, 0.554597, 0.666089, 0.852514, 1.16309, 1.68065", \
            "0.408904, 0.520563, 0.588223, 0.699714, 0.88614, 1.19672, 1.71427", \
            "0.463543, 0.575204, 0.642862, 0.754353, 0.940779, 1.25136, 1.76891", \
            "0.544003, 0.655688, 0.723343, 0.834833, 1.02126, 1.33184, 1.8494", \
            "0.657912, 0.769608, 0.83726, 0.948751, 1.13518, 1.44576, 1.96332", \
            "0.81733, 0.929093, 0.996736, 1.10823, 1.29466, 1.60525, 2.12282" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0317121, 0.159085, 0.254433, 0.413286, 0.679846, 1.12445, 1.86561", \
            "0.0317089, 0.159089, 0.254434, 0.413286, 0.679847, 1.12445, 1.86561", \
            "0.0317251, 0.159087, 0.254434, 0.413286, 0.679846, 1.12445, 1.86561", \
            "0.0317195, 0.15909, 0.254433, 0.413285, 0.679847, 1.12445, 1.86561", \
            "0.0317813, 0.159099, 0.254438, 0.413287, 0.679847, 1.12445, 1.86561", \
            "0.031841, 0.159107, 0.254442, 0.413289, 0.679848, 1.12445, 1.86561", \
            "0.0321278, 0.159139, 0.254455, 0.413296, 0.67985, 1.12445, 1.86561" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.292625, 0.392367, 0.450256, 0.545188, 0.703717, 0.967692, 1.4075", \
            "0.327768, 0.42751, 0.485398, 0.580331, 0.73886, 1.00283, 1.44264", \
            "0.361533, 0.461274, 0.519163, 0.614096, 0.772625, 1.0366, 1.47641", \
            "0.41548, 0.515223, 0.573111, 0.668044, 0.826573, 1.09055, 1.53036", \
            "0.492738, 0.592483, 0.650371, 0.745304, 0.903833, 1.16781, 1.60762", \
            "0.597064, 0.696817, 0.754706, 0.849639, 1.00817, 1.27214, 1.71195", \
            "0.731406, 0.831156, 0.889046, 0.98398, 1.14251, 1.40648, 1.84629" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0266259, 0.131503, 0.207001, 0.333366, 0.545795, 0.900174, 1.49091", \
            "0.026648, 0.1315, 0.207002, 0.333367, 0.545795, 0.900175, 1.49091", \
            "0.0266335, 0.1315, 0.207001, 0.333367, 0.545795, 0.900175, 1.49091", \
            "0.0266496, 0.131501, 0.207003, 0.333367, 0.545795, 0.900175, 1.49091", \
            "0.0266585, 0.131504, 0.207003, 0.333367, 0.545795, 0.900175, 1.49091", \
            "0.0266754, 0.13151, 0.207008, 0.333369, 0.545795, 0.900174, 1.49091", \
            "0.0266605, 0.131516, 0.20701, 0.33337, 0.545796, 0.900175, 1.49091" \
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
            "0.459262, 0.561786, 0.619786, 0.714751, 0.873245, 1.13718, 1.57696", \
            "0.49398, 0.596506, 0.654505, 0.74947, 0.907964, 1.1719, 1.61168", \
            "0.528801, 0.63133, 0.689328, 0.784293, 0.942787, 1.20672, 1.64651", \
            "0.588403, 0.690931, 0.74893, 0.843895, 1.00239, 1.26632, 1.70611", \
            "0.676019, 0.77855, 0.836548, 0.931513, 1.09001, 1.35394, 1.79373", \
            "0.855798, 0.955165, 1.01305, 1.108, 1.26655, 1.53053, 1.97035", \
            "1.10751, 1.20692, 1.26482, 1.35977, 1.51832, 1.78231, 2.22213" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0319244, 0.13315, 0.207976, 0.333866, 0.545992, 0.90022, 1.49091", \
            "0.0319249, 0.133151, 0.207976, 0.333866, 0.545992, 0.90022, 1.49091", \
            "0.0319419, 0.133153, 0.207975, 0.333865, 0.545991, 0.900219, 1.49091", \
            "0.0319409, 0.133151, 0.207974, 0.333865, 0.545992, 0.90022, 1.49091", \
            "0.0319367, 0.133155, 0.207977, 0.333866, 0.545992, 0.90022, 1.49091", \
            "0.0262274, 0.131312, 0.206899, 0.333325, 0.545784, 0.900173, 1.49091", \
            "0.026381, 0.13135, 0.206915, 0.33333, 0.545785, 0.900172, 1.49091" \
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
            "0.458636, 0.561164, 0.619162, 0.714127, 0.872622, 1.13655, 1.57634", \
            "0.49336, 0.595887, 0.653886, 0.748851, 0.907345, 1.17128, 1.61106", \
            "0.528185, 0.630712, 0.688711, 0.783676, 0.94217, 1.2061, 1.64589", \
            "0.58787, 0.6904, 0.748398, 0.843363, 1.00186, 1.26579, 1.70558", \
            "0.675666, 0.778195, 0.836194, 0.931159, 1.08965, 1.35359, 1.79337", \
            "0.798617, 0.901158, 0.959158, 1.05412, 1.21262, 1.47655, 1.91634", \
            "0.966856, 1.06942, 1.12742, 1.22239, 1.38088, 1.64482, 2.0846" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0319405, 0.133151, 0.207974, 0.333865, 0.545992, 0.90022, 1.49091", \
            "0.0319378, 0.133148, 0.207975, 0.333865, 0.545992, 0.90022, 1.49091", \
            "0.0319253, 0.133151, 0.207976, 0.333866, 0.545992, 0.90022, 1.49091", \
            "0.0319416, 0.133154, 0.207975, 0.333865, 0.545992, 0.900219, 1.49091", \
            "0.0319335, 0.133153, 0.207977, 0.333866, 0.545993, 0.90022, 1.49091", \
            "0.0319763, 0.133156, 0.207979, 0.333866, 0.545991, 0.900219, 1.49091", \
            "0.0320255, 0.133175, 0.207989, 0.333872, 0.545994, 0.900219, 1.49091" \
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
            "0.459262, 0.561786, 0.619786, 0.714751, 0.873245, 1.13718, 1.57696", \
            "0.49398, 0.596506, 0.654505, 0.74947, 0.907964, 1.1719, 1.61168", \
            "0.528801, 0.63133, 0.689328, 0.784293, 0.942787, 1.20672, 1.64651", \
            "0.588403, 0.690931, 0.74893, 0.843895, 1.00239, 1.26632, 1.70611", \
            "0.676019, 0.77855, 0.836548, 0.931513, 1.09001, 1.35394, 1.79373", \
            "0.798699, 0.901238, 0.959237, 1.0542, 1.2127, 1.47663, 1.91642", \
            "0.966624, 1.06918, 1.12718, 1.22215, 1.38064, 1.64458, 2.08437" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0319244, 0.13315, 0.207976, 0.333866, 0.545992, 0.90022, 1.49091", \
            "0.0319249, 0.133151, 0.207976, 0.333866, 0.545992, 0.90022, 1.49091", \
            "0.0319419, 0.133153, 0.207975, 0.333865, 0.545991, 0.900219, 1.49091", \
            "0.0319409, 0.133151, 0.207974, 0.333865, 0.545992, 0.90022, 1.49091", \
            "0.0319367, 0.133155, 0.207977, 0.333866, 0.545992, 0.90022, 1.49091", \
            "0.0319696, 0.133154, 0.207979, 0.333866, 0.545991, 0.900218, 1.49091", \
            "0.0320159, 0.133171, 0.207988, 0.333871, 0.545994, 0.900219, 1.49091" \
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
            "0.406352, 0.505702, 0.563586, 0.65853, 0.817072, 1.08105, 1.52087", \
            "0.441641, 0.540992, 0.598876, 0.693821, 0.852363, 1.11634, 1.55616", \
            "0.477144, 0.576495, 0.634379, 0.729324, 0.887866, 1.15185, 1.59166", \
            "0.547772, 0.647123, 0.705007, 0.799952, 0.958494, 1.22248, 1.66229", \
            "0.672162, 0.771515, 0.829399, 0.924345, 1.08289, 1.34687, 1.78669", \
            "0.855796, 0.955163, 1.01305, 1.108, 1.26654, 1.53053, 1.97035", \
            "1.1075, 1.20691, 1.2648, 1.35975, 1.51831, 1.7823, 2.22212" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0261101, 0.131298, 0.206893, 0.333323, 0.545784, 0.900173, 1.49091", \
            "0.0261206, 0.131298, 0.206891, 0.333324, 0.545785, 0.900173, 1.49091", \
            "0.0261103, 0.131299, 0.206892, 0.333323, 0.545785, 0.900173, 1.49091", \
            "0.0261115, 0.131299, 0.206892, 0.333323, 0.545785, 0.900173, 1.49091", \
            "0.0261298, 0.131303, 0.206894, 0.333324, 0.545784, 0.900173, 1.49091", \
            "0.0262274, 0.131312, 0.206899, 0.333325, 0.545784, 0.900173, 1.49091", \
            "0.0263816, 0.13135, 0.206915, 0.33333, 0.545785, 0.900172, 1.49091" \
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
            "0.406317, 0.505667, 0.563551, 0.658495, 0.817037, 1.08102, 1.52084", \
            "0.441607, 0.540959, 0.598843, 0.693787, 0.852329, 1.11631, 1.55613", \
            "0.477114, 0.576466, 0.634349, 0.729293, 0.887835, 1.15182, 1.59163", \
            "0.547746, 0.647097, 0.70498, 0.799925, 0.958467, 1.22245, 1.66227", \
            "0.67215, 0.771502, 0.829386, 0.924332, 1.08287, 1.34686, 1.78667", \
            "0.855798, 0.955165, 1.01305, 1.108, 1.26655, 1.53053, 1.97035", \
            "1.10751, 1.20692, 1.26482, 1.35977, 1.51832, 1.78231, 2.22213" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0261099, 0.131298, 0.206893, 0.333324, 0.545784, 0.900173, 1.49091", \
            "0.0261193, 0.131298, 0.206891, 0.333324, 0.545785, 0.900173, 1.49091", \
            "0.0261105, 0.131299, 0.206892, 0.333323, 0.545785, 0.900173, 1.49091", \
            "0.0261117, 0.1313, 0.206892, 0.333323, 0.545785, 0.900173, 1.49091", \
            "0.0261298, 0.131303, 0.206894, 0.333324, 0.545784, 0.900173, 1.49091", \
            "0.0262274, 0.131312, 0.206899, 0.333325, 0.545784, 0.900173, 1.49091", \
            "0.026381, 0.13135, 0.206915, 0.33333, 0.545785, 0.900172, 1.49091" \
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
            "0.194506, 0.333785, 0.404743, 0.517248, 0.704066, 1.01489, 1.53262", \
            "0.229658, 0.368924, 0.439877, 0.55238, 0.739199, 1.05002, 1.56776", \
            "0.263434, 0.402679, 0.473626, 0.586126, 0.772946, 1.08378, 1.60151", \
            "0.317358, 0.456612, 0.527553, 0.64005, 0.826873, 1.13771, 1.65545", \
            "0.394532, 0.533861, 0.60479, 0.717283, 0.90411, 1.21495, 1.7327", \
            "0.498784, 0.638188, 0.709147, 0.821647, 1.00848, 1.31932, 1.83708", \
            "0.633321, 0.772467, 0.843447, 0.955956, 1.14279, 1.45365, 1.97142" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.036443, 0.175173, 0.265611, 0.41981, 0.683836, 1.128, 1.86913", \
            "0.0364376, 0.17517, 0.26561, 0.419808, 0.683836, 1.128, 1.86913", \
            "0.0364159, 0.175164, 0.265608, 0.419809, 0.683836, 1.128, 1.86913", \
            "0.0364335, 0.175179, 0.265618, 0.419813, 0.683837, 1.128, 1.86913", \
            "0.0365051, 0.175211, 0.265634, 0.419811, 0.683837, 1.128, 1.86913", \
            "0.0365011, 0.175313, 0.265716, 0.419854, 0.683837, 1.12799, 1.86913", \
            "0.0364008, 0.175324, 0.265757, 0.419892, 0.683848, 1.12799, 1.86913" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.220482, 0.376635, 0.444222, 0.544113, 0.704465, 0.969028, 1.40915", \
            "0.255632, 0.411813, 0.479405, 0.579299, 0.739651, 1.00421, 1.44433", \
            "0.289228, 0.445431, 0.513034, 0.612934, 0.773289, 1.03785, 1.47797", \
            "0.343929, 0.500056, 0.567682, 0.6676, 0.827969, 1.09254, 1.53267", \
            "0.424325, 0.580495, 0.648172, 0.748126, 0.90852, 1.17311, 1.61325", \
            "0.538224, 0.694345, 0.762074, 0.862093, 1.02254, 1.28717, 1.72733", \
            "0.695354, 0.853291, 0.921135, 1.02124, 1.18174, 1.44639, 1.88657" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0487179, 0.172512, 0.2401, 0.355594, 0.559315, 0.909612, 1.49926", \
            "0.0487569, 0.172526, 0.24011, 0.355598, 0.559317, 0.909612, 1.49926", \
            "0.048807, 0.172556, 0.240123, 0.355604, 0.559319, 0.909613, 1.49926", \
            "0.0488117, 0.172598, 0.240144, 0.355611, 0.559322, 0.909613, 1.49926", \
            "0.0490412, 0.172797, 0.240273, 0.355664, 0.55934, 0.909619, 1.49926", \
            "0.0498127, 0.173045, 0.240429, 0.355763, 0.559414, 0.90966, 1.49929", \
            "0.0542179, 0.174226, 0.24113, 0.356121, 0.559559, 0.90971, 1.49931" \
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
            "0.328497, 0.498825, 0.57482, 0.690099, 0.877964, 1.18926, 1.70731", \
            "0.363216, 0.533541, 0.609536, 0.724817, 0.912683, 1.22398, 1.74203", \
            "0.398039, 0.568361, 0.644358, 0.759641, 0.947509, 1.25881, 1.77686", \
            "0.457641, 0.627953, 0.70395, 0.819238, 1.00711, 1.31842, 1.83647", \
            "0.575631, 0.715542, 0.791536, 0.90683, 1.09472, 1.40603, 1.92408", \
            "0.758629, 0.894838, 0.965344, 1.0778, 1.2647, 1.5756, 2.09337", \
            "1.00886, 1.14631, 1.21683, 1.32928, 1.51617, 1.82706, 2.34481" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0577885, 0.19845, 0.28502, 0.434266, 0.693934, 1.13601, 1.87667", \
            "0.0577901, 0.198451, 0.28502, 0.434266, 0.693933, 1.13601, 1.87667", \
            "0.0577858, 0.198451, 0.28502, 0.434266, 0.693934, 1.13601, 1.87667", \
            "0.057788, 0.198458, 0.285025, 0.434268, 0.693934, 1.13601, 1.87667", \
            "0.0373374, 0.198495, 0.285046, 0.434278, 0.693937, 1.13601, 1.87667", \
            "0.0384687, 0.172803, 0.263932, 0.419143, 0.683643, 1.12794, 1.86907", \
            "0.0408092, 0.173418, 0.264241, 0.419226, 0.683577, 1.12779, 1.86895" \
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
            "0.32787, 0.498205, 0.5742, 0.689478, 0.877341, 1.18864, 1.70669", \
            "0.362595, 0.532925, 0.608921, 0.7242, 0.912064, 1.22336, 1.74141", \
            "0.397418, 0.567747, 0.643743, 0.759026, 0.946893, 1.25819, 1.77624", \
            "0.457103, 0.627424, 0.70342, 0.818708, 1.00658, 1.31789, 1.83593", \
            "0.544827, 0.715185, 0.79118, 0.906474, 1.09436, 1.40567, 1.92372", \
            "0.667612, 0.838097, 0.914069, 1.02932, 1.21718, 1.52851, 2.04657", \
            "0.835444, 1.00627, 1.08226, 1.19754, 1.38541, 1.69669, 2.21466" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0577965, 0.198451, 0.285021, 0.434267, 0.693934, 1.13601, 1.87667", \
            "0.0577964, 0.198452, 0.285021, 0.434267, 0.693934, 1.13601, 1.87667", \
            "0.0577988, 0.198453, 0.28502, 0.434266, 0.693933, 1.13601, 1.87667", \
            "0.0577976, 0.198459, 0.285023, 0.434268, 0.693934, 1.13601, 1.87667", \
            "0.057898, 0.198499, 0.28505, 0.434279, 0.693937, 1.13601, 1.87667", \
            "0.058205, 0.19859, 0.28504, 0.434212, 0.693866, 1.13598, 1.87667", \
            "0.0589515, 0.198889, 0.28525, 0.434305, 0.693821, 1.1358, 1.87649" \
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
            "0.328497, 0.498825, 0.57482, 0.690099, 0.877964, 1.18926, 1.70731", \
            "0.363216, 0.533541, 0.609536, 0.724817, 0.912683, 1.22398, 1.74203", \
            "0.398039, 0.568361, 0.644358, 0.759641, 0.947509, 1.25881, 1.77686", \
            "0.457641, 0.627953, 0.70395, 0.819238, 1.00711, 1.31842, 1.83647", \
            "0.545196, 0.715542, 0.791536, 0.90683, 1.09472, 1.40603, 1.92408", \
            "0.667733, 0.838182, 0.914153, 1.0294, 1.21727, 1.5286, 2.04666", \
            "0.835318, 1.00605, 1.08204, 1.19732, 1.38519, 1.69647, 2.21445" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0577885, 0.19845, 0.28502, 0.434266, 0.693934, 1.13601, 1.87667", \
            "0.0577901, 0.198451, 0.28502, 0.434266, 0.693933, 1.13601, 1.87667", \
            "0.0577858, 0.198451, 0.28502, 0.434266, 0.693934, 1.13601, 1.87667", \
            "0.057788, 0.198458, 0.285025, 0.434268, 0.693934, 1.13601, 1.87667", \
            "0.0578742, 0.198495, 0.285046, 0.434278, 0.693937, 1.13601, 1.87667", \
            "0.0581285, 0.198574, 0.285032, 0.434209, 0.693866, 1.13598, 1.87667", \
            "0.0588094, 0.198847, 0.285228, 0.434297, 0.69382, 1.1358, 1.87649" \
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
            "0.309883, 0.445658, 0.516207, 0.628674, 0.815513, 1.12634, 1.64406", \
            "0.345174, 0.480945, 0.551493, 0.663959, 0.850799, 1.16163, 1.67935", \
            "0.380678, 0.51644, 0.586985, 0.69945, 0.886291, 1.19712, 1.71484", \
            "0.451307, 0.587049, 0.657589, 0.770057, 0.956905, 1.26774, 1.78546", \
            "0.575631, 0.711366, 0.781898, 0.894379, 1.08125, 1.39212, 1.90985", \
            "0.758626, 0.894836, 0.965342, 1.07779, 1.2647, 1.5756, 2.09337", \
            "1.00884, 1.14629, 1.21681, 1.32927, 1.51616, 1.82704, 2.34479" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0370574, 0.172478, 0.263841, 0.419171, 0.683703, 1.12798, 1.86913", \
            "0.0370549, 0.172481, 0.26384, 0.419171, 0.683702, 1.12797, 1.86912", \
            "0.0370622, 0.172479, 0.263838, 0.419166, 0.683694, 1.12796, 1.86911", \
            "0.0370771, 0.172485, 0.263839, 0.419162, 0.683686, 1.12795, 1.86909", \
            "0.0373374, 0.172553, 0.263869, 0.419168, 0.683681, 1.12794, 1.86908", \
            "0.0384681, 0.172802, 0.263932, 0.419144, 0.683643, 1.12794, 1.86907", \
            "0.0408081, 0.173418, 0.264241, 0.419226, 0.683577, 1.12779, 1.86895" \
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
            "0.309848, 0.445623, 0.516172, 0.628638, 0.815478, 1.12631, 1.64403", \
            "0.345141, 0.480911, 0.551459, 0.663925, 0.850765, 1.16159, 1.67931", \
            "0.380648, 0.51641, 0.586954, 0.69942, 0.886261, 1.19709, 1.71481", \
            "0.451281, 0.587023, 0.657562, 0.77003, 0.956878, 1.26771, 1.78543", \
            "0.575619, 0.711353, 0.781885, 0.894366, 1.08124, 1.3921, 1.90984", \
            "0.758629, 0.894838, 0.965344, 1.0778, 1.2647, 1.5756, 2.09337", \
            "1.00886, 1.14631, 1.21683, 1.32928, 1.51617, 1.82706, 2.34481" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0370576, 0.172478, 0.263841, 0.41917, 0.683702, 1.12798, 1.86912", \
            "0.0370541, 0.172481, 0.263839, 0.41917, 0.683701, 1.12797, 1.86912", \
            "0.0370627, 0.172479, 0.263838, 0.419165, 0.683694, 1.12796, 1.86911", \
            "0.0370777, 0.172485, 0.263839, 0.419162, 0.683686, 1.12795, 1.86909", \
            "0.0373371, 0.172553, 0.263869, 0.419167, 0.683681, 1.12794, 1.86908", \
            "0.0384687, 0.172803, 0.263932, 0.419143, 0.683643, 1.12794, 1.86907", \
            "0.0408092, 0.173418, 0.264241, 0.419226, 0.683577, 1.12779, 1.86895" \
          );
        }
      }
    }
  }
}
