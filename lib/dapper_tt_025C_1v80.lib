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
      value : 0.061754;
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
      value : 0.061754;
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
      capacitance : 0.0061374;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.005592;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0018045;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0019311;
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
"0.010533, 0.010799, 0.011374, 0.012379, 0.014449", \
"0.010279, 0.010493, 0.010978, 0.011884, 0.013856", \
"0.010279, 0.010442, 0.010801, 0.011508, 0.013188", \
"0.010639, 0.010817, 0.011133, 0.011637, 0.012823", \
"0.011476, 0.011719, 0.012147, 0.012748, 0.013761" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.010062, 0.010325, 0.010898, 0.011902, 0.013971", \
"0.0098091, 0.010021, 0.010504, 0.01141, 0.013379", \
"0.0098121, 0.0099722, 0.01033, 0.011036, 0.012713", \
"0.01018, 0.010355, 0.010669, 0.011167, 0.012347", \
"0.01102, 0.011263, 0.011688, 0.012286, 0.013294" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0097662, 0.010032, 0.010607, 0.011611, 0.01368", \
"0.0095144, 0.0097265, 0.010211, 0.011118, 0.013091", \
"0.0095168, 0.0096776, 0.010037, 0.010743, 0.012424", \
"0.0098805, 0.010057, 0.010371, 0.010871, 0.012054", \
"0.010719, 0.010962, 0.011388, 0.011988, 0.012997" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.010827, 0.011092, 0.011666, 0.01267, 0.01474", \
"0.010575, 0.010788, 0.011273, 0.01218, 0.014151", \
"0.010576, 0.010739, 0.011099, 0.011806, 0.013487", \
"0.010939, 0.011116, 0.011432, 0.011934, 0.013116", \
"0.011777, 0.012021, 0.012447, 0.013048, 0.014058" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0089232, 0.009201, 0.0097888, 0.010804, 0.012882", \
"0.0090813, 0.0093192, 0.0098613, 0.010839, 0.012893", \
"0.0097919, 0.0099544, 0.01037, 0.01121, 0.01312", \
"0.011687, 0.011936, 0.012302, 0.012892, 0.014388", \
"0.015193, 0.015736, 0.016574, 0.017544, 0.018818" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0086321, 0.0089077, 0.0094941, 0.010508, 0.012586", \
"0.0087888, 0.0090263, 0.0095696, 0.01055, 0.012599", \
"0.009499, 0.009661, 0.010075, 0.010916, 0.012832", \
"0.011391, 0.011642, 0.012007, 0.012597, 0.014093", \
"0.014894, 0.015437, 0.016276, 0.017247, 0.018523" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0084862, 0.0087641, 0.0093519, 0.010367, 0.012445", \
"0.0086441, 0.0088822, 0.0094247, 0.010402, 0.012457", \
"0.0093546, 0.009517, 0.0099329, 0.010773, 0.012684", \
"0.011249, 0.011499, 0.011864, 0.012454, 0.013951", \
"0.014756, 0.0153, 0.016138, 0.017108, 0.018382" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0090681, 0.0093439, 0.0099301, 0.010944, 0.013022", \
"0.0092254, 0.0094626, 0.010005, 0.010986, 0.013035", \
"0.0099359, 0.010098, 0.010513, 0.011353, 0.013269", \
"0.011827, 0.012078, 0.012445, 0.013035, 0.014529", \
"0.01533, 0.015873, 0.016712, 0.017684, 0.018959" );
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
"0.055086, 0.073272, 0.10977, 0.17081, 0.29284", \
"0.064529, 0.081222, 0.11572, 0.17503, 0.29572", \
"0.088957, 0.10411, 0.13525, 0.19035, 0.30656", \
"0.13724, 0.15827, 0.19403, 0.24547, 0.35097", \
"0.21193, 0.24284, 0.29468, 0.36645, 0.48436" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.099892, 0.13069, 0.19327, 0.29839, 0.5092", \
"0.12386, 0.15378, 0.21463, 0.31766, 0.52701", \
"0.17798, 0.20628, 0.26433, 0.36397, 0.56796", \
"0.31706, 0.34627, 0.40198, 0.49585, 0.69024", \
"0.60196, 0.64764, 0.72254, 0.82301, 1.009" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.027195, 0.035928, 0.053348, 0.08236, 0.14037", \
"0.040294, 0.048737, 0.065697, 0.094192, 0.15168", \
"0.066197, 0.076277, 0.092992, 0.12054, 0.17665", \
"0.11251, 0.12914, 0.15569, 0.18989, 0.24489", \
"0.18988, 0.21686, 0.25993, 0.31527, 0.39803" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.028738, 0.040358, 0.063594, 0.10227, 0.17941", \
"0.028028, 0.03856, 0.061149, 0.099353, 0.17605", \
"0.038821, 0.045629, 0.06311, 0.097034, 0.17177", \
"0.079418, 0.083486, 0.094145, 0.11563, 0.1747", \
"0.19886, 0.1891, 0.187, 0.20213, 0.23894" );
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
"0.055011, 0.073202, 0.10972, 0.17077, 0.2928", \
"0.064497, 0.081186, 0.11568, 0.17496, 0.29565", \
"0.089046, 0.10416, 0.13528, 0.19033, 0.30651", \
"0.1374, 0.15847, 0.19425, 0.24562, 0.35103", \
"0.21216, 0.24312, 0.29498, 0.36678, 0.48465" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.09938, 0.13018, 0.19284, 0.29801, 0.50884", \
"0.12368, 0.15359, 0.21438, 0.31726, 0.52653", \
"0.17791, 0.20619, 0.26419, 0.36372, 0.56758", \
"0.31723, 0.34636, 0.40198, 0.4958, 0.69008", \
"0.60212, 0.64781, 0.72271, 0.8231, 1.009" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.027373, 0.036106, 0.05353, 0.082542, 0.14056", \
"0.040459, 0.048907, 0.065871, 0.094344, 0.15181", \
"0.066364, 0.076439, 0.09317, 0.12072, 0.17677", \
"0.11268, 0.12932, 0.15587, 0.19007, 0.24507", \
"0.19003, 0.21701, 0.2601, 0.31544, 0.3982" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.028672, 0.040286, 0.063521, 0.10219, 0.17933", \
"0.027954, 0.038505, 0.061106, 0.099306, 0.176", \
"0.038704, 0.045531, 0.063034, 0.097, 0.17173", \
"0.079187, 0.08328, 0.094051, 0.11558, 0.17462", \
"0.19864, 0.18896, 0.18686, 0.20198, 0.23882" );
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
"0.057121, 0.075644, 0.11253, 0.17384, 0.29604", \
"0.070013, 0.088196, 0.12469, 0.18565, 0.30761", \
"0.099359, 0.11673, 0.15194, 0.21162, 0.33229", \
"0.16671, 0.19105, 0.228, 0.28434, 0.40031", \
"0.27225, 0.31124, 0.37612, 0.45918, 0.57743" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.092428, 0.12385, 0.18694, 0.29233, 0.5033", \
"0.0919, 0.12331, 0.18664, 0.29212, 0.50318", \
"0.097938, 0.12678, 0.1867, 0.29063, 0.50232", \
"0.11841, 0.15114, 0.20801, 0.30212, 0.5018", \
"0.13709, 0.17781, 0.2532, 0.36284, 0.54902" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.027365, 0.036123, 0.05359, 0.082646, 0.1407", \
"0.040013, 0.048513, 0.065673, 0.094472, 0.1523", \
"0.064481, 0.07455, 0.091621, 0.1196, 0.17659", \
"0.10957, 0.1248, 0.15033, 0.18479, 0.24113", \
"0.19195, 0.21398, 0.25149, 0.30281, 0.38401" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.030131, 0.04175, 0.064984, 0.10363, 0.18075", \
"0.031959, 0.042443, 0.065091, 0.10371, 0.18076", \
"0.046308, 0.053787, 0.071568, 0.10564, 0.18099", \
"0.083291, 0.093112, 0.10962, 0.13441, 0.19446", \
"0.15169, 0.16759, 0.19285, 0.22613, 0.2786" );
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
"0.057115, 0.075642, 0.11253, 0.17384, 0.29603", \
"0.070005, 0.088194, 0.12468, 0.18565, 0.3076", \
"0.099355, 0.11673, 0.15194, 0.21162, 0.33229", \
"0.16669, 0.19105, 0.228, 0.28434, 0.40031", \
"0.27224, 0.31123, 0.37611, 0.45918, 0.57743" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.092424, 0.12386, 0.18695, 0.29233, 0.50331", \
"0.091908, 0.12333, 0.18663, 0.29209, 0.50319", \
"0.09795, 0.12681, 0.18673, 0.29064, 0.50226", \
"0.11841, 0.15115, 0.20803, 0.30216, 0.5018", \
"0.1371, 0.17782, 0.25319, 0.36286, 0.549" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.027362, 0.036116, 0.053584, 0.082641, 0.14069", \
"0.040011, 0.048508, 0.065669, 0.094466, 0.1523", \
"0.064473, 0.074548, 0.091618, 0.1196, 0.17659", \
"0.10956, 0.1248, 0.15034, 0.18479, 0.24113", \
"0.19195, 0.21398, 0.25149, 0.30281, 0.384" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.030121, 0.041759, 0.064985, 0.10364, 0.18075", \
"0.031967, 0.042441, 0.065084, 0.10371, 0.18077", \
"0.046309, 0.053791, 0.071577, 0.10566, 0.18099", \
"0.083309, 0.093084, 0.1096, 0.1344, 0.19448", \
"0.15169, 0.16758, 0.19285, 0.22612, 0.2786" );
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
"0.010062, 0.010325, 0.010898, 0.011902, 0.013971", \
"0.0098091, 0.010021, 0.010504, 0.01141, 0.013379", \
"0.0098121, 0.0099722, 0.01033, 0.011036, 0.012713", \
"0.01018, 0.010355, 0.010669, 0.011167, 0.012347", \
"0.01102, 0.011263, 0.011688, 0.012286, 0.013294" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.010533, 0.010799, 0.011374, 0.012379, 0.014449", \
"0.010279, 0.010493, 0.010978, 0.011884, 0.013856", \
"0.010279, 0.010442, 0.010801, 0.011508, 0.013188", \
"0.010639, 0.010817, 0.011133, 0.011637, 0.012823", \
"0.011476, 0.011719, 0.012147, 0.012748, 0.013761" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.010827, 0.011092, 0.011666, 0.01267, 0.01474", \
"0.010575, 0.010788, 0.011273, 0.01218, 0.014151", \
"0.010576, 0.010739, 0.011099, 0.011806, 0.013487", \
"0.010939, 0.011116, 0.011432, 0.011934, 0.013116", \
"0.011777, 0.012021, 0.012447, 0.013048, 0.014058" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0097662, 0.010032, 0.010607, 0.011611, 0.01368", \
"0.0095144, 0.0097265, 0.010211, 0.011118, 0.013091", \
"0.0095168, 0.0096776, 0.010037, 0.010743, 0.012424", \
"0.0098805, 0.010057, 0.010371, 0.010871, 0.012054", \
"0.010719, 0.010962, 0.011388, 0.011988, 0.012997" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0086321, 0.0089077, 0.0094941, 0.010508, 0.012586", \
"0.0087888, 0.0090263, 0.0095696, 0.01055, 0.012599", \
"0.009499, 0.009661, 0.010075, 0.010916, 0.012832", \
"0.011391, 0.011642, 0.012007, 0.012597, 0.014093", \
"0.014894, 0.015437, 0.016276, 0.017247, 0.018523" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0089232, 0.009201, 0.0097888, 0.010804, 0.012882", \
"0.0090813, 0.0093192, 0.0098613, 0.010839, 0.012893", \
"0.0097919, 0.0099544, 0.01037, 0.01121, 0.01312", \
"0.011687, 0.011936, 0.012302, 0.012892, 0.014388", \
"0.015193, 0.015736, 0.016574, 0.017544, 0.018818" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_table_1) {
          values ( \
"0.0090681, 0.0093439, 0.0099301, 0.010944, 0.013022", \
"0.0092254, 0.0094626, 0.010005, 0.010986, 0.013035", \
"0.0099359, 0.010098, 0.010513, 0.011353, 0.013269", \
"0.011827, 0.012078, 0.012445, 0.013035, 0.014529", \
"0.01533, 0.015873, 0.016712, 0.017684, 0.018959" );
        }
        fall_power (energy_table_1) {
          values ( \
"0.0084862, 0.0087641, 0.0093519, 0.010367, 0.012445", \
"0.0086441, 0.0088822, 0.0094247, 0.010402, 0.012457", \
"0.0093546, 0.009517, 0.0099329, 0.010773, 0.012684", \
"0.011249, 0.011499, 0.011864, 0.012454, 0.013951", \
"0.014756, 0.0153, 0.016138, 0.017108, 0.018382" );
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
"0.054884, 0.07305, 0.10953, 0.17058, 0.29266", \
"0.064328, 0.081017, 0.11549, 0.17479, 0.29552", \
"0.088875, 0.104, 0.13509, 0.19012, 0.30637", \
"0.13719, 0.15828, 0.19407, 0.24539, 0.35075", \
"0.21206, 0.24312, 0.29499, 0.36671, 0.4844" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.099576, 0.1304, 0.19307, 0.29825, 0.50909", \
"0.12381, 0.15372, 0.21456, 0.31754, 0.52681", \
"0.17797, 0.20626, 0.26426, 0.36393, 0.5679", \
"0.31721, 0.34635, 0.40201, 0.49584, 0.69018", \
"0.60199, 0.64766, 0.72263, 0.82305, 1.009" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.02753, 0.03627, 0.053697, 0.08271, 0.14073", \
"0.040602, 0.049057, 0.06603, 0.094533, 0.15202", \
"0.066543, 0.076589, 0.093296, 0.12085, 0.17697", \
"0.11293, 0.12951, 0.15602, 0.1902, 0.2452", \
"0.19037, 0.21728, 0.26031, 0.31561, 0.39835" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.02885, 0.040468, 0.063727, 0.10242, 0.17959", \
"0.02815, 0.038702, 0.061313, 0.099537, 0.17625", \
"0.038837, 0.045705, 0.063263, 0.097301, 0.17198", \
"0.07935, 0.083499, 0.094255, 0.1158, 0.17489", \
"0.19876, 0.1891, 0.18704, 0.20211, 0.23893" );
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
"0.054944, 0.073093, 0.10956, 0.1706, 0.29267", \
"0.064375, 0.081042, 0.11551, 0.17478, 0.29551", \
"0.088793, 0.10394, 0.13507, 0.19011, 0.30633", \
"0.13707, 0.15813, 0.19388, 0.24526, 0.35069", \
"0.21184, 0.24284, 0.29466, 0.36639, 0.48411" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.10007, 0.13086, 0.19345, 0.29859, 0.50943", \
"0.12399, 0.1539, 0.21482, 0.31784, 0.52717", \
"0.17798, 0.20639, 0.26441, 0.36405, 0.56808", \
"0.31704, 0.34626, 0.40199, 0.49591, 0.69028", \
"0.60184, 0.6475, 0.72243, 0.82296, 1.009" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.02733, 0.036058, 0.053478, 0.082492, 0.14051", \
"0.040435, 0.048873, 0.065825, 0.094272, 0.15174", \
"0.06637, 0.076429, 0.093114, 0.12063, 0.17669", \
"0.11277, 0.12934, 0.15585, 0.19003, 0.24503", \
"0.19023, 0.21713, 0.26015, 0.31544, 0.39817" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.028918, 0.04054, 0.063811, 0.1025, 0.17967", \
"0.028207, 0.03877, 0.061343, 0.099587, 0.17632", \
"0.038927, 0.045806, 0.063351, 0.097346, 0.17203", \
"0.079493, 0.083611, 0.094381, 0.11594, 0.17496", \
"0.19892, 0.1893, 0.18719, 0.20225, 0.23907" );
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
"0.057004, 0.075487, 0.11235, 0.17366, 0.29589", \
"0.069886, 0.088041, 0.12452, 0.18551, 0.30747", \
"0.099228, 0.11657, 0.15176, 0.21145, 0.3322", \
"0.16642, 0.19083, 0.22783, 0.28418, 0.40017", \
"0.27178, 0.31081, 0.37578, 0.45898, 0.57731" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.092652, 0.12408, 0.18717, 0.29257, 0.50356", \
"0.092124, 0.12359, 0.18689, 0.29241, 0.50343", \
"0.098142, 0.12705, 0.18698, 0.29095, 0.50257", \
"0.11847, 0.1513, 0.20824, 0.30243, 0.50207", \
"0.13694, 0.17775, 0.25317, 0.36302, 0.54927" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.02751, 0.03627, 0.053737, 0.082792, 0.14084", \
"0.040157, 0.048656, 0.06581, 0.094594, 0.15244", \
"0.064658, 0.074706, 0.091746, 0.11973, 0.17671", \
"0.10981, 0.12499, 0.15049, 0.18491, 0.24127", \
"0.19228, 0.21429, 0.25176, 0.30304, 0.38418" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.030303, 0.041933, 0.065192, 0.10386, 0.18101", \
"0.032145, 0.042628, 0.065286, 0.10389, 0.18103", \
"0.046437, 0.053973, 0.071816, 0.10593, 0.18122", \
"0.083518, 0.093278, 0.10981, 0.13464, 0.19474", \
"0.15204, 0.1679, 0.19313, 0.22637, 0.27881" );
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
"0.056999, 0.075484, 0.11234, 0.17365, 0.29588", \
"0.069883, 0.088037, 0.12451, 0.18551, 0.30746", \
"0.09923, 0.11657, 0.15176, 0.21145, 0.3322", \
"0.16642, 0.19083, 0.22783, 0.28418, 0.40017", \
"0.27177, 0.3108, 0.37578, 0.45897, 0.57731" );
        }
        rise_transition (delay_table_1) {
          values ( \
"0.092635, 0.12407, 0.18716, 0.29256, 0.50355", \
"0.09212, 0.12357, 0.18687, 0.29242, 0.50345", \
"0.098143, 0.12703, 0.18699, 0.29095, 0.50257", \
"0.11847, 0.15128, 0.20823, 0.30243, 0.50204", \
"0.13697, 0.17777, 0.25315, 0.36297, 0.54925" );
        }
        cell_fall (delay_table_1) {
          values ( \
"0.027509, 0.036269, 0.053736, 0.082793, 0.14084", \
"0.040151, 0.048653, 0.065807, 0.094592, 0.15244", \
"0.064654, 0.074703, 0.091746, 0.11973, 0.17671", \
"0.1098, 0.12499, 0.15049, 0.18491, 0.24127", \
"0.19227, 0.21429, 0.25176, 0.30304, 0.38418" );
        }
        fall_transition (delay_table_1) {
          values ( \
"0.030298, 0.041941, 0.065183, 0.10387, 0.18101", \
"0.032129, 0.042612, 0.065288, 0.10392, 0.18102", \
"0.046434, 0.053972, 0.071747, 0.10594, 0.18123", \
"0.083535, 0.093347, 0.10978, 0.13462, 0.19473", \
"0.15202, 0.16791, 0.19312, 0.22637, 0.27881" );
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
