/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1
 * --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run f8f01280af6434ff: 688 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q rise: the plain table holds state 1 of 1 (GATE), the only legal state.
 * D-Q fall: the plain table holds state 1 of 1 (GATE), the only legal state.
 * GATE-Q rise: the plain table holds state 1 of 1, the only legal state.
 * GATE-Q fall: the plain table holds state 1 of 1, the only legal state.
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
      capacitance : 0.00265731;
      rise_capacitance : 0.00265532;
      fall_capacitance : 0.00265731;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.141113, -0.0985352, -0.0763979, -0.0506643", \
            "-0.288379, -0.241426, -0.220539, -0.19543", \
            "-0.398073, -0.34362, -0.322108, -0.298249", \
            "-0.519054, -0.45585, -0.431526, -0.407667" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0610352, 0.0834961, 0.180037, 0.278286", \
            "-0.200488, -0.0512695, 0.0471465, 0.147271", \
            "-0.29162, -0.136776, -0.0342973, 0.0683267", \
            "-0.379045, -0.218264, -0.111098, -0.00441149" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.151367, 0.143555, 0.207804, 0.326302", \
            "0.295898, 0.268398, 0.30171, 0.372396", \
            "0.404627, 0.362439, 0.377939, 0.423937", \
            "0.525137, 0.469824, 0.469699, 0.495384" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0751953, -0.0716797, -0.165165, -0.255572", \
            "0.210742, 0.0601172, -0.0371178, -0.133151", \
            "0.30103, 0.14478, 0.0425445, -0.0575507", \
            "0.388123, 0.225623, 0.118388, 0.0132927" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00306173;
      rise_capacitance : 0.00305944;
      fall_capacitance : 0.00306173;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.115144, 0.335065, 0.496583, 0.641031" \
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
            "0.257329, 0.359332, 0.426445, 0.537043, 0.72199, 1.03009, 1.54352", \
            "0.290996, 0.392996, 0.46011, 0.570709, 0.755656, 1.06376, 1.57718", \
            "0.320444, 0.422446, 0.489558, 0.600157, 0.785105, 1.09321, 1.60663", \
            "0.364478, 0.466479, 0.533592, 0.644191, 0.82914, 1.13724, 1.65067", \
            "0.426895, 0.528899, 0.596014, 0.706615, 0.891564, 1.19967, 1.71309", \
            "0.514285, 0.616298, 0.683416, 0.794022, 0.978975, 1.28708, 1.80051", \
            "0.636447, 0.738537, 0.805665, 0.916282, 1.10125, 1.40936, 1.92279" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257976, 0.157469, 0.253089, 0.411608, 0.677238, 1.12004, 1.85806", \
            "0.0258008, 0.157467, 0.253088, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0257976, 0.157469, 0.253089, 0.411608, 0.677238, 1.12004, 1.85806", \
            "0.0258052, 0.15747, 0.25309, 0.411608, 0.677238, 1.12004, 1.85806", \
            "0.0258312, 0.157472, 0.253091, 0.41161, 0.677238, 1.12004, 1.85806", \
            "0.0258958, 0.15748, 0.253094, 0.411611, 0.677239, 1.12004, 1.85806", \
            "0.0262332, 0.157514, 0.25311, 0.411618, 0.677241, 1.12004, 1.85806" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.227864, 0.320239, 0.378774, 0.475134, 0.636222, 0.904543, 1.35165", \
            "0.260917, 0.353292, 0.411827, 0.508188, 0.669275, 0.937597, 1.3847", \
            "0.289434, 0.381809, 0.440345, 0.536705, 0.697793, 0.966114, 1.41322", \
            "0.330729, 0.42311, 0.481648, 0.578009, 0.739098, 1.00742, 1.45452", \
            "0.386043, 0.478438, 0.536978, 0.633342, 0.794433, 1.06276, 1.50986", \
            "0.457416, 0.549848, 0.608397, 0.704767, 0.865861, 1.13419, 1.58129", \
            "0.545277, 0.637849, 0.696415, 0.792798, 0.953901, 1.22223, 1.66934" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237234, 0.131071, 0.208868, 0.338305, 0.555367, 0.917222, 1.52033", \
            "0.0237231, 0.131073, 0.208868, 0.338306, 0.555368, 0.917222, 1.52033", \
            "0.0237252, 0.131073, 0.208868, 0.338306, 0.555368, 0.917222, 1.52033", \
            "0.0237471, 0.131073, 0.208869, 0.338305, 0.555367, 0.917222, 1.52033", \
            "0.0237738, 0.131083, 0.208872, 0.338307, 0.555368, 0.917222, 1.52033", \
            "0.0238823, 0.131098, 0.20888, 0.338308, 0.555368, 0.917222, 1.52033", \
            "0.0241847, 0.131159, 0.208905, 0.338317, 0.55537, 0.917222, 1.52033" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.219328, 0.321701, 0.388809, 0.499398, 0.684336, 0.992431, 1.50585", \
            "0.252502, 0.354874, 0.421983, 0.532572, 0.717509, 1.0256, 1.53902", \
            "0.281397, 0.383767, 0.450876, 0.561466, 0.746404, 1.0545, 1.56792", \
            "0.32638, 0.428751, 0.495861, 0.606456, 0.791399, 1.0995, 1.61292", \
            "0.390822, 0.493192, 0.56031, 0.670917, 0.855869, 1.16397, 1.6774", \
            "0.478181, 0.580612, 0.647748, 0.758375, 0.943348, 1.25147, 1.7649", \
            "0.587683, 0.690455, 0.757607, 0.868262, 1.05326, 1.36141, 1.87486" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262023, 0.157483, 0.25309, 0.411608, 0.677236, 1.12004, 1.85806", \
            "0.0262043, 0.157482, 0.253089, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0262342, 0.157482, 0.253089, 0.411609, 0.677239, 1.12004, 1.85806", \
            "0.0262642, 0.157489, 0.253092, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0264034, 0.157495, 0.253095, 0.411611, 0.67724, 1.12004, 1.85806", \
            "0.0268165, 0.157531, 0.253109, 0.411617, 0.67724, 1.12004, 1.85806", \
            "0.0280345, 0.157662, 0.253168, 0.411639, 0.677247, 1.12004, 1.85807" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.232644, 0.325512, 0.384045, 0.480403, 0.64149, 0.90981, 1.35691", \
            "0.26697, 0.359838, 0.41837, 0.514729, 0.675815, 0.944136, 1.39124", \
            "0.29718, 0.390048, 0.44858, 0.544939, 0.706025, 0.974346, 1.42145", \
            "0.341788, 0.434654, 0.493187, 0.589545, 0.750631, 1.01895, 1.46606", \
            "0.402826, 0.495692, 0.554225, 0.650582, 0.811669, 1.07999, 1.52709", \
            "0.480229, 0.573097, 0.631629, 0.727987, 0.889073, 1.15739, 1.6045", \
            "0.571901, 0.664784, 0.723318, 0.819676, 0.980762, 1.24908, 1.69619" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244605, 0.13112, 0.208877, 0.338305, 0.555366, 0.917219, 1.52033", \
            "0.0244528, 0.131122, 0.208876, 0.338306, 0.555367, 0.917222, 1.52033", \
            "0.0244538, 0.131123, 0.208877, 0.338306, 0.555367, 0.917222, 1.52033", \
            "0.0244718, 0.131119, 0.208878, 0.338305, 0.555366, 0.917222, 1.52033", \
            "0.0244528, 0.131124, 0.208878, 0.338306, 0.555366, 0.917222, 1.52033", \
            "0.0244865, 0.131127, 0.208881, 0.338307, 0.555366, 0.917222, 1.52033", \
            "0.0245118, 0.131138, 0.208889, 0.33831, 0.555368, 0.917219, 1.52033" \
          );
        }
      }
    }
  }
}
