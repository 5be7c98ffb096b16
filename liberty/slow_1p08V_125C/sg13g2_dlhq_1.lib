/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1
 * --corner slow_1p08V_125C). Do not edit; characterise again instead.
 * Corner slow_1p08V_125C (shipped, low-supply edge): the kit ships this corner, so its tables are
 * compared with ours.
 * Run a34126ce000201b1: 18 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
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
      capacitance : 0.00265514;
      rise_capacitance : 0.00265514;
      fall_capacitance : 0.00265425;
      max_transition : 2.5074;
    }
    pin (GATE) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00305856;
      rise_capacitance : 0.00305681;
      fall_capacitance : 0.00305856;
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
            "0.259436, 0.361921, 0.429571, 0.541056, 0.727487, 1.03807, 1.55562", \
            "0.294028, 0.396515, 0.464164, 0.575648, 0.76208, 1.07266, 1.59021", \
            "0.324775, 0.427261, 0.49491, 0.606394, 0.792825, 1.1034, 1.62096", \
            "0.37141, 0.473898, 0.541544, 0.65303, 0.839462, 1.15004, 1.6676", \
            "0.438125, 0.540612, 0.608262, 0.719749, 0.906183, 1.21676, 1.73432", \
            "0.531476, 0.633967, 0.70162, 0.813111, 0.999549, 1.31013, 1.82769", \
            "0.661152, 0.763698, 0.831359, 0.942862, 1.12931, 1.4399, 1.95746" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253543, 0.158, 0.254069, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0253545, 0.158002, 0.254069, 0.413283, 0.680054, 1.12475, 1.86594", \
            "0.0253399, 0.158001, 0.25407, 0.413283, 0.680056, 1.12476, 1.86594", \
            "0.0253491, 0.158006, 0.254071, 0.413282, 0.680057, 1.12476, 1.86594", \
            "0.0253744, 0.158006, 0.254071, 0.413282, 0.680057, 1.12476, 1.86594", \
            "0.0254319, 0.15801, 0.254073, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0256974, 0.158037, 0.254085, 0.413289, 0.680058, 1.12476, 1.86594" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22566, 0.316458, 0.374028, 0.468804, 0.627251, 0.891131, 1.32229", \
            "0.259763, 0.350562, 0.408131, 0.502908, 0.661354, 0.925246, 1.35776", \
            "0.28985, 0.380649, 0.438218, 0.532996, 0.691442, 0.955342, 1.38898", \
            "0.33425, 0.425053, 0.482625, 0.577404, 0.735851, 0.999763, 1.43517", \
            "0.394714, 0.48553, 0.543106, 0.637886, 0.796335, 1.06026, 1.49782", \
            "0.473612, 0.564468, 0.62205, 0.716837, 0.87529, 1.13922, 1.57843", \
            "0.572158, 0.663147, 0.720747, 0.815546, 0.974006, 1.23794, 1.67769" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229788, 0.128496, 0.204715, 0.331511, 0.544128, 0.898569, 1.48933", \
            "0.0229968, 0.128494, 0.204714, 0.331511, 0.544129, 0.898569, 1.48933", \
            "0.0230052, 0.128495, 0.204714, 0.331511, 0.544129, 0.898569, 1.48933", \
            "0.0230082, 0.128498, 0.204716, 0.331512, 0.544129, 0.898569, 1.48933", \
            "0.0230493, 0.12851, 0.204718, 0.331511, 0.544129, 0.898569, 1.48933", \
            "0.0231488, 0.128518, 0.204723, 0.331513, 0.544129, 0.898569, 1.48933", \
            "0.0234188, 0.128576, 0.204746, 0.331518, 0.54413, 0.898569, 1.48932" \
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
            "0.226889, 0.329619, 0.397265, 0.508743, 0.695167, 1.00574, 1.52329", \
            "0.261009, 0.363739, 0.431385, 0.542863, 0.729288, 1.03986, 1.55741", \
            "0.291064, 0.393794, 0.461438, 0.572918, 0.759343, 1.06992, 1.58747", \
            "0.338539, 0.441266, 0.508912, 0.620396, 0.806825, 1.1174, 1.63495", \
            "0.407661, 0.510388, 0.578037, 0.68953, 0.875966, 1.18655, 1.70411", \
            "0.503257, 0.60601, 0.673671, 0.785182, 0.971637, 1.28223, 1.7998", \
            "0.62582, 0.728794, 0.796473, 0.90801, 1.09449, 1.40511, 1.92269" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256745, 0.158013, 0.25407, 0.413283, 0.680055, 1.12475, 1.86594", \
            "0.0256784, 0.158014, 0.25407, 0.413282, 0.680056, 1.12476, 1.86594", \
            "0.0256856, 0.158017, 0.254072, 0.413282, 0.680057, 1.12476, 1.86594", \
            "0.0257105, 0.158018, 0.254073, 0.413283, 0.680057, 1.12476, 1.86594", \
            "0.0257828, 0.158024, 0.254075, 0.413285, 0.680058, 1.12476, 1.86594", \
            "0.0260803, 0.158049, 0.254084, 0.413287, 0.680056, 1.12475, 1.86594", \
            "0.0270077, 0.158136, 0.254122, 0.413303, 0.680063, 1.12476, 1.86595" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.236155, 0.327314, 0.384881, 0.479656, 0.638101, 0.902024, 1.34123", \
            "0.271334, 0.362492, 0.420059, 0.514834, 0.673279, 0.937202, 1.3765", \
            "0.302532, 0.393692, 0.451259, 0.546034, 0.704478, 0.968402, 1.40777", \
            "0.349303, 0.440464, 0.498031, 0.592805, 0.75125, 1.01517, 1.45466", \
            "0.414307, 0.505471, 0.563038, 0.657812, 0.816256, 1.08018, 1.51982", \
            "0.497816, 0.58899, 0.646556, 0.741331, 0.899774, 1.1637, 1.60344", \
            "0.597542, 0.688739, 0.746307, 0.841082, 0.999526, 1.26345, 1.70323" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237401, 0.128537, 0.204728, 0.331513, 0.544128, 0.898567, 1.48933", \
            "0.0237315, 0.128541, 0.204729, 0.331513, 0.544128, 0.898566, 1.48933", \
            "0.0237414, 0.12854, 0.204727, 0.331512, 0.544128, 0.898567, 1.48933", \
            "0.0237355, 0.128541, 0.204729, 0.331513, 0.544128, 0.898567, 1.48933", \
            "0.0237478, 0.12854, 0.204727, 0.331512, 0.544127, 0.898567, 1.48933", \
            "0.0237616, 0.128544, 0.204728, 0.331512, 0.544127, 0.898566, 1.48933", \
            "0.0237986, 0.128555, 0.204737, 0.331516, 0.544129, 0.898567, 1.48933" \
          );
        }
      }
    }
  }
}
