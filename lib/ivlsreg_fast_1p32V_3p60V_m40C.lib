/* written by char/liberty.tcl from the characteriser's results; rebuilt by make */
library (ivlsreg_fast_1p32V_3p60V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  capacitive_load_unit (1,pf);
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  operating_conditions (ivlsreg_fast_1p32V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ivlsreg_fast_1p32V_3p60V_m40C;
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint) {
    variable_1 : related_pin_transition;
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive) {
    variable_1 : input_transition_time;
  }
  cell (ivls_lh_1) {
    area : 54.432;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.95, 1.32);
    output_voltage_range (3, 3.6);
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 57.6934;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.8161;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 127.708;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 0.701536;
    }
    cell_leakage_power : 94.4595;
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      capacitance : 0.0082194;
      rise_capacitance : 0.0082194;
      fall_capacitance : 0.00820831;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.140095, 0.158571, 0.187737, 0.253725, 0.409057", \
            "0.16724, 0.185706, 0.214883, 0.280849, 0.436173", \
            "0.223779, 0.242245, 0.271367, 0.337108, 0.492132", \
            "0.361434, 0.381446, 0.411423, 0.475782, 0.627923", \
            "0.599901, 0.62549, 0.661706, 0.731274, 0.879356" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0294981, 0.0464707, 0.0781108, 0.164927, 0.378298", \
            "0.0294837, 0.0464157, 0.0780922, 0.164862, 0.378286", \
            "0.0294728, 0.0463743, 0.078102, 0.164917, 0.378374", \
            "0.0358792, 0.0525029, 0.0828943, 0.166502, 0.378157", \
            "0.0536926, 0.0734874, 0.104749, 0.180901, 0.380868" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.936544, 0.972678, 1.02569, 1.12226, 1.28635", \
            "0.952212, 0.988315, 1.04131, 1.13782, 1.30215", \
            "0.971027, 1.00711, 1.06019, 1.15669, 1.3209", \
            "0.955375, 0.991529, 1.04455, 1.14105, 1.30527", \
            "0.975069, 1.0115, 1.06455, 1.16111, 1.32551" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.131116, 0.162709, 0.205248, 0.278036, 0.40259", \
            "0.131081, 0.162739, 0.205413, 0.277892, 0.40287", \
            "0.131263, 0.162805, 0.20517, 0.278022, 0.40259", \
            "0.130979, 0.162735, 0.205244, 0.277832, 0.402599", \
            "0.132329, 0.163713, 0.20635, 0.27913, 0.403048" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.000685649, 0.000685815, 0.00068579, 0.000685921, 0.000685679", \
            "0.000625364, 0.000625465, 0.000625417, 0.000625776, 0.000625409", \
            "0.00125215, 0.00125227, 0.00125233, 0.00125262, 0.00125155", \
            "0.00368128, 0.00368147, 0.00368139, 0.00368038, 0.00368134", \
            "0.0105747, 0.0105746, 0.0105747, 0.0105741, 0.0105743" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0137646, 0.0137742, 0.0137696, 0.0137697, 0.0137657", \
            "0.0139108, 0.0139111, 0.0139104, 0.0139115, 0.0139093", \
            "0.0147793, 0.0147787, 0.0147793, 0.0147786, 0.014779", \
            "0.017548, 0.0175473, 0.0175491, 0.0175478, 0.0175485", \
            "0.0247779, 0.0247772, 0.0247775, 0.0247773, 0.0247782" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.175942, 0.171819, 0.167781, 0.164066, 0.163251", \
            "0.176108, 0.171979, 0.167961, 0.164182, 0.163388", \
            "0.179255, 0.17513, 0.171027, 0.166921, 0.165576", \
            "0.20674, 0.201243, 0.195368, 0.187949, 0.182279", \
            "0.270738, 0.262352, 0.252972, 0.240455, 0.226489" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.443438, 0.431878, 0.414021, 0.38311, 0.342207", \
            "0.441974, 0.430378, 0.412524, 0.381614, 0.340733", \
            "0.440164, 0.428578, 0.410745, 0.379824, 0.338947", \
            "0.428671, 0.417084, 0.399243, 0.368336, 0.327445", \
            "0.424285, 0.412677, 0.394765, 0.363715, 0.322561" \
          );
        }
      }
    }
  }
  cell (ivdfrbp2_1) {
    area : 105.235;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1284.67;
    }
    leakage_power () {
      when : "D0&D1&!CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1251.47;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1324.1;
    }
    leakage_power () {
      when : "D0&D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1290.9;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1345.36;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 1415.9;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1826.33;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 1802.77;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1383.36;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 1857.28;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1547.43;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 1959.94;
    }
    cell_leakage_power : 1524.13;
    ff (IQ0, IQN0) {
      clocked_on : "CLK";
      next_state : "D0";
      clear : "!RESET_B";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CLK";
      next_state : "D1";
      clear : "!RESET_B";
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00213244;
      rise_capacitance : 0.00213244;
      fall_capacitance : 0.00212888;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0120408, 0.0120692, 0.016192");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0150905, 0.0151939, 0.0195231");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0854747, 0.131556, 0.20817");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.072898, 0.0905937, 0.143461");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0854747, -0.129037, -0.205651");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0696836, -0.0873794, -0.140247");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00213551;
      rise_capacitance : 0.00213551;
      fall_capacitance : 0.00213195;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0120408, 0.0120692, 0.016192");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0150905, 0.0151939, 0.0195231");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0866338, 0.132796, 0.212751");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0724181, 0.0867931, 0.134002");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0834194, -0.129582, -0.209537");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0692038, -0.0835787, -0.137021");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00344687;
      rise_capacitance : 0.00344472;
      fall_capacitance : 0.00344687;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0186091, 0.0180664, 0.0201936, 0.0267091");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0249018, 0.0252014, 0.0275096, 0.0341847");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.122145");
        }
        fall_constraint (scalar) {
          values ("0.13125");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.016303;
      rise_capacitance : 0.016303;
      fall_capacitance : 0.0162884;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0111438, 0.0103979, 0.0150627");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0382583, 0.0374322, 0.0431437");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.09643, 0.134985, 0.231139");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0932157, -0.127771, -0.226902");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.135002");
        }
      }
    }
    pin (Q0) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ0";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.127125, 0.133893, 0.147427, 0.173755, 0.230932", \
            "0.148982, 0.15575, 0.169286, 0.195613, 0.252785", \
            "0.192696, 0.199465, 0.213002, 0.239329, 0.296491", \
            "0.255517, 0.262286, 0.275824, 0.302143, 0.359303", \
            "0.344037, 0.35082, 0.364387, 0.390702, 0.44783" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0175942, 0.0239514, 0.0366656, 0.0695498, 0.148812", \
            "0.017578, 0.0239387, 0.03666, 0.0695498, 0.148904", \
            "0.0175455, 0.0239133, 0.0366489, 0.0695499, 0.149086", \
            "0.017571, 0.0239204, 0.0366193, 0.0695599, 0.148791", \
            "0.0177269, 0.0240501, 0.0366966, 0.0695858, 0.149004" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.11546, 0.122923, 0.13785, 0.163888, 0.213598", \
            "0.137286, 0.14475, 0.159676, 0.185711, 0.235425", \
            "0.180938, 0.188402, 0.203329, 0.229358, 0.279079", \
            "0.244799, 0.252374, 0.267526, 0.293736, 0.343557", \
            "0.335704, 0.343737, 0.359803, 0.386768, 0.436999" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0202564, 0.0261883, 0.0380522, 0.0638792, 0.119781", \
            "0.0203109, 0.0262367, 0.0380883, 0.0638947, 0.119784", \
            "0.0204201, 0.0263336, 0.0381606, 0.0639257, 0.119788", \
            "0.0213994, 0.027263, 0.0389901, 0.0644731, 0.120009", \
            "0.0245087, 0.0302574, 0.0417549, 0.0664485, 0.120889" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.127942, 0.133657, 0.145087, 0.166396, 0.211417", \
            "0.150519, 0.15623, 0.167651, 0.188951, 0.233944", \
            "0.195673, 0.201375, 0.212778, 0.23406, 0.278998", \
            "0.272375, 0.278441, 0.290572, 0.3125, 0.357761", \
            "0.363605, 0.370189, 0.383356, 0.406363, 0.452307" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0146698, 0.019504, 0.0291724, 0.0534089, 0.11076", \
            "0.0145762, 0.0194215, 0.029112, 0.053375, 0.110751", \
            "0.0143891, 0.0192564, 0.0289912, 0.053307, 0.110734", \
            "0.0159447, 0.020847, 0.0306517, 0.0546657, 0.111336", \
            "0.0180029, 0.0230751, 0.0332195, 0.0570151, 0.112841" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0100161, 0.0100455, 0.0101043, 0.010221, 0.0103438", \
            "0.0100945, 0.0101242, 0.0101835, 0.0103011, 0.0104241", \
            "0.0102514, 0.0102816, 0.010342, 0.0104613, 0.0105846", \
            "0.010368, 0.0103988, 0.0104604, 0.0105779, 0.0106933", \
            "0.0105411, 0.01057, 0.0106279, 0.0107421, 0.0108545" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0096146, 0.0096273, 0.00965269, 0.00981964, 0.00996614", \
            "0.00964825, 0.0096591, 0.00968082, 0.00984521, 0.00999308", \
            "0.00971554, 0.00972272, 0.00973707, 0.00989637, 0.010047", \
            "0.00974204, 0.00973378, 0.00971727, 0.00985456, 0.010001", \
            "0.00991819, 0.00987358, 0.00978438, 0.00988237, 0.0100309" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ1";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.127123, 0.133891, 0.147426, 0.173756, 0.230934", \
            "0.14898, 0.155748, 0.169285, 0.195614, 0.252786", \
            "0.192693, 0.199463, 0.213001, 0.23933, 0.296492", \
            "0.255514, 0.262284, 0.275823, 0.302143, 0.359304", \
            "0.344035, 0.350818, 0.364385, 0.390701, 0.447831" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0175953, 0.0239528, 0.0366677, 0.0695519, 0.148814", \
            "0.0175789, 0.02394, 0.0366621, 0.0695519, 0.148905", \
            "0.0175461, 0.0239144, 0.036651, 0.069552, 0.149087", \
            "0.0175716, 0.0239214, 0.0366212, 0.0695619, 0.148792", \
            "0.0177271, 0.0240508, 0.0366981, 0.0695875, 0.149005" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.115469, 0.122932, 0.137858, 0.163897, 0.213606", \
            "0.137293, 0.144757, 0.159683, 0.185718, 0.235432", \
            "0.180942, 0.188406, 0.203332, 0.229362, 0.279083", \
            "0.2448, 0.252376, 0.267528, 0.293738, 0.34356", \
            "0.335705, 0.343738, 0.359804, 0.386769, 0.437001" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0202559, 0.0261879, 0.0380518, 0.0638789, 0.119782", \
            "0.0203106, 0.0262364, 0.038088, 0.0638945, 0.119784", \
            "0.02042, 0.0263335, 0.0381605, 0.0639255, 0.119789", \
            "0.0213994, 0.0272629, 0.03899, 0.0644733, 0.12001", \
            "0.0245081, 0.0302568, 0.0417544, 0.0664486, 0.12089" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.128539, 0.134255, 0.145685, 0.166993, 0.212011", \
            "0.151093, 0.156804, 0.168226, 0.189525, 0.234516", \
            "0.1962, 0.201902, 0.213307, 0.234588, 0.279525", \
            "0.273001, 0.279062, 0.291185, 0.313111, 0.35837", \
            "0.36437, 0.370948, 0.384105, 0.407109, 0.453051" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0146584, 0.0194977, 0.0291764, 0.053421, 0.110783", \
            "0.0145705, 0.0194193, 0.0291169, 0.0533856, 0.110771", \
            "0.0143946, 0.0192624, 0.0289979, 0.0533149, 0.110746", \
            "0.0159193, 0.0208313, 0.0306554, 0.0546633, 0.11134", \
            "0.0179905, 0.023058, 0.033193, 0.0569973, 0.112827" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0100161, 0.0100455, 0.0101043, 0.010221, 0.0103438", \
            "0.0100945, 0.0101242, 0.0101835, 0.0103011, 0.0104241", \
            "0.0102514, 0.0102816, 0.010342, 0.0104613, 0.0105846", \
            "0.010368, 0.0103988, 0.0104604, 0.0105779, 0.0106933", \
            "0.0105411, 0.01057, 0.0106279, 0.0107421, 0.0108545" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0096146, 0.0096273, 0.00965269, 0.00981964, 0.00996614", \
            "0.00964825, 0.0096591, 0.00968082, 0.00984521, 0.00999308", \
            "0.00971554, 0.00972272, 0.00973707, 0.00989637, 0.010047", \
            "0.00974204, 0.00973378, 0.00971727, 0.00985456, 0.010001", \
            "0.00991819, 0.00987358, 0.00978438, 0.00988237, 0.0100309" \
          );
        }
      }
    }
    pin (Q_N0) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN0";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.18038, 0.186718, 0.199394, 0.224917, 0.285253", \
            "0.202183, 0.20852, 0.221193, 0.246714, 0.307047", \
            "0.245789, 0.252123, 0.26479, 0.290308, 0.350637", \
            "0.310176, 0.316472, 0.329063, 0.354517, 0.414759", \
            "0.403736, 0.40987, 0.422137, 0.447323, 0.507423" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0190213, 0.0258236, 0.0394282, 0.0736529, 0.161016", \
            "0.0190309, 0.0258291, 0.0394253, 0.0736526, 0.161015", \
            "0.0190501, 0.0258399, 0.0394195, 0.073652, 0.161015", \
            "0.0191267, 0.0259157, 0.0394937, 0.0736896, 0.160997", \
            "0.0194416, 0.0262209, 0.0397793, 0.0738071, 0.161046" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.185531, 0.192203, 0.205546, 0.230151, 0.282467", \
            "0.207405, 0.214077, 0.22742, 0.252025, 0.304333", \
            "0.251152, 0.257824, 0.271168, 0.295773, 0.348065", \
            "0.314048, 0.320717, 0.334055, 0.358658, 0.410973", \
            "0.402748, 0.409404, 0.422716, 0.447312, 0.499594" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0178935, 0.0237692, 0.0355208, 0.0627945, 0.130968", \
            "0.0178926, 0.0237687, 0.0355208, 0.0628063, 0.130944", \
            "0.017891, 0.0237676, 0.0355207, 0.0628299, 0.130896", \
            "0.0179013, 0.0237738, 0.0355187, 0.0628438, 0.130718", \
            "0.0178978, 0.02378, 0.0355443, 0.0628413, 0.130846" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.178623, 0.185327, 0.198736, 0.22565, 0.286881", \
            "0.201122, 0.207824, 0.221228, 0.248144, 0.309376", \
            "0.24612, 0.252817, 0.266211, 0.293132, 0.354366", \
            "0.324776, 0.331314, 0.344391, 0.370961, 0.43179", \
            "0.419948, 0.426357, 0.439175, 0.465405, 0.526145" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0168163, 0.0237339, 0.0375691, 0.0729593, 0.160913", \
            "0.0168085, 0.0237293, 0.0375709, 0.0729536, 0.160907", \
            "0.0167928, 0.02372, 0.0375744, 0.072942, 0.160896", \
            "0.0169867, 0.0238567, 0.0375965, 0.0727243, 0.160596", \
            "0.0175442, 0.0243943, 0.0380945, 0.072995, 0.160653" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0096146, 0.0096273, 0.00965269, 0.00981964, 0.00996614", \
            "0.00964825, 0.0096591, 0.00968082, 0.00984521, 0.00999308", \
            "0.00971554, 0.00972272, 0.00973707, 0.00989637, 0.010047", \
            "0.00974204, 0.00973378, 0.00971727, 0.00985456, 0.010001", \
            "0.00991819, 0.00987358, 0.00978438, 0.00988237, 0.0100309" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0100161, 0.0100455, 0.0101043, 0.010221, 0.0103438", \
            "0.0100945, 0.0101242, 0.0101835, 0.0103011, 0.0104241", \
            "0.0102514, 0.0102816, 0.010342, 0.0104613, 0.0105846", \
            "0.010368, 0.0103988, 0.0104604, 0.0105779, 0.0106933", \
            "0.0105411, 0.01057, 0.0106279, 0.0107421, 0.0108545" \
          );
        }
      }
    }
    pin (Q_N1) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN1";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.180387, 0.186725, 0.199401, 0.224925, 0.28526", \
            "0.202189, 0.208525, 0.221198, 0.24672, 0.307054", \
            "0.245792, 0.252125, 0.264793, 0.290311, 0.35064", \
            "0.310177, 0.316473, 0.329064, 0.354519, 0.41476", \
            "0.403736, 0.40987, 0.422137, 0.447323, 0.507424" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0190215, 0.0258238, 0.0394283, 0.0736527, 0.161016", \
            "0.0190311, 0.0258292, 0.0394254, 0.0736524, 0.161016", \
            "0.0190503, 0.02584, 0.0394194, 0.0736519, 0.161015", \
            "0.019127, 0.0259159, 0.0394937, 0.0736895, 0.160997", \
            "0.0194418, 0.026221, 0.0397793, 0.0738071, 0.161046" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.185532, 0.192204, 0.205547, 0.230153, 0.282468", \
            "0.207406, 0.214078, 0.227421, 0.252026, 0.304334", \
            "0.251153, 0.257825, 0.271169, 0.295774, 0.348066", \
            "0.314049, 0.320718, 0.334056, 0.358659, 0.410973", \
            "0.402748, 0.409404, 0.422716, 0.447312, 0.499594" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0178939, 0.0237697, 0.0355212, 0.0627946, 0.130968", \
            "0.0178931, 0.0237691, 0.0355211, 0.0628064, 0.130944", \
            "0.0178915, 0.023768, 0.035521, 0.06283, 0.130896", \
            "0.0179017, 0.0237742, 0.0355191, 0.0628439, 0.130719", \
            "0.0178982, 0.0237804, 0.0355446, 0.0628415, 0.130846" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.17922, 0.185924, 0.199332, 0.226247, 0.287479", \
            "0.201698, 0.2084, 0.221803, 0.24872, 0.309951", \
            "0.246653, 0.253351, 0.266745, 0.293667, 0.354897", \
            "0.325376, 0.331916, 0.344997, 0.371576, 0.432403", \
            "0.420691, 0.4271, 0.439918, 0.466153, 0.526885" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0167976, 0.0237329, 0.0376035, 0.0729451, 0.160901", \
            "0.0167931, 0.0237275, 0.0375963, 0.0729396, 0.160903", \
            "0.0167842, 0.0237168, 0.0375819, 0.0729287, 0.160905", \
            "0.0170004, 0.0238747, 0.0376235, 0.0727295, 0.160594", \
            "0.0175315, 0.0243814, 0.0380814, 0.0729804, 0.160659" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0096146, 0.0096273, 0.00965269, 0.00981964, 0.00996614", \
            "0.00964825, 0.0096591, 0.00968082, 0.00984521, 0.00999308", \
            "0.00971554, 0.00972272, 0.00973707, 0.00989637, 0.010047", \
            "0.00974204, 0.00973378, 0.00971727, 0.00985456, 0.010001", \
            "0.00991819, 0.00987358, 0.00978438, 0.00988237, 0.0100309" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0100161, 0.0100455, 0.0101043, 0.010221, 0.0103438", \
            "0.0100945, 0.0101242, 0.0101835, 0.0103011, 0.0104241", \
            "0.0102514, 0.0102816, 0.010342, 0.0104613, 0.0105846", \
            "0.010368, 0.0103988, 0.0104604, 0.0105779, 0.0106933", \
            "0.0105411, 0.01057, 0.0106279, 0.0107421, 0.0108545" \
          );
        }
      }
    }
  }
  cell (ivlsdfrbp_1) {
    area : 83.4624;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 515.463;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77606;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 498.862;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77618;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 486.184;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.7762;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 469.583;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77619;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 622.582;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77625;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 661.092;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 0.769327;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 750.966;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77627;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 749.623;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 0.769356;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 646.219;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77602;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 679.302;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 0.769374;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 732.755;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77603;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 725.986;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 0.769374;
    }
    cell_leakage_power : 629.659;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00202035;
      rise_capacitance : 0.00202035;
      fall_capacitance : 0.00201104;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00508196, 0.00536545, 0.00970809");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00863296, 0.00889562, 0.0133928");
        }
      }
      internal_power () {
        related_pg_pin : VDDH;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("7.20663e-05, 7.13158e-05, 7.13523e-05");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("-7.24089e-05, -7.13395e-05, -7.13727e-05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0718706, 0.110796, 0.169839");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0344979, 0.053423, 0.0942303");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.048872, -0.0837972, -0.14284");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0114993, -0.0224244, -0.0552317");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00298552;
      rise_capacitance : 0.00298552;
      fall_capacitance : 0.00298497;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.021089, 0.0207279, 0.0226904, 0.0288967");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0233733, 0.0233172, 0.0254372, 0.0318504");
        }
      }
      internal_power () {
        related_pg_pin : VDDH;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("-0.000203063, -0.000203349, -0.00020368, -0.000204914");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.000205533, 0.000205073, 0.000205309, 0.000205548");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.187822");
        }
        fall_constraint (scalar) {
          values ("0.130325");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0075123;
      rise_capacitance : 0.0075123;
      fall_capacitance : 0.00751121;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0013781, 0.001302, 0.0039605");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0109757, 0.0109032, 0.0139234");
        }
      }
      internal_power () {
        related_pg_pin : VDDH;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("-0.000556508, -0.000560129, -0.000558871");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.000555125, 0.000558637, 0.000558459");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0804951, 0.11142, 0.19503");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.076662, -0.107587, -0.193197");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.15906");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.390219, 0.416906, 0.47028, 0.601119, 0.908827", \
            "0.410943, 0.437629, 0.491002, 0.62183, 0.92955", \
            "0.452391, 0.479076, 0.532447, 0.663252, 0.970995", \
            "0.51495, 0.541637, 0.595012, 0.725741, 1.03353", \
            "0.609091, 0.635774, 0.689139, 0.819968, 1.12763" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0399845, 0.0746031, 0.14384, 0.325628, 0.750048", \
            "0.0399862, 0.074604, 0.14384, 0.325682, 0.750059", \
            "0.0399897, 0.0746059, 0.143838, 0.32579, 0.750079", \
            "0.0400274, 0.0746314, 0.143839, 0.325392, 0.750043", \
            "0.0400059, 0.0746324, 0.143885, 0.325329, 0.75007" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.822509, 0.846727, 0.895164, 0.971547, 1.0918", \
            "0.843377, 0.867591, 0.916017, 0.992449, 1.11269", \
            "0.885114, 0.909317, 0.957724, 1.03425, 1.15448", \
            "0.946417, 0.970621, 1.01903, 1.09555, 1.21577", \
            "1.03354, 1.05777, 1.10622, 1.18259, 1.3029" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.103209, 0.118608, 0.149406, 0.195472, 0.271552", \
            "0.103209, 0.118635, 0.149487, 0.195398, 0.271537", \
            "0.10321, 0.11869, 0.149651, 0.19525, 0.271506", \
            "0.103213, 0.118693, 0.149651, 0.195251, 0.271505", \
            "0.10322, 0.118588, 0.149323, 0.195259, 0.271438" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.604971, 0.629195, 0.677642, 0.754052, 0.874376", \
            "0.631882, 0.656118, 0.70459, 0.780988, 0.901313", \
            "0.685704, 0.709965, 0.758486, 0.83486, 0.955188", \
            "0.799893, 0.824117, 0.872563, 0.94912, 1.0693", \
            "0.935281, 0.959533, 1.00804, 1.08443, 1.20464" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.103207, 0.118605, 0.1494, 0.195397, 0.271572", \
            "0.103216, 0.118626, 0.149446, 0.195427, 0.271531", \
            "0.103236, 0.11867, 0.149537, 0.195486, 0.271449", \
            "0.103212, 0.118661, 0.149559, 0.195262, 0.27159", \
            "0.103255, 0.118618, 0.149345, 0.195507, 0.271432" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0263806, 0.0263826, 0.0263865, 0.0263715, 0.0263771", \
            "0.0263536, 0.0263555, 0.0263593, 0.0263462, 0.02635", \
            "0.0262996, 0.0263014, 0.0263049, 0.0262957, 0.026296", \
            "0.0262565, 0.026258, 0.0262609, 0.0262518, 0.0262551", \
            "0.0263516, 0.0263533, 0.0263568, 0.0263475, 0.0263459" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0228118, 0.0228119, 0.0228122, 0.0228127, 0.0228128", \
            "0.0228673, 0.0228675, 0.0228679, 0.0228683, 0.0228685", \
            "0.0229784, 0.0229787, 0.0229792, 0.0229797, 0.0229798", \
            "0.0231745, 0.0231748, 0.0231753, 0.0231765, 0.0231767", \
            "0.0235108, 0.023511, 0.0235115, 0.0235118, 0.0235118" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDDH;
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.170195, 0.168977, 0.166539, 0.164404, 0.161758", \
            "0.170203, 0.168984, 0.166546, 0.164413, 0.161756", \
            "0.170217, 0.168998, 0.166558, 0.164431, 0.161752", \
            "0.170318, 0.169104, 0.166676, 0.164533, 0.161858", \
            "0.170547, 0.169338, 0.166918, 0.164729, 0.16204" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.382389, 0.375324, 0.361193, 0.3415, 0.316581", \
            "0.382394, 0.375329, 0.361199, 0.341503, 0.316586", \
            "0.382405, 0.37534, 0.361211, 0.341509, 0.316596", \
            "0.38239, 0.375325, 0.361195, 0.341493, 0.31658", \
            "0.382292, 0.375227, 0.361097, 0.341391, 0.31645" \
          );
        }
      }
    }
  }
}
