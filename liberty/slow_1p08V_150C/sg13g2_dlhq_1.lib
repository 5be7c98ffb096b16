/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1
 * --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run 0d0bb34e9d4c18d0: 18 ngspice decks, ngspice-45 : Circuit level simulation program, kit
 * ihp-sg13g2, sections mos_ss, res_wcs, cap_wcs, plain cell netlists.
 * Header attributes are copied from the kit's shipped slow_1p08V_125C Liberty.
 * D-Q rise: the plain table holds state 1 of 1 (GATE), the only legal state.
 * D-Q fall: the plain table holds state 1 of 1 (GATE), the only legal state.
 * GATE-Q rise: the plain table holds state 1 of 1, the only legal state.
 * GATE-Q fall: the plain table holds state 1 of 1, the only legal state.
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
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
      value : 5257.06;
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
      value : 6670.12;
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
      capacitance : 0.00265725;
      rise_capacitance : 0.00265637;
      fall_capacitance : 0.00265725;
      max_transition : 2.5074;
    }
    pin (GATE) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00306177;
      rise_capacitance : 0.00306042;
      fall_capacitance : 0.00306177;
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
            "0.257329, 0.359323, 0.426441, 0.537041, 0.721989, 1.03009, 1.54351", \
            "0.290997, 0.392993, 0.46011, 0.57071, 0.755656, 1.06376, 1.57718", \
            "0.320447, 0.422443, 0.489559, 0.600158, 0.785106, 1.09321, 1.60663", \
            "0.36448, 0.466477, 0.533592, 0.644193, 0.82914, 1.13724, 1.65067", \
            "0.426896, 0.528892, 0.596013, 0.706615, 0.891565, 1.19967, 1.71309", \
            "0.514285, 0.61629, 0.683414, 0.794021, 0.978975, 1.28708, 1.80051", \
            "0.636442, 0.738526, 0.805658, 0.916277, 1.10124, 1.40936, 1.92279" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257782, 0.157456, 0.253087, 0.411608, 0.677238, 1.12004, 1.85806", \
            "0.0258138, 0.157462, 0.253087, 0.411609, 0.677239, 1.12004, 1.85806", \
            "0.0257971, 0.157463, 0.253089, 0.411608, 0.677238, 1.12004, 1.85806", \
            "0.0257939, 0.157463, 0.253088, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0258507, 0.157465, 0.25309, 0.41161, 0.677239, 1.12004, 1.85806", \
            "0.0259255, 0.157472, 0.253093, 0.411611, 0.677238, 1.12004, 1.85806", \
            "0.026215, 0.157504, 0.253108, 0.411617, 0.677241, 1.12004, 1.85806" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.225771, 0.318072, 0.376608, 0.472969, 0.634058, 0.90233, 1.34051", \
            "0.25884, 0.351141, 0.409677, 0.506038, 0.667127, 0.935411, 1.37497", \
            "0.287237, 0.379538, 0.438074, 0.534435, 0.695524, 0.963817, 1.40454", \
            "0.328213, 0.420522, 0.47906, 0.575422, 0.736513, 1.00482, 1.44735", \
            "0.383024, 0.475344, 0.533886, 0.630251, 0.791342, 1.05966, 1.50442", \
            "0.453664, 0.546029, 0.604579, 0.70095, 0.862046, 1.13037, 1.57686", \
            "0.540573, 0.633085, 0.691652, 0.788037, 0.94914, 1.21747, 1.66454" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0235291, 0.131056, 0.20886, 0.338301, 0.555366, 0.917223, 1.52033", \
            "0.0235293, 0.131057, 0.208859, 0.338303, 0.555368, 0.917223, 1.52033", \
            "0.0235318, 0.131056, 0.208859, 0.338303, 0.555368, 0.917223, 1.52033", \
            "0.0235436, 0.131059, 0.20886, 0.338303, 0.555368, 0.917222, 1.52033", \
            "0.0235666, 0.131072, 0.208862, 0.338304, 0.555368, 0.917223, 1.52033", \
            "0.0236974, 0.131085, 0.208868, 0.338305, 0.555368, 0.917222, 1.52033", \
            "0.0240084, 0.131151, 0.208897, 0.338312, 0.55537, 0.917223, 1.52033" \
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
            "0.225106, 0.32737, 0.394481, 0.505075, 0.690016, 0.998113, 1.51153", \
            "0.258255, 0.360519, 0.427631, 0.538225, 0.723166, 1.03126, 1.54468", \
            "0.287127, 0.389392, 0.456504, 0.567098, 0.752039, 1.06014, 1.57356", \
            "0.332108, 0.434373, 0.501485, 0.612084, 0.797029, 1.10513, 1.61855", \
            "0.396589, 0.498856, 0.565975, 0.676582, 0.861536, 1.16964, 1.68307", \
            "0.4844, 0.586715, 0.653847, 0.764472, 0.949444, 1.25756, 1.771", \
            "0.595172, 0.697768, 0.764916, 0.87557, 1.06057, 1.36871, 1.88216" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261291, 0.157473, 0.253089, 0.411608, 0.677237, 1.12003, 1.85806", \
            "0.0261258, 0.157475, 0.253089, 0.411609, 0.677237, 1.12004, 1.85806", \
            "0.0261567, 0.157479, 0.253088, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0261828, 0.15748, 0.253091, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0263095, 0.157492, 0.253095, 0.411611, 0.67724, 1.12004, 1.85806", \
            "0.0266448, 0.15752, 0.253107, 0.411615, 0.677238, 1.12004, 1.85806", \
            "0.027642, 0.157612, 0.25315, 0.41163, 0.677244, 1.12004, 1.85807" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.235917, 0.328593, 0.387127, 0.483486, 0.644572, 0.912892, 1.35937", \
            "0.270163, 0.362839, 0.421372, 0.517731, 0.678818, 0.947138, 1.39372", \
            "0.300129, 0.392804, 0.451337, 0.547696, 0.708783, 0.977103, 1.42376", \
            "0.344219, 0.436899, 0.495431, 0.59179, 0.752877, 1.0212, 1.46799", \
            "0.404375, 0.497056, 0.55559, 0.651948, 0.813035, 1.08135, 1.5283", \
            "0.480478, 0.573167, 0.6317, 0.728059, 0.889145, 1.15746, 1.60453", \
            "0.570282, 0.662999, 0.721535, 0.817893, 0.978979, 1.2473, 1.6944" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242679, 0.131105, 0.208872, 0.338306, 0.555366, 0.91722, 1.52033", \
            "0.0242589, 0.131101, 0.208875, 0.338305, 0.555368, 0.917219, 1.52033", \
            "0.0242425, 0.131104, 0.208875, 0.338306, 0.555367, 0.917219, 1.52033", \
            "0.0242654, 0.131102, 0.208875, 0.338305, 0.555368, 0.917219, 1.52033", \
            "0.024277, 0.131106, 0.208872, 0.338306, 0.555365, 0.917219, 1.52033", \
            "0.0242737, 0.131109, 0.208877, 0.338306, 0.555366, 0.917219, 1.52033", \
            "0.0242872, 0.131116, 0.208882, 0.338308, 0.555365, 0.917221, 1.52034" \
          );
        }
      }
    }
  }
}
