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
  lu_table_template (delay_pn_inv4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
  }
  power_lut_template (energy_pn_inv4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
  }
  lu_table_template (delay_nn_buf) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
  }
  power_lut_template (energy_nn_buf) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
  }
  lu_table_template (delay_pn_aoi22) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
  }
  power_lut_template (energy_pn_aoi22) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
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
      capacitance : 0.00289097;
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
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0476806, 0.0682925, 0.0961173, 0.133737, 0.184651", \
            "0.0413019, 0.0614629, 0.0889907, 0.126411, 0.177187", \
            "0.0280883, 0.0480884, 0.075404, 0.111663, 0.161482", \
            "0.00412447, 0.0232157, 0.0483546, 0.0828735, 0.131124", \
            "-0.06217, -0.0391506, -0.0106803, 0.0251618, 0.0714296" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0781169, 0.108116, 0.148732, 0.203822, 0.278641", \
            "0.0806972, 0.109491, 0.148713, 0.203816, 0.278641", \
            "0.0860614, 0.113657, 0.152664, 0.206673, 0.28048", \
            "0.104143, 0.128465, 0.16433, 0.214892, 0.285635", \
            "0.163841, 0.185797, 0.215967, 0.258476, 0.320332" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0248993, 0.0314982, 0.0403806, 0.0523735, 0.0686057", \
            "0.0346304, 0.041114, 0.0499003, 0.0618243, 0.0780058", \
            "0.0602049, 0.0667877, 0.0750129, 0.0864746, 0.102267", \
            "0.11106, 0.121415, 0.13354, 0.147699, 0.164191", \
            "0.217264, 0.232997, 0.251683, 0.273796, 0.29985" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0253447, 0.0352379, 0.0486008, 0.0667174, 0.0912891", \
            "0.025588, 0.0351672, 0.0485894, 0.066715, 0.0912852", \
            "0.0344876, 0.0416172, 0.0524791, 0.0684715, 0.0916051", \
            "0.0654317, 0.0727219, 0.0808904, 0.0917158, 0.109058", \
            "0.131691, 0.143805, 0.15712, 0.171975, 0.1888" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "-0.000100999, -0.000101191, -0.000100866, -0.000100835, -0.000101044", \
            "-0.000100833, -0.000100814, -0.000100798, -0.000100867, -0.000100858", \
            "-0.00010079, -0.000100816, -0.000100778, -0.000100775, -0.000100802", \
            "-0.000100777, -0.000100774, -0.000100772, -0.000100771, -0.00010077", \
            "-0.000100772, -0.000100776, -0.000100775, -0.000100769, -0.000100769" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000100013, 0.000100191, 0.000100336, 0.000100448, 0.000100533", \
            "0.000100499, 0.000100567, 0.000100616, 0.000100654, 0.000100683", \
            "0.000100564, 0.000100686, 0.000100708, 0.000100724, 0.000100736", \
            "0.000100759, 0.000100772, 0.00010075, 0.000100749, 0.000100755", \
            "0.000100762, 0.000100764, 0.000100765, 0.000100767, 0.000100768" \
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
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0460097, 0.0665698, 0.0943654, 0.131967, 0.182868", \
            "0.0397293, 0.0598342, 0.0873209, 0.124708, 0.175458", \
            "0.0269406, 0.04667, 0.0738385, 0.110057, 0.159839", \
            "0.00323376, 0.0222816, 0.0473291, 0.0816735, 0.129687", \
            "-0.0631243, -0.040059, -0.0115664, 0.0242691, 0.0704914" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0771881, 0.107218, 0.147851, 0.202956, 0.277781", \
            "0.0795174, 0.108536, 0.147874, 0.202951, 0.277784", \
            "0.0846553, 0.112271, 0.151316, 0.205415, 0.279382", \
            "0.103252, 0.127378, 0.162989, 0.213473, 0.284237", \
            "0.16315, 0.185069, 0.215185, 0.257578, 0.319244" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0244808, 0.0310693, 0.0399422, 0.0519283, 0.0681558", \
            "0.0342555, 0.0407234, 0.0494968, 0.0614079, 0.0775789", \
            "0.0598264, 0.066446, 0.0746597, 0.0861026, 0.101879", \
            "0.110583, 0.120976, 0.133136, 0.147325, 0.163843", \
            "0.216619, 0.232412, 0.251148, 0.27331, 0.299406" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0250384, 0.0349464, 0.0483281, 0.0664441, 0.0910094", \
            "0.0253587, 0.0349094, 0.0482884, 0.066429, 0.0910044", \
            "0.0343406, 0.0414881, 0.0523051, 0.0682591, 0.0913621", \
            "0.0652617, 0.072595, 0.0808048, 0.0916002, 0.108922", \
            "0.131364, 0.143558, 0.156926, 0.171824, 0.188691" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "-0.000100999, -0.000101191, -0.000100866, -0.000100835, -0.000101044", \
            "-0.000100833, -0.000100814, -0.000100798, -0.000100867, -0.000100858", \
            "-0.00010079, -0.000100816, -0.000100778, -0.000100775, -0.000100802", \
            "-0.000100777, -0.000100774, -0.000100772, -0.000100771, -0.00010077", \
            "-0.000100772, -0.000100776, -0.000100775, -0.000100769, -0.000100769" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000100013, 0.000100191, 0.000100336, 0.000100448, 0.000100533", \
            "0.000100499, 0.000100567, 0.000100616, 0.000100654, 0.000100683", \
            "0.000100564, 0.000100686, 0.000100708, 0.000100724, 0.000100736", \
            "0.000100759, 0.000100772, 0.00010075, 0.000100749, 0.000100755", \
            "0.000100762, 0.000100764, 0.000100765, 0.000100767, 0.000100768" \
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
      capacitance : 0.00392074;
      max_transition : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0036357;
      max_transition : 0.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00369024;
      max_transition : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00338778;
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
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0881917, 0.108874, 0.13666, 0.174112, 0.224686", \
            "0.0816148, 0.102229, 0.130047, 0.16759, 0.218289", \
            "0.0717118, 0.0912611, 0.118234, 0.155075, 0.205225", \
            "0.0511192, 0.0703201, 0.096794, 0.133405, 0.182915", \
            "0.0125495, 0.0331422, 0.0596093, 0.0940718, 0.139936" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.11254, 0.142634, 0.183452, 0.238818, 0.313956", \
            "0.112404, 0.142515, 0.183351, 0.238749, 0.31391", \
            "0.119537, 0.148384, 0.187839, 0.241516, 0.314455", \
            "0.131131, 0.159555, 0.196995, 0.248964, 0.321539", \
            "0.177958, 0.201106, 0.233466, 0.279896, 0.346652" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.031463, 0.0381341, 0.0471232, 0.0592968, 0.0758117", \
            "0.0397846, 0.0463748, 0.0553142, 0.0674487, 0.0839311", \
            "0.0625724, 0.0690075, 0.077447, 0.0891556, 0.105268", \
            "0.107279, 0.117166, 0.129111, 0.143455, 0.160616", \
            "0.196404, 0.211125, 0.229101, 0.250872, 0.277041" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0417894, 0.0513612, 0.0644279, 0.0822788, 0.106626", \
            "0.041783, 0.0513689, 0.064449, 0.0822997, 0.106647", \
            "0.0501156, 0.0574118, 0.0682579, 0.0841515, 0.107084", \
            "0.0841763, 0.090069, 0.0974501, 0.10857, 0.125952", \
            "0.159723, 0.168446, 0.179231, 0.192543, 0.208986" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000389402, 0.000378167, 0.000389374, 0.000388564, 0.000378556", \
            "-7.07585e-05, -7.11932e-05, -7.07861e-05, -7.39955e-05, -7.44036e-05", \
            "-0.00120976, -0.00121139, -0.00120979, -0.0012106, -0.0012122", \
            "-0.00391552, -0.00391715, -0.00391795, -0.00391876, -0.00392036", \
            "-0.0106511, -0.0106528, -0.0106547, -0.010658, -0.0106644" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000231351, 0.000232972, 0.000233227, 0.000234092, 0.000235184", \
            "0.00208964, 0.0020903, 0.00208935, 0.00209022, 0.00209011", \
            "0.0067704, 0.00676662, 0.00676327, 0.00676054, 0.00675803", \
            "0.018044, 0.0180378, 0.0180308, 0.0180233, 0.018016", \
            "0.0462039, 0.0461989, 0.0461932, 0.0461856, 0.0461759" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.09766, 0.118038, 0.145613, 0.182893, 0.23335", \
            "0.0922172, 0.1125, 0.139978, 0.177199, 0.227618", \
            "0.0838484, 0.103366, 0.130103, 0.166634, 0.216437", \
            "0.0682617, 0.0872333, 0.113267, 0.149078, 0.197523", \
            "0.039475, 0.0590217, 0.0845309, 0.118221, 0.163551" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.128406, 0.158771, 0.199892, 0.255581, 0.331053", \
            "0.128149, 0.158549, 0.199704, 0.25544, 0.330955", \
            "0.132848, 0.162344, 0.202521, 0.257101, 0.331203", \
            "0.141281, 0.170003, 0.208718, 0.262019, 0.335588", \
            "0.178538, 0.20364, 0.238276, 0.286767, 0.355068" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0334184, 0.0399914, 0.0488925, 0.0609879, 0.0774347", \
            "0.0420878, 0.0486313, 0.0575081, 0.0695831, 0.0860117", \
            "0.0623645, 0.0689732, 0.0776168, 0.0894844, 0.105722", \
            "0.102198, 0.111535, 0.123008, 0.137143, 0.154651", \
            "0.181623, 0.195434, 0.212295, 0.232773, 0.257581" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0415477, 0.0511223, 0.064197, 0.0820645, 0.106441", \
            "0.0416193, 0.0511759, 0.0642546, 0.0821216, 0.106491", \
            "0.0465429, 0.0548017, 0.0665804, 0.0832898, 0.106796", \
            "0.0718828, 0.0787535, 0.0879389, 0.100889, 0.120347", \
            "0.133191, 0.14135, 0.151969, 0.165803, 0.183913" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000659402, 0.000646967, 0.000659374, 0.000658564, 0.000646156", \
            "0.000195642, 0.000195207, 0.000195614, 0.000191204, 0.000190796", \
            "-0.000950558, -0.000952193, -0.000950586, -0.000951396, -0.000953004", \
            "-0.00366472, -0.00366635, -0.00366715, -0.00366796, -0.00366836", \
            "-0.0104063, -0.010408, -0.0104099, -0.010412, -0.0104184" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "6.71913e-05, 6.73718e-05, 6.64269e-05, 6.60924e-05, 6.5984e-05", \
            "0.0019028, 0.0019031, 0.00190215, 0.00190302, 0.00190291", \
            "0.0065532, 0.00655062, 0.00654847, 0.00654694, 0.00654443", \
            "0.0178124, 0.0178062, 0.0177992, 0.0177929, 0.0177856", \
            "0.0459699, 0.0459649, 0.0459592, 0.0459516, 0.0459431" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0860099, 0.106625, 0.134352, 0.17176, 0.222301", \
            "0.079628, 0.100165, 0.127908, 0.165383, 0.216023", \
            "0.0699172, 0.0893809, 0.116289, 0.15306, 0.203139", \
            "0.0502119, 0.0692383, 0.0954567, 0.131721, 0.181011", \
            "0.0119745, 0.0325228, 0.0589241, 0.0932894, 0.139003" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.112497, 0.142597, 0.183423, 0.238798, 0.313948", \
            "0.112361, 0.142477, 0.18332, 0.238729, 0.313902", \
            "0.118718, 0.147675, 0.187315, 0.241261, 0.314569", \
            "0.13027, 0.158396, 0.195917, 0.247948, 0.320603", \
            "0.177786, 0.200858, 0.233082, 0.279297, 0.345758" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0309861, 0.0376287, 0.0466075, 0.0587649, 0.0752594", \
            "0.0393725, 0.0459269, 0.0548465, 0.0669578, 0.083421", \
            "0.0621909, 0.0686375, 0.077055, 0.0887356, 0.104821", \
            "0.106921, 0.116804, 0.128743, 0.143078, 0.160228", \
            "0.196048, 0.210769, 0.228745, 0.250515, 0.276681" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0417906, 0.0513593, 0.0644345, 0.0822867, 0.106636", \
            "0.0418384, 0.051361, 0.0644496, 0.0823031, 0.106653", \
            "0.0502436, 0.0575292, 0.0683481, 0.0842209, 0.107126", \
            "0.0842604, 0.0901616, 0.09757, 0.108696, 0.126069", \
            "0.15983, 0.168552, 0.17934, 0.192651, 0.209094" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000375002, 0.000363767, 0.000373774, 0.000374164, 0.000364156", \
            "-8.51585e-05, -8.55932e-05, -8.51861e-05, -8.83955e-05, -8.88036e-05", \
            "-0.00122416, -0.00122579, -0.00122419, -0.001225, -0.0012266", \
            "-0.00392992, -0.00393155, -0.00393235, -0.00393316, -0.00393476", \
            "-0.0106655, -0.0106672, -0.0106691, -0.0106724, -0.0106788" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000245991, 0.000247372, 0.000247627, 0.000248492, 0.000248384", \
            "0.00210488, 0.0021047, 0.00210495, 0.00210462, 0.00210451", \
            "0.0067848, 0.00678222, 0.00677887, 0.00677614, 0.00677363", \
            "0.0180596, 0.0180522, 0.0180452, 0.0180377, 0.0180304", \
            "0.0462183, 0.0462145, 0.0462076, 0.0462, 0.0461903" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0990581, 0.119489, 0.147103, 0.184406, 0.234874", \
            "0.0935568, 0.113908, 0.141438, 0.178692, 0.229128", \
            "0.0849409, 0.104587, 0.131426, 0.168028, 0.217872", \
            "0.0688438, 0.0879172, 0.114092, 0.150092, 0.198711", \
            "0.0398175, 0.0593924, 0.0849423, 0.118694, 0.164117" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.129047, 0.159337, 0.200356, 0.255937, 0.331293", \
            "0.128925, 0.159235, 0.20027, 0.255873, 0.331252", \
            "0.133695, 0.163175, 0.203291, 0.257751, 0.331672", \
            "0.141749, 0.170612, 0.209435, 0.262766, 0.336319", \
            "0.178627, 0.203781, 0.238484, 0.287081, 0.355525" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0335028, 0.0400888, 0.0490033, 0.0611115, 0.0775681", \
            "0.0421628, 0.0487169, 0.0576045, 0.0696899, 0.0861262", \
            "0.0624274, 0.0690401, 0.0776958, 0.0895733, 0.105819", \
            "0.10227, 0.111606, 0.12308, 0.137216, 0.154728", \
            "0.18172, 0.195526, 0.212381, 0.232855, 0.25766" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0417939, 0.0513726, 0.064441, 0.082292, 0.10664", \
            "0.0418302, 0.0513905, 0.064464, 0.082317, 0.106662", \
            "0.0467026, 0.0549686, 0.0667493, 0.083453, 0.106944", \
            "0.0720017, 0.0788727, 0.0880633, 0.101026, 0.120487", \
            "0.133286, 0.141448, 0.152069, 0.165908, 0.184021" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000480602, 0.000469367, 0.000480574, 0.000479764, 0.000468556", \
            "2.04415e-05, 2.12068e-05, 2.04139e-05, 1.72045e-05, 1.67964e-05", \
            "-0.00111856, -0.00112019, -0.00111979, -0.0011194, -0.001121", \
            "-0.00382672, -0.00382715, -0.00382795, -0.00382876, -0.00382916", \
            "-0.0105635, -0.0105652, -0.0105671, -0.0105692, -0.0105744" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000152391, 0.000152572, 0.000151627, 0.000151292, 0.000151184", \
            "0.00200516, 0.0020051, 0.00200535, 0.00200502, 0.00200491", \
            "0.006678, 0.00667542, 0.00667327, 0.00667054, 0.00666923", \
            "0.0179528, 0.0179466, 0.0179396, 0.0179321, 0.0179248", \
            "0.0461175, 0.0461125, 0.0461068, 0.0460992, 0.0460895" \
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
      capacitance : 0.00581874;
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
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0482642, 0.0687739, 0.0965903, 0.134268, 0.185281", \
            "0.0419688, 0.0619667, 0.0894373, 0.126896, 0.17777", \
            "0.0287061, 0.0488803, 0.0761827, 0.112304, 0.162131", \
            "0.00486282, 0.0239604, 0.0491641, 0.0838008, 0.132201", \
            "-0.0607547, -0.0378488, -0.00945764, 0.0263391, 0.0725991" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0786561, 0.109028, 0.150089, 0.205648, 0.280899", \
            "0.0815838, 0.110384, 0.149861, 0.205481, 0.280789", \
            "0.0879031, 0.11546, 0.154563, 0.208731, 0.282693", \
            "0.10611, 0.130747, 0.166967, 0.217519, 0.288286", \
            "0.165994, 0.187981, 0.218241, 0.260948, 0.323091" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0253165, 0.0319474, 0.0408647, 0.0529072, 0.0692055", \
            "0.0349978, 0.0415152, 0.0503484, 0.0623317, 0.0785904", \
            "0.0606524, 0.0671965, 0.0754356, 0.0869402, 0.102802", \
            "0.111921, 0.12219, 0.134233, 0.148319, 0.164741", \
            "0.218842, 0.234405, 0.252924, 0.274885, 0.300801" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0256138, 0.0355974, 0.0491375, 0.0674188, 0.0921476", \
            "0.0258868, 0.035595, 0.0491356, 0.0674164, 0.0921663", \
            "0.0347463, 0.0419749, 0.0529617, 0.0691178, 0.0924311", \
            "0.0660873, 0.0732582, 0.0813017, 0.0921518, 0.10963", \
            "0.132965, 0.144859, 0.157979, 0.172657, 0.189338" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "-0.000165783, -0.000167718, -0.000165764, -0.000165847, -0.000167674", \
            "-0.000280271, -0.000280496, -0.000280732, -0.000281415, -0.000281742", \
            "-0.000562021, -0.000563416, -0.000563952, -0.000564635, -0.000565262", \
            "-0.00123128, -0.00123402, -0.00123636, -0.00123824, -0.00123947", \
            "-0.0029054, -0.00290844, -0.00291138, -0.00291476, -0.00291839" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000193715, 0.000194305, 0.00019478, 0.00019515, 0.000195433", \
            "0.00066241, 0.000661813, 0.000661384, 0.000661084, 0.000660873", \
            "0.00184681, 0.00184309, 0.00183962, 0.00183656, 0.00183397", \
            "0.00469608, 0.0046886, 0.00468107, 0.00467381, 0.00466694", \
            "0.0117678, 0.0117619, 0.0117549, 0.0117466, 0.0117373" \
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
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0438911, 0.0642464, 0.0919615, 0.129584, 0.180568", \
            "0.0378902, 0.0577002, 0.0850287, 0.122389, 0.173197", \
            "0.0256465, 0.0451245, 0.0720769, 0.108061, 0.157785", \
            "0.00244999, 0.0214635, 0.0464176, 0.0806096, 0.1284", \
            "-0.0633379, -0.0403005, -0.0118412, 0.0239458, 0.0700941" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.075886, 0.106348, 0.147497, 0.203137, 0.278455", \
            "0.0782898, 0.107643, 0.147506, 0.202961, 0.27834", \
            "0.0841334, 0.111668, 0.15086, 0.205263, 0.279646", \
            "0.103626, 0.127739, 0.163313, 0.213708, 0.284515", \
            "0.16407, 0.185982, 0.216094, 0.25849, 0.320134" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0242127, 0.0308127, 0.0397058, 0.0517298, 0.0680156", \
            "0.0340053, 0.040481, 0.0492762, 0.0612257, 0.0774557", \
            "0.0596625, 0.0663001, 0.0745009, 0.0859545, 0.101772", \
            "0.110637, 0.121013, 0.133155, 0.147327, 0.163826", \
            "0.217108, 0.232832, 0.2515, 0.273592, 0.299623" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0247713, 0.0348051, 0.048341, 0.0666295, 0.0913734", \
            "0.0251766, 0.0348131, 0.048328, 0.0666472, 0.0913999", \
            "0.0343835, 0.0415429, 0.052428, 0.0685004, 0.091745", \
            "0.065623, 0.0729065, 0.0810617, 0.0918433, 0.109234", \
            "0.132047, 0.144159, 0.157445, 0.172255, 0.189031" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "-0.000165783, -0.000167718, -0.000165764, -0.000165847, -0.000167674", \
            "-0.000280271, -0.000280496, -0.000280732, -0.000281415, -0.000281742", \
            "-0.000562021, -0.000563416, -0.000563952, -0.000564635, -0.000565262", \
            "-0.00123128, -0.00123402, -0.00123636, -0.00123824, -0.00123947", \
            "-0.0029054, -0.00290844, -0.00291138, -0.00291476, -0.00291839" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000193715, 0.000194305, 0.00019478, 0.00019515, 0.000195433", \
            "0.00066241, 0.000661813, 0.000661384, 0.000661084, 0.000660873", \
            "0.00184681, 0.00184309, 0.00183962, 0.00183656, 0.00183397", \
            "0.00469608, 0.0046886, 0.00468107, 0.00467381, 0.00466694", \
            "0.0117678, 0.0117619, 0.0117549, 0.0117466, 0.0117373" \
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
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0437995, 0.064174, 0.0919023, 0.129535, 0.180526", \
            "0.0378108, 0.0576355, 0.0849745, 0.122343, 0.173157", \
            "0.0255942, 0.0450712, 0.072027, 0.108018, 0.157748", \
            "0.00241467, 0.0214326, 0.0463882, 0.0805799, 0.128369", \
            "-0.0633677, -0.0403264, -0.0118638, 0.0239256, 0.0700751" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0758974, 0.106351, 0.147495, 0.203133, 0.27845", \
            "0.0782741, 0.107636, 0.147509, 0.202956, 0.278334", \
            "0.0840959, 0.111636, 0.150835, 0.205243, 0.279631", \
            "0.103605, 0.127712, 0.163284, 0.21368, 0.284491", \
            "0.16406, 0.18597, 0.216079, 0.258473, 0.320115" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0241961, 0.030799, 0.0396942, 0.0517198, 0.0680069", \
            "0.0339915, 0.0404694, 0.0492661, 0.0612167, 0.0774477", \
            "0.059649, 0.0662898, 0.0744925, 0.0859469, 0.101764", \
            "0.110621, 0.121001, 0.133146, 0.147319, 0.16382", \
            "0.217088, 0.232816, 0.251488, 0.273583, 0.299616" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0247658, 0.0348026, 0.0483398, 0.0666285, 0.0913719", \
            "0.0251729, 0.0348113, 0.0483264, 0.0666454, 0.0913983", \
            "0.0343805, 0.0415414, 0.0524269, 0.0684992, 0.0917435", \
            "0.0656149, 0.0729024, 0.0810599, 0.0918421, 0.109233", \
            "0.132036, 0.144152, 0.157441, 0.172252, 0.18903" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "-0.000165783, -0.000167718, -0.000165764, -0.000165847, -0.000167674", \
            "-0.000280271, -0.000280496, -0.000280732, -0.000281415, -0.000281742", \
            "-0.000562021, -0.000563416, -0.000563952, -0.000564635, -0.000565262", \
            "-0.00123128, -0.00123402, -0.00123636, -0.00123824, -0.00123947", \
            "-0.0029054, -0.00290844, -0.00291138, -0.00291476, -0.00291839" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000193715, 0.000194305, 0.00019478, 0.00019515, 0.000195433", \
            "0.00066241, 0.000661813, 0.000661384, 0.000661084, 0.000660873", \
            "0.00184681, 0.00184309, 0.00183962, 0.00183656, 0.00183397", \
            "0.00469608, 0.0046886, 0.00468107, 0.00467381, 0.00466694", \
            "0.0117678, 0.0117619, 0.0117549, 0.0117466, 0.0117373" \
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
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0444271, 0.0648052, 0.0925385, 0.13017, 0.181159", \
            "0.0384174, 0.0582553, 0.0856032, 0.122976, 0.173788", \
            "0.0261782, 0.0456881, 0.0726273, 0.108634, 0.15837", \
            "0.0030334, 0.0220125, 0.0469637, 0.081168, 0.128972", \
            "-0.0625979, -0.0396339, -0.0112316, 0.0245162, 0.0706425" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0768885, 0.107324, 0.148465, 0.204093, 0.279403", \
            "0.07922, 0.108584, 0.148447, 0.203919, 0.279288", \
            "0.0849572, 0.112549, 0.151775, 0.206187, 0.280573", \
            "0.104357, 0.12853, 0.164153, 0.214559, 0.285403", \
            "0.164779, 0.186679, 0.216802, 0.259226, 0.320925" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0243988, 0.031001, 0.0398972, 0.0519226, 0.0682089", \
            "0.03419, 0.0406697, 0.0494666, 0.0614178, 0.0776487", \
            "0.0598736, 0.06648, 0.0746831, 0.0861425, 0.101963", \
            "0.110965, 0.121301, 0.133405, 0.147541, 0.164011", \
            "0.217613, 0.233275, 0.251891, 0.273933, 0.299918" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.0251088, 0.0351287, 0.0486507, 0.0669333, 0.0916882", \
            "0.0254638, 0.0351101, 0.0486541, 0.0669628, 0.0917088", \
            "0.034593, 0.0417704, 0.0526857, 0.068779, 0.0920381", \
            "0.0658726, 0.0731125, 0.0812306, 0.0920489, 0.109462", \
            "0.132464, 0.144493, 0.157716, 0.172484, 0.189222" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "-0.000165783, -0.000167718, -0.000165764, -0.000165847, -0.000167674", \
            "-0.000280271, -0.000280496, -0.000280732, -0.000281415, -0.000281742", \
            "-0.000562021, -0.000563416, -0.000563952, -0.000564635, -0.000565262", \
            "-0.00123128, -0.00123402, -0.00123636, -0.00123824, -0.00123947", \
            "-0.0029054, -0.00290844, -0.00291138, -0.00291476, -0.00291839" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00581874, 0.007923, 0.010788, 0.014689, 0.02");
          values ( \
            "0.000193715, 0.000194305, 0.00019478, 0.00019515, 0.000195433", \
            "0.00066241, 0.000661813, 0.000661384, 0.000661084, 0.000660873", \
            "0.00184681, 0.00184309, 0.00183962, 0.00183656, 0.00183397", \
            "0.00469608, 0.0046886, 0.00468107, 0.00467381, 0.00466694", \
            "0.0117678, 0.0117619, 0.0117549, 0.0117466, 0.0117373" \
          );
        }
      }
    }
  }
}
