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
    cell_leakage_power : 0.40285;
    leakage_power () {
      when : "!A&!B";
      value : 0.40285;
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
      value : 0.40285;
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
      capacitance : 0.0064178;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0058375;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0017786;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0019048;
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
"0.0087559, 0.0090314, 0.0096091, 0.010602, 0.012626", \
"0.0085396, 0.0087838, 0.0093173, 0.010268, 0.012257", \
"0.0084003, 0.0085979, 0.0090416, 0.0098755, 0.011721", \
"0.0084092, 0.0085598, 0.0088922, 0.0095313, 0.011038", \
"0.008703, 0.0088487, 0.0091312, 0.009604, 0.010704" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0083395, 0.0086132, 0.0091893, 0.010181, 0.012205", \
"0.0081256, 0.0083676, 0.0088995, 0.0098482, 0.011835", \
"0.0079901, 0.0081844, 0.0086251, 0.0094572, 0.011301", \
"0.0080017, 0.0081505, 0.0084792, 0.0091147, 0.010618", \
"0.0082935, 0.0084389, 0.0087202, 0.0091912, 0.010288" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0081104, 0.0083848, 0.0089621, 0.0099547, 0.011979", \
"0.0078955, 0.0081384, 0.008671, 0.0096223, 0.011612", \
"0.0077601, 0.0079557, 0.0083972, 0.0092306, 0.011078", \
"0.0077716, 0.0079209, 0.0082508, 0.0088879, 0.010392", \
"0.0080647, 0.0082102, 0.0084918, 0.0089637, 0.010061" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0089853, 0.0092598, 0.0098368, 0.010829, 0.012853", \
"0.0087694, 0.0090129, 0.0095465, 0.010496, 0.012486", \
"0.0086312, 0.0088276, 0.0092707, 0.010105, 0.011952", \
"0.0086405, 0.0087901, 0.0091212, 0.0097585, 0.011264", \
"0.0089325, 0.0090782, 0.0093599, 0.0098325, 0.010931" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0073586, 0.0076393, 0.008223, 0.0092205, 0.011249", \
"0.0073838, 0.007654, 0.008225, 0.009217, 0.011244", \
"0.0076294, 0.0078565, 0.0083735, 0.0093125, 0.011298", \
"0.0085554, 0.0087274, 0.009116, 0.0098899, 0.011683", \
"0.01049, 0.01083, 0.011339, 0.011978, 0.013364" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0071245, 0.0074046, 0.0079872, 0.008984, 0.011012", \
"0.007152, 0.0074216, 0.0079929, 0.0089811, 0.011007", \
"0.0073966, 0.0076227, 0.00814, 0.0090815, 0.011061", \
"0.0083234, 0.008495, 0.0088821, 0.0096543, 0.011446", \
"0.010256, 0.010595, 0.011105, 0.011744, 0.013128" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0070133, 0.0072943, 0.0078777, 0.0088752, 0.010903", \
"0.0070384, 0.0073095, 0.0078799, 0.0088717, 0.010899", \
"0.0072839, 0.0075116, 0.0080291, 0.0089678, 0.010953", \
"0.0082099, 0.0083821, 0.0087708, 0.0095448, 0.011338", \
"0.010145, 0.010485, 0.010994, 0.011633, 0.013019" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0074693, 0.0077491, 0.0083317, 0.0093285, 0.011356", \
"0.0074965, 0.0077663, 0.0083376, 0.0093256, 0.011352", \
"0.0077413, 0.0079674, 0.0084848, 0.009426, 0.011406", \
"0.0086689, 0.0088402, 0.0092267, 0.009999, 0.011791", \
"0.010601, 0.01094, 0.011449, 0.012089, 0.013473" );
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
"0.09762, 0.131, 0.19791, 0.30937, 0.53145", \
"0.10772, 0.13986, 0.20525, 0.31553, 0.53672", \
"0.13429, 0.16431, 0.22633, 0.33314, 0.55094", \
"0.20727, 0.2363, 0.29339, 0.39279, 0.60071", \
"0.34411, 0.38702, 0.45897, 0.55834, 0.75097" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.1524, 0.20287, 0.30254, 0.4691, 0.80285", \
"0.17812, 0.22723, 0.32469, 0.48949, 0.82232", \
"0.23338, 0.28043, 0.37489, 0.53546, 0.86322", \
"0.38226, 0.42674, 0.51572, 0.66896, 0.98535", \
"0.72208, 0.77447, 0.86442, 1.0103, 1.3092" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044118, 0.059142, 0.08907, 0.13886, 0.23836", \
"0.057984, 0.072676, 0.1021, 0.15141, 0.25048", \
"0.088719, 0.10281, 0.1313, 0.17935, 0.2769", \
"0.15968, 0.17901, 0.20967, 0.25572, 0.35001", \
"0.28883, 0.3206, 0.37106, 0.43542, 0.53252" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.051342, 0.071711, 0.11241, 0.18011, 0.31501", \
"0.048806, 0.068793, 0.10904, 0.17633, 0.31094", \
"0.051024, 0.067922, 0.10556, 0.17161, 0.30481", \
"0.080642, 0.089726, 0.11617, 0.17071, 0.29615", \
"0.16014, 0.16859, 0.1882, 0.22051, 0.31362" );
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
"0.097472, 0.13086, 0.19778, 0.30924, 0.53133", \
"0.1076, 0.13975, 0.20513, 0.31537, 0.53652", \
"0.13426, 0.16428, 0.22627, 0.33304, 0.55074", \
"0.2075, 0.23646, 0.2935, 0.39282, 0.60068", \
"0.34446, 0.38738, 0.4593, 0.5586, 0.75106" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.15152, 0.20211, 0.30184, 0.46844, 0.80221", \
"0.17757, 0.22661, 0.32388, 0.48866, 0.8215", \
"0.23313, 0.28017, 0.37437, 0.53483, 0.86227", \
"0.38222, 0.42667, 0.5155, 0.66871, 0.98497", \
"0.72224, 0.77459, 0.86442, 1.0102, 1.309" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044412, 0.059431, 0.089357, 0.13915, 0.23866", \
"0.058256, 0.072956, 0.10241, 0.15168, 0.25069", \
"0.088933, 0.10306, 0.13156, 0.1796, 0.27708", \
"0.15991, 0.17923, 0.2099, 0.25598, 0.3503", \
"0.28899, 0.32079, 0.37127, 0.43565, 0.53276" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.051205, 0.07157, 0.11228, 0.17998, 0.31487", \
"0.048717, 0.068673, 0.10894, 0.17623, 0.31084", \
"0.050912, 0.067789, 0.10548, 0.17153, 0.30473", \
"0.080368, 0.089542, 0.11606, 0.17064, 0.29607", \
"0.15994, 0.16841, 0.188, 0.22027, 0.31346" );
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
"0.09963, 0.13326, 0.20044, 0.31206, 0.53427", \
"0.11355, 0.14695, 0.21387, 0.32536, 0.5475", \
"0.14415, 0.1768, 0.2428, 0.35339, 0.57483", \
"0.22645, 0.25819, 0.32151, 0.42899, 0.64708", \
"0.38987, 0.43776, 0.51485, 0.62051, 0.82965" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.14486, 0.19573, 0.29566, 0.46238, 0.79624", \
"0.14478, 0.19568, 0.29563, 0.46242, 0.79628", \
"0.14385, 0.19416, 0.29461, 0.46177, 0.79592", \
"0.15839, 0.20405, 0.29646, 0.45826, 0.79322", \
"0.19101, 0.24492, 0.33946, 0.48578, 0.79439" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044647, 0.059689, 0.089654, 0.13948, 0.23901", \
"0.058614, 0.073463, 0.1032, 0.15286, 0.2523", \
"0.08859, 0.10281, 0.13179, 0.18075, 0.27956", \
"0.15792, 0.17662, 0.2076, 0.25444, 0.35077", \
"0.28962, 0.31765, 0.36455, 0.42758, 0.52669" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.052921, 0.073276, 0.11396, 0.18162, 0.31648", \
"0.052936, 0.073271, 0.11395, 0.18162, 0.31649", \
"0.059409, 0.076626, 0.11456, 0.1818, 0.31654", \
"0.094609, 0.10695, 0.13522, 0.19087, 0.31748", \
"0.17037, 0.18899, 0.21941, 0.2612, 0.35836" );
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
"0.099621, 0.13325, 0.20043, 0.31206, 0.53426", \
"0.11353, 0.14695, 0.21386, 0.32536, 0.54749", \
"0.14415, 0.17681, 0.24281, 0.3534, 0.57483", \
"0.22644, 0.25818, 0.32151, 0.42898, 0.64709", \
"0.38986, 0.43775, 0.51484, 0.6205, 0.82964" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.14487, 0.19574, 0.29567, 0.46239, 0.79625", \
"0.14476, 0.19569, 0.2957, 0.46244, 0.79627", \
"0.14386, 0.19416, 0.29467, 0.46166, 0.79598", \
"0.15839, 0.20404, 0.29649, 0.45827, 0.79324", \
"0.19099, 0.24489, 0.33946, 0.48579, 0.79439" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044641, 0.059682, 0.089646, 0.13947, 0.239", \
"0.058612, 0.073454, 0.1032, 0.15285, 0.25229", \
"0.088589, 0.1028, 0.13178, 0.18075, 0.27955", \
"0.15791, 0.17661, 0.2076, 0.25443, 0.35076", \
"0.2896, 0.31764, 0.36454, 0.42758, 0.52669" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.052932, 0.073282, 0.11396, 0.18163, 0.31648", \
"0.052928, 0.07326, 0.11399, 0.18163, 0.31649", \
"0.059435, 0.076623, 0.11456, 0.1818, 0.31654", \
"0.09464, 0.10701, 0.13518, 0.19087, 0.31742", \
"0.17041, 0.18897, 0.21938, 0.26121, 0.35836" );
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
"0.0083395, 0.0086132, 0.0091893, 0.010181, 0.012205", \
"0.0081256, 0.0083676, 0.0088995, 0.0098482, 0.011835", \
"0.0079901, 0.0081844, 0.0086251, 0.0094572, 0.011301", \
"0.0080017, 0.0081505, 0.0084792, 0.0091147, 0.010618", \
"0.0082935, 0.0084389, 0.0087202, 0.0091912, 0.010288" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0087559, 0.0090314, 0.0096091, 0.010602, 0.012626", \
"0.0085396, 0.0087838, 0.0093173, 0.010268, 0.012257", \
"0.0084003, 0.0085979, 0.0090416, 0.0098755, 0.011721", \
"0.0084092, 0.0085598, 0.0088922, 0.0095313, 0.011038", \
"0.008703, 0.0088487, 0.0091312, 0.009604, 0.010704" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0089853, 0.0092598, 0.0098368, 0.010829, 0.012853", \
"0.0087694, 0.0090129, 0.0095465, 0.010496, 0.012486", \
"0.0086312, 0.0088276, 0.0092707, 0.010105, 0.011952", \
"0.0086405, 0.0087901, 0.0091212, 0.0097585, 0.011264", \
"0.0089325, 0.0090782, 0.0093599, 0.0098325, 0.010931" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0081104, 0.0083848, 0.0089621, 0.0099547, 0.011979", \
"0.0078955, 0.0081384, 0.008671, 0.0096223, 0.011612", \
"0.0077601, 0.0079557, 0.0083972, 0.0092306, 0.011078", \
"0.0077716, 0.0079209, 0.0082508, 0.0088879, 0.010392", \
"0.0080647, 0.0082102, 0.0084918, 0.0089637, 0.010061" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0071245, 0.0074046, 0.0079872, 0.008984, 0.011012", \
"0.007152, 0.0074216, 0.0079929, 0.0089811, 0.011007", \
"0.0073966, 0.0076227, 0.00814, 0.0090815, 0.011061", \
"0.0083234, 0.008495, 0.0088821, 0.0096543, 0.011446", \
"0.010256, 0.010595, 0.011105, 0.011744, 0.013128" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0073586, 0.0076393, 0.008223, 0.0092205, 0.011249", \
"0.0073838, 0.007654, 0.008225, 0.009217, 0.011244", \
"0.0076294, 0.0078565, 0.0083735, 0.0093125, 0.011298", \
"0.0085554, 0.0087274, 0.009116, 0.0098899, 0.011683", \
"0.01049, 0.01083, 0.011339, 0.011978, 0.013364" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0074693, 0.0077491, 0.0083317, 0.0093285, 0.011356", \
"0.0074965, 0.0077663, 0.0083376, 0.0093256, 0.011352", \
"0.0077413, 0.0079674, 0.0084848, 0.009426, 0.011406", \
"0.0086689, 0.0088402, 0.0092267, 0.009999, 0.011791", \
"0.010601, 0.01094, 0.011449, 0.012089, 0.013473" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0070133, 0.0072943, 0.0078777, 0.0088752, 0.010903", \
"0.0070384, 0.0073095, 0.0078799, 0.0088717, 0.010899", \
"0.0072839, 0.0075116, 0.0080291, 0.0089678, 0.010953", \
"0.0082099, 0.0083821, 0.0087708, 0.0095448, 0.011338", \
"0.010145, 0.010485, 0.010994, 0.011633, 0.013019" );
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
"0.097169, 0.1305, 0.19738, 0.30884, 0.53097", \
"0.10727, 0.13937, 0.2047, 0.31499, 0.5362", \
"0.13391, 0.16386, 0.22581, 0.33258, 0.5504", \
"0.20703, 0.23604, 0.29295, 0.39223, 0.60016", \
"0.34375, 0.38671, 0.45864, 0.55794, 0.75044" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.15175, 0.20232, 0.30207, 0.46868, 0.80248", \
"0.17777, 0.22677, 0.32406, 0.48896, 0.82183", \
"0.2332, 0.28018, 0.3746, 0.53507, 0.8626", \
"0.38217, 0.42663, 0.51557, 0.66875, 0.98502", \
"0.72205, 0.77444, 0.86433, 1.0102, 1.309" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044676, 0.059707, 0.089642, 0.13943, 0.23894", \
"0.058501, 0.073201, 0.10265, 0.15196, 0.25106", \
"0.089175, 0.1033, 0.1318, 0.17987, 0.27747", \
"0.16025, 0.17951, 0.21013, 0.25622, 0.35055", \
"0.28961, 0.32129, 0.37166, 0.43594, 0.533" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.051543, 0.071914, 0.11265, 0.18039, 0.31534", \
"0.049058, 0.069016, 0.10929, 0.17664, 0.3113", \
"0.051225, 0.068143, 0.10584, 0.17196, 0.30519", \
"0.08063, 0.089909, 0.11644, 0.17107, 0.29655", \
"0.16019, 0.16866, 0.1883, 0.22062, 0.31388" );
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
"0.0973, 0.13061, 0.19747, 0.30893, 0.53105", \
"0.10738, 0.13947, 0.20479, 0.31505, 0.53623", \
"0.13391, 0.1639, 0.22585, 0.33262, 0.55038", \
"0.20682, 0.23588, 0.29287, 0.39221, 0.60018", \
"0.34341, 0.38643, 0.45831, 0.55769, 0.75033" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.15257, 0.20304, 0.30271, 0.46928, 0.80306", \
"0.17825, 0.22737, 0.32487, 0.48962, 0.82244", \
"0.23348, 0.28052, 0.37496, 0.53552, 0.86326", \
"0.38227, 0.42676, 0.51574, 0.66901, 0.98546", \
"0.7219, 0.7743, 0.86434, 1.0102, 1.3092" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044357, 0.05937, 0.089285, 0.13908, 0.23858", \
"0.058229, 0.07291, 0.10233, 0.15158, 0.2506", \
"0.088939, 0.10304, 0.1315, 0.17954, 0.27702", \
"0.16004, 0.17929, 0.2099, 0.25596, 0.35027", \
"0.28944, 0.32111, 0.37145, 0.43572, 0.53276" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.051689, 0.072062, 0.1128, 0.18055, 0.31549", \
"0.049126, 0.069099, 0.10937, 0.17678, 0.31143", \
"0.05138, 0.068274, 0.10597, 0.17202, 0.30531", \
"0.080853, 0.09005, 0.11664, 0.17114, 0.29664", \
"0.16045, 0.16898, 0.18849, 0.2208, 0.31402" );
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
"0.09933, 0.1329, 0.20003, 0.31165, 0.53389", \
"0.11328, 0.14662, 0.21351, 0.32497, 0.54712", \
"0.14388, 0.17647, 0.24244, 0.35307, 0.57446", \
"0.22616, 0.25787, 0.32114, 0.4286, 0.64671", \
"0.3893, 0.43724, 0.51446, 0.62014, 0.82929" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.14511, 0.19594, 0.29589, 0.46262, 0.79649", \
"0.14508, 0.19596, 0.29596, 0.46266, 0.79651", \
"0.14415, 0.19443, 0.29496, 0.4621, 0.79618", \
"0.1586, 0.20428, 0.29674, 0.4585, 0.79348", \
"0.19091, 0.24488, 0.33961, 0.48602, 0.79465" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.0449, 0.059937, 0.089902, 0.13972, 0.23926", \
"0.058853, 0.073694, 0.10342, 0.1531, 0.25254", \
"0.0888, 0.10303, 0.132, 0.18096, 0.2798", \
"0.15819, 0.17685, 0.20781, 0.25467, 0.35101", \
"0.29005, 0.31803, 0.36487, 0.42784, 0.52692" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.053245, 0.073617, 0.11433, 0.18205, 0.31696", \
"0.053239, 0.073605, 0.11434, 0.18204, 0.31697", \
"0.059664, 0.076907, 0.11492, 0.18217, 0.31701", \
"0.094861, 0.1072, 0.13557, 0.19127, 0.31792", \
"0.17077, 0.18936, 0.2197, 0.2615, 0.35874" );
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
"0.099328, 0.1329, 0.20002, 0.31165, 0.53389", \
"0.11327, 0.14662, 0.21351, 0.32496, 0.54711", \
"0.14388, 0.17646, 0.24243, 0.35306, 0.57445", \
"0.22616, 0.25787, 0.32114, 0.42859, 0.64671", \
"0.3893, 0.43723, 0.51444, 0.62014, 0.82929" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.1451, 0.19594, 0.29588, 0.46261, 0.79648", \
"0.14506, 0.19596, 0.29595, 0.46263, 0.7965", \
"0.14414, 0.19443, 0.29495, 0.4621, 0.79616", \
"0.1586, 0.20427, 0.29674, 0.45849, 0.79351", \
"0.19089, 0.24485, 0.33959, 0.486, 0.79466" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.044894, 0.059937, 0.0899, 0.13972, 0.23926", \
"0.058838, 0.073696, 0.10342, 0.1531, 0.25254", \
"0.088799, 0.10303, 0.13201, 0.18096, 0.2798", \
"0.15819, 0.17685, 0.20781, 0.25466, 0.351", \
"0.29004, 0.31803, 0.36488, 0.42784, 0.52692" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.05325, 0.073614, 0.11432, 0.18205, 0.31695", \
"0.05325, 0.073614, 0.11431, 0.18205, 0.31697", \
"0.059718, 0.07696, 0.11499, 0.18217, 0.31702", \
"0.094889, 0.10726, 0.13556, 0.19127, 0.31791", \
"0.17076, 0.18934, 0.21971, 0.26151, 0.35874" );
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
