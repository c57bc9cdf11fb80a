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
    area : 18.1440;
    cell_leakage_power : 2.03266e+07;
    leakage_power () {
      value : 0;
      when : "!A";
    }
    leakage_power () {
      value : 4.06532e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00436296;
      max_transition : 0.5;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.00424375;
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
            "0.0427892, 0.064953, 0.102087, 0.164738, 0.270995", \
            "0.0354043, 0.0570197, 0.0938423, 0.156332, 0.262506", \
            "0.017573, 0.0394819, 0.0769193, 0.138016, 0.243183", \
            "-0.0161343, 0.00548299, 0.0400722, 0.0994597, 0.20301", \
            "-0.108303, -0.0814389, -0.0415692, 0.019022, 0.116493" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0613702, 0.0949418, 0.151363, 0.246815, 0.408973", \
            "0.0654476, 0.0971213, 0.151296, 0.24679, 0.408968", \
            "0.0727495, 0.103061, 0.156771, 0.250172, 0.409571", \
            "0.0933727, 0.119865, 0.169691, 0.258121, 0.414953", \
            "0.158491, 0.183543, 0.225974, 0.301311, 0.443413" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.02522, 0.034673, 0.050519, 0.0771463, 0.121949", \
            "0.0352665, 0.0444789, 0.0601823, 0.0867439, 0.131516", \
            "0.0627312, 0.0712511, 0.0858995, 0.111679, 0.155936", \
            "0.120899, 0.133799, 0.151694, 0.176264, 0.217988", \
            "0.248876, 0.267621, 0.29437, 0.331582, 0.382155" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.027099, 0.0420561, 0.0666164, 0.10716, 0.17458", \
            "0.0272819, 0.0419904, 0.0665908, 0.10714, 0.174582", \
            "0.0360628, 0.0472286, 0.0683934, 0.107073, 0.174543", \
            "0.0695524, 0.077973, 0.0916606, 0.121228, 0.179167", \
            "0.141883, 0.155639, 0.173657, 0.197112, 0.236134" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-6.18842e-05, -6.17689e-05, -6.22895e-05, -6.16653e-05, -6.22031e-05", \
            "-6.16826e-05, -6.18499e-05, -6.16194e-05, -6.16064e-05, -6.17857e-05", \
            "-6.17029e-05, -6.16021e-05, -6.16675e-05, -6.15892e-05, -6.16561e-05", \
            "-6.15972e-05, -6.15908e-05, -6.15875e-05, -6.16135e-05, -6.15843e-05", \
            "-6.15886e-05, -6.15859e-05, -6.15962e-05, -6.15838e-05, -6.15838e-05" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "6.09103e-05, 6.1128e-05, 6.13073e-05, 6.14336e-05, 6.15152e-05", \
            "6.1337e-05, 6.1418e-05, 6.14768e-05, 6.15195e-05, 6.15487e-05", \
            "6.14407e-05, 6.15119e-05, 6.15406e-05, 6.15578e-05, 6.15681e-05", \
            "6.15843e-05, 6.15638e-05, 6.15654e-05, 6.1573e-05, 6.15773e-05", \
            "6.15778e-05, 6.15805e-05, 6.15827e-05, 6.15811e-05, 6.15811e-05" \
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
            "0.0407187, 0.0627822, 0.0998544, 0.162472, 0.26871", \
            "0.0334535, 0.0549557, 0.0916954, 0.154127, 0.260261", \
            "0.0162957, 0.0377928, 0.074882, 0.135906, 0.241012", \
            "-0.0171241, 0.00442896, 0.03883, 0.0978003, 0.200937", \
            "-0.109342, -0.0824362, -0.0425618, 0.0179618, 0.115215" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0604774, 0.0941434, 0.150636, 0.246108, 0.408267", \
            "0.0641719, 0.0962662, 0.150565, 0.246087, 0.408265", \
            "0.0709374, 0.101486, 0.155311, 0.248978, 0.408881", \
            "0.0925504, 0.118794, 0.168162, 0.256531, 0.413453", \
            "0.157871, 0.182884, 0.225225, 0.30028, 0.441862" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0246395, 0.0340507, 0.0498674, 0.0764782, 0.121269", \
            "0.0347655, 0.0439267, 0.0595915, 0.086116, 0.130865", \
            "0.0622658, 0.0708011, 0.0853975, 0.11113, 0.155343", \
            "0.120328, 0.133272, 0.151215, 0.175804, 0.217479", \
            "0.248167, 0.266972, 0.293783, 0.331057, 0.381679" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.026717, 0.0417056, 0.0663003, 0.106851, 0.174283", \
            "0.0269579, 0.0416207, 0.0662588, 0.106845, 0.174276", \
            "0.0359175, 0.0470666, 0.0681672, 0.10679, 0.174241", \
            "0.0694395, 0.0778888, 0.0915656, 0.121089, 0.178954", \
            "0.141614, 0.155463, 0.173554, 0.197057, 0.236048" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-6.18842e-05, -6.17689e-05, -6.22895e-05, -6.16653e-05, -6.22031e-05", \
            "-6.16826e-05, -6.18499e-05, -6.16194e-05, -6.16064e-05, -6.17857e-05", \
            "-6.17029e-05, -6.16021e-05, -6.16675e-05, -6.15892e-05, -6.16561e-05", \
            "-6.15972e-05, -6.15908e-05, -6.15875e-05, -6.16135e-05, -6.15843e-05", \
            "-6.15886e-05, -6.15859e-05, -6.15962e-05, -6.15838e-05, -6.15838e-05" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "6.09103e-05, 6.1128e-05, 6.13073e-05, 6.14336e-05, 6.15152e-05", \
            "6.1337e-05, 6.1418e-05, 6.14768e-05, 6.15195e-05, 6.15487e-05", \
            "6.14407e-05, 6.15119e-05, 6.15406e-05, 6.15578e-05, 6.15681e-05", \
            "6.15843e-05, 6.15638e-05, 6.15654e-05, 6.1573e-05, 6.15773e-05", \
            "6.15778e-05, 6.15805e-05, 6.15827e-05, 6.15811e-05, 6.15811e-05" \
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
            "0.0957985, 0.117931, 0.154994, 0.217362, 0.322837", \
            "0.0882247, 0.110373, 0.147566, 0.210154, 0.315869", \
            "0.0747971, 0.0959329, 0.132307, 0.19427, 0.299607", \
            "0.0427781, 0.0641468, 0.100889, 0.164531, 0.26693", \
            "-0.0187749, 0.00417598, 0.0405583, 0.0991229, 0.197965" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.108648, 0.142292, 0.199233, 0.29562, 0.458924", \
            "0.108456, 0.142125, 0.199106, 0.29554, 0.458885", \
            "0.117824, 0.149848, 0.204399, 0.296988, 0.458671", \
            "0.130755, 0.163557, 0.21602, 0.307453, 0.466933", \
            "0.182717, 0.209267, 0.255345, 0.338995, 0.489867" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.036498, 0.0460186, 0.0620293, 0.0890224, 0.134579", \
            "0.0447804, 0.0541872, 0.0701475, 0.0971463, 0.142726", \
            "0.0688957, 0.0774203, 0.09254, 0.118866, 0.163993", \
            "0.122111, 0.133999, 0.151494, 0.17661, 0.219111", \
            "0.234259, 0.251233, 0.276654, 0.313554, 0.365697" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0580829, 0.0718638, 0.0953287, 0.134855, 0.201747", \
            "0.0580525, 0.0718657, 0.095343, 0.134882, 0.201768", \
            "0.0646917, 0.0758532, 0.0967783, 0.134814, 0.201756", \
            "0.0988388, 0.105818, 0.120352, 0.149744, 0.207328", \
            "0.185453, 0.194283, 0.208329, 0.230216, 0.269536" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.000681135, 0.000681823, 0.000672439, 0.000682027, 0.000672506", \
            "0.000408944, 0.000406373, 0.000409617, 0.000409478, 0.000406437", \
            "-0.000266771, -0.000266903, -0.000267957, -0.000267034, -0.000267915", \
            "-0.00187331, -0.00187515, -0.00187536, -0.00187641, -0.00187729", \
            "-0.00587962, -0.00588042, -0.00588044, -0.0058804, -0.00588344" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-0.000190482, -0.000189691, -0.000188729, -0.000187847, -0.000186883", \
            "0.000895912, 0.00089627, 0.000897016, 0.000897683, 0.000897782", \
            "0.00363036, 0.00362899, 0.00362736, 0.00362598, 0.00362457", \
            "0.0102177, 0.0102156, 0.0102123, 0.0102081, 0.0102038", \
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
            "0.107598, 0.129483, 0.166391, 0.228742, 0.334321", \
            "0.100676, 0.122515, 0.159393, 0.221739, 0.327332", \
            "0.0885102, 0.109715, 0.145867, 0.207517, 0.312531", \
            "0.0625178, 0.0835411, 0.119456, 0.180966, 0.283223", \
            "0.0115759, 0.0333513, 0.0685155, 0.126121, 0.224001" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.128158, 0.162221, 0.219719, 0.316785, 0.480847", \
            "0.127822, 0.161922, 0.219476, 0.316621, 0.480759", \
            "0.13404, 0.167013, 0.222952, 0.317673, 0.480345", \
            "0.143357, 0.176241, 0.230675, 0.32423, 0.485502", \
            "0.184107, 0.213094, 0.262524, 0.34913, 0.502377" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0394679, 0.0487022, 0.0644175, 0.091162, 0.136565", \
            "0.0490716, 0.0582804, 0.0739869, 0.100737, 0.146124", \
            "0.0714819, 0.0803656, 0.0957356, 0.122203, 0.167375", \
            "0.119636, 0.131299, 0.148885, 0.175178, 0.218813", \
            "0.221483, 0.237988, 0.262726, 0.298939, 0.351368" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0575909, 0.0714216, 0.0949488, 0.134563, 0.201548", \
            "0.0577066, 0.0715379, 0.0950478, 0.134647, 0.201609", \
            "0.0608458, 0.0733901, 0.0956668, 0.134662, 0.201635", \
            "0.0854776, 0.0943292, 0.111695, 0.144492, 0.205294", \
            "0.156235, 0.165279, 0.180623, 0.206399, 0.252168" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.000875919, 0.000876361, 0.000865928, 0.000875594, 0.000865826", \
            "0.000601169, 0.000598117, 0.000600953, 0.000600892, 0.000597597", \
            "-7.92567e-05, -7.86871e-05, -8.09227e-05, -7.99215e-05, -8.10752e-05", \
            "-0.0016917, -0.00169244, -0.00169369, -0.00169465, -0.00169477", \
            "-0.00570115, -0.00570192, -0.00570332, -0.00570328, -0.00570524" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-0.000307986, -0.000308275, -0.000308393, -0.000308483, -0.000308923", \
            "0.00076534, 0.000765374, 0.00076558, 0.000765815, 0.000766022", \
            "0.00347873, 0.00347812, 0.00347724, 0.00347629, 0.00347553", \
            "0.0100516, 0.0100497, 0.0100467, 0.0100428, 0.0100386", \
            "0.026493, 0.0264932, 0.0264948, 0.0264953, 0.0264965" \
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
            "0.0927181, 0.114762, 0.151742, 0.214046, 0.319477", \
            "0.085355, 0.107401, 0.144482, 0.206965, 0.312598", \
            "0.0721635, 0.0931781, 0.12944, 0.191279, 0.296496", \
            "0.0414095, 0.0625069, 0.0987592, 0.161573, 0.264031", \
            "-0.0196394, 0.00323956, 0.0394989, 0.0978217, 0.196168" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.108586, 0.142239, 0.199192, 0.295594, 0.458919", \
            "0.108393, 0.14207, 0.199063, 0.295511, 0.458877", \
            "0.116772, 0.148984, 0.203908, 0.297168, 0.458653", \
            "0.129532, 0.161821, 0.214499, 0.306061, 0.465815", \
            "0.182511, 0.208929, 0.254736, 0.337855, 0.488178" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0357728, 0.0452329, 0.061189, 0.0881381, 0.133655", \
            "0.0441487, 0.0535066, 0.0693968, 0.0963227, 0.141847", \
            "0.0683703, 0.0768581, 0.0919054, 0.118157, 0.163208", \
            "0.12157, 0.133449, 0.150927, 0.176028, 0.218458", \
            "0.233715, 0.25069, 0.27611, 0.313004, 0.365128" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0580799, 0.0718649, 0.0953319, 0.134863, 0.201761", \
            "0.0580528, 0.0718609, 0.0953587, 0.13488, 0.201778", \
            "0.0648569, 0.0760073, 0.096879, 0.134815, 0.201764", \
            "0.099014, 0.105998, 0.120528, 0.149911, 0.207449", \
            "0.185594, 0.194431, 0.208467, 0.230358, 0.269716" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.000669471, 0.000670051, 0.000660559, 0.000670147, 0.000660626", \
            "0.00039728, 0.000394817, 0.000397737, 0.000397598, 0.000394557", \
            "-0.000278327, -0.000278783, -0.000279837, -0.000278914, -0.000279795", \
            "-0.00188519, -0.00188703, -0.00188724, -0.00188829, -0.00188917", \
            "-0.00589042, -0.0058923, -0.00589232, -0.00589228, -0.00589424" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-0.000178818, -0.000178027, -0.000177173, -0.000176507, -0.000176083", \
            "0.000908116, 0.000908366, 0.000908896, 0.000909347, 0.000909662", \
            "0.00364268, 0.00364131, 0.00363946, 0.00363797, 0.00363645", \
            "0.0102295, 0.0102275, 0.0102241, 0.0102199, 0.0102157", \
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
            "0.109201, 0.13116, 0.16814, 0.23054, 0.336136", \
            "0.102222, 0.124153, 0.161119, 0.223524, 0.32914", \
            "0.0898089, 0.111165, 0.147474, 0.209234, 0.314299", \
            "0.0632509, 0.0844055, 0.120542, 0.182378, 0.284844", \
            "0.0120268, 0.0338387, 0.0690691, 0.126804, 0.224931" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.128941, 0.162942, 0.220321, 0.317211, 0.481081", \
            "0.128758, 0.162783, 0.220195, 0.31713, 0.481038", \
            "0.135094, 0.168063, 0.223909, 0.318391, 0.480823", \
            "0.143955, 0.177028, 0.231618, 0.3252, 0.486365", \
            "0.184201, 0.213253, 0.26281, 0.349647, 0.503214" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0396214, 0.0488813, 0.0646325, 0.0913988, 0.136784", \
            "0.0492036, 0.0584412, 0.0741767, 0.100942, 0.146314", \
            "0.0715835, 0.0804921, 0.0958894, 0.122371, 0.16753", \
            "0.119755, 0.131417, 0.149006, 0.17531, 0.218956", \
            "0.221634, 0.238129, 0.262857, 0.299062, 0.351488" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0580456, 0.0718548, 0.0953451, 0.134868, 0.201765", \
            "0.0581046, 0.071908, 0.0953847, 0.134914, 0.201796", \
            "0.0611568, 0.0736863, 0.0959448, 0.134888, 0.201794", \
            "0.0856844, 0.0945576, 0.111915, 0.14469, 0.205449", \
            "0.156376, 0.165425, 0.180776, 0.206564, 0.252348" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.000754527, 0.000754861, 0.000744968, 0.000754634, 0.000743786", \
            "0.000482153, 0.000479209, 0.000482153, 0.000482092, 0.000478797", \
            "-0.000194169, -0.000194247, -0.000195403, -0.000194402, -0.000196635", \
            "-0.00180186, -0.0018026, -0.00180385, -0.00180481, -0.00180493", \
            "-0.00580807, -0.00580884, -0.00580916, -0.00580912, -0.00581216" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "-0.000253878, -0.000254167, -0.000254285, -0.000254483, -0.000254923", \
            "0.000829816, 0.00082985, 0.000830056, 0.000830183, 0.000829742", \
            "0.00355811, 0.00355739, 0.00355641, 0.00355556, 0.00355437", \
            "0.0101432, 0.0101412, 0.0101382, 0.0101346, 0.0101304", \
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
            "0.0444062, 0.0660213, 0.102675, 0.16504, 0.27119", \
            "0.0370669, 0.0580784, 0.0943831, 0.156578, 0.262658", \
            "0.0187408, 0.0405933, 0.0777361, 0.138321, 0.243334", \
            "-0.0152439, 0.00617594, 0.040637, 0.100002, 0.20342", \
            "-0.10719, -0.0805695, -0.0409015, 0.0195478, 0.116959" \
          );
        }
        rise_transition (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0614003, 0.0949889, 0.151844, 0.248054, 0.411061", \
            "0.0658109, 0.0969887, 0.151534, 0.247873, 0.410983", \
            "0.0748121, 0.10434, 0.157925, 0.251558, 0.411284", \
            "0.0949933, 0.121677, 0.171921, 0.260271, 0.417365", \
            "0.160505, 0.185566, 0.228081, 0.303752, 0.446478" \
          );
        }
        cell_fall (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0261271, 0.0354433, 0.0511495, 0.0777018, 0.1226", \
            "0.0360429, 0.0451678, 0.0607625, 0.0872701, 0.132152", \
            "0.0633985, 0.0718127, 0.0863974, 0.112144, 0.156522", \
            "0.121547, 0.13436, 0.152174, 0.176672, 0.218463", \
            "0.249953, 0.268558, 0.295177, 0.332286, 0.382761" \
          );
        }
        fall_transition (delay_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0268244, 0.04161, 0.0663278, 0.107311, 0.175478", \
            "0.0269764, 0.0416503, 0.0663735, 0.10736, 0.175503", \
            "0.0357083, 0.0467905, 0.0681512, 0.107299, 0.175499", \
            "0.0694593, 0.0777947, 0.0914659, 0.121375, 0.179997", \
            "0.143035, 0.156555, 0.174367, 0.197618, 0.236808" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.000420026, 0.000420601, 0.000413679, 0.000420933, 0.000414553", \
            "0.000146484, 0.000144358, 0.000146725, 0.000146743, 0.000144898", \
            "-0.0005283, -0.000528806, -0.000530543, -0.000530201, -0.000531398", \
            "-0.00213499, -0.00213615, -0.00213681, -0.00213862, -0.0021396", \
            "-0.00613963, -0.00614014, -0.0061408, -0.00614132, -0.0061423" \
          );
        }
        fall_power (energy_pn_inv1) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.00010794, 0.000109041, 0.00010997, 0.000110661, 0.000111131", \
            "0.00119421, 0.0011943, 0.00119456, 0.00119489, 0.00119519", \
            "0.00392986, 0.00392723, 0.00392469, 0.00392261, 0.00392112", \
            "0.0105179, 0.0105144, 0.0105102, 0.0105054, 0.0105003", \
            "0.0269651, 0.0269653, 0.0269655, 0.026966, 0.0269658" \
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
      capacitance : 0.00564495;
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
            "0.0445089, 0.0665074, 0.103444, 0.165986, 0.272281", \
            "0.0372053, 0.0585851, 0.0951733, 0.157536, 0.263748", \
            "0.0188075, 0.041028, 0.0784996, 0.139293, 0.244413", \
            "-0.0150461, 0.00655234, 0.0412339, 0.100893, 0.204514", \
            "-0.106544, -0.0798609, -0.0401289, 0.0204031, 0.117946" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0621203, 0.0955577, 0.151965, 0.247438, 0.409494", \
            "0.0666213, 0.0976162, 0.151728, 0.247281, 0.409406", \
            "0.0754873, 0.104954, 0.158216, 0.251083, 0.409724", \
            "0.0953272, 0.122008, 0.172058, 0.25985, 0.415964", \
            "0.160439, 0.18544, 0.227814, 0.303102, 0.444982" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0259441, 0.0354476, 0.0513554, 0.0780643, 0.122946", \
            "0.0358807, 0.0451684, 0.0609569, 0.0876192, 0.132494", \
            "0.0634169, 0.0718813, 0.0865957, 0.112484, 0.156861", \
            "0.122058, 0.134796, 0.152539, 0.177001, 0.218783", \
            "0.250424, 0.268957, 0.295479, 0.332478, 0.38285" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0276679, 0.0426797, 0.0672243, 0.107601, 0.174524", \
            "0.027726, 0.0426132, 0.067222, 0.107637, 0.174553", \
            "0.036443, 0.0477119, 0.0689255, 0.107541, 0.174535", \
            "0.0700685, 0.0782674, 0.0918937, 0.12139, 0.178932", \
            "0.141764, 0.155317, 0.173149, 0.196439, 0.235224" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "4.21235e-05, 4.23752e-05, 4.07527e-05, 4.25933e-05, 4.09982e-05", \
            "-2.52901e-05, -2.59024e-05, -2.53379e-05, -2.53603e-05, -2.58754e-05", \
            "-0.000191826, -0.000192411, -0.000193278, -0.000193516, -0.000193869", \
            "-0.000591502, -0.000592141, -0.000592737, -0.000593786, -0.000594841", \
            "-0.00159258, -0.00159276, -0.00159298, -0.00159365, -0.00159416" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "9.0092e-05, 9.0775e-05, 9.13286e-05, 9.1726e-05, 9.19892e-05", \
            "0.000364129, 0.000364062, 0.000364102, 0.000364199, 0.000364301", \
            "0.00105426, 0.00105234, 0.00105046, 0.00104891, 0.00104778", \
            "0.00271228, 0.00270934, 0.00270591, 0.00270197, 0.00269795", \
            "0.00682473, 0.00682476, 0.00682468, 0.00682455, 0.00682371" \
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
            "0.0387018, 0.0604071, 0.0971494, 0.159581, 0.265822", \
            "0.0317349, 0.0527684, 0.0890963, 0.151282, 0.257388", \
            "0.0148466, 0.0360202, 0.0727502, 0.133295, 0.238241", \
            "-0.0183923, 0.00312618, 0.0373747, 0.0959947, 0.19863", \
            "-0.110282, -0.083338, -0.0434655, 0.0169842, 0.114021" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0583383, 0.0920996, 0.148736, 0.24434, 0.406453", \
            "0.0622108, 0.0942663, 0.148515, 0.244167, 0.406356", \
            "0.0696143, 0.0999204, 0.153403, 0.246881, 0.406741", \
            "0.0922389, 0.118278, 0.167154, 0.254796, 0.411065", \
            "0.157933, 0.182868, 0.225018, 0.299561, 0.44007" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.024155, 0.0335602, 0.0493927, 0.0760562, 0.12092", \
            "0.0343075, 0.0434599, 0.0591367, 0.0857149, 0.130538", \
            "0.0618963, 0.0704525, 0.0850122, 0.110772, 0.155048", \
            "0.120088, 0.133043, 0.150989, 0.175551, 0.217193", \
            "0.247906, 0.266706, 0.293493, 0.330739, 0.381329" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0260329, 0.0411246, 0.0658194, 0.106292, 0.173231", \
            "0.0264094, 0.0411128, 0.0658332, 0.106325, 0.173263", \
            "0.0356984, 0.0467666, 0.0678517, 0.106293, 0.173245", \
            "0.0693759, 0.0778048, 0.0912968, 0.120603, 0.177914", \
            "0.140539, 0.154424, 0.172525, 0.196026, 0.234643" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "4.21235e-05, 4.23752e-05, 4.07527e-05, 4.25933e-05, 4.09982e-05", \
            "-2.52901e-05, -2.59024e-05, -2.53379e-05, -2.53603e-05, -2.58754e-05", \
            "-0.000191826, -0.000192411, -0.000193278, -0.000193516, -0.000193869", \
            "-0.000591502, -0.000592141, -0.000592737, -0.000593786, -0.000594841", \
            "-0.00159258, -0.00159276, -0.00159298, -0.00159365, -0.00159416" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "9.0092e-05, 9.0775e-05, 9.13286e-05, 9.1726e-05, 9.19892e-05", \
            "0.000364129, 0.000364062, 0.000364102, 0.000364199, 0.000364301", \
            "0.00105426, 0.00105234, 0.00105046, 0.00104891, 0.00104778", \
            "0.00271228, 0.00270934, 0.00270591, 0.00270197, 0.00269795", \
            "0.00682473, 0.00682476, 0.00682468, 0.00682455, 0.00682371" \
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
            "0.0385048, 0.0602601, 0.0970432, 0.159504, 0.265764", \
            "0.0315547, 0.0526325, 0.0889964, 0.151208, 0.257332", \
            "0.0147375, 0.0359162, 0.0726575, 0.133226, 0.238187", \
            "-0.0184723, 0.00306354, 0.037321, 0.0959419, 0.198579", \
            "-0.110357, -0.083393, -0.0435066, 0.0169511, 0.11399" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0583758, 0.0921236, 0.148747, 0.244343, 0.40645", \
            "0.0621907, 0.0942713, 0.148543, 0.244169, 0.406353", \
            "0.0695464, 0.0998781, 0.153374, 0.246864, 0.406736", \
            "0.0922221, 0.118247, 0.167114, 0.254764, 0.41104", \
            "0.15795, 0.182861, 0.225002, 0.299538, 0.440041" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0241191, 0.0335323, 0.0493712, 0.0760393, 0.120906", \
            "0.0342781, 0.0434372, 0.0591184, 0.0856998, 0.130525", \
            "0.0618671, 0.0704332, 0.0849972, 0.110759, 0.155036", \
            "0.120053, 0.13302, 0.150973, 0.17554, 0.217183", \
            "0.247866, 0.266679, 0.293474, 0.330726, 0.38132" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0260337, 0.0411271, 0.0658211, 0.106292, 0.173229", \
            "0.0264094, 0.0411135, 0.0658336, 0.106325, 0.17326", \
            "0.0356954, 0.0467657, 0.0678515, 0.106292, 0.173243", \
            "0.0693646, 0.0778004, 0.0912942, 0.120601, 0.177911", \
            "0.140521, 0.154413, 0.172519, 0.196023, 0.234641" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "4.21235e-05, 4.23752e-05, 4.07527e-05, 4.25933e-05, 4.09982e-05", \
            "-2.52901e-05, -2.59024e-05, -2.53379e-05, -2.53603e-05, -2.58754e-05", \
            "-0.000191826, -0.000192411, -0.000193278, -0.000193516, -0.000193869", \
            "-0.000591502, -0.000592141, -0.000592737, -0.000593786, -0.000594841", \
            "-0.00159258, -0.00159276, -0.00159298, -0.00159365, -0.00159416" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "9.0092e-05, 9.0775e-05, 9.13286e-05, 9.1726e-05, 9.19892e-05", \
            "0.000364129, 0.000364062, 0.000364102, 0.000364199, 0.000364301", \
            "0.00105426, 0.00105234, 0.00105046, 0.00104891, 0.00104778", \
            "0.00271228, 0.00270934, 0.00270591, 0.00270197, 0.00269795", \
            "0.00682473, 0.00682476, 0.00682468, 0.00682455, 0.00682371" \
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
            "0.0393065, 0.0610857, 0.0978819, 0.160347, 0.266608", \
            "0.0323265, 0.0534459, 0.0898287, 0.152049, 0.258175", \
            "0.0155269, 0.0367443, 0.0734567, 0.134053, 0.239025", \
            "-0.0176024, 0.00386459, 0.0381, 0.0967502, 0.199392", \
            "-0.109228, -0.0824092, -0.0426414, 0.0177399, 0.114762" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0597437, 0.0934382, 0.150035, 0.245613, 0.407716", \
            "0.0634748, 0.0955352, 0.14979, 0.245439, 0.407617", \
            "0.0708207, 0.101079, 0.154611, 0.248112, 0.407986", \
            "0.0932239, 0.11931, 0.168265, 0.255952, 0.412279", \
            "0.158921, 0.183812, 0.225953, 0.30057, 0.441185" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0244743, 0.0338947, 0.049734, 0.0763978, 0.121259", \
            "0.0346223, 0.0437888, 0.0594764, 0.0860568, 0.130878", \
            "0.0622351, 0.0707522, 0.0853376, 0.111109, 0.155386", \
            "0.120601, 0.133476, 0.151342, 0.175859, 0.217519", \
            "0.248635, 0.267336, 0.294027, 0.331174, 0.381676" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "0.0266647, 0.0417453, 0.0663929, 0.106831, 0.173762", \
            "0.026956, 0.0416906, 0.066387, 0.106866, 0.173793", \
            "0.0360828, 0.0472481, 0.0683485, 0.10683, 0.173772", \
            "0.0697489, 0.0780796, 0.0916647, 0.121031, 0.178392", \
            "0.141124, 0.154881, 0.172878, 0.196295, 0.234994" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "4.21235e-05, 4.23752e-05, 4.07527e-05, 4.25933e-05, 4.09982e-05", \
            "-2.52901e-05, -2.59024e-05, -2.53379e-05, -2.53603e-05, -2.58754e-05", \
            "-0.000191826, -0.000192411, -0.000193278, -0.000193516, -0.000193869", \
            "-0.000591502, -0.000592141, -0.000592737, -0.000593786, -0.000594841", \
            "-0.00159258, -0.00159276, -0.00159298, -0.00159365, -0.00159416" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00236765, 0.004036, 0.006881, 0.011731, 0.02");
          values ( \
            "9.0092e-05, 9.0775e-05, 9.13286e-05, 9.1726e-05, 9.19892e-05", \
            "0.000364129, 0.000364062, 0.000364102, 0.000364199, 0.000364301", \
            "0.00105426, 0.00105234, 0.00105046, 0.00104891, 0.00104778", \
            "0.00271228, 0.00270934, 0.00270591, 0.00270197, 0.00269795", \
            "0.00682473, 0.00682476, 0.00682468, 0.00682455, 0.00682371" \
          );
        }
      }
    }
  }
}
