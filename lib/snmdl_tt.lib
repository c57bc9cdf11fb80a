/* Written by snmdl::char (tcl/char/liberty.tcl, make char) from the netlists of signoff extract */
library (snmdl_tt) {
  technology (cmos);
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (snmdl_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : snmdl_tt;
  lu_table_template (delay_pn_inv1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
  }
  power_lut_template (energy_pn_inv1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
  }
  lu_table_template (delay_pn_inv4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
  }
  power_lut_template (energy_pn_inv4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
  }
  lu_table_template (delay_nn_buf) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
  }
  power_lut_template (energy_nn_buf) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
  }
  lu_table_template (delay_pn_aoi22) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
  }
  power_lut_template (energy_pn_aoi22) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
  }
  cell (inj_bias) {
    area : 45.3600;
    pin (VBP) {
      direction : output;
    }
    pin (VBN) {
      direction : output;
    }
  }
  cell (nn_buf) {
    area : 18.1440;
    cell_leakage_power : 3.46582e+07;
    leakage_power () {
      value : 0;
      when : "!A";
    }
    leakage_power () {
      value : 6.93163e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0044132;
      max_transition : 0.5;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.00451583;
    }
    pin (Y0) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0306758, 0.0471813, 0.0747532, 0.121119, 0.199541", \
            "0.0251224, 0.0407963, 0.0678056, 0.113822, 0.192036", \
            "0.0120463, 0.0274344, 0.0543419, 0.0993302, 0.176071", \
            "-0.0135306, 0.00299106, 0.0285713, 0.0708206, 0.145224", \
            "-0.0863485, -0.0651925, -0.0341147, 0.0121644, 0.0840094" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0450574, 0.0696975, 0.111, 0.180672, 0.298022", \
            "0.0488031, 0.0722325, 0.111898, 0.180644, 0.298016", \
            "0.0547772, 0.0777259, 0.115908, 0.183743, 0.299502", \
            "0.0766722, 0.0951311, 0.129372, 0.193027, 0.304072", \
            "0.136147, 0.154255, 0.185211, 0.238412, 0.335935" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0163908, 0.0217213, 0.0306795, 0.0457869, 0.0712652", \
            "0.0265955, 0.0316055, 0.0403311, 0.0552801, 0.0806661", \
            "0.0500207, 0.0568633, 0.0661888, 0.080214, 0.104899", \
            "0.0962001, 0.106576, 0.121035, 0.140699, 0.166882", \
            "0.197773, 0.212685, 0.234083, 0.26402, 0.304914" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0148809, 0.0232284, 0.037136, 0.0600203, 0.0982218", \
            "0.016895, 0.0240445, 0.0371244, 0.0599951, 0.0982148", \
            "0.0301882, 0.03477, 0.0441673, 0.062965, 0.0984619", \
            "0.0604904, 0.0674128, 0.0765856, 0.0892901, 0.115357", \
            "0.123664, 0.135025, 0.149967, 0.169393, 0.194758" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "-7.77162e-05, -7.75338e-05, -7.81506e-05, -7.73646e-05, -7.80204e-05", \
            "-7.7328e-05, -7.75884e-05, -7.75404e-05, -7.72782e-05, -7.74972e-05", \
            "-7.7301e-05, -7.73682e-05, -7.72596e-05, -7.72524e-05, -7.73346e-05", \
            "-7.72638e-05, -7.72542e-05, -7.7286e-05, -7.7247e-05, -7.72446e-05", \
            "-7.7268e-05, -7.72632e-05, -7.72602e-05, -7.72446e-05, -7.7244e-05" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "7.6101e-05, 7.64028e-05, 7.67232e-05, 7.69674e-05, 7.71294e-05", \
            "7.66548e-05, 7.68942e-05, 7.70358e-05, 7.71168e-05, 7.71708e-05", \
            "7.7283e-05, 7.70646e-05, 7.71576e-05, 7.7193e-05, 7.7214e-05", \
            "7.72248e-05, 7.72368e-05, 7.72458e-05, 7.7226e-05, 7.72326e-05", \
            "7.72356e-05, 7.72392e-05, 7.72416e-05, 7.72428e-05, 7.72434e-05" \
          );
        }
      }
    }
    pin (Y1) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0292349, 0.0456575, 0.0731667, 0.119497, 0.197896", \
            "0.0235814, 0.0393766, 0.0663154, 0.112275, 0.190444", \
            "0.0112614, 0.0264548, 0.0530074, 0.0978792, 0.174563", \
            "-0.0142253, 0.002285, 0.027792, 0.0698433, 0.143869", \
            "-0.0871137, -0.0659116, -0.0348096, 0.0114561, 0.0832146" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0444078, 0.069134, 0.110482, 0.180172, 0.297531", \
            "0.0477738, 0.0713821, 0.111394, 0.180143, 0.297525", \
            "0.0537309, 0.0765854, 0.114852, 0.182786, 0.298809", \
            "0.0761274, 0.0945034, 0.128501, 0.191873, 0.302994", \
            "0.13571, 0.153803, 0.184722, 0.23781, 0.335064" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0160627, 0.0213631, 0.0303059, 0.0453949, 0.0708638", \
            "0.0263156, 0.0313016, 0.0399925, 0.0549211, 0.0802875", \
            "0.0496716, 0.056551, 0.0658933, 0.0799032, 0.104562", \
            "0.0957661, 0.10619, 0.120688, 0.140386, 0.166594", \
            "0.197242, 0.212205, 0.233648, 0.263633, 0.30457" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0147007, 0.023019, 0.0369517, 0.059847, 0.0980514", \
            "0.0167884, 0.0238965, 0.0369687, 0.0598228, 0.0980444", \
            "0.0301552, 0.0347535, 0.0441081, 0.0628576, 0.0983186", \
            "0.060361, 0.0673323, 0.0765548, 0.0892616, 0.115298", \
            "0.123436, 0.134867, 0.149869, 0.169331, 0.194724" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "-7.77162e-05, -7.75338e-05, -7.81506e-05, -7.73646e-05, -7.80204e-05", \
            "-7.7328e-05, -7.75884e-05, -7.75404e-05, -7.72782e-05, -7.74972e-05", \
            "-7.7301e-05, -7.73682e-05, -7.72596e-05, -7.72524e-05, -7.73346e-05", \
            "-7.72638e-05, -7.72542e-05, -7.7286e-05, -7.7247e-05, -7.72446e-05", \
            "-7.7268e-05, -7.72632e-05, -7.72602e-05, -7.72446e-05, -7.7244e-05" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "7.6101e-05, 7.64028e-05, 7.67232e-05, 7.69674e-05, 7.71294e-05", \
            "7.66548e-05, 7.68942e-05, 7.70358e-05, 7.71168e-05, 7.71708e-05", \
            "7.7283e-05, 7.70646e-05, 7.71576e-05, 7.7193e-05, 7.7214e-05", \
            "7.72248e-05, 7.72368e-05, 7.72458e-05, 7.7226e-05, 7.72326e-05", \
            "7.72356e-05, 7.72392e-05, 7.72416e-05, 7.72428e-05, 7.72434e-05" \
          );
        }
      }
    }
  }
  cell (pn_aoi22) {
    area : 16.3296;
    cell_leakage_power : 1.39436e+08;
    leakage_power () {
      value : 2.78872e+08;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 2.09154e+08;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 2.09154e+08;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 1.39436e+08;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 2.09154e+08;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 1.39436e+08;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 1.39436e+08;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 6.97182e+07;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 2.09154e+08;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 1.39436e+08;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 1.39436e+08;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 6.97182e+07;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 1.39436e+08;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 6.97182e+07;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 6.97182e+07;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 178.025;
      when : "A&B&C&D";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00392062;
      max_transition : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00363719;
      max_transition : 0.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00369006;
      max_transition : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00338926;
      max_transition : 0.5;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00790502;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B | C&D)";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0710936, 0.0876236, 0.115203, 0.161459, 0.239473", \
            "0.0646743, 0.0810248, 0.108546, 0.154896, 0.233102", \
            "0.0541652, 0.0710383, 0.0972728, 0.14252, 0.219885", \
            "0.0347429, 0.0500102, 0.0758234, 0.120611, 0.196879", \
            "-0.00743567, 0.0102446, 0.0379641, 0.0816212, 0.1528" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0807469, 0.105447, 0.147167, 0.217546, 0.335463", \
            "0.080517, 0.10528, 0.147028, 0.217459, 0.335417", \
            "0.0889288, 0.112289, 0.152447, 0.220673, 0.335179", \
            "0.100746, 0.123398, 0.163403, 0.228357, 0.342408", \
            "0.150943, 0.170271, 0.20283, 0.260562, 0.365701" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0228322, 0.0282495, 0.0373306, 0.052676, 0.0786157", \
            "0.0314437, 0.0366662, 0.0456045, 0.0608483, 0.0867381", \
            "0.0531159, 0.0593855, 0.0684386, 0.0828249, 0.108046", \
            "0.0939187, 0.103238, 0.116938, 0.136454, 0.163597", \
            "0.179691, 0.192835, 0.212683, 0.24164, 0.282576" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0327714, 0.04059, 0.0537687, 0.0762392, 0.11403", \
            "0.0337231, 0.0408517, 0.053762, 0.0762504, 0.114049", \
            "0.0458642, 0.0506914, 0.0603096, 0.0791937, 0.114394", \
            "0.0821689, 0.0866965, 0.0940869, 0.106421, 0.132698", \
            "0.156627, 0.163638, 0.174537, 0.191066, 0.215784" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000774257, 0.000774597, 0.000763882, 0.000774648, 0.000763756", \
            "0.00031663, 0.000312037, 0.000312122, 0.000315688, 0.000311996", \
            "-0.00082237, -0.000823363, -0.000823278, -0.000823312, -0.000825804", \
            "-0.00353053, -0.00353152, -0.00353144, -0.00353147, -0.00353276", \
            "-0.0102757, -0.0102767, -0.0102766, -0.0102767, -0.0102816" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "3.79836e-05, 3.93173e-05, 4.08512e-05, 4.18811e-05, 4.3184e-05", \
            "0.00189975, 0.00189941, 0.00189938, 0.00189921, 0.00190051", \
            "0.00658399, 0.00657993, 0.00657486, 0.00657073, 0.00656723", \
            "0.0178356, 0.0178339, 0.0178316, 0.0178275, 0.0178192", \
            "0.0459235, 0.0459243, 0.0459267, 0.0459298, 0.0459335" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.080809, 0.0969515, 0.124171, 0.170169, 0.24805", \
            "0.0754733, 0.0914809, 0.118572, 0.164473, 0.242298", \
            "0.067464, 0.0830304, 0.109168, 0.154047, 0.230929", \
            "0.0520804, 0.0670644, 0.0925467, 0.136486, 0.211358", \
            "0.0209648, 0.0373839, 0.0636581, 0.105976, 0.176275" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0964469, 0.121417, 0.163501, 0.234314, 0.352657", \
            "0.09619, 0.121136, 0.163273, 0.23415, 0.352563", \
            "0.101667, 0.125742, 0.166744, 0.236113, 0.352328", \
            "0.110497, 0.13379, 0.173907, 0.241243, 0.356737", \
            "0.149577, 0.170662, 0.205955, 0.267006, 0.374504" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0250085, 0.030279, 0.0391992, 0.0543922, 0.0802193", \
            "0.0337827, 0.0389893, 0.0478531, 0.0630037, 0.0888", \
            "0.0531166, 0.0591306, 0.0683111, 0.0830475, 0.108499", \
            "0.089207, 0.0979919, 0.111009, 0.129991, 0.157671", \
            "0.164652, 0.17725, 0.19612, 0.223538, 0.262519" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.032444, 0.0402937, 0.0535036, 0.0759973, 0.11385", \
            "0.032808, 0.0404233, 0.0535558, 0.0760533, 0.113897", \
            "0.0402419, 0.046358, 0.0574859, 0.0778685, 0.11415", \
            "0.0683146, 0.0735157, 0.0824171, 0.097657, 0.127297", \
            "0.130725, 0.136859, 0.147024, 0.163694, 0.190961" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.00104426, 0.00104597, 0.00103388, 0.00104465, 0.00103256", \
            "0.000584177, 0.000579885, 0.000577322, 0.000582088, 0.000577196", \
            "-0.000560623, -0.000564163, -0.000562878, -0.000564112, -0.000565404", \
            "-0.00327853, -0.00327832, -0.00327944, -0.00327947, -0.00328076", \
            "-0.0100297, -0.0100295, -0.0100306, -0.0100307, -0.0100344" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "-0.000122576, -0.000123283, -0.000123669, -0.000123719, -0.000124816", \
            "0.00171447, 0.00171413, 0.00171398, 0.00171441, 0.00171331", \
            "0.00636847, 0.00636525, 0.00636246, 0.00635833, 0.00635483", \
            "0.017604, 0.0176035, 0.0176, 0.0175959, 0.01759", \
            "0.0456847, 0.0456867, 0.0456879, 0.045691, 0.0456935" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0689971, 0.0854416, 0.112934, 0.159118, 0.23708", \
            "0.0627673, 0.0790374, 0.10646, 0.152707, 0.230822", \
            "0.0523827, 0.0692314, 0.0953732, 0.140523, 0.21778", \
            "0.0339698, 0.0491148, 0.0746908, 0.119051, 0.194959", \
            "-0.0079729, 0.00967101, 0.0373308, 0.0808752, 0.151821" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.080699, 0.105402, 0.147132, 0.217526, 0.335457", \
            "0.0803783, 0.105238, 0.146994, 0.217435, 0.33541", \
            "0.0880377, 0.111471, 0.151791, 0.220345, 0.335424", \
            "0.100167, 0.122559, 0.162117, 0.227329, 0.341502", \
            "0.150835, 0.170113, 0.20255, 0.260016, 0.364714" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0224112, 0.0277828, 0.0368432, 0.0521499, 0.0780651", \
            "0.0310852, 0.0362617, 0.045172, 0.0603669, 0.0862208", \
            "0.0527547, 0.0590153, 0.0680689, 0.0824198, 0.107593", \
            "0.0935701, 0.102886, 0.11658, 0.136085, 0.16321", \
            "0.179335, 0.192479, 0.21233, 0.241286, 0.282217" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0327582, 0.0405738, 0.0537669, 0.076241, 0.114039", \
            "0.0338032, 0.0409282, 0.0537548, 0.0762475, 0.114054", \
            "0.0459732, 0.0508167, 0.0604201, 0.0792679, 0.114439", \
            "0.082252, 0.0867833, 0.0941878, 0.106551, 0.132813", \
            "0.156737, 0.163747, 0.174644, 0.191173, 0.215894" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000759857, 0.000760197, 0.000749482, 0.000760248, 0.000749356", \
            "0.00030223, 0.000297637, 0.000297722, 0.000301288, 0.000297596", \
            "-0.00083677, -0.000837763, -0.000837678, -0.000837712, -0.000840204", \
            "-0.00354493, -0.00354592, -0.00354584, -0.00354707, -0.00354836", \
            "-0.0102901, -0.0102911, -0.010291, -0.0102911, -0.010296" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "5.27436e-05, 5.39573e-05, 5.53712e-05, 5.62811e-05, 5.7584e-05", \
            "0.00191535, 0.00191465, 0.00191438, 0.00191481, 0.00191491", \
            "0.00659935, 0.00659529, 0.00659046, 0.00658633, 0.00658163", \
            "0.01785, 0.0178483, 0.017846, 0.0178419, 0.0178348", \
            "0.0459379, 0.0459387, 0.0459411, 0.0459442, 0.0459479" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0820992, 0.0983154, 0.125612, 0.171667, 0.249574", \
            "0.0766867, 0.0927864, 0.119975, 0.165949, 0.243809", \
            "0.0684276, 0.0840901, 0.110396, 0.155416, 0.232372", \
            "0.0525758, 0.0676347, 0.0932521, 0.137426, 0.212578", \
            "0.021282, 0.0377241, 0.0640373, 0.106427, 0.176869" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0971479, 0.122074, 0.164067, 0.234734, 0.3529", \
            "0.0970054, 0.121922, 0.163951, 0.234654, 0.352856", \
            "0.102485, 0.126607, 0.167588, 0.236824, 0.352764", \
            "0.11083, 0.134279, 0.174577, 0.242003, 0.357467", \
            "0.149628, 0.170747, 0.206111, 0.2673, 0.375015" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0250749, 0.0303651, 0.0393071, 0.0545283, 0.0803701", \
            "0.0338419, 0.0390655, 0.0479477, 0.0631218, 0.0889299", \
            "0.0531817, 0.0591996, 0.0683877, 0.0831441, 0.108609", \
            "0.0892967, 0.0980768, 0.111091, 0.130072, 0.157757", \
            "0.164772, 0.177361, 0.19622, 0.223629, 0.262603" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0327204, 0.0405753, 0.0537745, 0.0762496, 0.114043", \
            "0.0330466, 0.0406662, 0.05379, 0.0762714, 0.114064", \
            "0.0404233, 0.0465353, 0.0576691, 0.0780479, 0.114294", \
            "0.0684412, 0.0736442, 0.0825416, 0.0977939, 0.127432", \
            "0.130814, 0.136951, 0.147117, 0.163794, 0.191067" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000866657, 0.000867165, 0.000855082, 0.000865848, 0.000854956", \
            "0.000408977, 0.000404685, 0.000403322, 0.000406888, 0.000403196", \
            "-0.000729823, -0.000733363, -0.000732078, -0.000732112, -0.000734604", \
            "-0.00344053, -0.00344032, -0.00344144, -0.00344147, -0.00344276", \
            "-0.0101869, -0.0101867, -0.0101866, -0.0101867, -0.0101916" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "-3.80964e-05, -3.88027e-05, -3.93088e-05, -3.97189e-05, -3.9616e-05", \
            "0.00181539, 0.00181493, 0.00181478, 0.00181401, 0.00181411", \
            "0.00649111, 0.00648789, 0.00648486, 0.00648073, 0.00647723", \
            "0.0177432, 0.0177415, 0.0177392, 0.0177351, 0.017728", \
            "0.0458323, 0.0458331, 0.0458343, 0.0458374, 0.0458411" \
          );
        }
      }
    }
  }
  cell (pn_inv1) {
    area : 10.8864;
    cell_leakage_power : 3.48591e+07;
    leakage_power () {
      value : 6.97181e+07;
      when : "!A";
    }
    leakage_power () {
      value : 28.5992;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00238039;
      max_transition : 0.5;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.0022466;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0316018, 0.0476271, 0.0747489, 0.120822, 0.199134", \
            "0.0261699, 0.0412985, 0.0677927, 0.113484, 0.191588", \
            "0.0126247, 0.027866, 0.0546456, 0.0991893, 0.175691", \
            "-0.0129586, 0.00338801, 0.028819, 0.0709496, 0.145289", \
            "-0.0855622, -0.0645905, -0.0336721, 0.0124647, 0.0842283" \
          );
        }
        rise_transition (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0447982, 0.0694565, 0.111153, 0.181569, 0.299718", \
            "0.0491623, 0.0722606, 0.111902, 0.181372, 0.299627", \
            "0.0560175, 0.0788445, 0.116817, 0.18491, 0.301074", \
            "0.0778903, 0.0964572, 0.130984, 0.194945, 0.306077", \
            "0.13801, 0.156065, 0.187034, 0.2404, 0.338318" \
          );
        }
        cell_fall (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0169661, 0.0222325, 0.0311004, 0.0461066, 0.0715366", \
            "0.0270685, 0.0320365, 0.0407033, 0.0555722, 0.080928", \
            "0.0504725, 0.0572394, 0.0665058, 0.080465, 0.105125", \
            "0.0965924, 0.106912, 0.121326, 0.140949, 0.167094", \
            "0.198482, 0.213293, 0.234614, 0.264483, 0.305315" \
          );
        }
        fall_transition (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0148113, 0.0229534, 0.0367828, 0.0597703, 0.098335", \
            "0.0166962, 0.0237239, 0.0367763, 0.0597837, 0.0983584", \
            "0.0299524, 0.0344429, 0.0437947, 0.0627159, 0.0986034", \
            "0.0604709, 0.0673171, 0.0764325, 0.0891164, 0.115424", \
            "0.124831, 0.136003, 0.150765, 0.17001, 0.195196" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000417422, 0.000418515, 0.000411289, 0.000418799, 0.000411702", \
            "-4.19704e-05, -4.51967e-05, -4.53427e-05, -4.34728e-05, -4.57699e-05", \
            "-0.00117869, -0.0011806, -0.00118062, -0.00118235, -0.00118345", \
            "-0.00388728, -0.00388775, -0.00388825, -0.00388878, -0.00388988", \
            "-0.0106312, -0.0106316, -0.0106315, -0.0106321, -0.0106344" \
          );
        }
        fall_power (energy_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000459158, 0.000460704, 0.000462113, 0.000463187, 0.000463931", \
            "0.00232136, 0.00232011, 0.00231922, 0.00231872, 0.0023185", \
            "0.00700733, 0.00700138, 0.00699546, 0.00698972, 0.00698494", \
            "0.0182603, 0.0182575, 0.0182529, 0.0182467, 0.0182385", \
            "0.0463495, 0.0463508, 0.0463526, 0.0463549, 0.0463581" \
          );
        }
      }
    }
  }
  cell (pn_inv4) {
    area : 21.7728;
    cell_leakage_power : 3.48591e+07;
    leakage_power () {
      value : 6.97181e+07;
      when : "!A";
    }
    leakage_power () {
      value : 78.5249;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00581759;
      max_transition : 0.5;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.0022466;
    }
    pin (Y0) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0317669, 0.0481185, 0.0754918, 0.121716, 0.200125", \
            "0.0263434, 0.0417767, 0.0685381, 0.114381, 0.192575", \
            "0.0127367, 0.0282165, 0.0553185, 0.100061, 0.176655", \
            "-0.0127019, 0.00376034, 0.0293319, 0.0716653, 0.146232", \
            "-0.0848142, -0.0638284, -0.032897, 0.0132777, 0.0850841" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0454135, 0.0698753, 0.111041, 0.180561, 0.297711", \
            "0.0498018, 0.0727552, 0.111818, 0.180406, 0.29762", \
            "0.0564271, 0.0791381, 0.116802, 0.184049, 0.299148", \
            "0.0780607, 0.0965285, 0.130776, 0.194055, 0.304246", \
            "0.137098, 0.155268, 0.186164, 0.239175, 0.336351" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0168068, 0.0221687, 0.031159, 0.0462999, 0.0718309", \
            "0.0269621, 0.0319896, 0.0407613, 0.055756, 0.0812137", \
            "0.0505853, 0.0573598, 0.0666298, 0.0806591, 0.105407", \
            "0.0972318, 0.107463, 0.121783, 0.141313, 0.167377", \
            "0.199215, 0.213946, 0.235141, 0.264875, 0.30558" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0151596, 0.0235299, 0.0374566, 0.0603358, 0.0983995", \
            "0.0170645, 0.0242629, 0.0374278, 0.0603438, 0.0984155", \
            "0.0305248, 0.035001, 0.0443969, 0.0632242, 0.0986362", \
            "0.0609934, 0.067753, 0.0767871, 0.0893461, 0.1153", \
            "0.123516, 0.134709, 0.149501, 0.168792, 0.194048" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "2.61421e-05, 2.6603e-05, 2.49423e-05, 2.69998e-05, 2.52255e-05", \
            "-8.69639e-05, -8.79792e-05, -8.81057e-05, -8.76682e-05, -8.82425e-05", \
            "-0.000368229, -0.000369159, -0.000369856, -0.000370588, -0.000371162", \
            "-0.00104403, -0.00104436, -0.00104466, -0.0010451, -0.00104597", \
            "-0.00273099, -0.00273081, -0.00273078, -0.00273092, -0.00273179" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000193543, 0.000194463, 0.000195309, 0.000195938, 0.000196361", \
            "0.000664927, 0.000663964, 0.000663211, 0.00066272, 0.000662437", \
            "0.00185067, 0.00184616, 0.0018418, 0.00183758, 0.00183407", \
            "0.00468042, 0.00467775, 0.00467364, 0.00466806, 0.00466112", \
            "0.0116923, 0.0116934, 0.0116949, 0.0116968, 0.0116991" \
          );
        }
      }
    }
    pin (Y1) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0276995, 0.0438034, 0.071001, 0.117113, 0.195462", \
            "0.022155, 0.0377484, 0.0642895, 0.109964, 0.188041", \
            "0.0102026, 0.0252174, 0.051421, 0.0959101, 0.172336", \
            "-0.0151193, 0.00138779, 0.0268263, 0.068676, 0.142309", \
            "-0.0876264, -0.0664029, -0.0352994, 0.010924, 0.0825592" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0427247, 0.0674209, 0.108752, 0.178375, 0.295594", \
            "0.0463797, 0.0697773, 0.109675, 0.178204, 0.295493", \
            "0.0529981, 0.0756328, 0.113345, 0.18082, 0.296557", \
            "0.0760786, 0.0942791, 0.127865, 0.190487, 0.300777", \
            "0.13544, 0.15352, 0.184306, 0.237013, 0.33348" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0157959, 0.0210869, 0.0300332, 0.0451301, 0.0706432", \
            "0.0260965, 0.0310528, 0.0397332, 0.0546698, 0.0800787", \
            "0.0494328, 0.0563492, 0.065713, 0.0796994, 0.104378", \
            "0.0957375, 0.106146, 0.120627, 0.140303, 0.166489", \
            "0.197316, 0.212246, 0.23364, 0.263568, 0.304448" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0143213, 0.0226917, 0.0366254, 0.0595629, 0.0976793", \
            "0.0164931, 0.0235804, 0.0366986, 0.0595785, 0.097694", \
            "0.0301675, 0.0347064, 0.0439873, 0.062681, 0.0979809", \
            "0.0604016, 0.0673359, 0.0765124, 0.0890978, 0.114923", \
            "0.12251, 0.133961, 0.148961, 0.168406, 0.193783" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "2.61421e-05, 2.6603e-05, 2.49423e-05, 2.69998e-05, 2.52255e-05", \
            "-8.69639e-05, -8.79792e-05, -8.81057e-05, -8.76682e-05, -8.82425e-05", \
            "-0.000368229, -0.000369159, -0.000369856, -0.000370588, -0.000371162", \
            "-0.00104403, -0.00104436, -0.00104466, -0.0010451, -0.00104597", \
            "-0.00273099, -0.00273081, -0.00273078, -0.00273092, -0.00273179" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000193543, 0.000194463, 0.000195309, 0.000195938, 0.000196361", \
            "0.000664927, 0.000663964, 0.000663211, 0.00066272, 0.000662437", \
            "0.00185067, 0.00184616, 0.0018418, 0.00183758, 0.00183407", \
            "0.00468042, 0.00467775, 0.00467364, 0.00466806, 0.00466112", \
            "0.0116923, 0.0116934, 0.0116949, 0.0116968, 0.0116991" \
          );
        }
      }
    }
    pin (Y2) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0275654, 0.0437027, 0.0709271, 0.117058, 0.19542", \
            "0.0220209, 0.0376581, 0.0642218, 0.109913, 0.188001", \
            "0.0101362, 0.0251579, 0.0513626, 0.0958631, 0.1723", \
            "-0.0151745, 0.00134603, 0.0267927, 0.068645, 0.142277", \
            "-0.0876796, -0.0664419, -0.0353281, 0.0109018, 0.08254" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0427612, 0.067445, 0.108767, 0.178381, 0.295593", \
            "0.0463635, 0.0697748, 0.109683, 0.178209, 0.295491", \
            "0.0529681, 0.0756027, 0.113326, 0.180806, 0.296548", \
            "0.0760784, 0.0942664, 0.127846, 0.190464, 0.300758", \
            "0.135469, 0.153525, 0.184301, 0.237002, 0.333464" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0157744, 0.0210705, 0.0300201, 0.0451199, 0.0706348", \
            "0.0260795, 0.0310393, 0.0397225, 0.0546607, 0.0800709", \
            "0.0494119, 0.0563356, 0.0657035, 0.0796918, 0.104371", \
            "0.0957131, 0.106129, 0.120616, 0.140296, 0.166483", \
            "0.197289, 0.212226, 0.233626, 0.263558, 0.304441" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0143186, 0.0226928, 0.0366268, 0.0595627, 0.0976783", \
            "0.0164916, 0.0235805, 0.0366992, 0.0595779, 0.0976929", \
            "0.0301643, 0.0347069, 0.0439875, 0.0626807, 0.0979797", \
            "0.0603917, 0.0673307, 0.0765107, 0.0890971, 0.114922", \
            "0.122496, 0.133952, 0.148956, 0.168404, 0.193782" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "2.61421e-05, 2.6603e-05, 2.49423e-05, 2.69998e-05, 2.52255e-05", \
            "-8.69639e-05, -8.79792e-05, -8.81057e-05, -8.76682e-05, -8.82425e-05", \
            "-0.000368229, -0.000369159, -0.000369856, -0.000370588, -0.000371162", \
            "-0.00104403, -0.00104436, -0.00104466, -0.0010451, -0.00104597", \
            "-0.00273099, -0.00273081, -0.00273078, -0.00273092, -0.00273179" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000193543, 0.000194463, 0.000195309, 0.000195938, 0.000196361", \
            "0.000664927, 0.000663964, 0.000663211, 0.00066272, 0.000662437", \
            "0.00185067, 0.00184616, 0.0018418, 0.00183758, 0.00183407", \
            "0.00468042, 0.00467775, 0.00467364, 0.00466806, 0.00466112", \
            "0.0116923, 0.0116934, 0.0116949, 0.0116968, 0.0116991" \
          );
        }
      }
    }
    pin (Y3) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0281699, 0.0443183, 0.0715473, 0.117682, 0.196044", \
            "0.0226671, 0.0382502, 0.0648349, 0.110534, 0.188624", \
            "0.0107102, 0.0257393, 0.051973, 0.0964646, 0.172913", \
            "-0.0144983, 0.00195424, 0.0273616, 0.0692189, 0.142874", \
            "-0.086789, -0.0656677, -0.0346579, 0.0114973, 0.0830993" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0437662, 0.0684107, 0.109701, 0.179296, 0.296491", \
            "0.0472901, 0.0706849, 0.11058, 0.179126, 0.29639", \
            "0.0538308, 0.0764024, 0.114203, 0.181705, 0.297436", \
            "0.0767589, 0.0949835, 0.12863, 0.191272, 0.301625", \
            "0.136111, 0.154202, 0.184975, 0.237701, 0.334238" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0159743, 0.0212689, 0.0302242, 0.045322, 0.070837", \
            "0.0262592, 0.0312321, 0.0399203, 0.0548635, 0.0802738", \
            "0.0497077, 0.0565718, 0.0658967, 0.0798867, 0.10457", \
            "0.0961566, 0.106497, 0.120913, 0.140532, 0.166668", \
            "0.197894, 0.212745, 0.234068, 0.26392, 0.304729" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0146656, 0.0230242, 0.036952, 0.0598828, 0.0979764", \
            "0.01679, 0.0239085, 0.0370123, 0.0598883, 0.0979891", \
            "0.0303482, 0.0348845, 0.0442242, 0.0629598, 0.0982706", \
            "0.0607098, 0.067583, 0.076693, 0.0892831, 0.115152", \
            "0.122972, 0.134317, 0.149247, 0.168632, 0.193961" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "2.61421e-05, 2.6603e-05, 2.49423e-05, 2.69998e-05, 2.52255e-05", \
            "-8.69639e-05, -8.79792e-05, -8.81057e-05, -8.76682e-05, -8.82425e-05", \
            "-0.000368229, -0.000369159, -0.000369856, -0.000370588, -0.000371162", \
            "-0.00104403, -0.00104436, -0.00104466, -0.0010451, -0.00104597", \
            "-0.00273099, -0.00273081, -0.00273078, -0.00273092, -0.00273179" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000193543, 0.000194463, 0.000195309, 0.000195938, 0.000196361", \
            "0.000664927, 0.000663964, 0.000663211, 0.00066272, 0.000662437", \
            "0.00185067, 0.00184616, 0.0018418, 0.00183758, 0.00183407", \
            "0.00468042, 0.00467775, 0.00467364, 0.00466806, 0.00466112", \
            "0.0116923, 0.0116934, 0.0116949, 0.0116968, 0.0116991" \
          );
        }
      }
    }
  }
}
