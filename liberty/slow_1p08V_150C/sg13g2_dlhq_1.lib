/*
 * Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1
 * --corner slow_1p08V_150C). Do not edit; characterise again instead.
 * Corner slow_1p08V_150C (new, extrapolated): 150 C lies outside the models' -40 C to 125 C. The
 * SG13G2 Process Specification, section 1.2 (Process Control), gives -40 C to 125 C as the range
 * over which the temperature coefficients of the models were extracted, so every figure in this
 * file is extrapolated beyond the models.
 * Run 4da045e4659b18eb: 18 ngspice decks, ngspice-45, kit ihp-sg13g2, sections mos_ss, res_wcs,
 * cap_wcs, plain cell netlists.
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
      capacitance : 0.00265813;
      rise_capacitance : 0.00265813;
      fall_capacitance : 0.00265729;
      max_transition : 2.5074;
    }
    pin (GATE) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00306171;
      rise_capacitance : 0.0030601;
      fall_capacitance : 0.00306171;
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
            "0.257329, 0.359324, 0.426442, 0.537042, 0.72199, 1.03009, 1.54351", \
            "0.290996, 0.392991, 0.460108, 0.570708, 0.755655, 1.06376, 1.57718", \
            "0.320444, 0.422443, 0.489557, 0.600157, 0.785105, 1.09321, 1.60663", \
            "0.364478, 0.466476, 0.533591, 0.644191, 0.82914, 1.13724, 1.65067", \
            "0.426895, 0.528893, 0.596012, 0.706614, 0.891564, 1.19967, 1.71309", \
            "0.514284, 0.61629, 0.683413, 0.79402, 0.978974, 1.28708, 1.80051", \
            "0.636445, 0.73853, 0.805662, 0.91628, 1.10124, 1.40936, 1.92279" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257976, 0.15746, 0.253088, 0.411608, 0.677238, 1.12004, 1.85806", \
            "0.0258008, 0.15746, 0.253087, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0257976, 0.157464, 0.253089, 0.411608, 0.677238, 1.12004, 1.85806", \
            "0.0258052, 0.157466, 0.253089, 0.411608, 0.677238, 1.12004, 1.85806", \
            "0.0258288, 0.157464, 0.25309, 0.411609, 0.677239, 1.12004, 1.85806", \
            "0.0259112, 0.15747, 0.253092, 0.411611, 0.677239, 1.12004, 1.85806", \
            "0.0262355, 0.157506, 0.253109, 0.411616, 0.677241, 1.12004, 1.85806" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.225773, 0.318074, 0.37661, 0.472971, 0.634059, 0.902332, 1.34051", \
            "0.258839, 0.35114, 0.409676, 0.506037, 0.667126, 0.93541, 1.37497", \
            "0.287234, 0.379535, 0.438071, 0.534433, 0.695521, 0.963815, 1.40453", \
            "0.328212, 0.420522, 0.47906, 0.575423, 0.736513, 1.00482, 1.44735", \
            "0.383022, 0.475343, 0.533885, 0.63025, 0.791341, 1.05966, 1.50442", \
            "0.453664, 0.546028, 0.604578, 0.700949, 0.862045, 1.13037, 1.57686", \
            "0.540573, 0.633085, 0.691652, 0.788036, 0.94914, 1.21747, 1.66454" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0235119, 0.131054, 0.208859, 0.338302, 0.555366, 0.917222, 1.52033", \
            "0.0235156, 0.131057, 0.20886, 0.338303, 0.555367, 0.917222, 1.52033", \
            "0.0235172, 0.131056, 0.208859, 0.338303, 0.555367, 0.917222, 1.52033", \
            "0.023538, 0.131061, 0.208859, 0.338303, 0.555368, 0.917223, 1.52033", \
            "0.0235742, 0.131069, 0.208862, 0.338303, 0.555368, 0.917223, 1.52033", \
            "0.0236824, 0.131083, 0.208868, 0.338305, 0.555368, 0.917222, 1.52033", \
            "0.0239838, 0.131152, 0.208896, 0.338312, 0.55537, 0.917223, 1.52033" \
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
            "0.225107, 0.32737, 0.394483, 0.505077, 0.690018, 0.998115, 1.51153", \
            "0.258254, 0.360517, 0.427631, 0.538224, 0.723165, 1.03126, 1.54468", \
            "0.287127, 0.38939, 0.456503, 0.567097, 0.752038, 1.06014, 1.57356", \
            "0.332107, 0.43437, 0.501484, 0.612083, 0.797028, 1.10513, 1.61855", \
            "0.396589, 0.498856, 0.565974, 0.676582, 0.861535, 1.16964, 1.68307", \
            "0.4844, 0.586715, 0.653846, 0.764472, 0.949443, 1.25756, 1.771", \
            "0.595176, 0.697775, 0.764923, 0.875574, 1.06057, 1.36871, 1.88216" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261342, 0.157475, 0.253089, 0.411608, 0.677236, 1.12004, 1.85806", \
            "0.0261361, 0.157474, 0.253088, 0.411609, 0.677237, 1.12004, 1.85806", \
            "0.0261642, 0.157475, 0.253088, 0.411609, 0.677239, 1.12004, 1.85806", \
            "0.0261864, 0.157481, 0.253091, 0.411609, 0.677238, 1.12004, 1.85806", \
            "0.0263016, 0.157488, 0.253093, 0.411611, 0.67724, 1.12004, 1.85806", \
            "0.0266439, 0.157519, 0.253105, 0.411615, 0.677237, 1.12004, 1.85806", \
            "0.0276839, 0.157629, 0.253155, 0.411634, 0.677247, 1.12004, 1.85807" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.235918, 0.328594, 0.387128, 0.483487, 0.644574, 0.912893, 1.35937", \
            "0.270161, 0.362837, 0.421371, 0.51773, 0.678817, 0.947137, 1.39372", \
            "0.300127, 0.392802, 0.451336, 0.547695, 0.708782, 0.977102, 1.42376", \
            "0.344218, 0.436897, 0.49543, 0.591789, 0.752876, 1.0212, 1.46798", \
            "0.404374, 0.497056, 0.55559, 0.651948, 0.813034, 1.08135, 1.5283", \
            "0.480479, 0.573171, 0.631704, 0.728063, 0.889149, 1.15747, 1.60453", \
            "0.570336, 0.663054, 0.721588, 0.817947, 0.979034, 1.24735, 1.69445" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242467, 0.131104, 0.208874, 0.338306, 0.555367, 0.91722, 1.52033", \
            "0.0242619, 0.131104, 0.208875, 0.338306, 0.555367, 0.917219, 1.52033", \
            "0.0242666, 0.131102, 0.208875, 0.338306, 0.555367, 0.917219, 1.52033", \
            "0.0242693, 0.131103, 0.208875, 0.338306, 0.555367, 0.91722, 1.52033", \
            "0.0242656, 0.131105, 0.208875, 0.338305, 0.555366, 0.917219, 1.52033", \
            "0.0242853, 0.131109, 0.208877, 0.338306, 0.555366, 0.917219, 1.52033", \
            "0.0243196, 0.131121, 0.208884, 0.33831, 0.555368, 0.91722, 1.52033" \
          );
        }
      }
    }
  }
}
