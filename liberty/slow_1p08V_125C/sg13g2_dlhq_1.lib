/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1
 * --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run 5bae1a556c79f57c: 690 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.14209, -0.097168, -0.0712118, -0.0417717", \
            "-0.296777, -0.24748, -0.223712, -0.194584", \
            "-0.414138, -0.357028, -0.332947, -0.305695", \
            "-0.542876, -0.476391, -0.44981, -0.423183" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0595703, 0.0923828, 0.196902, 0.303889", \
            "-0.208789, -0.0521484, 0.0545587, 0.16217", \
            "-0.310468, -0.14789, -0.0371201, 0.0733034", \
            "-0.409857, -0.240716, -0.125259, -0.010773" \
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
            "0.152832, 0.14541, 0.211494, 0.332073", \
            "0.305176, 0.276504, 0.310088, 0.380979", \
            "0.421217, 0.37692, 0.392379, 0.437333", \
            "0.549084, 0.490725, 0.489934, 0.514888" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0742188, -0.0800781, -0.181229, -0.27877", \
            "0.219531, 0.0614844, -0.0437292, -0.147207", \
            "0.320366, 0.156069, 0.0458556, -0.0619972", \
            "0.419423, 0.248563, 0.133037, 0.019872" \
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.116119, 0.350104, 0.52766, 0.689049" \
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
            "0.259436, 0.361928, 0.429573, 0.541056, 0.727487, 1.03807, 1.55562", \
            "0.294029, 0.39652, 0.464166, 0.575649, 0.76208, 1.07266, 1.59021", \
            "0.324775, 0.427265, 0.494911, 0.606394, 0.792825, 1.1034, 1.62096", \
            "0.37141, 0.473901, 0.541545, 0.65303, 0.839462, 1.15004, 1.6676", \
            "0.438125, 0.540618, 0.608264, 0.71975, 0.906183, 1.21676, 1.73432", \
            "0.531477, 0.633973, 0.701622, 0.813112, 0.99955, 1.31013, 1.82769", \
            "0.661159, 0.763711, 0.831368, 0.94287, 1.12932, 1.43991, 1.95747" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253543, 0.158008, 0.25407, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0253545, 0.158008, 0.25407, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0253399, 0.158006, 0.254071, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0253491, 0.15801, 0.254071, 0.413282, 0.680057, 1.12476, 1.86594", \
            "0.0253642, 0.15801, 0.254072, 0.413284, 0.680057, 1.12476, 1.86594", \
            "0.0254171, 0.158016, 0.254075, 0.413285, 0.680057, 1.12476, 1.86594", \
            "0.0256934, 0.158044, 0.254088, 0.41329, 0.680059, 1.12476, 1.86594" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.228158, 0.319036, 0.376605, 0.471381, 0.629826, 0.893751, 1.33354", \
            "0.262248, 0.353125, 0.410694, 0.50547, 0.663915, 0.92784, 1.36762", \
            "0.292468, 0.383344, 0.440914, 0.53569, 0.694135, 0.95806, 1.39784", \
            "0.337248, 0.428131, 0.485702, 0.580479, 0.738925, 1.00285, 1.44264", \
            "0.398363, 0.489257, 0.546831, 0.64161, 0.800058, 1.06398, 1.50377", \
            "0.478249, 0.569178, 0.626759, 0.721544, 0.879996, 1.14393, 1.58371", \
            "0.578154, 0.66921, 0.726808, 0.821605, 0.980065, 1.244, 1.68379" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232302, 0.128511, 0.204722, 0.331511, 0.544128, 0.898569, 1.48933", \
            "0.0232149, 0.128511, 0.204723, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0232144, 0.128511, 0.204723, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0232508, 0.128513, 0.204722, 0.331512, 0.544128, 0.898569, 1.48933", \
            "0.0232647, 0.12852, 0.204727, 0.331514, 0.544129, 0.898569, 1.48933", \
            "0.0233532, 0.128536, 0.204733, 0.331516, 0.544128, 0.898569, 1.48933", \
            "0.0236258, 0.128585, 0.204753, 0.331522, 0.544131, 0.898569, 1.48932" \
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
            "0.220678, 0.323544, 0.391184, 0.502658, 0.689079, 0.99965, 1.5172", \
            "0.25481, 0.357676, 0.425316, 0.53679, 0.723211, 1.03378, 1.55133", \
            "0.284873, 0.387737, 0.455377, 0.566852, 0.753274, 1.06385, 1.5814", \
            "0.332345, 0.435205, 0.502849, 0.614328, 0.800754, 1.11133, 1.62888", \
            "0.40143, 0.504285, 0.571935, 0.683425, 0.869861, 1.18044, 1.698", \
            "0.496571, 0.599463, 0.667129, 0.778641, 0.965098, 1.27569, 1.79326", \
            "0.61771, 0.720877, 0.788562, 0.900103, 1.08659, 1.39721, 1.91479" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257721, 0.158022, 0.25407, 0.413282, 0.680055, 1.12475, 1.86594", \
            "0.0257706, 0.158022, 0.254072, 0.413282, 0.680057, 1.12476, 1.86594", \
            "0.0257671, 0.158022, 0.254072, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0258127, 0.158023, 0.254073, 0.413284, 0.680057, 1.12476, 1.86594", \
            "0.0259137, 0.158032, 0.254076, 0.413285, 0.680057, 1.12476, 1.86594", \
            "0.0262609, 0.158059, 0.254087, 0.413289, 0.680058, 1.12476, 1.86594", \
            "0.0273925, 0.15817, 0.254134, 0.413307, 0.680062, 1.12476, 1.86595" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.232624, 0.324003, 0.38157, 0.476344, 0.634788, 0.898712, 1.3385", \
            "0.267868, 0.359247, 0.416813, 0.511587, 0.670031, 0.933955, 1.37374", \
            "0.299308, 0.390687, 0.448253, 0.543027, 0.701472, 0.965396, 1.40518", \
            "0.346605, 0.437985, 0.49555, 0.590324, 0.748768, 1.01269, 1.45248", \
            "0.41255, 0.503928, 0.561493, 0.656267, 0.814711, 1.07864, 1.51842", \
            "0.497501, 0.58888, 0.646445, 0.741219, 0.899663, 1.16359, 1.60337", \
            "0.599326, 0.690719, 0.748287, 0.84306, 1.00151, 1.26543, 1.70521" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239833, 0.128563, 0.204734, 0.331514, 0.544128, 0.898566, 1.48933", \
            "0.0239994, 0.128563, 0.204733, 0.331512, 0.544127, 0.898569, 1.48933", \
            "0.023986, 0.128562, 0.204734, 0.331514, 0.544128, 0.898569, 1.48933", \
            "0.0239896, 0.12856, 0.204732, 0.331513, 0.544128, 0.898569, 1.48933", \
            "0.0239838, 0.128561, 0.204733, 0.331513, 0.544127, 0.898569, 1.48933", \
            "0.0240019, 0.128566, 0.204734, 0.331513, 0.544127, 0.898569, 1.48933", \
            "0.0240184, 0.128576, 0.204743, 0.331517, 0.544129, 0.898566, 1.48933" \
          );
        }
      }
    }
  }
}
