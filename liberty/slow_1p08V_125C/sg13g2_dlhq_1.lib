/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1
 * --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run 370d9e55176a7040: 18 ngspice decks, ngspice-45 : Circuit level simulation program, kit
 * ihp-sg13g2, sections mos_ss, res_wcs, cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q rise: the plain table holds state 1 of 1 (GATE), the only legal state.
 * D-Q fall: the plain table holds state 1 of 1 (GATE), the only legal state.
 * GATE-Q rise: the plain table holds state 1 of 1, the only legal state.
 * GATE-Q fall: the plain table holds state 1 of 1, the only legal state.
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
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
      capacitance : 0.0026543;
      rise_capacitance : 0.00265319;
      fall_capacitance : 0.0026543;
      max_transition : 2.5074;
    }
    pin (GATE) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00305869;
      rise_capacitance : 0.00305711;
      fall_capacitance : 0.00305869;
      max_transition : 2.5074;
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
            "0.259435, 0.361919, 0.42957, 0.541054, 0.727486, 1.03807, 1.55562", \
            "0.294031, 0.396517, 0.464165, 0.57565, 0.762081, 1.07266, 1.59021", \
            "0.324776, 0.427263, 0.494911, 0.606395, 0.792827, 1.10341, 1.62096", \
            "0.371411, 0.473899, 0.541545, 0.653031, 0.839462, 1.15004, 1.6676", \
            "0.438126, 0.540612, 0.608263, 0.71975, 0.906184, 1.21676, 1.73432", \
            "0.531477, 0.633967, 0.70162, 0.813112, 0.999549, 1.31013, 1.82769", \
            "0.66115, 0.763694, 0.831357, 0.94286, 1.12931, 1.4399, 1.95746" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253396, 0.158002, 0.25407, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0253473, 0.158001, 0.25407, 0.413282, 0.680054, 1.12475, 1.86594", \
            "0.0253445, 0.158004, 0.25407, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0253688, 0.158005, 0.254069, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0253668, 0.158006, 0.254072, 0.413284, 0.680057, 1.12476, 1.86594", \
            "0.0254201, 0.15801, 0.254074, 0.413285, 0.680057, 1.12476, 1.86594", \
            "0.0257169, 0.158037, 0.254086, 0.41329, 0.680059, 1.12476, 1.86594" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.225657, 0.316456, 0.374026, 0.468803, 0.627249, 0.89113, 1.32229", \
            "0.259765, 0.350563, 0.408133, 0.50291, 0.661355, 0.925247, 1.35776", \
            "0.289852, 0.38065, 0.438219, 0.532997, 0.691443, 0.955343, 1.38899", \
            "0.334251, 0.425056, 0.482628, 0.577406, 0.735853, 0.999765, 1.43517", \
            "0.394715, 0.485531, 0.543106, 0.637887, 0.796336, 1.06026, 1.49782", \
            "0.473613, 0.564468, 0.622051, 0.716838, 0.875291, 1.13922, 1.57843", \
            "0.572159, 0.663147, 0.720748, 0.815546, 0.974007, 1.23794, 1.67769" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230049, 0.128498, 0.204714, 0.331508, 0.544127, 0.898569, 1.48933", \
            "0.0230016, 0.128495, 0.204715, 0.331512, 0.544129, 0.89857, 1.48933", \
            "0.0230044, 0.128495, 0.204716, 0.331512, 0.544128, 0.898569, 1.48933", \
            "0.0230127, 0.1285, 0.204714, 0.331512, 0.544129, 0.898569, 1.48933", \
            "0.0230518, 0.128509, 0.204718, 0.331511, 0.544129, 0.898569, 1.48933", \
            "0.0231521, 0.128523, 0.204723, 0.331512, 0.544129, 0.898569, 1.48933", \
            "0.0234136, 0.128577, 0.204744, 0.331519, 0.544131, 0.898569, 1.48932" \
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
            "0.226888, 0.329618, 0.397263, 0.508741, 0.695165, 1.00574, 1.52329", \
            "0.261009, 0.363741, 0.431385, 0.542864, 0.729288, 1.03986, 1.55741", \
            "0.291064, 0.393795, 0.46144, 0.572918, 0.759344, 1.06992, 1.58747", \
            "0.33854, 0.441267, 0.508914, 0.620397, 0.806825, 1.1174, 1.63495", \
            "0.407662, 0.510389, 0.578038, 0.68953, 0.875967, 1.18655, 1.70411", \
            "0.503258, 0.60601, 0.673672, 0.785182, 0.971637, 1.28223, 1.7998", \
            "0.625816, 0.728789, 0.796468, 0.908005, 1.09449, 1.40511, 1.92269" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256728, 0.158015, 0.254071, 0.413282, 0.680055, 1.12475, 1.86594", \
            "0.0256903, 0.158017, 0.254071, 0.413283, 0.680056, 1.12475, 1.86594", \
            "0.0256757, 0.158019, 0.254072, 0.413284, 0.680057, 1.12476, 1.86594", \
            "0.0257073, 0.158021, 0.254073, 0.413284, 0.680057, 1.12476, 1.86594", \
            "0.0257791, 0.158027, 0.254076, 0.413284, 0.680057, 1.12476, 1.86594", \
            "0.0260483, 0.158049, 0.254084, 0.413288, 0.680056, 1.12475, 1.86594", \
            "0.0269994, 0.158138, 0.254124, 0.413303, 0.680063, 1.12476, 1.86595" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.236154, 0.327312, 0.384879, 0.479654, 0.638099, 0.902022, 1.34122", \
            "0.271335, 0.362493, 0.42006, 0.514835, 0.673279, 0.937203, 1.3765", \
            "0.302535, 0.393694, 0.451261, 0.546036, 0.70448, 0.968404, 1.40778", \
            "0.349304, 0.440466, 0.498032, 0.592807, 0.751251, 1.01517, 1.45467", \
            "0.414308, 0.505472, 0.563039, 0.657813, 0.816257, 1.08018, 1.51982", \
            "0.49781, 0.588983, 0.646549, 0.741324, 0.899768, 1.16369, 1.60344", \
            "0.597548, 0.688743, 0.746312, 0.841086, 0.99953, 1.26345, 1.70324" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237495, 0.128537, 0.204729, 0.331513, 0.544128, 0.898567, 1.48932", \
            "0.0237449, 0.128539, 0.204729, 0.331513, 0.544128, 0.898566, 1.48933", \
            "0.0237335, 0.128542, 0.204726, 0.331513, 0.544128, 0.898566, 1.48933", \
            "0.0237506, 0.128539, 0.204729, 0.331513, 0.544128, 0.898567, 1.48933", \
            "0.0237623, 0.128541, 0.204729, 0.331512, 0.544127, 0.898566, 1.48932", \
            "0.0237772, 0.128544, 0.204731, 0.331513, 0.544127, 0.898566, 1.48932", \
            "0.0237954, 0.128555, 0.204737, 0.331517, 0.544129, 0.898567, 1.48933" \
          );
        }
      }
    }
  }
}
