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
      capacitance : 0.00240498;
      rise_capacitance : 0.00240498;
      fall_capacitance : 0.00239996;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0117763, 0.0117518, 0.0158391");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0155832, 0.0156356, 0.0199394");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0882685, 0.134481, 0.21451");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0752616, 0.0932034, 0.15296");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0850673, -0.126613, -0.200079");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0712616, -0.0892034, -0.146297");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00240801;
      rise_capacitance : 0.00240801;
      fall_capacitance : 0.00240299;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0117763, 0.0117518, 0.0158391");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0155832, 0.0156356, 0.0199394");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0890036, 0.137542, 0.218194");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0725212, 0.0944509, 0.150329");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0858025, -0.126341, -0.198993");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0685212, -0.0864509, -0.142329");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00337929;
      rise_capacitance : 0.00337929;
      fall_capacitance : 0.00337903;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0187487, 0.0182189, 0.0203553, 0.0268701");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0250934, 0.0254127, 0.0277224, 0.0343969");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.121643");
        }
        fall_constraint (scalar) {
          values ("0.130899");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0157133;
      rise_capacitance : 0.0157133;
      fall_capacitance : 0.015708;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0110528, 0.0103801, 0.0151557");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0376832, 0.0369273, 0.0427017");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0996751, 0.136213, 0.234789");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0932728, -0.125811, -0.216387");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.134447");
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
            "0.127116, 0.133852, 0.147323, 0.173593, 0.230727", \
            "0.148961, 0.155697, 0.169169, 0.195433, 0.252568", \
            "0.192651, 0.199387, 0.212859, 0.239114, 0.296251", \
            "0.255413, 0.262145, 0.27561, 0.30188, 0.358999", \
            "0.34394, 0.35069, 0.36419, 0.390444, 0.447527" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0175685, 0.0238965, 0.0365525, 0.0694805, 0.148903", \
            "0.0175603, 0.0238928, 0.0365579, 0.069477, 0.148931", \
            "0.0175438, 0.0238854, 0.0365687, 0.06947, 0.148986", \
            "0.0175349, 0.0238639, 0.0365219, 0.0694712, 0.148815", \
            "0.0177017, 0.0240042, 0.0366093, 0.0695027, 0.149025" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.114424, 0.121813, 0.136591, 0.162442, 0.211977", \
            "0.136232, 0.143621, 0.158398, 0.184246, 0.233785", \
            "0.179848, 0.187236, 0.202013, 0.227856, 0.2774", \
            "0.243554, 0.251062, 0.266076, 0.292099, 0.341744", \
            "0.334191, 0.342154, 0.358079, 0.384868, 0.43492" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0200431, 0.0259442, 0.0377466, 0.0635521, 0.119522", \
            "0.0200964, 0.0259905, 0.0377787, 0.0635698, 0.119524", \
            "0.0202031, 0.026083, 0.0378429, 0.0636051, 0.119526", \
            "0.0212086, 0.0270275, 0.0386653, 0.0641401, 0.119644", \
            "0.0243387, 0.0300627, 0.0415105, 0.0661354, 0.120646" \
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
            "0.126654, 0.132326, 0.143669, 0.164896, 0.209874", \
            "0.149261, 0.154928, 0.166263, 0.187482, 0.232431", \
            "0.194475, 0.200134, 0.211452, 0.232652, 0.277546", \
            "0.270608, 0.27663, 0.288673, 0.310509, 0.35568", \
            "0.36126, 0.367795, 0.380865, 0.403751, 0.449603" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0145177, 0.0193497, 0.0290138, 0.0532876, 0.110696", \
            "0.0144343, 0.0192756, 0.0289584, 0.0532474, 0.110672", \
            "0.0142674, 0.0191275, 0.0288478, 0.0531671, 0.110625", \
            "0.0158156, 0.0207146, 0.0305125, 0.0545085, 0.111207", \
            "0.0178602, 0.0229166, 0.0330294, 0.0568232, 0.112705" \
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
            "0.0100889, 0.0101162, 0.0101708, 0.010291, 0.0104153", \
            "0.0101672, 0.0101954, 0.0102517, 0.0103712, 0.0104945", \
            "0.010324, 0.0103538, 0.0104133, 0.0105316, 0.0106527", \
            "0.0104415, 0.0104715, 0.0105315, 0.0106479, 0.010763", \
            "0.0106198, 0.0106477, 0.0107036, 0.0108169, 0.0109285" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00949629, 0.00951156, 0.0095421, 0.00971047, 0.00985693", \
            "0.00952996, 0.00954336, 0.00957016, 0.00973591, 0.00988389", \
            "0.0095973, 0.00960696, 0.00962629, 0.00978677, 0.0099378", \
            "0.00962297, 0.00961603, 0.00960216, 0.00974323, 0.00989028", \
            "0.00979946, 0.00975688, 0.00967171, 0.00977148, 0.00992054" \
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
            "0.127113, 0.133849, 0.147322, 0.173593, 0.230728", \
            "0.148958, 0.155695, 0.169167, 0.195434, 0.252569", \
            "0.192649, 0.199385, 0.212857, 0.239114, 0.296252", \
            "0.25541, 0.262143, 0.275609, 0.30188, 0.358999", \
            "0.343938, 0.350688, 0.364189, 0.390443, 0.447527" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0175691, 0.0238976, 0.0365546, 0.0694827, 0.148905", \
            "0.017561, 0.023894, 0.03656, 0.0694792, 0.148932", \
            "0.0175447, 0.0238868, 0.0365708, 0.0694722, 0.148988", \
            "0.0175352, 0.0238648, 0.0365238, 0.0694733, 0.148816", \
            "0.0177018, 0.0240048, 0.0366108, 0.0695045, 0.149026" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.114432, 0.121822, 0.1366, 0.16245, 0.211987", \
            "0.136239, 0.143628, 0.158406, 0.184254, 0.233793", \
            "0.179852, 0.18724, 0.202017, 0.22786, 0.277405", \
            "0.243556, 0.251063, 0.266078, 0.292102, 0.341747", \
            "0.334192, 0.342155, 0.35808, 0.384869, 0.434922" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0200427, 0.0259438, 0.0377461, 0.063552, 0.119523", \
            "0.0200962, 0.0259903, 0.0377783, 0.0635698, 0.119525", \
            "0.0202032, 0.0260831, 0.0378428, 0.0636053, 0.119527", \
            "0.0212087, 0.0270275, 0.0386652, 0.0641405, 0.119645", \
            "0.0243383, 0.0300622, 0.04151, 0.0661355, 0.120648" \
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
            "0.127277, 0.132948, 0.144292, 0.165518, 0.210494", \
            "0.149861, 0.155529, 0.166864, 0.188083, 0.23303", \
            "0.19503, 0.20069, 0.21201, 0.233213, 0.278103", \
            "0.271261, 0.277281, 0.289321, 0.311155, 0.356325", \
            "0.362061, 0.368594, 0.381658, 0.404541, 0.450391" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0145343, 0.0193622, 0.0290179, 0.0532918, 0.11072", \
            "0.0144488, 0.019287, 0.0289633, 0.0532541, 0.110696", \
            "0.0142777, 0.0191365, 0.028854, 0.0531788, 0.110649", \
            "0.0158246, 0.0207171, 0.0305021, 0.0545042, 0.111205", \
            "0.0178658, 0.0229106, 0.0330004, 0.0567977, 0.112688" \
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
            "0.0100889, 0.0101162, 0.0101708, 0.010291, 0.0104153", \
            "0.0101672, 0.0101954, 0.0102517, 0.0103712, 0.0104945", \
            "0.010324, 0.0103538, 0.0104133, 0.0105316, 0.0106527", \
            "0.0104415, 0.0104715, 0.0105315, 0.0106479, 0.010763", \
            "0.0106198, 0.0106477, 0.0107036, 0.0108169, 0.0109285" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00949629, 0.00951156, 0.0095421, 0.00971047, 0.00985693", \
            "0.00952996, 0.00954336, 0.00957016, 0.00973591, 0.00988389", \
            "0.0095973, 0.00960696, 0.00962629, 0.00978677, 0.0099378", \
            "0.00962297, 0.00961603, 0.00960216, 0.00974323, 0.00989028", \
            "0.00979946, 0.00975688, 0.00967171, 0.00977148, 0.00992054" \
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
            "0.179247, 0.18559, 0.198277, 0.22378, 0.284096", \
            "0.201032, 0.207373, 0.220056, 0.245557, 0.305868", \
            "0.244602, 0.250939, 0.263613, 0.289111, 0.349412", \
            "0.30886, 0.315157, 0.327751, 0.353179, 0.413435", \
            "0.402182, 0.408311, 0.420569, 0.445729, 0.505831" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0189498, 0.0257667, 0.0394004, 0.0736457, 0.161016", \
            "0.0189603, 0.0257718, 0.0393949, 0.073645, 0.161015", \
            "0.0189814, 0.0257822, 0.0393837, 0.0736436, 0.161014", \
            "0.0190695, 0.0258728, 0.0394796, 0.0736844, 0.160998", \
            "0.0193722, 0.026163, 0.0397445, 0.0738016, 0.161031" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.185394, 0.192068, 0.205416, 0.23003, 0.282329", \
            "0.207256, 0.21393, 0.227277, 0.251887, 0.304185", \
            "0.250981, 0.257654, 0.270999, 0.295602, 0.347898", \
            "0.313819, 0.320488, 0.333826, 0.35844, 0.410733", \
            "0.402538, 0.409195, 0.42251, 0.447112, 0.499381" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0178988, 0.0237756, 0.0355292, 0.0628526, 0.130855", \
            "0.0178983, 0.0237768, 0.0355338, 0.0628525, 0.130867", \
            "0.0178974, 0.0237792, 0.0355428, 0.0628523, 0.13089", \
            "0.0178989, 0.0237794, 0.0355405, 0.0628359, 0.130803", \
            "0.0178979, 0.0237788, 0.0355405, 0.0628538, 0.130891" \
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
            "0.177251, 0.183963, 0.197387, 0.224307, 0.285537", \
            "0.199779, 0.206488, 0.219906, 0.246823, 0.308059", \
            "0.244834, 0.251538, 0.264945, 0.291856, 0.353102", \
            "0.322924, 0.329468, 0.342555, 0.369126, 0.429924", \
            "0.417488, 0.423903, 0.436734, 0.46295, 0.523674" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0167905, 0.0237222, 0.0375857, 0.072955, 0.160912", \
            "0.016783, 0.0237151, 0.0375793, 0.0729516, 0.160911", \
            "0.016768, 0.0237009, 0.0375667, 0.0729449, 0.160909", \
            "0.0169876, 0.0238688, 0.0376314, 0.072735, 0.160573", \
            "0.0175107, 0.0243713, 0.0380923, 0.0729924, 0.160657" \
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
            "0.00949629, 0.00951156, 0.0095421, 0.00971047, 0.00985693", \
            "0.00952996, 0.00954336, 0.00957016, 0.00973591, 0.00988389", \
            "0.0095973, 0.00960696, 0.00962629, 0.00978677, 0.0099378", \
            "0.00962297, 0.00961603, 0.00960216, 0.00974323, 0.00989028", \
            "0.00979946, 0.00975688, 0.00967171, 0.00977148, 0.00992054" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0100889, 0.0101162, 0.0101708, 0.010291, 0.0104153", \
            "0.0101672, 0.0101954, 0.0102517, 0.0103712, 0.0104945", \
            "0.010324, 0.0103538, 0.0104133, 0.0105316, 0.0106527", \
            "0.0104415, 0.0104715, 0.0105315, 0.0106479, 0.010763", \
            "0.0106198, 0.0106477, 0.0107036, 0.0108169, 0.0109285" \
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
            "0.179254, 0.185597, 0.198284, 0.223788, 0.284104", \
            "0.201037, 0.207379, 0.220062, 0.245563, 0.305875", \
            "0.244604, 0.250942, 0.263616, 0.289115, 0.349416", \
            "0.308861, 0.315158, 0.327752, 0.353181, 0.413437", \
            "0.402182, 0.408311, 0.420569, 0.445729, 0.505832" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0189503, 0.0257671, 0.0394006, 0.0736455, 0.161016", \
            "0.0189607, 0.0257721, 0.0393949, 0.0736449, 0.161015", \
            "0.0189816, 0.0257823, 0.0393836, 0.0736435, 0.161014", \
            "0.0190697, 0.025873, 0.0394797, 0.0736844, 0.160998", \
            "0.0193724, 0.0261631, 0.0397445, 0.0738016, 0.161031" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.185395, 0.192069, 0.205417, 0.230031, 0.282329", \
            "0.207257, 0.21393, 0.227278, 0.251888, 0.304186", \
            "0.250981, 0.257654, 0.271, 0.295602, 0.347899", \
            "0.313819, 0.320488, 0.333826, 0.358441, 0.410734", \
            "0.402538, 0.409195, 0.42251, 0.447112, 0.499381" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0178993, 0.0237761, 0.0355296, 0.0628527, 0.130855", \
            "0.0178988, 0.0237773, 0.0355341, 0.0628526, 0.130867", \
            "0.0178979, 0.0237797, 0.0355431, 0.0628524, 0.13089", \
            "0.0178994, 0.0237799, 0.0355409, 0.062836, 0.130803", \
            "0.0178984, 0.0237792, 0.0355408, 0.062854, 0.130891" \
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
            "0.17787, 0.184583, 0.198008, 0.224927, 0.286159", \
            "0.200378, 0.207088, 0.220508, 0.247423, 0.308661", \
            "0.245394, 0.252099, 0.265508, 0.292417, 0.353665", \
            "0.323562, 0.330107, 0.343197, 0.369775, 0.430572", \
            "0.418269, 0.424686, 0.43752, 0.463738, 0.524456" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0168057, 0.0237434, 0.0376188, 0.0729676, 0.160899", \
            "0.0167982, 0.0237353, 0.0376095, 0.0729613, 0.160898", \
            "0.0167834, 0.0237192, 0.0375909, 0.0729486, 0.160898", \
            "0.0169806, 0.0238615, 0.0376233, 0.0727344, 0.160586", \
            "0.0175066, 0.0243643, 0.0380796, 0.0729776, 0.160662" \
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
            "0.00949629, 0.00951156, 0.0095421, 0.00971047, 0.00985693", \
            "0.00952996, 0.00954336, 0.00957016, 0.00973591, 0.00988389", \
            "0.0095973, 0.00960696, 0.00962629, 0.00978677, 0.0099378", \
            "0.00962297, 0.00961603, 0.00960216, 0.00974323, 0.00989028", \
            "0.00979946, 0.00975688, 0.00967171, 0.00977148, 0.00992054" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0100889, 0.0101162, 0.0101708, 0.010291, 0.0104153", \
            "0.0101672, 0.0101954, 0.0102517, 0.0103712, 0.0104945", \
            "0.010324, 0.0103538, 0.0104133, 0.0105316, 0.0106527", \
            "0.0104415, 0.0104715, 0.0105315, 0.0106479, 0.010763", \
            "0.0106198, 0.0106477, 0.0107036, 0.0108169, 0.0109285" \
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
