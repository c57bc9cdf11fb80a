/* Written by snmdl::char (tcl/char/liberty.tcl, make char) from the netlists of signoff extract */
library (snmdl_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (snmdl_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : snmdl_ss;
  lu_table_template (delay_pn_inv1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
  }
  power_lut_template (energy_pn_inv1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
  }
  lu_table_template (delay_pn_inv4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
  }
  power_lut_template (energy_pn_inv4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
  }
  lu_table_template (delay_nn_buf) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
  }
  power_lut_template (energy_nn_buf) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
  }
  lu_table_template (delay_pn_aoi22) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
  }
  power_lut_template (energy_pn_aoi22) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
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
    cell_leakage_power : 1.47999e+07;
    leakage_power () {
      value : 0;
      when : "!A";
    }
    leakage_power () {
      value : 2.95998e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00279771;
      max_transition : 0.5;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.000788303;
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
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0429789, 0.0651379, 0.102263, 0.164902, 0.271148", \
            "0.0355816, 0.0572053, 0.0940241, 0.156502, 0.262662", \
            "0.0177896, 0.0396865, 0.0770914, 0.13819, 0.243343", \
            "-0.0158824, 0.00570595, 0.0402759, 0.0996479, 0.203173", \
            "-0.107969, -0.0811536, -0.0413252, 0.0192351, 0.116687" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0618224, 0.0953718, 0.151775, 0.247212, 0.409367", \
            "0.065842, 0.0975304, 0.151715, 0.247189, 0.409362", \
            "0.0731115, 0.103406, 0.157136, 0.250543, 0.40997", \
            "0.0936773, 0.120185, 0.170019, 0.258455, 0.415305", \
            "0.158812, 0.183851, 0.226277, 0.301628, 0.443736" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0253155, 0.0347668, 0.05061, 0.077233, 0.122032", \
            "0.0353609, 0.0445734, 0.0602735, 0.0868298, 0.131596", \
            "0.0628281, 0.0713366, 0.0859895, 0.111768, 0.156021", \
            "0.121056, 0.133929, 0.151795, 0.176349, 0.218075", \
            "0.249113, 0.267823, 0.294534, 0.331712, 0.382254" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0272878, 0.0422409, 0.0667934, 0.107333, 0.174749", \
            "0.027471, 0.0421799, 0.0667708, 0.107316, 0.174753", \
            "0.0362031, 0.0473771, 0.0685607, 0.107244, 0.174714", \
            "0.069676, 0.0780776, 0.0917843, 0.121374, 0.17933", \
            "0.142095, 0.155809, 0.173791, 0.197214, 0.236262" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-8.09745e-05, -8.08708e-05, -8.10178e-05, -8.07764e-05, -8.09395e-05", \
            "-8.08132e-05, -8.08568e-05, -8.0757e-05, -8.07446e-05, -8.07991e-05", \
            "-8.07972e-05, -8.07472e-05, -8.07656e-05, -8.07354e-05, -8.07559e-05", \
            "-8.07423e-05, -8.0737e-05, -8.07343e-05, -8.07413e-05, -8.07311e-05", \
            "-8.07349e-05, -8.07327e-05, -8.07354e-05, -8.07305e-05, -8.07305e-05" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "8.00739e-05, 8.02689e-05, 8.04314e-05, 8.05453e-05, 8.06193e-05", \
            "8.04962e-05, 8.05692e-05, 8.06225e-05, 8.06614e-05, 8.06879e-05", \
            "8.05997e-05, 8.06636e-05, 8.0689e-05, 8.07046e-05, 8.07143e-05", \
            "8.07301e-05, 8.07111e-05, 8.07133e-05, 8.07203e-05, 8.07235e-05", \
            "8.07246e-05, 8.07273e-05, 8.07289e-05, 8.07278e-05, 8.07278e-05" \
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
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0407358, 0.0627971, 0.0998618, 0.162467, 0.268694", \
            "0.0334615, 0.0549682, 0.0917044, 0.154124, 0.260246", \
            "0.0162985, 0.0377939, 0.0748851, 0.135907, 0.240999", \
            "-0.0171256, 0.00442554, 0.0388251, 0.0977936, 0.200931", \
            "-0.109349, -0.0824441, -0.0425701, 0.0179531, 0.115206" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.060489, 0.0941444, 0.150621, 0.246081, 0.40824", \
            "0.0641811, 0.0962729, 0.150561, 0.246065, 0.408238", \
            "0.0709281, 0.101488, 0.155309, 0.248965, 0.408863", \
            "0.0925401, 0.118786, 0.168156, 0.256526, 0.41344", \
            "0.157869, 0.182884, 0.225225, 0.300278, 0.441857" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0246429, 0.0340525, 0.0498674, 0.0764754, 0.121263", \
            "0.0347663, 0.0439255, 0.0595879, 0.0861094, 0.130856", \
            "0.0622633, 0.0707981, 0.0853931, 0.111124, 0.155335", \
            "0.120324, 0.133267, 0.15121, 0.175799, 0.217474", \
            "0.248168, 0.266972, 0.293781, 0.331055, 0.381677" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0267175, 0.0417034, 0.0662952, 0.106843, 0.174276", \
            "0.0269555, 0.0416157, 0.0662518, 0.106837, 0.17427", \
            "0.0359132, 0.0470612, 0.0681614, 0.106785, 0.174236", \
            "0.0694396, 0.0778894, 0.0915661, 0.12109, 0.178955", \
            "0.141623, 0.155472, 0.173562, 0.197063, 0.236051" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-8.09745e-05, -8.08708e-05, -8.10178e-05, -8.07764e-05, -8.09395e-05", \
            "-8.08132e-05, -8.08568e-05, -8.0757e-05, -8.07446e-05, -8.07991e-05", \
            "-8.07972e-05, -8.07472e-05, -8.07656e-05, -8.07354e-05, -8.07559e-05", \
            "-8.07423e-05, -8.0737e-05, -8.07343e-05, -8.07413e-05, -8.07311e-05", \
            "-8.07349e-05, -8.07327e-05, -8.07354e-05, -8.07305e-05, -8.07305e-05" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "8.00739e-05, 8.02689e-05, 8.04314e-05, 8.05453e-05, 8.06193e-05", \
            "8.04962e-05, 8.05692e-05, 8.06225e-05, 8.06614e-05, 8.06879e-05", \
            "8.05997e-05, 8.06636e-05, 8.0689e-05, 8.07046e-05, 8.07143e-05", \
            "8.07301e-05, 8.07111e-05, 8.07133e-05, 8.07203e-05, 8.07235e-05", \
            "8.07246e-05, 8.07273e-05, 8.07289e-05, 8.07278e-05, 8.07278e-05" \
          );
        }
      }
    }
  }
  cell (pn_aoi22) {
    area : 16.3296;
    cell_leakage_power : 8.1832e+07;
    leakage_power () {
      value : 1.63664e+08;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 1.22748e+08;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 1.22748e+08;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 8.1832e+07;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 1.22748e+08;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 8.1832e+07;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 8.1832e+07;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 4.0916e+07;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 1.22748e+08;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 8.1832e+07;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 8.18321e+07;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 4.0916e+07;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 8.1832e+07;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 4.0916e+07;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 4.0916e+07;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 37.0757;
      when : "A&B&C&D";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00385738;
      max_transition : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0035805;
      max_transition : 0.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00362804;
      max_transition : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00333251;
      max_transition : 0.5;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00757136;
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
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0958047, 0.117936, 0.154998, 0.217365, 0.322837", \
            "0.0882306, 0.110378, 0.147569, 0.210155, 0.315869", \
            "0.0748008, 0.0959366, 0.13231, 0.194271, 0.299607", \
            "0.0427779, 0.0641466, 0.100889, 0.164532, 0.26693", \
            "-0.0187772, 0.00417388, 0.0405563, 0.0991212, 0.197964" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.108643, 0.142287, 0.199227, 0.295614, 0.45892", \
            "0.108452, 0.14212, 0.1991, 0.295535, 0.45888", \
            "0.117821, 0.149845, 0.204395, 0.296983, 0.458667", \
            "0.130753, 0.163555, 0.216019, 0.307451, 0.466931", \
            "0.182717, 0.209267, 0.255345, 0.338996, 0.489868" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0364985, 0.0460189, 0.0620292, 0.0890218, 0.134578", \
            "0.0447808, 0.0541874, 0.0701474, 0.0971457, 0.142725", \
            "0.0688956, 0.0774204, 0.09254, 0.118865, 0.163992", \
            "0.122111, 0.133999, 0.151494, 0.176611, 0.219111", \
            "0.23426, 0.251234, 0.276655, 0.313555, 0.365698" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0580819, 0.0718628, 0.0953279, 0.134855, 0.201747", \
            "0.0580516, 0.0718648, 0.0953422, 0.134882, 0.201768", \
            "0.0646915, 0.075853, 0.0967782, 0.134815, 0.201757", \
            "0.0988404, 0.10582, 0.120354, 0.149746, 0.207329", \
            "0.185457, 0.194288, 0.208332, 0.230219, 0.269538" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.000681242, 0.000681823, 0.000672439, 0.000682027, 0.000672506", \
            "0.000408943, 0.000406481, 0.000409617, 0.000409478, 0.000406437", \
            "-0.000266773, -0.000266903, -0.000267957, -0.000267034, -0.000267915", \
            "-0.00187331, -0.00187515, -0.00187536, -0.00187641, -0.00187729", \
            "-0.00587854, -0.00588042, -0.00588044, -0.0058804, -0.00588344" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-0.000190483, -0.000189583, -0.000188621, -0.000187847, -0.000186883", \
            "0.000896019, 0.000896486, 0.000897124, 0.000897791, 0.000898862", \
            "0.00363047, 0.0036291, 0.00362747, 0.00362609, 0.00362565", \
            "0.0102177, 0.0102157, 0.0102124, 0.0102081, 0.0102038", \
            "0.0266626, 0.0266638, 0.0266643, 0.026666, 0.0266671" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.107608, 0.129492, 0.166397, 0.228746, 0.334322", \
            "0.100686, 0.122524, 0.1594, 0.221743, 0.327333", \
            "0.088518, 0.109722, 0.145873, 0.20752, 0.312532", \
            "0.0625188, 0.0835424, 0.119458, 0.180968, 0.283223", \
            "0.011574, 0.0333495, 0.0685138, 0.126119, 0.223999" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.128152, 0.162213, 0.219709, 0.316775, 0.480839", \
            "0.127818, 0.161916, 0.219468, 0.316611, 0.480751", \
            "0.134038, 0.16701, 0.222947, 0.317665, 0.480337", \
            "0.143355, 0.17624, 0.230674, 0.324227, 0.485499", \
            "0.184106, 0.213093, 0.262524, 0.349131, 0.502378" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0394691, 0.0487031, 0.064418, 0.0911615, 0.136563", \
            "0.0490724, 0.058281, 0.073987, 0.100736, 0.146123", \
            "0.0714822, 0.0803659, 0.0957357, 0.122202, 0.167374", \
            "0.119635, 0.131298, 0.148885, 0.175178, 0.218813", \
            "0.221483, 0.237988, 0.262726, 0.29894, 0.351369" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0575904, 0.0714207, 0.0949474, 0.134562, 0.201547", \
            "0.0577055, 0.0715365, 0.0950462, 0.134645, 0.201607", \
            "0.060845, 0.0733893, 0.0956659, 0.134661, 0.201634", \
            "0.0854784, 0.0943304, 0.111696, 0.144493, 0.205294", \
            "0.156239, 0.165283, 0.180627, 0.206402, 0.25217" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.000875929, 0.000876361, 0.000865928, 0.000875594, 0.000865826", \
            "0.000601168, 0.000598117, 0.000600953, 0.000600892, 0.000597597", \
            "-7.91504e-05, -7.86871e-05, -8.09227e-05, -7.99215e-05, -8.10752e-05", \
            "-0.0016917, -0.00169244, -0.00169369, -0.00169465, -0.00169477", \
            "-0.00570115, -0.00570192, -0.00570332, -0.0057022, -0.00570524" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-0.000307879, -0.000308167, -0.000308285, -0.000308375, -0.000308923", \
            "0.000765555, 0.000765698, 0.000765796, 0.000766031, 0.000766022", \
            "0.00347905, 0.00347844, 0.00347746, 0.00347661, 0.00347553", \
            "0.0100518, 0.0100498, 0.0100468, 0.0100428, 0.0100397", \
            "0.026493, 0.0264942, 0.0264948, 0.0264953, 0.0264965" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0927244, 0.114767, 0.151746, 0.214049, 0.319478", \
            "0.085361, 0.107406, 0.144485, 0.206967, 0.312599", \
            "0.0721672, 0.0931819, 0.129443, 0.19128, 0.296496", \
            "0.0414093, 0.0625068, 0.0987592, 0.161573, 0.264031", \
            "-0.0196416, 0.00323748, 0.039497, 0.09782, 0.196167" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.108581, 0.142233, 0.199186, 0.295589, 0.458915", \
            "0.108389, 0.142065, 0.199058, 0.295506, 0.458873", \
            "0.11677, 0.148981, 0.203904, 0.297164, 0.458649", \
            "0.129529, 0.161819, 0.214498, 0.306059, 0.465813", \
            "0.18251, 0.208929, 0.254736, 0.337856, 0.48818" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0357734, 0.0452332, 0.061189, 0.0881375, 0.133654", \
            "0.0441492, 0.0535068, 0.0693967, 0.0963221, 0.141846", \
            "0.0683702, 0.0768582, 0.0919054, 0.118157, 0.163207", \
            "0.121569, 0.133449, 0.150927, 0.176028, 0.218458", \
            "0.233716, 0.250691, 0.276111, 0.313005, 0.365129" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.058079, 0.0718641, 0.0953312, 0.134863, 0.20176", \
            "0.058052, 0.0718601, 0.095358, 0.13488, 0.201778", \
            "0.0648567, 0.0760071, 0.096879, 0.134815, 0.201764", \
            "0.0990157, 0.105999, 0.12053, 0.149913, 0.20745", \
            "0.185599, 0.194435, 0.20847, 0.230361, 0.269718" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.00066947, 0.000670051, 0.000660559, 0.000670147, 0.000660626", \
            "0.000397279, 0.000394925, 0.000397737, 0.000397598, 0.000394557", \
            "-0.000278221, -0.000278783, -0.000279837, -0.000278914, -0.000279795", \
            "-0.00188519, -0.00188595, -0.00188724, -0.00188829, -0.00188809", \
            "-0.00589042, -0.0058923, -0.00589232, -0.00589228, -0.00589424" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-0.000178711, -0.000177919, -0.000177173, -0.000176399, -0.000176083", \
            "0.000908223, 0.000908474, 0.000909004, 0.000909455, 0.000909662", \
            "0.00364289, 0.00364141, 0.00363968, 0.00363807, 0.00363645", \
            "0.0102296, 0.0102276, 0.0102242, 0.0102199, 0.0102157", \
            "0.0266745, 0.0266757, 0.0266762, 0.0266778, 0.026679" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.109207, 0.131165, 0.168144, 0.230542, 0.336136", \
            "0.102228, 0.124158, 0.161122, 0.223526, 0.329141", \
            "0.089813, 0.111168, 0.147477, 0.209236, 0.314299", \
            "0.0632506, 0.0844054, 0.120542, 0.182379, 0.284843", \
            "0.0120246, 0.0338366, 0.0690672, 0.126802, 0.224929" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.128935, 0.162936, 0.220314, 0.317206, 0.481076", \
            "0.128754, 0.162778, 0.220189, 0.317124, 0.481033", \
            "0.135091, 0.16806, 0.223905, 0.318386, 0.480818", \
            "0.143952, 0.177027, 0.231616, 0.325199, 0.486363", \
            "0.1842, 0.213253, 0.26281, 0.349648, 0.503216" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0396219, 0.0488816, 0.0646324, 0.0913981, 0.136783", \
            "0.049204, 0.0584413, 0.0741764, 0.100941, 0.146313", \
            "0.0715834, 0.0804921, 0.0958892, 0.122371, 0.167529", \
            "0.119754, 0.131416, 0.149006, 0.17531, 0.218956", \
            "0.221634, 0.238129, 0.262857, 0.299062, 0.351489" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0580445, 0.0718537, 0.0953441, 0.134867, 0.201765", \
            "0.0581032, 0.0719067, 0.0953836, 0.134914, 0.201796", \
            "0.061156, 0.0736856, 0.0959444, 0.134888, 0.201794", \
            "0.0856851, 0.0945588, 0.111916, 0.144692, 0.20545", \
            "0.156379, 0.165428, 0.180779, 0.206567, 0.25235" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.000754525, 0.000754861, 0.000744968, 0.000754634, 0.000743786", \
            "0.000482152, 0.000479317, 0.000482153, 0.000482092, 0.000478797", \
            "-0.000194062, -0.000194247, -0.000195403, -0.000194402, -0.000196635", \
            "-0.00180186, -0.0018026, -0.00180385, -0.00180481, -0.00180493", \
            "-0.00580699, -0.00580884, -0.00580916, -0.00580912, -0.00581216" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-0.000253771, -0.000254167, -0.000254285, -0.000254375, -0.000254923", \
            "0.000829923, 0.000829958, 0.000830164, 0.000830291, 0.000830822", \
            "0.00355822, 0.00355761, 0.00355662, 0.00355578, 0.00355545", \
            "0.0101432, 0.0101413, 0.0101383, 0.0101346, 0.0101304", \
            "0.0265913, 0.0265914, 0.026592, 0.0265936, 0.0265937" \
          );
        }
      }
    }
  }
  cell (pn_inv1) {
    area : 10.8864;
    cell_leakage_power : 2.0458e+07;
    leakage_power () {
      value : 4.0916e+07;
      when : "!A";
    }
    leakage_power () {
      value : 6.57781;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00236765;
      max_transition : 0.5;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00216318;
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
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0444163, 0.0660297, 0.102681, 0.165042, 0.271191", \
            "0.037075, 0.0580864, 0.0943887, 0.15658, 0.262659", \
            "0.0187441, 0.0405972, 0.0777403, 0.138323, 0.243334", \
            "-0.0152446, 0.00617538, 0.0406367, 0.100002, 0.203421", \
            "-0.107193, -0.0805721, -0.0409037, 0.019546, 0.116957" \
          );
        }
        rise_transition (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0613974, 0.0949833, 0.151836, 0.248047, 0.411055", \
            "0.0658096, 0.096984, 0.151529, 0.247867, 0.410978", \
            "0.0748093, 0.104338, 0.157922, 0.251554, 0.411279", \
            "0.094989, 0.121674, 0.17192, 0.26027, 0.417364", \
            "0.160505, 0.185566, 0.228082, 0.303753, 0.44648" \
          );
        }
        cell_fall (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0261282, 0.0354439, 0.0511494, 0.0777008, 0.122599", \
            "0.0360436, 0.0451682, 0.0607622, 0.0872689, 0.132151", \
            "0.0633982, 0.0718127, 0.0863973, 0.112143, 0.156521", \
            "0.121546, 0.13436, 0.152174, 0.176673, 0.218463", \
            "0.249955, 0.26856, 0.295178, 0.332287, 0.382763" \
          );
        }
        fall_transition (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0268234, 0.041608, 0.0663256, 0.107309, 0.175478", \
            "0.0269754, 0.0416483, 0.0663713, 0.107359, 0.175503", \
            "0.0357075, 0.0467894, 0.0681502, 0.107299, 0.175499", \
            "0.0694601, 0.0777957, 0.0914672, 0.121376, 0.179998", \
            "0.14304, 0.15656, 0.174371, 0.197621, 0.23681" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.000420025, 0.000420709, 0.000413787, 0.000421041, 0.000414553", \
            "0.000146591, 0.000144466, 0.000146833, 0.000146851, 0.000144898", \
            "-0.000528193, -0.000528698, -0.000530435, -0.000530093, -0.000531398", \
            "-0.00213489, -0.00213604, -0.0021367, -0.00213862, -0.0021396", \
            "-0.00613953, -0.00614014, -0.0061408, -0.00614132, -0.0061423" \
          );
        }
        fall_power (energy_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.00010805, 0.000109144, 0.000110066, 0.000110753, 0.000111219", \
            "0.00119439, 0.00119448, 0.00119474, 0.00119507, 0.00119536", \
            "0.00392998, 0.00392738, 0.00392487, 0.00392279, 0.0039213", \
            "0.010518, 0.0105144, 0.0105103, 0.0105055, 0.0105004", \
            "0.0269651, 0.0269654, 0.0269656, 0.026966, 0.0269659" \
          );
        }
      }
    }
  }
  cell (pn_inv4) {
    area : 21.7728;
    cell_leakage_power : 2.0458e+07;
    leakage_power () {
      value : 4.0916e+07;
      when : "!A";
    }
    leakage_power () {
      value : 14.7458;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00564496;
      max_transition : 0.5;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00216318;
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
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0445114, 0.066509, 0.103444, 0.165985, 0.272279", \
            "0.0372065, 0.0585862, 0.0951736, 0.157535, 0.263746", \
            "0.0188063, 0.0410265, 0.0784988, 0.139292, 0.244411", \
            "-0.01505, 0.00654866, 0.0412303, 0.10089, 0.204512", \
            "-0.106551, -0.0798674, -0.0401345, 0.0203984, 0.117942" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0621135, 0.0955516, 0.151961, 0.247436, 0.409495", \
            "0.0666152, 0.0976107, 0.151724, 0.247279, 0.409407", \
            "0.0754798, 0.104949, 0.158213, 0.251083, 0.409726", \
            "0.0953203, 0.122002, 0.172056, 0.259852, 0.415968", \
            "0.160438, 0.18544, 0.227815, 0.303105, 0.444988" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0259436, 0.0354462, 0.0513531, 0.0780616, 0.122944", \
            "0.03588, 0.0451669, 0.0609546, 0.0876165, 0.132492", \
            "0.0634149, 0.0718796, 0.0865936, 0.112482, 0.156859", \
            "0.122054, 0.134794, 0.152536, 0.176999, 0.218782", \
            "0.250425, 0.268957, 0.29548, 0.332479, 0.382852" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.027661, 0.0426729, 0.06722, 0.107601, 0.174529", \
            "0.0277199, 0.0426068, 0.0672176, 0.107637, 0.174557", \
            "0.0364383, 0.0477067, 0.0689222, 0.107541, 0.17454", \
            "0.0700673, 0.0782671, 0.091894, 0.121393, 0.178938", \
            "0.141773, 0.155326, 0.173157, 0.196446, 0.235231" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "4.21233e-05, 4.23752e-05, 4.07527e-05, 4.25933e-05, 4.09982e-05", \
            "-2.52903e-05, -2.59024e-05, -2.53379e-05, -2.53603e-05, -2.58754e-05", \
            "-0.000191826, -0.000192411, -0.000193278, -0.000193489, -0.000193869", \
            "-0.000591502, -0.000592141, -0.000592737, -0.000593786, -0.000594841", \
            "-0.00159258, -0.00159276, -0.00159298, -0.00159338, -0.00159416" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "9.01087e-05, 9.07899e-05, 9.13416e-05, 9.17373e-05, 9.19994e-05", \
            "0.000364147, 0.000364083, 0.000364124, 0.000364221, 0.00036432", \
            "0.00105425, 0.00105234, 0.00105047, 0.00104893, 0.00104781", \
            "0.00271223, 0.00270931, 0.00270588, 0.00270197, 0.00269794", \
            "0.00682471, 0.00682476, 0.00682468, 0.00682452, 0.00682368" \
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
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0387052, 0.0604095, 0.0971504, 0.15958, 0.26582", \
            "0.0317365, 0.0527701, 0.0890971, 0.151282, 0.257387", \
            "0.0148459, 0.0360193, 0.0727497, 0.133294, 0.238239", \
            "-0.0183957, 0.00312285, 0.0373715, 0.0959917, 0.198628", \
            "-0.11029, -0.0833444, -0.043471, 0.0169796, 0.114017" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0583325, 0.0920934, 0.148731, 0.244337, 0.406453", \
            "0.0622056, 0.094261, 0.14851, 0.244164, 0.406356", \
            "0.0696069, 0.0999154, 0.1534, 0.246881, 0.406743", \
            "0.0922319, 0.118272, 0.167151, 0.254796, 0.411068", \
            "0.157932, 0.182867, 0.225019, 0.299564, 0.440076" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0241548, 0.033559, 0.0493906, 0.0760536, 0.120918", \
            "0.0343071, 0.0434587, 0.0591345, 0.0857122, 0.130536", \
            "0.0618943, 0.0704508, 0.0850102, 0.110769, 0.155046", \
            "0.120083, 0.13304, 0.150986, 0.175549, 0.217192", \
            "0.247906, 0.266707, 0.293493, 0.33074, 0.38133" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0260271, 0.0411176, 0.0658147, 0.106292, 0.173236", \
            "0.0264036, 0.0411064, 0.0658286, 0.106325, 0.173267", \
            "0.0356939, 0.0467613, 0.0678482, 0.106294, 0.17325", \
            "0.0693743, 0.0778043, 0.0912969, 0.120605, 0.17792", \
            "0.140548, 0.154433, 0.172533, 0.196033, 0.234651" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "4.21233e-05, 4.23752e-05, 4.07527e-05, 4.25933e-05, 4.09982e-05", \
            "-2.52903e-05, -2.59024e-05, -2.53379e-05, -2.53603e-05, -2.58754e-05", \
            "-0.000191826, -0.000192411, -0.000193278, -0.000193489, -0.000193869", \
            "-0.000591502, -0.000592141, -0.000592737, -0.000593786, -0.000594841", \
            "-0.00159258, -0.00159276, -0.00159298, -0.00159338, -0.00159416" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "9.01087e-05, 9.07899e-05, 9.13416e-05, 9.17373e-05, 9.19994e-05", \
            "0.000364147, 0.000364083, 0.000364124, 0.000364221, 0.00036432", \
            "0.00105425, 0.00105234, 0.00105047, 0.00104893, 0.00104781", \
            "0.00271223, 0.00270931, 0.00270588, 0.00270197, 0.00269794", \
            "0.00682471, 0.00682476, 0.00682468, 0.00682452, 0.00682368" \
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
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0385082, 0.0602625, 0.0970441, 0.159503, 0.265762", \
            "0.0315564, 0.0526343, 0.0889972, 0.151208, 0.25733", \
            "0.0147368, 0.0359153, 0.0726569, 0.133225, 0.238185", \
            "-0.0184757, 0.00306021, 0.0373177, 0.0959388, 0.198577", \
            "-0.110365, -0.0833994, -0.0435121, 0.0169464, 0.113986" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.05837, 0.0921174, 0.148742, 0.24434, 0.40645", \
            "0.0621855, 0.094266, 0.148538, 0.244167, 0.406353", \
            "0.0695389, 0.0998731, 0.153371, 0.246864, 0.406737", \
            "0.0922151, 0.118241, 0.167111, 0.254765, 0.411043", \
            "0.157948, 0.18286, 0.225002, 0.299541, 0.440047" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0241189, 0.0335311, 0.0493691, 0.0760367, 0.120904", \
            "0.0342777, 0.043436, 0.0591162, 0.0856971, 0.130523", \
            "0.0618651, 0.0704316, 0.0849951, 0.110756, 0.155034", \
            "0.120049, 0.133017, 0.150971, 0.175538, 0.217182", \
            "0.247866, 0.266679, 0.293474, 0.330727, 0.381321" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0260279, 0.0411201, 0.0658164, 0.106292, 0.173234", \
            "0.0264036, 0.0411071, 0.0658289, 0.106324, 0.173265", \
            "0.0356908, 0.0467604, 0.0678479, 0.106292, 0.173248", \
            "0.0693631, 0.0777999, 0.0912944, 0.120603, 0.177917", \
            "0.14053, 0.154422, 0.172528, 0.196031, 0.234649" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "4.21233e-05, 4.23752e-05, 4.07527e-05, 4.25933e-05, 4.09982e-05", \
            "-2.52903e-05, -2.59024e-05, -2.53379e-05, -2.53603e-05, -2.58754e-05", \
            "-0.000191826, -0.000192411, -0.000193278, -0.000193489, -0.000193869", \
            "-0.000591502, -0.000592141, -0.000592737, -0.000593786, -0.000594841", \
            "-0.00159258, -0.00159276, -0.00159298, -0.00159338, -0.00159416" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "9.01087e-05, 9.07899e-05, 9.13416e-05, 9.17373e-05, 9.19994e-05", \
            "0.000364147, 0.000364083, 0.000364124, 0.000364221, 0.00036432", \
            "0.00105425, 0.00105234, 0.00105047, 0.00104893, 0.00104781", \
            "0.00271223, 0.00270931, 0.00270588, 0.00270197, 0.00269794", \
            "0.00682471, 0.00682476, 0.00682468, 0.00682452, 0.00682368" \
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
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0393098, 0.061088, 0.0978828, 0.160346, 0.266606", \
            "0.0323281, 0.0534476, 0.0898295, 0.152048, 0.258174", \
            "0.0155262, 0.0367434, 0.0734561, 0.134052, 0.239023", \
            "-0.017606, 0.00386119, 0.0380967, 0.0967471, 0.19939", \
            "-0.109235, -0.0824156, -0.0426468, 0.0177353, 0.114758" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0597379, 0.0934319, 0.15003, 0.24561, 0.407716", \
            "0.0634694, 0.09553, 0.149786, 0.245437, 0.407617", \
            "0.0708132, 0.101074, 0.154608, 0.248112, 0.407987", \
            "0.0932168, 0.119304, 0.168262, 0.255953, 0.412283", \
            "0.15892, 0.183811, 0.225953, 0.300573, 0.441191" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.024474, 0.0338935, 0.0497319, 0.0763952, 0.121257", \
            "0.0346218, 0.0437875, 0.0594742, 0.086054, 0.130876", \
            "0.062233, 0.0707506, 0.0853355, 0.111107, 0.155384", \
            "0.120597, 0.133473, 0.15134, 0.175857, 0.217518", \
            "0.248635, 0.267337, 0.294027, 0.331175, 0.381677" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0266582, 0.0417385, 0.0663883, 0.106831, 0.173767", \
            "0.0269503, 0.0416843, 0.0663825, 0.106865, 0.173798", \
            "0.0360777, 0.047243, 0.068345, 0.10683, 0.173777", \
            "0.0697475, 0.078079, 0.0916649, 0.121034, 0.178398", \
            "0.141133, 0.15489, 0.172886, 0.196303, 0.235002" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "4.21233e-05, 4.23752e-05, 4.07527e-05, 4.25933e-05, 4.09982e-05", \
            "-2.52903e-05, -2.59024e-05, -2.53379e-05, -2.53603e-05, -2.58754e-05", \
            "-0.000191826, -0.000192411, -0.000193278, -0.000193489, -0.000193869", \
            "-0.000591502, -0.000592141, -0.000592737, -0.000593786, -0.000594841", \
            "-0.00159258, -0.00159276, -0.00159298, -0.00159338, -0.00159416" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "9.01087e-05, 9.07899e-05, 9.13416e-05, 9.17373e-05, 9.19994e-05", \
            "0.000364147, 0.000364083, 0.000364124, 0.000364221, 0.00036432", \
            "0.00105425, 0.00105234, 0.00105047, 0.00104893, 0.00104781", \
            "0.00271223, 0.00270931, 0.00270588, 0.00270197, 0.00269794", \
            "0.00682471, 0.00682476, 0.00682468, 0.00682452, 0.00682368" \
          );
        }
      }
    }
  }
}
