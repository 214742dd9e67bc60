/* dapper_tt_025C_1v80.lib  written by dapper.characterise; do not edit */
library (dapper_tt_025C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25;
  nom_voltage : 1.8;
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
  operating_conditions (tt_025C_1v80) {
    process : 1.0;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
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
    cell_leakage_power : 0.061754;
    leakage_power () {
      when : "!A&!B";
      value : 0.061755;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.061754;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.061754;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.061755;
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
      capacitance : 0.0061393;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0061405;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0019278;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0019782;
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
"0.0097599, 0.01003, 0.010607, 0.011613, 0.013684", \
"0.0095207, 0.0097336, 0.010219, 0.011125, 0.013096", \
"0.0095323, 0.0096903, 0.010047, 0.010753, 0.012432", \
"0.0099047, 0.010076, 0.010383, 0.010883, 0.01207", \
"0.010759, 0.010994, 0.011412, 0.012004, 0.013009" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.010943, 0.011212, 0.011789, 0.012795, 0.014866", \
"0.01065, 0.010871, 0.011368, 0.012286, 0.014264", \
"0.010618, 0.010787, 0.011159, 0.011881, 0.013578", \
"0.010981, 0.011158, 0.011473, 0.01198, 0.013178", \
"0.011833, 0.012073, 0.012496, 0.013092, 0.0141" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0097603, 0.01003, 0.010608, 0.011614, 0.013685", \
"0.009522, 0.009735, 0.01022, 0.011127, 0.0131", \
"0.0095335, 0.0096925, 0.010051, 0.010758, 0.012438", \
"0.0099056, 0.010076, 0.010384, 0.010884, 0.012071", \
"0.01076, 0.010995, 0.011412, 0.012005, 0.013009" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.010942, 0.01121, 0.011788, 0.012795, 0.014866", \
"0.01065, 0.010871, 0.011369, 0.012287, 0.014267", \
"0.010617, 0.010787, 0.011161, 0.011884, 0.013583", \
"0.010981, 0.011158, 0.011474, 0.01198, 0.013178", \
"0.011833, 0.012073, 0.012496, 0.013092, 0.0141" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0089789, 0.0092659, 0.0098624, 0.010883, 0.012966", \
"0.0091047, 0.0093592, 0.0099177, 0.010907, 0.012972", \
"0.0097756, 0.0099551, 0.010396, 0.011257, 0.013186", \
"0.01168, 0.011921, 0.012287, 0.012898, 0.014423", \
"0.015241, 0.015767, 0.016583, 0.017536, 0.018812" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0097746, 0.010052, 0.010641, 0.011658, 0.013737", \
"0.0099026, 0.010146, 0.010696, 0.011684, 0.013739", \
"0.010597, 0.010761, 0.01118, 0.01203, 0.013958", \
"0.012521, 0.012755, 0.013103, 0.013692, 0.015196", \
"0.016091, 0.016611, 0.017418, 0.018361, 0.019617" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0084424, 0.0087253, 0.0093163, 0.010333, 0.012412", \
"0.0086027, 0.0088481, 0.009395, 0.010373, 0.012429", \
"0.0093034, 0.009475, 0.0099011, 0.010749, 0.01266", \
"0.011222, 0.011461, 0.01182, 0.012419, 0.013927", \
"0.014783, 0.01531, 0.016126, 0.017076, 0.018344" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.010075, 0.010347, 0.010929, 0.01194, 0.014015", \
"0.010256, 0.010489, 0.011025, 0.011996, 0.014038", \
"0.01098, 0.011138, 0.011546, 0.012379, 0.014285", \
"0.012917, 0.013149, 0.013494, 0.014075, 0.015561", \
"0.016491, 0.01701, 0.017815, 0.018754, 0.020006" );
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
"0.058797, 0.076855, 0.11322, 0.17418, 0.29617", \
"0.068412, 0.08498, 0.11933, 0.17851, 0.29912", \
"0.093049, 0.10795, 0.13897, 0.19395, 0.31007", \
"0.14374, 0.16376, 0.19839, 0.24917, 0.35458", \
"0.22185, 0.25123, 0.30134, 0.37174, 0.48838" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.10418, 0.13492, 0.19741, 0.30244, 0.51317", \
"0.12854, 0.1584, 0.21907, 0.32193, 0.53113", \
"0.18292, 0.21111, 0.26905, 0.36857, 0.57233", \
"0.32288, 0.35152, 0.40698, 0.5007, 0.69486", \
"0.61077, 0.65526, 0.72888, 0.82833, 1.0139" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.027484, 0.036243, 0.053692, 0.082723, 0.14075", \
"0.040524, 0.048999, 0.066005, 0.094538, 0.15204", \
"0.066435, 0.076518, 0.093238, 0.12083, 0.17698", \
"0.11284, 0.12945, 0.15597, 0.19015, 0.24516", \
"0.19034, 0.21728, 0.26031, 0.3156, 0.39832" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.029144, 0.040793, 0.064053, 0.10274, 0.17989", \
"0.028192, 0.038805, 0.061483, 0.099742, 0.17648", \
"0.038792, 0.045658, 0.063239, 0.097291, 0.17211", \
"0.079323, 0.083422, 0.094167, 0.11569, 0.17486", \
"0.19823, 0.18884, 0.18693, 0.20208, 0.23891" );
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
"0.058782, 0.076843, 0.1132, 0.17417, 0.29616", \
"0.068411, 0.084973, 0.11931, 0.17847, 0.29908", \
"0.093046, 0.10794, 0.13895, 0.19393, 0.31001", \
"0.14373, 0.16377, 0.19839, 0.24919, 0.35458", \
"0.22187, 0.25123, 0.30133, 0.37177, 0.48838" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.10416, 0.1349, 0.19738, 0.30242, 0.51315", \
"0.12854, 0.15836, 0.21907, 0.32187, 0.53103", \
"0.18289, 0.21113, 0.26905, 0.36849, 0.57219", \
"0.32289, 0.35152, 0.40698, 0.50068, 0.69489", \
"0.61078, 0.65527, 0.72888, 0.82832, 1.0139" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.027475, 0.036225, 0.05367, 0.082706, 0.14073", \
"0.040527, 0.048997, 0.065986, 0.094486, 0.15197", \
"0.066439, 0.076515, 0.09324, 0.12082, 0.17689", \
"0.11283, 0.12945, 0.15598, 0.19015, 0.24516", \
"0.19034, 0.21727, 0.26031, 0.3156, 0.39832" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.029149, 0.040785, 0.064058, 0.10274, 0.1799", \
"0.028196, 0.038801, 0.061485, 0.099746, 0.1765", \
"0.038786, 0.045654, 0.063243, 0.097294, 0.17212", \
"0.07935, 0.083401, 0.094138, 0.11571, 0.1748", \
"0.19822, 0.18887, 0.18684, 0.20206, 0.2389" );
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
"0.061218, 0.079637, 0.11641, 0.17766, 0.29983", \
"0.073912, 0.092054, 0.12847, 0.1894, 0.31137", \
"0.10295, 0.12031, 0.15555, 0.21527, 0.33599", \
"0.17238, 0.19548, 0.23139, 0.28773, 0.40384", \
"0.28135, 0.31914, 0.38236, 0.46362, 0.58074" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.097348, 0.12869, 0.19167, 0.29699, 0.50791", \
"0.096576, 0.128, 0.19127, 0.29669, 0.50774", \
"0.10228, 0.13114, 0.19115, 0.2951, 0.50674", \
"0.12458, 0.15607, 0.21205, 0.30627, 0.5061", \
"0.14526, 0.18547, 0.25963, 0.36762, 0.5529" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.027655, 0.036438, 0.053934, 0.083011, 0.14108", \
"0.040285, 0.048808, 0.065999, 0.094821, 0.15267", \
"0.064887, 0.074896, 0.091931, 0.11993, 0.17695", \
"0.11031, 0.12542, 0.15082, 0.18517, 0.24146", \
"0.19335, 0.21513, 0.25236, 0.30346, 0.38448" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.030843, 0.042448, 0.065673, 0.10431, 0.18142", \
"0.032589, 0.043061, 0.06573, 0.10436, 0.18142", \
"0.046826, 0.054326, 0.072136, 0.10625, 0.18162", \
"0.084153, 0.093761, 0.11014, 0.13492, 0.19504", \
"0.15346, 0.16896, 0.1938, 0.22682, 0.27909" );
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
"0.060206, 0.078647, 0.11544, 0.17671, 0.29888", \
"0.073089, 0.091213, 0.12762, 0.18853, 0.31047", \
"0.10231, 0.11964, 0.15483, 0.2145, 0.33517", \
"0.17173, 0.19489, 0.23083, 0.28711, 0.40315", \
"0.28062, 0.31843, 0.38169, 0.46302, 0.58019" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.096282, 0.12762, 0.19063, 0.29595, 0.50688", \
"0.09574, 0.1271, 0.19036, 0.29575, 0.50682", \
"0.10163, 0.13045, 0.1904, 0.29429, 0.50588", \
"0.12385, 0.15544, 0.21146, 0.30563, 0.50535", \
"0.14464, 0.18478, 0.2589, 0.36698, 0.55234" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.02747, 0.036251, 0.053742, 0.082814, 0.14088", \
"0.040137, 0.048651, 0.065834, 0.094644, 0.15249", \
"0.064737, 0.074757, 0.09179, 0.11978, 0.17678", \
"0.11009, 0.12522, 0.15065, 0.18502, 0.24132", \
"0.193, 0.21483, 0.25211, 0.30326, 0.38431" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.030515, 0.04216, 0.065391, 0.10404, 0.18116", \
"0.032359, 0.042847, 0.06549, 0.10411, 0.18118", \
"0.046661, 0.05415, 0.071946, 0.10604, 0.18142", \
"0.083943, 0.09362, 0.10999, 0.13477, 0.19487", \
"0.15315, 0.16869, 0.19359, 0.22666, 0.27894" );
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
"0.010943, 0.011212, 0.011789, 0.012795, 0.014866", \
"0.01065, 0.010871, 0.011368, 0.012286, 0.014264", \
"0.010618, 0.010787, 0.011159, 0.011881, 0.013578", \
"0.010981, 0.011158, 0.011473, 0.01198, 0.013178", \
"0.011833, 0.012073, 0.012496, 0.013092, 0.0141" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0097599, 0.01003, 0.010607, 0.011613, 0.013684", \
"0.0095207, 0.0097336, 0.010219, 0.011125, 0.013096", \
"0.0095323, 0.0096903, 0.010047, 0.010753, 0.012432", \
"0.0099047, 0.010076, 0.010383, 0.010883, 0.01207", \
"0.010759, 0.010994, 0.011412, 0.012004, 0.013009" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.010942, 0.01121, 0.011788, 0.012795, 0.014866", \
"0.01065, 0.010871, 0.011369, 0.012287, 0.014267", \
"0.010617, 0.010787, 0.011161, 0.011884, 0.013583", \
"0.010981, 0.011158, 0.011474, 0.01198, 0.013178", \
"0.011833, 0.012073, 0.012496, 0.013092, 0.0141" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0097603, 0.01003, 0.010608, 0.011614, 0.013685", \
"0.009522, 0.009735, 0.01022, 0.011127, 0.0131", \
"0.0095335, 0.0096925, 0.010051, 0.010758, 0.012438", \
"0.0099056, 0.010076, 0.010384, 0.010884, 0.012071", \
"0.01076, 0.010995, 0.011412, 0.012005, 0.013009" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0097746, 0.010052, 0.010641, 0.011658, 0.013737", \
"0.0099026, 0.010146, 0.010696, 0.011684, 0.013739", \
"0.010597, 0.010761, 0.01118, 0.01203, 0.013958", \
"0.012521, 0.012755, 0.013103, 0.013692, 0.015196", \
"0.016091, 0.016611, 0.017418, 0.018361, 0.019617" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0089789, 0.0092659, 0.0098624, 0.010883, 0.012966", \
"0.0091047, 0.0093592, 0.0099177, 0.010907, 0.012972", \
"0.0097756, 0.0099551, 0.010396, 0.011257, 0.013186", \
"0.01168, 0.011921, 0.012287, 0.012898, 0.014423", \
"0.015241, 0.015767, 0.016583, 0.017536, 0.018812" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.010075, 0.010347, 0.010929, 0.01194, 0.014015", \
"0.010256, 0.010489, 0.011025, 0.011996, 0.014038", \
"0.01098, 0.011138, 0.011546, 0.012379, 0.014285", \
"0.012917, 0.013149, 0.013494, 0.014075, 0.015561", \
"0.016491, 0.01701, 0.017815, 0.018754, 0.020006" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0084424, 0.0087253, 0.0093163, 0.010333, 0.012412", \
"0.0086027, 0.0088481, 0.009395, 0.010373, 0.012429", \
"0.0093034, 0.009475, 0.0099011, 0.010749, 0.01266", \
"0.011222, 0.011461, 0.01182, 0.012419, 0.013927", \
"0.014783, 0.01531, 0.016126, 0.017076, 0.018344" );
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
"0.058452, 0.076772, 0.11344, 0.1746, 0.2967", \
"0.067132, 0.084139, 0.119, 0.1786, 0.29947", \
"0.091049, 0.10644, 0.13799, 0.19349, 0.31008", \
"0.13988, 0.1609, 0.1966, 0.24808, 0.35396", \
"0.21566, 0.2466, 0.29835, 0.3699, 0.48724" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.10724, 0.13826, 0.20114, 0.30644, 0.51736", \
"0.13082, 0.16101, 0.22216, 0.32543, 0.535", \
"0.18414, 0.21276, 0.27119, 0.37133, 0.57563", \
"0.32367, 0.35223, 0.40803, 0.50233, 0.69724", \
"0.61234, 0.6564, 0.72959, 0.82896, 1.0151" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.03054, 0.039256, 0.056661, 0.085664, 0.14367", \
"0.043551, 0.051991, 0.06896, 0.097461, 0.15495", \
"0.070301, 0.079713, 0.096158, 0.12373, 0.17988", \
"0.1192, 0.13472, 0.16009, 0.19333, 0.24804", \
"0.20062, 0.22582, 0.26697, 0.32073, 0.40209" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.032889, 0.044506, 0.067744, 0.10643, 0.18357", \
"0.031889, 0.04266, 0.065332, 0.10353, 0.18024", \
"0.041191, 0.048712, 0.066772, 0.10116, 0.17597", \
"0.080863, 0.085532, 0.096349, 0.11864, 0.17843", \
"0.19524, 0.18787, 0.18838, 0.20429, 0.24114" );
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
"0.058447, 0.076759, 0.11343, 0.17459, 0.29669", \
"0.067137, 0.084139, 0.11899, 0.17857, 0.29942", \
"0.091043, 0.10643, 0.13799, 0.1935, 0.31002", \
"0.13987, 0.16088, 0.19662, 0.24807, 0.35398", \
"0.21566, 0.24659, 0.29836, 0.3699, 0.48724" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.10723, 0.13824, 0.20112, 0.30642, 0.51735", \
"0.1308, 0.16098, 0.22213, 0.32539, 0.53492", \
"0.18413, 0.21273, 0.27122, 0.37128, 0.57552", \
"0.32368, 0.35222, 0.40806, 0.5023, 0.69726", \
"0.61235, 0.65642, 0.7296, 0.82896, 1.0151" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.030522, 0.039238, 0.056637, 0.085643, 0.14365", \
"0.043549, 0.051986, 0.068938, 0.097397, 0.15487", \
"0.0703, 0.07971, 0.096147, 0.12369, 0.17978", \
"0.11921, 0.13472, 0.16009, 0.19334, 0.24804", \
"0.20062, 0.22582, 0.26696, 0.32073, 0.4021" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.032897, 0.04451, 0.067746, 0.10643, 0.18358", \
"0.031891, 0.042667, 0.065362, 0.10353, 0.18025", \
"0.041188, 0.048718, 0.066775, 0.10117, 0.17598", \
"0.080836, 0.085511, 0.096355, 0.11868, 0.17843", \
"0.19527, 0.18787, 0.18841, 0.20432, 0.24109" );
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
"0.061119, 0.079702, 0.1167, 0.17807, 0.30032", \
"0.07388, 0.092153, 0.12878, 0.18987, 0.31186", \
"0.10311, 0.12055, 0.1559, 0.2157, 0.33653", \
"0.17204, 0.19558, 0.23179, 0.28822, 0.40435", \
"0.27975, 0.31792, 0.38176, 0.46369, 0.58123" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.099981, 0.13152, 0.19471, 0.30017, 0.5112", \
"0.099612, 0.13131, 0.19463, 0.30012, 0.51117", \
"0.10473, 0.134, 0.19443, 0.29883, 0.51042", \
"0.12576, 0.15801, 0.2147, 0.30941, 0.50966", \
"0.1448, 0.18538, 0.26067, 0.36972, 0.55588" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.0313, 0.040061, 0.057532, 0.08659, 0.14465", \
"0.043725, 0.052276, 0.06949, 0.098317, 0.1562", \
"0.068856, 0.078431, 0.095233, 0.12332, 0.18039", \
"0.11569, 0.13023, 0.15495, 0.18866, 0.24476", \
"0.20031, 0.2215, 0.25794, 0.30824, 0.3884" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.034095, 0.045731, 0.069, 0.10768, 0.18482", \
"0.035372, 0.046196, 0.069106, 0.10771, 0.18483", \
"0.048607, 0.056522, 0.074874, 0.10943, 0.18505", \
"0.086808, 0.096124, 0.11203, 0.13715, 0.19784", \
"0.15721, 0.17219, 0.19664, 0.22917, 0.28096" );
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
"0.060531, 0.079078, 0.11602, 0.17736, 0.29958", \
"0.073404, 0.091648, 0.12823, 0.18925, 0.31119", \
"0.10258, 0.12005, 0.1554, 0.21518, 0.33595", \
"0.17116, 0.19472, 0.23115, 0.2877, 0.40384", \
"0.27885, 0.31702, 0.38087, 0.46283, 0.58063" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.10087, 0.13244, 0.19566, 0.30114, 0.51219", \
"0.10027, 0.13204, 0.19539, 0.30093, 0.512", \
"0.10534, 0.13465, 0.19512, 0.29951, 0.51116", \
"0.1257, 0.15825, 0.21526, 0.31003, 0.51029", \
"0.145, 0.18543, 0.26047, 0.36998, 0.55645" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.029948, 0.03867, 0.056098, 0.085127, 0.14316", \
"0.042598, 0.05109, 0.068217, 0.096966, 0.15479", \
"0.06785, 0.077386, 0.094133, 0.12213, 0.17909", \
"0.11481, 0.12931, 0.15397, 0.18763, 0.24364", \
"0.19949, 0.22066, 0.25707, 0.30732, 0.38741" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.034389, 0.046036, 0.069278, 0.10795, 0.18508", \
"0.035818, 0.04653, 0.069376, 0.10797, 0.18509", \
"0.049047, 0.056974, 0.075275, 0.10977, 0.18527", \
"0.087069, 0.096336, 0.11238, 0.13756, 0.1982", \
"0.15742, 0.17244, 0.1969, 0.22947, 0.28133" );
        }
      }
    }
  }
  cell (dapper_restore_1) {
    area : 12.5120;
    cell_leakage_power : 0.055219;
    leakage_power () {
      when : "!A";
      value : 0.055219;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.055219;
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
      capacitance : 0.003222;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0032491;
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
"0.0019537, 0.0020523, 0.002111, 0.0021393, 0.0021557", \
"0.0024348, 0.0025378, 0.0026413, 0.0027129, 0.0027648", \
"0.0037235, 0.0037756, 0.0038591, 0.0039408, 0.0040181", \
"0.0071974, 0.0071716, 0.007171, 0.0072073, 0.0072655", \
"0.015572, 0.015405, 0.015261, 0.015165, 0.015112" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.00221, 0.002307, 0.0023641, 0.0023915, 0.0024075", \
"0.002692, 0.0027947, 0.0028969, 0.0029671, 0.0030178", \
"0.0039793, 0.0040326, 0.0041154, 0.0041964, 0.0042725", \
"0.0074519, 0.0074265, 0.007427, 0.0074638, 0.0075213", \
"0.015825, 0.015659, 0.015515, 0.01542, 0.015369" );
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
"0.028194, 0.048755, 0.088442, 0.15378, 0.28395", \
"0.039938, 0.060137, 0.10003, 0.16575, 0.29628", \
"0.061604, 0.085573, 0.12501, 0.19063, 0.32134", \
"0.095443, 0.13496, 0.18823, 0.25487, 0.38521", \
"0.14643, 0.208, 0.29352, 0.3935, 0.53675" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.026712, 0.055685, 0.11363, 0.2102, 0.40335", \
"0.027851, 0.055729, 0.11368, 0.21025, 0.40337", \
"0.040742, 0.061973, 0.11425, 0.21028, 0.4034", \
"0.06612, 0.094494, 0.13675, 0.21773, 0.40337", \
"0.10493, 0.15085, 0.21146, 0.28434, 0.43509" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.013996, 0.021925, 0.037434, 0.063139, 0.11447", \
"0.023197, 0.033083, 0.048682, 0.07442, 0.12578", \
"0.032112, 0.048353, 0.070429, 0.097276, 0.14858", \
"0.040956, 0.06735, 0.10342, 0.1457, 0.20618", \
"0.042569, 0.084274, 0.14147, 0.20876, 0.30471" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.0093133, 0.019465, 0.039738, 0.073542, 0.14119", \
"0.01439, 0.021974, 0.040144, 0.073711, 0.14134", \
"0.024734, 0.035084, 0.050055, 0.077609, 0.14154", \
"0.044095, 0.060226, 0.082534, 0.10991, 0.15916", \
"0.078887, 0.10384, 0.13808, 0.17921, 0.23961" );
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
"0.00221, 0.002307, 0.0023641, 0.0023915, 0.0024075", \
"0.002692, 0.0027947, 0.0028969, 0.0029671, 0.0030178", \
"0.0039793, 0.0040326, 0.0041154, 0.0041964, 0.0042725", \
"0.0074519, 0.0074265, 0.007427, 0.0074638, 0.0075213", \
"0.015825, 0.015659, 0.015515, 0.01542, 0.015369" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0019537, 0.0020523, 0.002111, 0.0021393, 0.0021557", \
"0.0024348, 0.0025378, 0.0026413, 0.0027129, 0.0027648", \
"0.0037235, 0.0037756, 0.0038591, 0.0039408, 0.0040181", \
"0.0071974, 0.0071716, 0.007171, 0.0072073, 0.0072655", \
"0.015572, 0.015405, 0.015261, 0.015165, 0.015112" );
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
"0.027939, 0.048443, 0.088095, 0.15341, 0.28358", \
"0.039729, 0.059893, 0.099742, 0.16542, 0.29593", \
"0.061373, 0.085351, 0.12477, 0.19035, 0.32102", \
"0.095212, 0.13472, 0.188, 0.25463, 0.38493", \
"0.14621, 0.20778, 0.29329, 0.39327, 0.53653" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.026707, 0.055693, 0.11364, 0.21021, 0.40336", \
"0.027903, 0.055733, 0.11369, 0.21026, 0.40339", \
"0.040702, 0.06201, 0.11429, 0.21026, 0.40342", \
"0.066114, 0.094392, 0.13679, 0.21778, 0.4034", \
"0.1049, 0.15088, 0.21151, 0.28431, 0.4351" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.013866, 0.021781, 0.03728, 0.062983, 0.11432", \
"0.023061, 0.032944, 0.048529, 0.074283, 0.12563", \
"0.031971, 0.048244, 0.070251, 0.097141, 0.14842", \
"0.040815, 0.067318, 0.10333, 0.14553, 0.20604", \
"0.042478, 0.084172, 0.14135, 0.20862, 0.30457" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.009307, 0.01945, 0.039738, 0.073551, 0.14119", \
"0.014418, 0.02199, 0.040124, 0.073684, 0.14134", \
"0.024798, 0.035094, 0.050051, 0.077459, 0.14146", \
"0.044137, 0.060292, 0.082625, 0.10986, 0.15912", \
"0.078868, 0.10385, 0.13814, 0.17922, 0.23965" );
        }
      }
    }
  }
}
