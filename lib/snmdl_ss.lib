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
  lu_table_template (delay_pn_inv4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
  }
  power_lut_template (energy_pn_inv4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
  }
  lu_table_template (delay_nn_buf) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
  }
  power_lut_template (energy_nn_buf) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
  }
  lu_table_template (delay_pn_aoi22) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
  }
  power_lut_template (energy_pn_aoi22) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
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
      capacitance : 0.00279794;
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
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0647322, 0.0922812, 0.129861, 0.181204, 0.251425", \
            "0.0568087, 0.0841032, 0.12154, 0.172795, 0.24296", \
            "0.0393119, 0.0675917, 0.103887, 0.154299, 0.223804", \
            "0.00554088, 0.0312265, 0.0663108, 0.115672, 0.184305", \
            "-0.0804341, -0.0505723, -0.0131369, 0.035035, 0.0991547" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.10485, 0.146307, 0.202854, 0.280125, 0.385884", \
            "0.107142, 0.146383, 0.20285, 0.28013, 0.38589", \
            "0.11313, 0.152336, 0.207299, 0.283136, 0.387093", \
            "0.13077, 0.166649, 0.21831, 0.290368, 0.392601", \
            "0.195981, 0.226114, 0.268824, 0.331383, 0.423733" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0392695, 0.0507943, 0.0664148, 0.0876601, 0.116641", \
            "0.0489859, 0.0604442, 0.0760204, 0.0972411, 0.126206", \
            "0.075144, 0.0860245, 0.101131, 0.121973, 0.150648", \
            "0.138206, 0.151134, 0.166284, 0.185523, 0.212791", \
            "0.271693, 0.291512, 0.315062, 0.342936, 0.375791" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0439169, 0.0615149, 0.0854673, 0.118172, 0.162921", \
            "0.0438706, 0.0614834, 0.0854635, 0.118167, 0.162911", \
            "0.0474304, 0.063033, 0.0856793, 0.118087, 0.162878", \
            "0.0752078, 0.0857072, 0.102696, 0.128837, 0.167951", \
            "0.150892, 0.165543, 0.181738, 0.199959, 0.226533" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-8.11203e-05, -8.10372e-05, -8.09897e-05, -8.09606e-05, -8.09422e-05", \
            "-8.08584e-05, -8.08299e-05, -8.07473e-05, -8.07408e-05, -8.07986e-05", \
            "-8.07737e-05, -8.07592e-05, -8.07592e-05, -8.07327e-05, -8.07543e-05", \
            "-8.07327e-05, -8.073e-05, -8.073e-05, -8.07392e-05, -8.07295e-05", \
            "-8.073e-05, -8.07289e-05, -8.07289e-05, -8.07289e-05, -8.07289e-05" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "8.03173e-05, 8.04237e-05, 8.05054e-05, 8.05664e-05, 8.06111e-05", \
            "8.05787e-05, 8.06154e-05, 8.06447e-05, 8.06668e-05, 8.06834e-05", \
            "8.06646e-05, 8.06823e-05, 8.06949e-05, 8.07041e-05, 8.07104e-05", \
            "8.07015e-05, 8.07036e-05, 8.07127e-05, 8.0717e-05, 8.07206e-05", \
            "8.07224e-05, 8.07243e-05, 8.07256e-05, 8.07242e-05, 8.0725e-05" \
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
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0623838, 0.0898774, 0.127425, 0.178751, 0.24896", \
            "0.0545635, 0.0817883, 0.119175, 0.170395, 0.240535", \
            "0.0374192, 0.0652945, 0.101627, 0.151989, 0.221455", \
            "0.00425066, 0.0298186, 0.0646741, 0.113695, 0.182059", \
            "-0.0817354, -0.0518305, -0.0143954, 0.0337211, 0.0977081" \
          );
        }
        rise_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.103577, 0.145073, 0.201644, 0.278932, 0.384698", \
            "0.105809, 0.145511, 0.201638, 0.278935, 0.384708", \
            "0.111157, 0.15042, 0.205499, 0.281554, 0.385831", \
            "0.129299, 0.16482, 0.2163, 0.288385, 0.390666", \
            "0.19499, 0.225048, 0.267608, 0.329902, 0.421904" \
          );
        }
        cell_fall (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0385461, 0.0500547, 0.0656617, 0.086898, 0.115871", \
            "0.048325, 0.059758, 0.0753136, 0.0965145, 0.125465", \
            "0.0745788, 0.085425, 0.100501, 0.121315, 0.149962", \
            "0.137553, 0.150544, 0.165733, 0.184956, 0.212191", \
            "0.270835, 0.290734, 0.314356, 0.342291, 0.375198" \
          );
        }
        fall_transition (delay_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0433923, 0.0609914, 0.0849724, 0.117678, 0.162422", \
            "0.0433593, 0.0609928, 0.0849554, 0.117668, 0.162424", \
            "0.0470499, 0.0626459, 0.0852182, 0.117593, 0.162379", \
            "0.0750307, 0.0854946, 0.102423, 0.128511, 0.16756", \
            "0.15051, 0.165255, 0.181523, 0.199796, 0.226323" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-8.11203e-05, -8.10372e-05, -8.09897e-05, -8.09606e-05, -8.09422e-05", \
            "-8.08584e-05, -8.08299e-05, -8.07473e-05, -8.07408e-05, -8.07986e-05", \
            "-8.07737e-05, -8.07592e-05, -8.07592e-05, -8.07327e-05, -8.07543e-05", \
            "-8.07327e-05, -8.073e-05, -8.073e-05, -8.07392e-05, -8.07295e-05", \
            "-8.073e-05, -8.07289e-05, -8.07289e-05, -8.07289e-05, -8.07289e-05" \
          );
        }
        fall_power (energy_nn_buf) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "8.03173e-05, 8.04237e-05, 8.05054e-05, 8.05664e-05, 8.06111e-05", \
            "8.05787e-05, 8.06154e-05, 8.06447e-05, 8.06668e-05, 8.06834e-05", \
            "8.06646e-05, 8.06823e-05, 8.06949e-05, 8.07041e-05, 8.07104e-05", \
            "8.07015e-05, 8.07036e-05, 8.07127e-05, 8.0717e-05, 8.07206e-05", \
            "8.07224e-05, 8.07243e-05, 8.07256e-05, 8.07242e-05, 8.0725e-05" \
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
      value : 8.18321e+07;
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
      value : 8.18321e+07;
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
      capacitance : 0.00385603;
      max_transition : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00357796;
      max_transition : 0.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00362704;
      max_transition : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00332997;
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
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.117562, 0.145187, 0.182713, 0.233807, 0.30348", \
            "0.110022, 0.13774, 0.175403, 0.22665, 0.296487", \
            "0.0956223, 0.122686, 0.159834, 0.210712, 0.280302", \
            "0.0641131, 0.091353, 0.129233, 0.180559, 0.248121", \
            "0.00490201, 0.032049, 0.0675724, 0.115017, 0.18013" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.151207, 0.192825, 0.249671, 0.327344, 0.433556", \
            "0.151081, 0.192719, 0.249592, 0.327291, 0.433526", \
            "0.158958, 0.198762, 0.253293, 0.327916, 0.433317", \
            "0.173493, 0.211161, 0.264048, 0.338574, 0.44226", \
            "0.219723, 0.252755, 0.300307, 0.369135, 0.467708" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0505687, 0.0621768, 0.0779683, 0.099502, 0.128929", \
            "0.0586999, 0.0702881, 0.0860794, 0.107629, 0.137073", \
            "0.0814399, 0.0925625, 0.107947, 0.129165, 0.158354", \
            "0.138045, 0.150752, 0.16623, 0.185827, 0.213561", \
            "0.254392, 0.273299, 0.296441, 0.324559, 0.358525" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0722702, 0.0893181, 0.112735, 0.144936, 0.189164", \
            "0.0723096, 0.0893464, 0.112768, 0.144966, 0.189183", \
            "0.0751215, 0.0905951, 0.112912, 0.144942, 0.189172", \
            "0.102606, 0.113647, 0.130691, 0.156618, 0.195227", \
            "0.189113, 0.200314, 0.214515, 0.232343, 0.258972" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.00041375, 0.000413421, 0.000414126, 0.000410137, 0.000413306", \
            "0.000147689, 0.00014736, 0.000150217, 0.000150548, 0.000147237", \
            "-0.000526645, -0.000526974, -0.000527375, -0.000527044, -0.000528195", \
            "-0.00213382, -0.00213548, -0.00213567, -0.00213642, -0.00213649", \
            "-0.00613154, -0.00613407, -0.00613534, -0.00613717, -0.00614156" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-6.08074e-05, -6.01248e-05, -5.95731e-05, -5.94074e-05, -5.83632e-05", \
            "0.00102418, 0.00102465, 0.00102509, 0.00102526, 0.0010263", \
            "0.00375615, 0.003755, 0.00375404, 0.00375312, 0.00375309", \
            "0.0103477, 0.010344, 0.0103403, 0.0103367, 0.0103334", \
            "0.0268304, 0.0268264, 0.0268209, 0.0268162, 0.0268097" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.129162, 0.156697, 0.194195, 0.245301, 0.315045", \
            "0.122221, 0.149724, 0.187209, 0.238322, 0.308067", \
            "0.109478, 0.136405, 0.173364, 0.224021, 0.293386", \
            "0.083571, 0.110245, 0.147094, 0.197128, 0.264591", \
            "0.0340092, 0.0602398, 0.0950289, 0.141936, 0.206445" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.171171, 0.213191, 0.270481, 0.348624, 0.455322", \
            "0.170911, 0.212961, 0.270296, 0.348492, 0.455239", \
            "0.176109, 0.216936, 0.272759, 0.34905, 0.4548", \
            "0.185734, 0.22521, 0.279819, 0.355625, 0.460472", \
            "0.223515, 0.259108, 0.30902, 0.379543, 0.479086" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0531353, 0.0645687, 0.0802039, 0.10161, 0.130944", \
            "0.0627042, 0.0741289, 0.0897643, 0.111173, 0.1405", \
            "0.0845733, 0.0958166, 0.111286, 0.132548, 0.16175", \
            "0.135766, 0.148462, 0.1644, 0.184861, 0.213235", \
            "0.242174, 0.260345, 0.282759, 0.310357, 0.344401" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0719002, 0.0889617, 0.112418, 0.144667, 0.188956", \
            "0.0720137, 0.0890629, 0.112519, 0.144756, 0.189023", \
            "0.0732856, 0.0896001, 0.112593, 0.144781, 0.189048", \
            "0.0921985, 0.105183, 0.124379, 0.152459, 0.193015", \
            "0.160521, 0.17267, 0.18889, 0.210526, 0.241078" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.000607368, 0.000606924, 0.000606595, 0.000606991, 0.000606626", \
            "0.000339005, 0.00033871, 0.000341614, 0.000342009, 0.000338397", \
            "-0.000339631, -0.000340134, -0.00034028, -0.000340204, -0.000341355", \
            "-0.00195238, -0.00195378, -0.00195393, -0.00195498, -0.00195505", \
            "-0.00595518, -0.00595803, -0.0059593, -0.00596113, -0.00596444" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-0.000180255, -0.000180329, -0.000180317, -0.000180367, -0.000180403", \
            "0.000892206, 0.000892457, 0.000892576, 0.000892418, 0.000892382", \
            "0.00360409, 0.00360358, 0.00360294, 0.003603, 0.00360189", \
            "0.0101802, 0.0101769, 0.010174, 0.0101704, 0.0101682", \
            "0.0266608, 0.0266569, 0.0266514, 0.0266456, 0.0266391" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.114395, 0.141954, 0.179425, 0.230482, 0.300127", \
            "0.107054, 0.134681, 0.172264, 0.223445, 0.293229", \
            "0.0928732, 0.119844, 0.156906, 0.207697, 0.277209", \
            "0.0624714, 0.0893454, 0.126722, 0.177764, 0.245243", \
            "0.0039654, 0.0310214, 0.0664076, 0.113639, 0.178422" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.151147, 0.192777, 0.249638, 0.327324, 0.43355", \
            "0.151021, 0.192669, 0.249555, 0.327267, 0.433517", \
            "0.158078, 0.198157, 0.253081, 0.328248, 0.433296", \
            "0.1717, 0.209618, 0.262584, 0.337213, 0.441078", \
            "0.219356, 0.252199, 0.299454, 0.367851, 0.465986" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0497611, 0.0613306, 0.0770934, 0.0986037, 0.128008", \
            "0.0579772, 0.0695274, 0.0852783, 0.106787, 0.136197", \
            "0.080846, 0.09192, 0.107261, 0.128431, 0.157571", \
            "0.137481, 0.150178, 0.165638, 0.185223, 0.212912", \
            "0.253844, 0.27275, 0.295889, 0.324, 0.357954" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0722822, 0.089315, 0.112748, 0.14495, 0.189176", \
            "0.0723164, 0.0893465, 0.11278, 0.144972, 0.189196", \
            "0.0752427, 0.0907083, 0.112994, 0.144946, 0.189181", \
            "0.102791, 0.113822, 0.130867, 0.156772, 0.195339", \
            "0.189261, 0.200456, 0.21466, 0.232512, 0.25916" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.00040187, 0.000402621, 0.000402246, 0.000399337, 0.000402506", \
            "0.000135809, 0.00013548, 0.000138337, 0.000138668, 0.000135357", \
            "-0.000538525, -0.000538854, -0.000539255, -0.000537844, -0.000538995", \
            "-0.00214462, -0.00214628, -0.00214755, -0.0021483, -0.00214837", \
            "-0.00614342, -0.00614595, -0.00614722, -0.00614905, -0.00615236" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-4.92514e-05, -4.86768e-05, -4.81251e-05, -4.75274e-05, -4.75632e-05", \
            "0.00103617, 0.00103664, 0.00103697, 0.00103714, 0.00103818", \
            "0.00376846, 0.0037672, 0.00376613, 0.003765, 0.00376497", \
            "0.0103597, 0.010356, 0.0103522, 0.0103486, 0.0103453", \
            "0.0268423, 0.0268383, 0.0268328, 0.026827, 0.0268216" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.130867, 0.158453, 0.195986, 0.24711, 0.316861", \
            "0.123886, 0.151453, 0.188982, 0.240119, 0.309875", \
            "0.110957, 0.138002, 0.175048, 0.225757, 0.295148", \
            "0.0844457, 0.111288, 0.148364, 0.198604, 0.266194", \
            "0.0344978, 0.0607783, 0.0956414, 0.14266, 0.207332" \
          );
        }
        rise_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.171865, 0.213789, 0.270961, 0.348976, 0.455551", \
            "0.171744, 0.213683, 0.270877, 0.348918, 0.455517", \
            "0.177151, 0.217904, 0.273589, 0.349668, 0.455304", \
            "0.186524, 0.226126, 0.280778, 0.356567, 0.461345", \
            "0.223682, 0.25936, 0.309403, 0.380101, 0.479872" \
          );
        }
        cell_fall (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0532951, 0.0647491, 0.0804005, 0.101814, 0.13114", \
            "0.0628468, 0.0742883, 0.0899337, 0.111347, 0.140669", \
            "0.0846878, 0.0959463, 0.111425, 0.132692, 0.16189", \
            "0.135866, 0.148565, 0.164508, 0.184982, 0.213363", \
            "0.242297, 0.260463, 0.282873, 0.31047, 0.344514" \
          );
        }
        fall_transition (delay_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0722975, 0.0893308, 0.112761, 0.144955, 0.189184", \
            "0.0723463, 0.0893864, 0.112808, 0.145002, 0.189216", \
            "0.0735533, 0.0898662, 0.112835, 0.14499, 0.189213", \
            "0.092413, 0.105403, 0.124593, 0.152653, 0.193181", \
            "0.160679, 0.172832, 0.189056, 0.210697, 0.241263" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.000486408, 0.000485964, 0.000485635, 0.000481711, 0.000485666", \
            "0.000220205, 0.00021991, 0.000223894, 0.000223209, 0.000219597", \
            "-0.000454111, -0.000454614, -0.00045476, -0.000454684, -0.000455835", \
            "-0.00206146, -0.00206286, -0.00206301, -0.00206514, -0.00206413", \
            "-0.00606102, -0.00606387, -0.00606514, -0.00606697, -0.00607028" \
          );
        }
        fall_power (energy_pn_aoi22) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-0.000125715, -0.000125789, -0.000125885, -0.000126367, -0.000126403", \
            "0.000957654, 0.000957797, 0.000957916, 0.000958298, 0.000958262", \
            "0.00368465, 0.00368404, 0.0036834, 0.00368292, 0.00368289", \
            "0.0102726, 0.0102693, 0.0102658, 0.0102633, 0.01026", \
            "0.0267591, 0.0267551, 0.0267496, 0.0267439, 0.0267384" \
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
      capacitance : 0.00564521;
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
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0658606, 0.0933346, 0.130936, 0.182374, 0.252722", \
            "0.0579721, 0.0851446, 0.122566, 0.173909, 0.244208", \
            "0.0405482, 0.0690279, 0.10508, 0.155455, 0.225047", \
            "0.00645328, 0.03223, 0.0675097, 0.117148, 0.185878", \
            "-0.0789009, -0.0491357, -0.0117498, 0.0364278, 0.100623" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.105795, 0.147704, 0.204777, 0.282575, 0.388798", \
            "0.107978, 0.147423, 0.204559, 0.282423, 0.388708", \
            "0.115357, 0.154598, 0.209695, 0.285671, 0.3897", \
            "0.133439, 0.169832, 0.221594, 0.293617, 0.395952", \
            "0.198635, 0.228867, 0.27181, 0.334746, 0.427523" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0400113, 0.0516061, 0.0673161, 0.0886792, 0.117799", \
            "0.0496472, 0.0611924, 0.0768774, 0.098228, 0.127345", \
            "0.0757497, 0.0866965, 0.101901, 0.12288, 0.151714", \
            "0.139164, 0.152008, 0.167063, 0.18633, 0.213701", \
            "0.273426, 0.293051, 0.316421, 0.34413, 0.376836" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.044601, 0.0624184, 0.0866277, 0.119586, 0.164541", \
            "0.0445907, 0.0624435, 0.0866721, 0.119626, 0.164573", \
            "0.0480268, 0.0639122, 0.0868318, 0.119538, 0.164535", \
            "0.0757544, 0.0863637, 0.103549, 0.129942, 0.169313", \
            "0.152163, 0.166559, 0.182531, 0.200573, 0.227299" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-8.84298e-05, -8.83942e-05, -8.84183e-05, -8.91328e-05, -8.86018e-05", \
            "-0.000155222, -0.000155322, -0.000154833, -0.000154926, -0.000155475", \
            "-0.000322163, -0.000322884, -0.000323394, -0.00032346, -0.000324009", \
            "-0.000719004, -0.000721047, -0.000722718, -0.000723892, -0.000724711", \
            "-0.0017105, -0.00171338, -0.0017161, -0.00171863, -0.00172133" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "9.02702e-05, 9.06808e-05, 9.10013e-05, 9.12455e-05, 9.14297e-05", \
            "0.000362916, 0.000362952, 0.00036302, 0.000363096, 0.000363169", \
            "0.0010517, 0.00105015, 0.00104883, 0.00104776, 0.00104691", \
            "0.00271428, 0.00271028, 0.00270648, 0.00270289, 0.00269961", \
            "0.00685551, 0.00685071, 0.00684533, 0.0068398, 0.00683429" \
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
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0597163, 0.0870118, 0.124506, 0.17589, 0.246212", \
            "0.0521207, 0.0790567, 0.116321, 0.167566, 0.237804", \
            "0.0355343, 0.0630275, 0.0991364, 0.149357, 0.218842", \
            "0.00300115, 0.028475, 0.0631525, 0.111913, 0.179976", \
            "-0.0824141, -0.052522, -0.0151242, 0.0329188, 0.0967742" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.101978, 0.144031, 0.201231, 0.27914, 0.385449", \
            "0.104222, 0.14449, 0.201002, 0.278975, 0.385352", \
            "0.110031, 0.149349, 0.204747, 0.28129, 0.386157", \
            "0.12939, 0.164829, 0.216202, 0.288261, 0.390721", \
            "0.195913, 0.225948, 0.268478, 0.330722, 0.422595" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0380946, 0.0496443, 0.0653192, 0.0866564, 0.115758", \
            "0.0478912, 0.0593685, 0.0749952, 0.096298, 0.125377", \
            "0.074249, 0.0851013, 0.100224, 0.121126, 0.149894", \
            "0.137443, 0.150434, 0.165617, 0.184822, 0.212107", \
            "0.271134, 0.290973, 0.314534, 0.342411, 0.375262" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.043108, 0.0609703, 0.0852296, 0.118208, 0.163184", \
            "0.0431393, 0.0610183, 0.0852655, 0.11825, 0.163216", \
            "0.0470139, 0.0627701, 0.0855552, 0.11816, 0.163175", \
            "0.0752868, 0.0857354, 0.102764, 0.129017, 0.168243", \
            "0.151102, 0.165767, 0.181944, 0.200127, 0.226698" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-8.84298e-05, -8.83942e-05, -8.84183e-05, -8.91328e-05, -8.86018e-05", \
            "-0.000155222, -0.000155322, -0.000154833, -0.000154926, -0.000155475", \
            "-0.000322163, -0.000322884, -0.000323394, -0.00032346, -0.000324009", \
            "-0.000719004, -0.000721047, -0.000722718, -0.000723892, -0.000724711", \
            "-0.0017105, -0.00171338, -0.0017161, -0.00171863, -0.00172133" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "9.02702e-05, 9.06808e-05, 9.10013e-05, 9.12455e-05, 9.14297e-05", \
            "0.000362916, 0.000362952, 0.00036302, 0.000363096, 0.000363169", \
            "0.0010517, 0.00105015, 0.00104883, 0.00104776, 0.00104691", \
            "0.00271428, 0.00271028, 0.00270648, 0.00270289, 0.00269961", \
            "0.00685551, 0.00685071, 0.00684533, 0.0068398, 0.00683429" \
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
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0595733, 0.0869026, 0.124419, 0.175819, 0.246154", \
            "0.0519893, 0.0789544, 0.116238, 0.167499, 0.237747", \
            "0.0354367, 0.0629283, 0.0990602, 0.149294, 0.218788", \
            "0.00294336, 0.0284232, 0.0631022, 0.111862, 0.179925", \
            "-0.0824616, -0.0525616, -0.0151583, 0.0328878, 0.0967442" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.101995, 0.144036, 0.201229, 0.279134, 0.385442", \
            "0.104221, 0.144504, 0.200999, 0.278968, 0.385344", \
            "0.109982, 0.149309, 0.204715, 0.281268, 0.386144", \
            "0.129354, 0.164783, 0.216157, 0.288225, 0.39069", \
            "0.195898, 0.225927, 0.268454, 0.330694, 0.422563" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0380661, 0.049621, 0.0652997, 0.0866398, 0.115743", \
            "0.0478671, 0.0593484, 0.0749779, 0.0962827, 0.125364", \
            "0.0742289, 0.0850846, 0.10021, 0.121113, 0.149882", \
            "0.13742, 0.150417, 0.165604, 0.184811, 0.212096", \
            "0.271106, 0.290952, 0.314517, 0.342398, 0.375252" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0431034, 0.0609683, 0.0852282, 0.118206, 0.163181", \
            "0.0431319, 0.0610144, 0.0852629, 0.118248, 0.163214", \
            "0.0470083, 0.0627665, 0.0855528, 0.118157, 0.163172", \
            "0.0752784, 0.0857311, 0.102761, 0.129014, 0.16824", \
            "0.151088, 0.165759, 0.181939, 0.200124, 0.226695" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-8.84298e-05, -8.83942e-05, -8.84183e-05, -8.91328e-05, -8.86018e-05", \
            "-0.000155222, -0.000155322, -0.000154833, -0.000154926, -0.000155475", \
            "-0.000322163, -0.000322884, -0.000323394, -0.00032346, -0.000324009", \
            "-0.000719004, -0.000721047, -0.000722718, -0.000723892, -0.000724711", \
            "-0.0017105, -0.00171338, -0.0017161, -0.00171863, -0.00172133" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "9.02702e-05, 9.06808e-05, 9.10013e-05, 9.12455e-05, 9.14297e-05", \
            "0.000362916, 0.000362952, 0.00036302, 0.000363096, 0.000363169", \
            "0.0010517, 0.00105015, 0.00104883, 0.00104776, 0.00104691", \
            "0.00271428, 0.00271028, 0.00270648, 0.00270289, 0.00269961", \
            "0.00685551, 0.00685071, 0.00684533, 0.0068398, 0.00683429" \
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
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0604099, 0.0877487, 0.12527, 0.176674, 0.247007", \
            "0.0528147, 0.079791, 0.11709, 0.168352, 0.238601", \
            "0.0362632, 0.0637885, 0.0998866, 0.150136, 0.219635", \
            "0.00375123, 0.0292101, 0.0639021, 0.112686, 0.180743", \
            "-0.0814702, -0.0516658, -0.0143305, 0.0336755, 0.0975217" \
          );
        }
        rise_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.103359, 0.145385, 0.202564, 0.280457, 0.386756", \
            "0.105525, 0.145799, 0.202334, 0.280293, 0.386658", \
            "0.111218, 0.150596, 0.206016, 0.282571, 0.38744", \
            "0.130452, 0.165958, 0.217349, 0.289476, 0.391971", \
            "0.196867, 0.226906, 0.269477, 0.331793, 0.423733" \
          );
        }
        cell_fall (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0384224, 0.0499774, 0.0656557, 0.0869937, 0.116097", \
            "0.0482206, 0.0597024, 0.0753324, 0.0966374, 0.125717", \
            "0.074558, 0.0854242, 0.100556, 0.121461, 0.150233", \
            "0.137858, 0.150788, 0.165925, 0.185137, 0.212433", \
            "0.27177, 0.29153, 0.315017, 0.342829, 0.375624" \
          );
        }
        fall_transition (delay_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "0.0436912, 0.061539, 0.0857797, 0.118762, 0.163734", \
            "0.043692, 0.0615786, 0.0858279, 0.118803, 0.163764", \
            "0.0474889, 0.0632781, 0.0860984, 0.118716, 0.163726", \
            "0.0755879, 0.0860867, 0.103177, 0.129471, 0.168739", \
            "0.15161, 0.166175, 0.18228, 0.200417, 0.227051" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "-8.84298e-05, -8.83942e-05, -8.84183e-05, -8.91328e-05, -8.86018e-05", \
            "-0.000155222, -0.000155322, -0.000154833, -0.000154926, -0.000155475", \
            "-0.000322163, -0.000322884, -0.000323394, -0.00032346, -0.000324009", \
            "-0.000719004, -0.000721047, -0.000722718, -0.000723892, -0.000724711", \
            "-0.0017105, -0.00171338, -0.0017161, -0.00171863, -0.00172133" \
          );
        }
        fall_power (energy_pn_inv4) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.00564521, 0.007745, 0.010626, 0.014578, 0.02");
          values ( \
            "9.02702e-05, 9.06808e-05, 9.10013e-05, 9.12455e-05, 9.14297e-05", \
            "0.000362916, 0.000362952, 0.00036302, 0.000363096, 0.000363169", \
            "0.0010517, 0.00105015, 0.00104883, 0.00104776, 0.00104691", \
            "0.00271428, 0.00271028, 0.00270648, 0.00270289, 0.00269961", \
            "0.00685551, 0.00685071, 0.00684533, 0.0068398, 0.00683429" \
          );
        }
      }
    }
  }
}
