/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_lgcp_1
 * --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run b70bddeddb6238dc: 727 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * CLK-GCLK rise: the plain table holds state 1 of 2 (GATE), the only legal state that gives this
 * edge.
 * CLK-GCLK fall: the plain table holds the slowest state entry by entry: state 1 of 2 (GATE) at 8
 * of 49 entries, state 2 of 2 (!GATE) at 41 of 49 entries, the slowest; all legal states agree
 * within the arc bound.
 * Setup, hold, recovery, removal and pulse width come from a bisection to 0.5 ps. A switching trial
 * passes when its output delay is at most 1.1 times that of its reference (push-out fraction p =
 * 0.1), and a quiet one when its output moves at most 10% of the supply.
 * CLK-min_pulse_width rise: the follow rule, GCLK follows the pulse, reaching within the glitch
 * bound of the far rail, its first edge within 1 + p times its reference delay.
 * GATE-hold_rising fall: the capture rule, GCLK takes the old data on the related edge within 1 + p
 * times its reference delay and keeps it.
 * GATE-setup_rising fall: the quiet rule, GCLK keeps its level, moving at most the glitch bound.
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
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    cell_footprint : "lgcp";
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 5661.96;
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
      value : 4916.55;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 6035.92;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 5032.49;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 5237.17;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 6637.53;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 6112.12;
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
      capacitance : 0.00585114;
      rise_capacitance : 0.00585114;
      fall_capacitance : 0.00579482;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.105875, 0.332829, 0.487366, 0.668583" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.175142, 0.349361, 0.514066, 0.689942" \
          );
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294201;
      rise_capacitance : 0.00294201;
      fall_capacitance : 0.00294037;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0869141, -0.0568359, -0.0540245, -0.0614608", \
            "-0.245508, -0.187305, -0.175118, -0.179117", \
            "-0.380587, -0.307072, -0.284885, -0.278884", \
            "-0.530673, -0.449969, -0.42372, -0.414907" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0537109, 0.0775391, 0.15171, 0.216462", \
            "-0.185742, -0.0594922, 0.0290542, 0.108494", \
            "-0.267645, -0.162957, -0.067536, 0.0234659", \
            "-0.338041, -0.255853, -0.163557, -0.0641175" \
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
            "0.148438, 0.0859375, 0.100871, 0.127183", \
            "0.310547, 0.228047, 0.23423, 0.255543", \
            "0.457449, 0.360886, 0.360507, 0.375882", \
            "0.621568, 0.514068, 0.509626, 0.524063" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0756836, -0.0430664, -0.119787, -0.193368", \
            "0.213965, 0.0977148, 0.0172443, -0.0697739", \
            "0.312718, 0.197718, 0.11631, 0.0233543", \
            "0.410038, 0.290351, 0.207693, 0.110675" \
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
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112891, 0.220304, 0.287655, 0.398378, 0.583396, 0.891541, 1.40499", \
            "0.142463, 0.249707, 0.317106, 0.427876, 0.612926, 0.921088, 1.43454", \
            "0.169875, 0.277067, 0.344519, 0.455346, 0.640446, 0.948643, 1.46212", \
            "0.215236, 0.325509, 0.392954, 0.503799, 0.688936, 0.997169, 1.51068", \
            "0.279602, 0.397217, 0.465121, 0.576292, 0.761268, 1.06941, 1.58288", \
            "0.364546, 0.497905, 0.566317, 0.677391, 0.862743, 1.17112, 1.68428", \
            "0.478974, 0.641041, 0.712562, 0.824624, 1.01016, 1.31853, 1.83212" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299359, 0.161419, 0.256506, 0.414832, 0.680422, 1.1232, 1.86121", \
            "0.0299584, 0.161434, 0.256514, 0.414835, 0.680422, 1.1232, 1.86121", \
            "0.0305467, 0.16148, 0.256527, 0.414838, 0.680423, 1.1232, 1.86121", \
            "0.0356077, 0.162621, 0.256872, 0.414877, 0.680424, 1.1232, 1.86121", \
            "0.0456415, 0.166968, 0.259676, 0.416365, 0.681049, 1.12322, 1.86121", \
            "0.06323, 0.17676, 0.265389, 0.419722, 0.683358, 1.12487, 1.86188", \
            "0.089033, 0.200653, 0.2816, 0.429079, 0.68862, 1.12859, 1.86441" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0896405, 0.183488, 0.245834, 0.34395, 0.504457, 0.772403, 1.21927", \
            "0.123277, 0.217058, 0.279523, 0.377663, 0.538215, 0.80619, 1.25307", \
            "0.155948, 0.249919, 0.312567, 0.410662, 0.571274, 0.839291, 1.2862", \
            "0.206091, 0.303494, 0.366528, 0.464062, 0.624688, 0.892729, 1.33966", \
            "0.273522, 0.377876, 0.442347, 0.539072, 0.699403, 0.967274, 1.41411", \
            "0.358614, 0.47691, 0.542877, 0.638051, 0.798041, 1.06591, 1.51249", \
            "0.461552, 0.604851, 0.671763, 0.764891, 0.923762, 1.19188, 1.63938" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024596, 0.133108, 0.215525, 0.343788, 0.556108, 0.915816, 1.51892", \
            "0.0247275, 0.133125, 0.215524, 0.343778, 0.556061, 0.915816, 1.51892", \
            "0.0259838, 0.133241, 0.215548, 0.343755, 0.555942, 0.915816, 1.51892", \
            "0.032415, 0.139577, 0.216148, 0.343701, 0.555481, 0.915815, 1.51892", \
            "0.0436178, 0.145414, 0.219537, 0.345509, 0.555338, 0.915819, 1.51892", \
            "0.061106, 0.156659, 0.225731, 0.348358, 0.555778, 0.916555, 1.5193", \
            "0.0865431, 0.177375, 0.237625, 0.352457, 0.55571, 0.926636, 1.52755" \
          );
        }
      }
    }
  }
}
