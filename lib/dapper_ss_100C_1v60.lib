/* dapper_ss_100C_1v60.lib  written by dapper.characterise; do not edit */
library (dapper_ss_100C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 100;
  nom_voltage : 1.6;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 1.5;
  operating_conditions (ss_100C_1v60) {
    process : 1.0;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template (delay_table_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02");
  }
  power_lut_template (energy_table_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02");
  }
  cell (dapper_xor2_1) {
    area : 7.5072;
    cell_leakage_power : 0.40389;
    leakage_power () {
      when : "!A&!B";
      value : 0.40493;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.40285;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.40285;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.40493;
      related_pg_pin : "VPWR";
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : "device_layer";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0064295;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0064307;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0019024;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0019522;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (X) {
      direction : output;
      function : "A^B";
      max_capacitance : 0.02;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        when : "!B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0081141, 0.0083915, 0.008971, 0.0099651, 0.01199", \
"0.0079056, 0.0081505, 0.0086841, 0.0096352, 0.011623", \
"0.0077692, 0.0079664, 0.0084106, 0.0092453, 0.011091", \
"0.0077771, 0.0079263, 0.0082595, 0.0089004, 0.010409", \
"0.0080791, 0.0082198, 0.0084967, 0.0089683, 0.010071" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0091009, 0.0093783, 0.0099573, 0.010951, 0.012976", \
"0.008862, 0.0091122, 0.0096532, 0.010609, 0.012601", \
"0.0087013, 0.0089036, 0.0093564, 0.010201, 0.012056", \
"0.0086936, 0.008847, 0.0091851, 0.0098321, 0.011352", \
"0.0089752, 0.0091227, 0.009408, 0.0098864, 0.010995" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0081146, 0.0083921, 0.0089717, 0.009966, 0.011991", \
"0.0079063, 0.0081509, 0.0086852, 0.0096372, 0.011626", \
"0.0077698, 0.0079675, 0.0084117, 0.0092474, 0.011096", \
"0.007778, 0.0079272, 0.0082601, 0.0089011, 0.01041", \
"0.0080796, 0.0082207, 0.0084975, 0.0089692, 0.010071" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0091008, 0.0093777, 0.009957, 0.010951, 0.012976", \
"0.0088616, 0.0091118, 0.0096535, 0.01061, 0.012604", \
"0.008701, 0.0089037, 0.0093566, 0.010202, 0.01206", \
"0.0086932, 0.0088469, 0.0091849, 0.009832, 0.011352", \
"0.0089749, 0.0091226, 0.0094078, 0.0098862, 0.010995" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0074141, 0.0077012, 0.0082908, 0.0092924, 0.011324", \
"0.0074206, 0.0077007, 0.0082826, 0.0092821, 0.011315", \
"0.007636, 0.0078782, 0.0084122, 0.0093647, 0.011361", \
"0.0085301, 0.0087117, 0.0091203, 0.0099143, 0.011728", \
"0.010497, 0.010825, 0.011322, 0.011967, 0.013376" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0080972, 0.0083786, 0.0089626, 0.0099602, 0.011989", \
"0.0081102, 0.0083837, 0.0089587, 0.0099507, 0.01198", \
"0.0083386, 0.0085687, 0.0090924, 0.01004, 0.012026", \
"0.0092645, 0.0094314, 0.0098188, 0.010597, 0.012398", \
"0.011247, 0.011567, 0.012052, 0.012678, 0.014064" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0069931, 0.007277, 0.0078626, 0.0088612, 0.01089", \
"0.0070256, 0.007299, 0.0078709, 0.0088628, 0.010889", \
"0.0072688, 0.0075028, 0.0080247, 0.0089645, 0.010948", \
"0.0081825, 0.0083599, 0.00876, 0.0095423, 0.011338", \
"0.010151, 0.01048, 0.010976, 0.011616, 0.013014" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0083174, 0.0085959, 0.0091773, 0.010173, 0.0122", \
"0.0083605, 0.0086269, 0.0091935, 0.010178, 0.0122", \
"0.0086172, 0.0088401, 0.009352, 0.010286, 0.012261", \
"0.009562, 0.0097251, 0.010105, 0.010872, 0.012657", \
"0.01155, 0.011869, 0.012352, 0.012974, 0.014349" );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.10488, 0.13812, 0.2049, 0.31629, 0.53834", \
"0.11524, 0.14723, 0.21243, 0.3226, 0.5437", \
"0.14196, 0.17186, 0.23373, 0.34039, 0.55807", \
"0.21582, 0.24407, 0.30096, 0.40026, 0.60806", \
"0.35771, 0.39858, 0.46811, 0.56601, 0.75842" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.16085, 0.2111, 0.31058, 0.47701, 0.81066", \
"0.18682, 0.2357, 0.33294, 0.49757, 0.83022", \
"0.24242, 0.28929, 0.38352, 0.54386, 0.87133", \
"0.39171, 0.43592, 0.52469, 0.67783, 0.99393", \
"0.7347, 0.78516, 0.87404, 1.0195, 1.3181" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044676, 0.059743, 0.089718, 0.13954, 0.23906", \
"0.058436, 0.073177, 0.1027, 0.15205, 0.25118", \
"0.089063, 0.10321, 0.13176, 0.17989, 0.27755", \
"0.16014, 0.17942, 0.21004, 0.25615, 0.35053", \
"0.28952, 0.32122, 0.37159, 0.43587, 0.53293" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.052212, 0.072613, 0.11336, 0.18108, 0.31598", \
"0.04935, 0.069451, 0.10982, 0.17721, 0.31187", \
"0.051221, 0.06823, 0.10608, 0.17229, 0.30563", \
"0.080524, 0.089718, 0.11642, 0.17105, 0.29674", \
"0.16025, 0.16872, 0.18823, 0.22057, 0.31387" );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.10486, 0.13809, 0.20487, 0.31626, 0.53831", \
"0.11525, 0.14722, 0.21243, 0.32255, 0.54361", \
"0.14196, 0.17188, 0.23373, 0.34038, 0.55796", \
"0.21582, 0.24408, 0.30095, 0.40026, 0.60806", \
"0.35769, 0.39856, 0.46818, 0.56602, 0.75842" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.16081, 0.21107, 0.31055, 0.47698, 0.81063", \
"0.18679, 0.23567, 0.33292, 0.49752, 0.83014", \
"0.24245, 0.28934, 0.38344, 0.54385, 0.87115", \
"0.39173, 0.43596, 0.52469, 0.67779, 0.99397", \
"0.73469, 0.78516, 0.87404, 1.0195, 1.3181" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044652, 0.059717, 0.089683, 0.1395, 0.23904", \
"0.058439, 0.073179, 0.10268, 0.15201, 0.25105", \
"0.089057, 0.1032, 0.13175, 0.17987, 0.27741", \
"0.16014, 0.17943, 0.21005, 0.25615, 0.35053", \
"0.28952, 0.32123, 0.37159, 0.43587, 0.53293" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.052218, 0.07262, 0.11336, 0.18108, 0.31599", \
"0.049335, 0.069435, 0.10982, 0.17721, 0.31188", \
"0.05122, 0.068246, 0.10611, 0.17231, 0.30562", \
"0.080571, 0.089717, 0.11643, 0.17114, 0.29674", \
"0.16032, 0.16869, 0.18825, 0.22056, 0.31382" );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "!A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.10766, 0.14118, 0.20826, 0.31985, 0.54204", \
"0.12135, 0.1547, 0.22158, 0.33308, 0.55523", \
"0.15155, 0.18424, 0.2503, 0.36097, 0.58249", \
"0.23352, 0.26505, 0.32854, 0.43623, 0.65455", \
"0.40155, 0.44758, 0.52227, 0.62724, 0.83668" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.15437, 0.20502, 0.30481, 0.47142, 0.80521", \
"0.15404, 0.20475, 0.30466, 0.47136, 0.80518", \
"0.15266, 0.2029, 0.30346, 0.47053, 0.80476", \
"0.16676, 0.21214, 0.30473, 0.46667, 0.80185", \
"0.20331, 0.25547, 0.34776, 0.49353, 0.80251" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.045257, 0.060339, 0.090344, 0.14019, 0.23975", \
"0.059189, 0.074084, 0.10387, 0.15356, 0.25303", \
"0.089164, 0.10341, 0.13242, 0.18143, 0.28027", \
"0.15894, 0.17746, 0.20825, 0.25509, 0.35144", \
"0.29163, 0.31927, 0.36574, 0.42846, 0.52735" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.054287, 0.074623, 0.11528, 0.18294, 0.31778", \
"0.054195, 0.074565, 0.11528, 0.18292, 0.31777", \
"0.060475, 0.077733, 0.11577, 0.18304, 0.31781", \
"0.095598, 0.10794, 0.13624, 0.19197, 0.31865", \
"0.17221, 0.19046, 0.22051, 0.26212, 0.35937" );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.1059, 0.13943, 0.20652, 0.31811, 0.5403", \
"0.11988, 0.15319, 0.22001, 0.33146, 0.55357", \
"0.1504, 0.18303, 0.24898, 0.35955, 0.58095", \
"0.2326, 0.2641, 0.32751, 0.43509, 0.65324", \
"0.4005, 0.44658, 0.52136, 0.62632, 0.83566" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.15257, 0.20321, 0.303, 0.46961, 0.8034", \
"0.15253, 0.20324, 0.30303, 0.46969, 0.80346", \
"0.15151, 0.20167, 0.30211, 0.46911, 0.80323", \
"0.16582, 0.21117, 0.30368, 0.46549, 0.80049", \
"0.20221, 0.25438, 0.34682, 0.49256, 0.80146" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044875, 0.059953, 0.089958, 0.13981, 0.23936", \
"0.058856, 0.07374, 0.10352, 0.1532, 0.25266", \
"0.088869, 0.1031, 0.13211, 0.1811, 0.27993", \
"0.15857, 0.17712, 0.20798, 0.2548, 0.35114", \
"0.29103, 0.31876, 0.36534, 0.42814, 0.52708" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.053705, 0.074085, 0.11478, 0.18246, 0.31732", \
"0.053735, 0.074132, 0.11481, 0.18248, 0.31734", \
"0.060159, 0.077397, 0.1154, 0.18265, 0.31739", \
"0.095452, 0.10765, 0.13598, 0.19163, 0.31832", \
"0.17188, 0.19018, 0.22027, 0.2619, 0.35914" );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!(A^B)";
      max_capacitance : 0.02;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        when : "!B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0091009, 0.0093783, 0.0099573, 0.010951, 0.012976", \
"0.008862, 0.0091122, 0.0096532, 0.010609, 0.012601", \
"0.0087013, 0.0089036, 0.0093564, 0.010201, 0.012056", \
"0.0086936, 0.008847, 0.0091851, 0.0098321, 0.011352", \
"0.0089752, 0.0091227, 0.009408, 0.0098864, 0.010995" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0081141, 0.0083915, 0.008971, 0.0099651, 0.01199", \
"0.0079056, 0.0081505, 0.0086841, 0.0096352, 0.011623", \
"0.0077692, 0.0079664, 0.0084106, 0.0092453, 0.011091", \
"0.0077771, 0.0079263, 0.0082595, 0.0089004, 0.010409", \
"0.0080791, 0.0082198, 0.0084967, 0.0089683, 0.010071" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0091008, 0.0093777, 0.009957, 0.010951, 0.012976", \
"0.0088616, 0.0091118, 0.0096535, 0.01061, 0.012604", \
"0.008701, 0.0089037, 0.0093566, 0.010202, 0.01206", \
"0.0086932, 0.0088469, 0.0091849, 0.009832, 0.011352", \
"0.0089749, 0.0091226, 0.0094078, 0.0098862, 0.010995" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0081146, 0.0083921, 0.0089717, 0.009966, 0.011991", \
"0.0079063, 0.0081509, 0.0086852, 0.0096372, 0.011626", \
"0.0077698, 0.0079675, 0.0084117, 0.0092474, 0.011096", \
"0.007778, 0.0079272, 0.0082601, 0.0089011, 0.01041", \
"0.0080796, 0.0082207, 0.0084975, 0.0089692, 0.010071" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0080972, 0.0083786, 0.0089626, 0.0099602, 0.011989", \
"0.0081102, 0.0083837, 0.0089587, 0.0099507, 0.01198", \
"0.0083386, 0.0085687, 0.0090924, 0.01004, 0.012026", \
"0.0092645, 0.0094314, 0.0098188, 0.010597, 0.012398", \
"0.011247, 0.011567, 0.012052, 0.012678, 0.014064" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0074141, 0.0077012, 0.0082908, 0.0092924, 0.011324", \
"0.0074206, 0.0077007, 0.0082826, 0.0092821, 0.011315", \
"0.007636, 0.0078782, 0.0084122, 0.0093647, 0.011361", \
"0.0085301, 0.0087117, 0.0091203, 0.0099143, 0.011728", \
"0.010497, 0.010825, 0.011322, 0.011967, 0.013376" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0083174, 0.0085959, 0.0091773, 0.010173, 0.0122", \
"0.0083605, 0.0086269, 0.0091935, 0.010178, 0.0122", \
"0.0086172, 0.0088401, 0.009352, 0.010286, 0.012261", \
"0.009562, 0.0097251, 0.010105, 0.010872, 0.012657", \
"0.01155, 0.011869, 0.012352, 0.012974, 0.014349" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0069931, 0.007277, 0.0078626, 0.0088612, 0.01089", \
"0.0070256, 0.007299, 0.0078709, 0.0088628, 0.010889", \
"0.0072688, 0.0075028, 0.0080247, 0.0089645, 0.010948", \
"0.0081825, 0.0083599, 0.00876, 0.0095423, 0.011338", \
"0.010151, 0.01048, 0.010976, 0.011616, 0.013014" );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "!B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.10391, 0.13745, 0.20453, 0.31603, 0.53816", \
"0.11318, 0.14567, 0.21146, 0.32196, 0.5433", \
"0.13878, 0.16922, 0.23183, 0.3391, 0.55723", \
"0.21134, 0.24037, 0.29792, 0.39789, 0.60638", \
"0.34952, 0.39209, 0.46356, 0.56268, 0.75577" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.16414, 0.21448, 0.31441, 0.48119, 0.81509", \
"0.18951, 0.23834, 0.33607, 0.50122, 0.8344", \
"0.2437, 0.29071, 0.38561, 0.54674, 0.87491", \
"0.39134, 0.43575, 0.52536, 0.67928, 0.9963", \
"0.7327, 0.78336, 0.87303, 1.0194, 1.3191" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.050094, 0.065074, 0.09497, 0.14474, 0.24423", \
"0.063866, 0.078536, 0.10796, 0.15726, 0.25635", \
"0.094367, 0.1085, 0.13702, 0.1851, 0.28273", \
"0.16787, 0.18582, 0.21516, 0.26134, 0.35574", \
"0.3022, 0.33174, 0.37977, 0.44214, 0.53804" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.058977, 0.079327, 0.12003, 0.18775, 0.32262", \
"0.056589, 0.076499, 0.11672, 0.18403, 0.3186", \
"0.057662, 0.07513, 0.11334, 0.17936, 0.31254", \
"0.084356, 0.094507, 0.12233, 0.17778, 0.30391", \
"0.16371, 0.17293, 0.19223, 0.22529, 0.31996" );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.1039, 0.13744, 0.2045, 0.31601, 0.53814", \
"0.11318, 0.14567, 0.21146, 0.32193, 0.54321", \
"0.13879, 0.16922, 0.23183, 0.33908, 0.55713", \
"0.21133, 0.24038, 0.29793, 0.39789, 0.60639", \
"0.34953, 0.39209, 0.46355, 0.56269, 0.75578" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.16411, 0.21445, 0.31438, 0.48116, 0.81507", \
"0.18951, 0.23832, 0.336, 0.50119, 0.83426", \
"0.24372, 0.29074, 0.38553, 0.54667, 0.87478", \
"0.39134, 0.43579, 0.52531, 0.67927, 0.99631", \
"0.7327, 0.78336, 0.87304, 1.0194, 1.3191" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.050072, 0.065043, 0.094933, 0.1447, 0.24419", \
"0.063866, 0.078525, 0.10794, 0.15719, 0.25622", \
"0.094373, 0.10851, 0.137, 0.18508, 0.28258", \
"0.16787, 0.18583, 0.21516, 0.26135, 0.35574", \
"0.3022, 0.33175, 0.37976, 0.44213, 0.53803" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.058981, 0.079333, 0.12004, 0.18775, 0.32262", \
"0.056581, 0.076516, 0.11673, 0.18404, 0.31863", \
"0.057628, 0.075127, 0.11331, 0.17935, 0.31255", \
"0.084275, 0.094618, 0.12241, 0.17784, 0.30391", \
"0.16377, 0.17292, 0.19229, 0.22532, 0.31999" );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "!A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.10677, 0.14049, 0.20776, 0.31939, 0.54162", \
"0.12059, 0.15412, 0.22117, 0.33265, 0.55482", \
"0.15105, 0.18382, 0.24998, 0.36066, 0.5821", \
"0.23351, 0.26511, 0.32848, 0.43601, 0.65423", \
"0.40014, 0.44682, 0.52225, 0.62735, 0.83659" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.1567, 0.20715, 0.30718, 0.47402, 0.80796", \
"0.15693, 0.20736, 0.30739, 0.47415, 0.80804", \
"0.15596, 0.20625, 0.30671, 0.47377, 0.80781", \
"0.16867, 0.21435, 0.30764, 0.47029, 0.80541", \
"0.20141, 0.25456, 0.34887, 0.49598, 0.80585" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.05156, 0.066597, 0.096563, 0.14639, 0.24593", \
"0.065236, 0.080141, 0.10994, 0.15967, 0.25916", \
"0.094753, 0.10913, 0.13827, 0.18736, 0.28631", \
"0.1659, 0.18368, 0.21362, 0.2607, 0.35727", \
"0.30086, 0.32763, 0.373, 0.43464, 0.53276" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.06027, 0.08065, 0.12136, 0.18907, 0.32392", \
"0.060342, 0.080674, 0.12141, 0.18908, 0.32394", \
"0.065387, 0.083216, 0.12183, 0.18924, 0.32402", \
"0.099187, 0.11161, 0.14069, 0.19739, 0.32484", \
"0.17733, 0.19485, 0.22421, 0.26585, 0.36419" );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.10582, 0.1395, 0.20672, 0.31833, 0.54053", \
"0.11979, 0.15327, 0.22026, 0.33168, 0.55379", \
"0.15033, 0.18308, 0.24919, 0.35979, 0.58117", \
"0.23253, 0.26429, 0.32773, 0.43527, 0.65343", \
"0.39868, 0.44539, 0.52105, 0.62651, 0.83585" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.15832, 0.20882, 0.30889, 0.47576, 0.80973", \
"0.15824, 0.20877, 0.30887, 0.47573, 0.80971", \
"0.15707, 0.20735, 0.3079, 0.47513, 0.80928", \
"0.16977, 0.21551, 0.3088, 0.47143, 0.80665", \
"0.20178, 0.25526, 0.34994, 0.49718, 0.80703" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.049354, 0.06433, 0.09423, 0.14401, 0.24351", \
"0.063405, 0.078197, 0.10785, 0.15746, 0.25685", \
"0.093265, 0.10754, 0.1365, 0.1854, 0.28418", \
"0.16458, 0.1823, 0.21217, 0.25911, 0.35546", \
"0.2996, 0.32636, 0.37168, 0.43326, 0.53128" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.060768, 0.081142, 0.12184, 0.18954, 0.32438", \
"0.060744, 0.081093, 0.12181, 0.18951, 0.32437", \
"0.066026, 0.083738, 0.12231, 0.18962, 0.32442", \
"0.099682, 0.11216, 0.14139, 0.19797, 0.32525", \
"0.17768, 0.19525, 0.22462, 0.26642, 0.36479" );
        }
      }
    }
  }
  cell (dapper_restore_1) {
    area : 12.5120;
    cell_leakage_power : 0.3963;
    leakage_power () {
      when : "!A";
      value : 0.3963;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.3963;
      related_pg_pin : "VPWR";
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : "device_layer";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0031764;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0032038;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.02;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        when : "1";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0016223, 0.0016745, 0.0017008, 0.0017125, 0.001719", \
"0.0018447, 0.0019329, 0.0020005, 0.0020385, 0.0020625", \
"0.0025003, 0.0025722, 0.0026533, 0.0027137, 0.0027593", \
"0.0043348, 0.0043617, 0.0044158, 0.0044753, 0.0045368", \
"0.0087832, 0.0087491, 0.008737, 0.0087514, 0.0087885" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0018226, 0.0018741, 0.0018998, 0.0019113, 0.0019177", \
"0.0020461, 0.0021339, 0.0022006, 0.0022379, 0.002261", \
"0.002701, 0.0027729, 0.0028534, 0.0029137, 0.0029586", \
"0.0045346, 0.0045619, 0.0046163, 0.004676, 0.0047372", \
"0.0089822, 0.0089483, 0.0089369, 0.008952, 0.0089895" );
        }
      }
      timing () {
        related_pin : "A";
        when : "1";
        sdf_cond : "1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.039967, 0.068198, 0.12319, 0.21419, 0.39581", \
"0.051465, 0.079929, 0.13548, 0.22689, 0.4088", \
"0.07685, 0.10559, 0.16107, 0.25274, 0.43497", \
"0.11948, 0.16558, 0.22718, 0.31861, 0.50097", \
"0.1767, 0.25457, 0.35702, 0.47339, 0.65675" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.038474, 0.078433, 0.15833, 0.29148, 0.55779", \
"0.038508, 0.078422, 0.15835, 0.29153, 0.55781", \
"0.047134, 0.080435, 0.15838, 0.29157, 0.55783", \
"0.079895, 0.11017, 0.17059, 0.29254, 0.55785", \
"0.13459, 0.18338, 0.24856, 0.34131, 0.56893" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.021782, 0.034894, 0.060652, 0.10339, 0.18878", \
"0.034354, 0.047701, 0.073611, 0.11643, 0.20187", \
"0.053687, 0.072829, 0.09986, 0.1427, 0.22818", \
"0.083423, 0.11585, 0.159, 0.20909, 0.29433", \
"0.12495, 0.17867, 0.24999, 0.33192, 0.44671" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.016263, 0.033315, 0.067455, 0.12439, 0.23827", \
"0.017971, 0.033474, 0.067695, 0.12455, 0.23833", \
"0.02989, 0.042344, 0.070301, 0.12474, 0.2384", \
"0.053887, 0.07264, 0.09918, 0.13999, 0.24061", \
"0.097155, 0.127, 0.1671, 0.21552, 0.29267" );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        when : "1";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0018226, 0.0018741, 0.0018998, 0.0019113, 0.0019177", \
"0.0020461, 0.0021339, 0.0022006, 0.0022379, 0.002261", \
"0.002701, 0.0027729, 0.0028534, 0.0029137, 0.0029586", \
"0.0045346, 0.0045619, 0.0046163, 0.004676, 0.0047372", \
"0.0089822, 0.0089483, 0.0089369, 0.008952, 0.0089895" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0016223, 0.0016745, 0.0017008, 0.0017125, 0.001719", \
"0.0018447, 0.0019329, 0.0020005, 0.0020385, 0.0020625", \
"0.0025003, 0.0025722, 0.0026533, 0.0027137, 0.0027593", \
"0.0043348, 0.0043617, 0.0044158, 0.0044753, 0.0045368", \
"0.0087832, 0.0087491, 0.008737, 0.0087514, 0.0087885" );
        }
      }
      timing () {
        related_pin : "A";
        when : "1";
        sdf_cond : "1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_table_1) {
          values ( \
"0.039541, 0.06771, 0.12267, 0.21365, 0.39527", \
"0.051117, 0.079522, 0.13501, 0.22637, 0.40827", \
"0.076493, 0.10524, 0.16066, 0.25226, 0.43446", \
"0.11909, 0.16519, 0.22682, 0.31821, 0.50053", \
"0.17629, 0.25416, 0.35663, 0.47303, 0.65637" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.038499, 0.078449, 0.15834, 0.2915, 0.55781", \
"0.038532, 0.078449, 0.15838, 0.29154, 0.55782", \
"0.047307, 0.080573, 0.1584, 0.29157, 0.55784", \
"0.079944, 0.11034, 0.17072, 0.2926, 0.55785", \
"0.13477, 0.18347, 0.24866, 0.34145, 0.56899" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.021562, 0.034652, 0.060401, 0.10314, 0.18853", \
"0.034161, 0.047481, 0.073362, 0.11618, 0.20162", \
"0.053475, 0.072581, 0.099638, 0.14246, 0.22793", \
"0.083255, 0.11563, 0.15883, 0.20887, 0.2941", \
"0.12473, 0.17845, 0.24976, 0.33168, 0.44648" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.016269, 0.033318, 0.067458, 0.12439, 0.23828", \
"0.018019, 0.033508, 0.067627, 0.12452, 0.23833", \
"0.029937, 0.042317, 0.070247, 0.12465, 0.23844", \
"0.05399, 0.072685, 0.099295, 0.14009, 0.24074", \
"0.09732, 0.12711, 0.16721, 0.21564, 0.29277" );
        }
      }
    }
  }
}
