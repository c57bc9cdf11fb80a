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
    area : 12.7008;
    cell_leakage_power : 2.8101e+07;
    leakage_power () {
      value : 0;
      when : "!A";
    }
    leakage_power () {
      value : 5.6202e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00289045;
      max_transition : 0.5;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.000810638;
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
            "0.0308258, 0.0473254, 0.0748902, 0.121244, 0.199656", \
            "0.0252534, 0.040937, 0.0679457, 0.113953, 0.192155", \
            "0.012209, 0.0275891, 0.054485, 0.0994615, 0.176194", \
            "-0.0133335, 0.00316302, 0.0287251, 0.0709643, 0.145352", \
            "-0.0860822, -0.0649655, -0.0339212, 0.0123307, 0.0841589" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0453852, 0.0700118, 0.111299, 0.18096, 0.298305", \
            "0.049092, 0.0725147, 0.112194, 0.180937, 0.298301", \
            "0.055021, 0.0779498, 0.116169, 0.18401, 0.299778", \
            "0.0768916, 0.0953538, 0.129615, 0.19326, 0.304323", \
            "0.136375, 0.154489, 0.185435, 0.23864, 0.336173" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.01645, 0.0217715, 0.0307359, 0.0458354, 0.0713105", \
            "0.0266456, 0.0316559, 0.040382, 0.0553284, 0.0807119", \
            "0.0501042, 0.0569272, 0.0662382, 0.0802626, 0.104946", \
            "0.0963306, 0.10668, 0.121119, 0.140763, 0.166928", \
            "0.197965, 0.212846, 0.234219, 0.264128, 0.304997" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0150199, 0.0233314, 0.0372378, 0.0601214, 0.0983111", \
            "0.0169845, 0.0241419, 0.0372206, 0.0600904, 0.0983106", \
            "0.0302628, 0.0348368, 0.0442434, 0.0630544, 0.0985567", \
            "0.0605946, 0.067496, 0.0766491, 0.0893557, 0.115438", \
            "0.12384, 0.135162, 0.150072, 0.169477, 0.194824" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "-0.000101162, -0.000100998, -0.000101156, -0.000100843, -0.000101038", \
            "-0.000100863, -0.000100939, -0.000100896, -0.000100792, -0.000100857", \
            "-0.000100822, -0.000100832, -0.000100784, -0.000100777, -0.000100802", \
            "-0.000100788, -0.00010078, -0.000100788, -0.000100772, -0.000100771", \
            "-0.000100784, -0.000100779, -0.000100777, -0.000100771, -0.00010077" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "9.96194e-05, 9.98928e-05, 0.000100179, 0.000100398, 0.000100544", \
            "0.000100221, 0.000100437, 0.000100565, 0.000100639, 0.000100688", \
            "0.000100801, 0.000100604, 0.000100688, 0.00010072, 0.000100739", \
            "0.000100751, 0.000100762, 0.00010077, 0.000100752, 0.000100758", \
            "0.000100762, 0.000100765, 0.000100767, 0.000100768, 0.000100769" \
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
            "0.0292466, 0.0456679, 0.073173, 0.119493, 0.197884", \
            "0.0235843, 0.0393842, 0.0663221, 0.112272, 0.190432", \
            "0.0112622, 0.0264541, 0.0530055, 0.0978787, 0.174553", \
            "-0.014229, 0.00228004, 0.0277861, 0.0698363, 0.143861", \
            "-0.0871204, -0.0659186, -0.0348166, 0.0114491, 0.0832086" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0444152, 0.0691327, 0.110472, 0.180155, 0.297514", \
            "0.0477781, 0.0713863, 0.111391, 0.18013, 0.297508", \
            "0.0537227, 0.0765824, 0.114852, 0.182779, 0.2988", \
            "0.0761221, 0.0945003, 0.128499, 0.191874, 0.302991", \
            "0.135717, 0.153809, 0.184727, 0.237815, 0.335068" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0160655, 0.0213568, 0.0303087, 0.0453907, 0.0708619", \
            "0.0263154, 0.0313007, 0.0399905, 0.0549175, 0.0802821", \
            "0.0496687, 0.056548, 0.0658902, 0.0798997, 0.104557", \
            "0.0957616, 0.106185, 0.120685, 0.140382, 0.166591", \
            "0.197243, 0.212205, 0.233647, 0.263632, 0.304569" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0147318, 0.0230506, 0.0369285, 0.0598373, 0.09805", \
            "0.0167867, 0.0238933, 0.0369644, 0.0598174, 0.09804", \
            "0.030152, 0.034751, 0.0441049, 0.0628541, 0.0983165", \
            "0.0603616, 0.0673332, 0.076556, 0.0892631, 0.1153", \
            "0.123448, 0.134877, 0.149877, 0.169338, 0.194729" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "-0.000101162, -0.000100998, -0.000101156, -0.000100843, -0.000101038", \
            "-0.000100863, -0.000100939, -0.000100896, -0.000100792, -0.000100857", \
            "-0.000100822, -0.000100832, -0.000100784, -0.000100777, -0.000100802", \
            "-0.000100788, -0.00010078, -0.000100788, -0.000100772, -0.000100771", \
            "-0.000100784, -0.000100779, -0.000100777, -0.000100771, -0.00010077" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "9.96194e-05, 9.98928e-05, 0.000100179, 0.000100398, 0.000100544", \
            "0.000100221, 0.000100437, 0.000100565, 0.000100639, 0.000100688", \
            "0.000100801, 0.000100604, 0.000100688, 0.00010072, 0.000100739", \
            "0.000100751, 0.000100762, 0.00010077, 0.000100752, 0.000100758", \
            "0.000100762, 0.000100765, 0.000100767, 0.000100768, 0.000100769" \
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
            "0.0710998, 0.0876291, 0.115207, 0.161462, 0.239475", \
            "0.0646796, 0.0810297, 0.10855, 0.154899, 0.233103", \
            "0.0541677, 0.0710408, 0.0972754, 0.142521, 0.219885", \
            "0.0347419, 0.0500093, 0.0758225, 0.12061, 0.196879", \
            "-0.00743801, 0.0102424, 0.0379621, 0.0816194, 0.152798" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0807443, 0.105444, 0.147164, 0.217542, 0.33546", \
            "0.0805157, 0.105278, 0.147025, 0.217455, 0.335413", \
            "0.088928, 0.112288, 0.152446, 0.220671, 0.335176", \
            "0.100744, 0.123397, 0.163404, 0.228358, 0.342408", \
            "0.150944, 0.170272, 0.202832, 0.260564, 0.365704" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0228325, 0.0282498, 0.0373308, 0.052676, 0.0786153", \
            "0.031444, 0.0366664, 0.0456047, 0.0608482, 0.0867378", \
            "0.0531156, 0.0593853, 0.0684385, 0.082825, 0.108046", \
            "0.0939178, 0.103237, 0.116937, 0.136454, 0.163597", \
            "0.179691, 0.192835, 0.212684, 0.24164, 0.282577" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0327712, 0.0405898, 0.0537684, 0.076239, 0.114031", \
            "0.0337229, 0.0408515, 0.0537617, 0.0762502, 0.114049", \
            "0.0458643, 0.0506915, 0.0603098, 0.079194, 0.114395", \
            "0.0821701, 0.0866977, 0.0940881, 0.106422, 0.132699", \
            "0.156631, 0.163642, 0.174541, 0.191069, 0.215786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000774255, 0.000774597, 0.000765082, 0.000774648, 0.000764956", \
            "0.000316628, 0.000312037, 0.000312122, 0.000315688, 0.000311996", \
            "-0.000821172, -0.000823363, -0.000823278, -0.000823312, -0.000824604", \
            "-0.00353053, -0.00353152, -0.00353144, -0.00353147, -0.00353276", \
            "-0.0102757, -0.0102767, -0.0102766, -0.0102767, -0.0102816" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "3.81025e-05, 3.94373e-05, 4.09712e-05, 4.18811e-05, 4.3184e-05", \
            "0.00189999, 0.00189953, 0.0018995, 0.00189921, 0.00190051", \
            "0.00658411, 0.00658005, 0.00657606, 0.00657073, 0.00656723", \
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
            "0.080819, 0.0969605, 0.124178, 0.170174, 0.248052", \
            "0.0754825, 0.0914894, 0.118579, 0.164478, 0.2423", \
            "0.0674697, 0.0830362, 0.109173, 0.154051, 0.23093", \
            "0.0520802, 0.0670643, 0.0925468, 0.136487, 0.211359", \
            "0.0209627, 0.0373819, 0.0636562, 0.105975, 0.176274" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0964438, 0.121412, 0.163495, 0.234306, 0.352649", \
            "0.0961886, 0.121133, 0.163269, 0.234143, 0.352556", \
            "0.101667, 0.125741, 0.166742, 0.236109, 0.352322", \
            "0.110495, 0.13379, 0.173908, 0.241243, 0.356736", \
            "0.149578, 0.170663, 0.205957, 0.267008, 0.374507" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0250092, 0.0302798, 0.0391999, 0.0543926, 0.0802191", \
            "0.0337833, 0.0389899, 0.0478536, 0.0630039, 0.0887996", \
            "0.0531165, 0.0591306, 0.0683112, 0.0830477, 0.108499", \
            "0.089206, 0.0979911, 0.111008, 0.12999, 0.157671", \
            "0.164652, 0.17725, 0.19612, 0.223538, 0.26252" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0324445, 0.040294, 0.0535036, 0.0759969, 0.11385", \
            "0.0328083, 0.0404233, 0.0535556, 0.0760528, 0.113896", \
            "0.0402418, 0.0463581, 0.057486, 0.0778685, 0.11415", \
            "0.0683148, 0.0735162, 0.0824179, 0.0976583, 0.127298", \
            "0.130729, 0.136863, 0.147027, 0.163697, 0.190964" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.00104425, 0.00104597, 0.00103388, 0.00104465, 0.00103256", \
            "0.000584175, 0.000579885, 0.000578522, 0.000582088, 0.000577196", \
            "-0.000560625, -0.000564163, -0.000562878, -0.000562912, -0.000565404", \
            "-0.00327733, -0.00327832, -0.00327944, -0.00327947, -0.00328076", \
            "-0.0100297, -0.0100295, -0.0100294, -0.0100307, -0.0100344" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "-0.000122457, -0.000123163, -0.000123549, -0.000123719, -0.000123616", \
            "0.00171483, 0.00171449, 0.00171422, 0.00171441, 0.00171451", \
            "0.00636883, 0.00636561, 0.00636246, 0.00635833, 0.00635603", \
            "0.0176052, 0.0176035, 0.0176, 0.0175959, 0.01759", \
            "0.0456859, 0.0456867, 0.0456879, 0.045691, 0.0456935" \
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
            "0.0690033, 0.0854472, 0.112939, 0.159121, 0.237082", \
            "0.0627727, 0.0790424, 0.106464, 0.152709, 0.230823", \
            "0.0523851, 0.0692339, 0.0953758, 0.140525, 0.21778", \
            "0.0339688, 0.0491139, 0.07469, 0.11905, 0.194958", \
            "-0.00797525, 0.00966882, 0.0373288, 0.0808734, 0.151819" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0806967, 0.105399, 0.147129, 0.217522, 0.335454", \
            "0.0803774, 0.105237, 0.146991, 0.217432, 0.335406", \
            "0.088037, 0.11147, 0.151789, 0.220343, 0.335421", \
            "0.100166, 0.122558, 0.162117, 0.227329, 0.341502", \
            "0.150836, 0.170115, 0.202551, 0.260019, 0.364717" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0224116, 0.0277832, 0.0368435, 0.0521499, 0.0780648", \
            "0.0310854, 0.036262, 0.0451722, 0.0603669, 0.0862205", \
            "0.0527543, 0.0590151, 0.0680689, 0.0824199, 0.107593", \
            "0.0935693, 0.102885, 0.11658, 0.136084, 0.16321", \
            "0.179335, 0.19248, 0.212331, 0.241287, 0.282217" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0327581, 0.0405736, 0.0537667, 0.0762408, 0.114039", \
            "0.033803, 0.040928, 0.0537546, 0.0762473, 0.114054", \
            "0.0459732, 0.0508168, 0.0604203, 0.0792682, 0.114439", \
            "0.0822532, 0.0867845, 0.0941891, 0.106553, 0.132815", \
            "0.156742, 0.163751, 0.174647, 0.191176, 0.215897" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000759855, 0.000760197, 0.000750682, 0.000760248, 0.000749356", \
            "0.000302228, 0.000297637, 0.000297722, 0.000301288, 0.000297596", \
            "-0.000836772, -0.000837763, -0.000837678, -0.000837712, -0.000840204", \
            "-0.00354493, -0.00354592, -0.00354584, -0.00354587, -0.00354716", \
            "-0.0102901, -0.0102911, -0.010291, -0.0102911, -0.010296" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "5.28625e-05, 5.40773e-05, 5.54912e-05, 5.62811e-05, 5.7584e-05", \
            "0.00191547, 0.00191489, 0.00191462, 0.00191481, 0.00191491", \
            "0.00659947, 0.00659541, 0.00659046, 0.00658633, 0.00658163", \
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
            "0.0821051, 0.0983206, 0.125616, 0.17167, 0.249575", \
            "0.076692, 0.0927912, 0.119979, 0.165952, 0.24381", \
            "0.0684304, 0.0840929, 0.110399, 0.155417, 0.232373", \
            "0.0525748, 0.0676337, 0.0932512, 0.137426, 0.212577", \
            "0.0212798, 0.037722, 0.0640354, 0.106425, 0.176867" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0971452, 0.122071, 0.164064, 0.23473, 0.352896", \
            "0.0970036, 0.12192, 0.163948, 0.23465, 0.352852", \
            "0.102484, 0.126605, 0.167587, 0.236822, 0.35276", \
            "0.110829, 0.134279, 0.174577, 0.242004, 0.357466", \
            "0.149629, 0.170748, 0.206113, 0.267302, 0.375017" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0250753, 0.0303654, 0.0393073, 0.0545282, 0.0803698", \
            "0.0338422, 0.0390658, 0.0479478, 0.0631217, 0.0889295", \
            "0.0531815, 0.0591994, 0.0683876, 0.0831441, 0.108609", \
            "0.0892956, 0.098076, 0.111091, 0.130072, 0.157757", \
            "0.164771, 0.177361, 0.19622, 0.22363, 0.262604" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0327201, 0.0405749, 0.0537741, 0.0762493, 0.114043", \
            "0.0330463, 0.0406659, 0.0537896, 0.076271, 0.114064", \
            "0.040423, 0.0465352, 0.0576691, 0.0780481, 0.114295", \
            "0.0684414, 0.0736446, 0.0825423, 0.0977953, 0.127434", \
            "0.130817, 0.136954, 0.14712, 0.163797, 0.191069" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000866655, 0.000868365, 0.000855082, 0.000865848, 0.000854956", \
            "0.000408975, 0.000404685, 0.000403322, 0.000406888, 0.000403196", \
            "-0.000729825, -0.000733363, -0.000732078, -0.000732112, -0.000734604", \
            "-0.00344053, -0.00344032, -0.00344144, -0.00344147, -0.00344276", \
            "-0.0101869, -0.0101867, -0.0101866, -0.0101867, -0.0101916" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "-3.79775e-05, -3.86827e-05, -3.91888e-05, -3.97189e-05, -3.9616e-05", \
            "0.00181563, 0.00181517, 0.0018149, 0.00181521, 0.00181411", \
            "0.00649123, 0.00648801, 0.00648486, 0.00648073, 0.00647843", \
            "0.0177432, 0.0177415, 0.0177392, 0.0177351, 0.0177292", \
            "0.0458323, 0.0458331, 0.0458355, 0.0458374, 0.0458411" \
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
            "0.0316104, 0.0476352, 0.0747551, 0.120826, 0.199135", \
            "0.0261752, 0.0413051, 0.0677984, 0.113488, 0.191589", \
            "0.0126263, 0.027868, 0.0546482, 0.0991918, 0.175691", \
            "-0.0129602, 0.00338664, 0.0288178, 0.0709487, 0.145288", \
            "-0.0855654, -0.0645932, -0.0336744, 0.0124628, 0.0842266" \
          );
        }
        rise_transition (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.044798, 0.0694544, 0.111149, 0.181564, 0.299714", \
            "0.0491626, 0.0722598, 0.111899, 0.181368, 0.299623", \
            "0.0560149, 0.0788437, 0.116817, 0.184909, 0.301071", \
            "0.0778881, 0.0964558, 0.130984, 0.194946, 0.306077", \
            "0.138014, 0.156068, 0.187037, 0.240403, 0.338321" \
          );
        }
        cell_fall (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0169667, 0.022233, 0.0311008, 0.0461065, 0.0715359", \
            "0.0270687, 0.0320369, 0.0407035, 0.055572, 0.0809273", \
            "0.0504719, 0.057239, 0.0665056, 0.080465, 0.105125", \
            "0.0965913, 0.106911, 0.121326, 0.140949, 0.167094", \
            "0.198483, 0.213294, 0.234615, 0.264484, 0.305316" \
          );
        }
        fall_transition (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0148114, 0.0229531, 0.0367819, 0.0597693, 0.0983347", \
            "0.0166959, 0.0237235, 0.0367756, 0.0597828, 0.0983582", \
            "0.0299516, 0.0344426, 0.0437945, 0.0627157, 0.0986038", \
            "0.0604716, 0.067318, 0.0764336, 0.0891178, 0.115426", \
            "0.124836, 0.136008, 0.150769, 0.170013, 0.195199" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000417421, 0.000418515, 0.000411409, 0.000418799, 0.000411702", \
            "-4.18514e-05, -4.50767e-05, -4.52227e-05, -4.22728e-05, -4.57699e-05", \
            "-0.00117857, -0.00118048, -0.00118062, -0.00118235, -0.00118345", \
            "-0.00388704, -0.00388763, -0.00388825, -0.00388878, -0.00388988", \
            "-0.0106312, -0.0106316, -0.0106315, -0.0106321, -0.0106344" \
          );
        }
        fall_power (energy_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.000459332, 0.000460869, 0.000462267, 0.000463335, 0.000464073", \
            "0.0023216, 0.00232036, 0.00231947, 0.00231899, 0.00231876", \
            "0.00700745, 0.00700152, 0.00699564, 0.00698994, 0.00698518", \
            "0.0182604, 0.0182576, 0.0182531, 0.0182467, 0.0182387", \
            "0.0463496, 0.0463509, 0.0463527, 0.046355, 0.0463582" \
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
            "0.0317689, 0.0481201, 0.0754927, 0.121716, 0.200124", \
            "0.0263437, 0.0417774, 0.0685387, 0.114381, 0.192574", \
            "0.0127353, 0.0282149, 0.055317, 0.100061, 0.176653", \
            "-0.012706, 0.00375653, 0.0293283, 0.0716618, 0.146229", \
            "-0.0848217, -0.063835, -0.0329026, 0.013273, 0.0850802" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0454095, 0.0698723, 0.11104, 0.180562, 0.297715", \
            "0.0497978, 0.0727526, 0.111818, 0.180408, 0.297624", \
            "0.0564216, 0.0791355, 0.116802, 0.184053, 0.299153", \
            "0.0780565, 0.0965256, 0.130776, 0.19406, 0.304253", \
            "0.137103, 0.155272, 0.186168, 0.239182, 0.336361" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0168068, 0.0221683, 0.031158, 0.0462984, 0.0718292", \
            "0.0269618, 0.0319891, 0.0407603, 0.0557545, 0.0812119", \
            "0.0505831, 0.057358, 0.0666284, 0.0806577, 0.105405", \
            "0.0972275, 0.10746, 0.12178, 0.141311, 0.167376", \
            "0.199214, 0.213946, 0.235141, 0.264876, 0.305581" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0151562, 0.0235258, 0.0374529, 0.0603334, 0.0984003", \
            "0.0170616, 0.0242592, 0.0374241, 0.0603414, 0.0984164", \
            "0.0305213, 0.0349981, 0.0443942, 0.0632226, 0.0986375", \
            "0.0609922, 0.0677527, 0.0767874, 0.0893471, 0.115303", \
            "0.123525, 0.134719, 0.149511, 0.1688, 0.194055" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "2.61418e-05, 2.6603e-05, 2.49423e-05, 2.69998e-05, 2.52255e-05", \
            "-8.69342e-05, -8.79792e-05, -8.80757e-05, -8.73682e-05, -8.82425e-05", \
            "-0.000368229, -0.000369129, -0.000369856, -0.000370588, -0.000371162", \
            "-0.001044, -0.00104436, -0.00104466, -0.0010448, -0.00104597", \
            "-0.00273099, -0.00273081, -0.00273078, -0.00273092, -0.00273179" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.00019357, 0.000194486, 0.000195329, 0.000195955, 0.000196377", \
            "0.000664942, 0.000663985, 0.000663235, 0.00066275, 0.00066247", \
            "0.00185062, 0.00184613, 0.00184178, 0.00183758, 0.00183408", \
            "0.00468036, 0.00467766, 0.00467355, 0.004668, 0.00466106", \
            "0.0116923, 0.0116935, 0.0116949, 0.0116968, 0.0116991" \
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
            "0.0277021, 0.0438056, 0.0710023, 0.117113, 0.19546", \
            "0.0221558, 0.0377495, 0.0642904, 0.109964, 0.18804", \
            "0.0102016, 0.0252163, 0.0514198, 0.0959093, 0.172335", \
            "-0.0151231, 0.00138422, 0.0268229, 0.0686727, 0.142306", \
            "-0.0876338, -0.0664093, -0.035305, 0.0109193, 0.0825553" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0427209, 0.0674174, 0.10875, 0.178375, 0.295598", \
            "0.0463756, 0.0697744, 0.109674, 0.178205, 0.295497", \
            "0.0529921, 0.0756293, 0.113345, 0.180822, 0.296561", \
            "0.0760739, 0.0942755, 0.127864, 0.19049, 0.300783", \
            "0.135445, 0.153524, 0.184311, 0.237019, 0.333489" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0157961, 0.0210866, 0.0300323, 0.0451287, 0.0706414", \
            "0.0260963, 0.0310523, 0.0397323, 0.0546683, 0.0800769", \
            "0.0494306, 0.0563474, 0.0657116, 0.0796979, 0.104377", \
            "0.095733, 0.106142, 0.120624, 0.140302, 0.166488", \
            "0.197316, 0.212246, 0.23364, 0.263568, 0.304449" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0143186, 0.022688, 0.0366218, 0.0595604, 0.09768", \
            "0.0164899, 0.0235765, 0.0366949, 0.059576, 0.0976946", \
            "0.0301641, 0.0347037, 0.0439846, 0.0626792, 0.097982", \
            "0.0604002, 0.0673353, 0.0765126, 0.0890988, 0.114926", \
            "0.12252, 0.133971, 0.14897, 0.168415, 0.193791" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "2.61418e-05, 2.6603e-05, 2.49423e-05, 2.69998e-05, 2.52255e-05", \
            "-8.69342e-05, -8.79792e-05, -8.80757e-05, -8.73682e-05, -8.82425e-05", \
            "-0.000368229, -0.000369129, -0.000369856, -0.000370588, -0.000371162", \
            "-0.001044, -0.00104436, -0.00104466, -0.0010448, -0.00104597", \
            "-0.00273099, -0.00273081, -0.00273078, -0.00273092, -0.00273179" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.00019357, 0.000194486, 0.000195329, 0.000195955, 0.000196377", \
            "0.000664942, 0.000663985, 0.000663235, 0.00066275, 0.00066247", \
            "0.00185062, 0.00184613, 0.00184178, 0.00183758, 0.00183408", \
            "0.00468036, 0.00467766, 0.00467355, 0.004668, 0.00466106", \
            "0.0116923, 0.0116935, 0.0116949, 0.0116968, 0.0116991" \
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
            "0.0275681, 0.0437049, 0.0709285, 0.117058, 0.195419", \
            "0.0220217, 0.0376593, 0.0642227, 0.109913, 0.188", \
            "0.0101353, 0.0251567, 0.0513615, 0.0958624, 0.172298", \
            "-0.0151783, 0.00134246, 0.0267893, 0.0686417, 0.142274", \
            "-0.087687, -0.0664484, -0.0353336, 0.0108971, 0.0825361" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0427574, 0.0674415, 0.108765, 0.178381, 0.295596", \
            "0.0463593, 0.0697719, 0.109682, 0.17821, 0.295495", \
            "0.0529621, 0.0755991, 0.113325, 0.180809, 0.296553", \
            "0.0760737, 0.0942629, 0.127845, 0.190468, 0.300765", \
            "0.135474, 0.153529, 0.184305, 0.237008, 0.333473" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0157746, 0.0210702, 0.0300193, 0.0451185, 0.0706331", \
            "0.0260792, 0.0310389, 0.0397216, 0.0546593, 0.0800691", \
            "0.0494097, 0.0563339, 0.0657021, 0.0796904, 0.10437", \
            "0.0957086, 0.106125, 0.120613, 0.140294, 0.166482", \
            "0.197288, 0.212226, 0.233626, 0.263558, 0.304442" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0143158, 0.0226891, 0.0366231, 0.0595603, 0.097679", \
            "0.0164883, 0.0235766, 0.0366955, 0.0595754, 0.0976936", \
            "0.0301609, 0.0347042, 0.0439848, 0.0626789, 0.0979808", \
            "0.0603904, 0.0673301, 0.0765109, 0.0890981, 0.114925", \
            "0.122506, 0.133962, 0.148965, 0.168412, 0.193789" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "2.61418e-05, 2.6603e-05, 2.49423e-05, 2.69998e-05, 2.52255e-05", \
            "-8.69342e-05, -8.79792e-05, -8.80757e-05, -8.73682e-05, -8.82425e-05", \
            "-0.000368229, -0.000369129, -0.000369856, -0.000370588, -0.000371162", \
            "-0.001044, -0.00104436, -0.00104466, -0.0010448, -0.00104597", \
            "-0.00273099, -0.00273081, -0.00273078, -0.00273092, -0.00273179" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.00019357, 0.000194486, 0.000195329, 0.000195955, 0.000196377", \
            "0.000664942, 0.000663985, 0.000663235, 0.00066275, 0.00066247", \
            "0.00185062, 0.00184613, 0.00184178, 0.00183758, 0.00183408", \
            "0.00468036, 0.00467766, 0.00467355, 0.004668, 0.00466106", \
            "0.0116923, 0.0116935, 0.0116949, 0.0116968, 0.0116991" \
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
            "0.0281724, 0.0443204, 0.0715486, 0.117682, 0.196042", \
            "0.0226678, 0.0382513, 0.0648358, 0.110534, 0.188623", \
            "0.0107091, 0.0257381, 0.0519718, 0.0964639, 0.172912", \
            "-0.0145021, 0.00195062, 0.0273581, 0.0692156, 0.142872", \
            "-0.0867964, -0.0656742, -0.0346635, 0.0114926, 0.0830954" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0437625, 0.0684073, 0.109699, 0.179297, 0.296494", \
            "0.0472861, 0.070682, 0.110579, 0.179128, 0.296393", \
            "0.053825, 0.076399, 0.114202, 0.181708, 0.297441", \
            "0.0767545, 0.0949802, 0.128629, 0.191276, 0.301632", \
            "0.136117, 0.154206, 0.18498, 0.237707, 0.334247" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0159745, 0.0212686, 0.0302233, 0.0453206, 0.0708352", \
            "0.0262589, 0.0312316, 0.0399194, 0.0548621, 0.080272", \
            "0.0497054, 0.0565701, 0.0658953, 0.0798853, 0.104568", \
            "0.0961521, 0.106493, 0.12091, 0.14053, 0.166667", \
            "0.197894, 0.212745, 0.234068, 0.26392, 0.30473" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.0146629, 0.0230205, 0.036948, 0.0598803, 0.0979771", \
            "0.0167869, 0.0239047, 0.0370087, 0.0598859, 0.0979898", \
            "0.0303449, 0.0348818, 0.0442215, 0.0629581, 0.0982717", \
            "0.0607085, 0.0675825, 0.0766932, 0.089284, 0.115155", \
            "0.122981, 0.134327, 0.149256, 0.16864, 0.193969" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "2.61418e-05, 2.6603e-05, 2.49423e-05, 2.69998e-05, 2.52255e-05", \
            "-8.69342e-05, -8.79792e-05, -8.80757e-05, -8.73682e-05, -8.82425e-05", \
            "-0.000368229, -0.000369129, -0.000369856, -0.000370588, -0.000371162", \
            "-0.001044, -0.00104436, -0.00104466, -0.0010448, -0.00104597", \
            "-0.00273099, -0.00273081, -0.00273078, -0.00273092, -0.00273179" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00238039, 0.004053, 0.0069, 0.011747, 0.02");
          values ( \
            "0.00019357, 0.000194486, 0.000195329, 0.000195955, 0.000196377", \
            "0.000664942, 0.000663985, 0.000663235, 0.00066275, 0.00066247", \
            "0.00185062, 0.00184613, 0.00184178, 0.00183758, 0.00183408", \
            "0.00468036, 0.00467766, 0.00467355, 0.004668, 0.00466106", \
            "0.0116923, 0.0116935, 0.0116949, 0.0116968, 0.0116991" \
          );
        }
      }
    }
  }
}
