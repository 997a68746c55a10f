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
    area : 92.5344;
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
      value : 1291.34;
    }
    leakage_power () {
      when : "D0&D1&!CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1258.13;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1232.78;
    }
    leakage_power () {
      when : "D0&D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1199.58;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1505.58;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 1582.6;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1762.35;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 1759.66;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1552.85;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 1619.02;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 1725.92;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 1712.38;
    }
    cell_leakage_power : 1516.85;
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
      capacitance : 0.00191519;
      rise_capacitance : 0.00191418;
      fall_capacitance : 0.00191519;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00514071, 0.00544532, 0.00978731");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00856992, 0.00882622, 0.0133253");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0635859, 0.0848191, 0.121407");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0024727, -0.00553591, -0.00739125");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0471012, -0.0643345, -0.096922");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0156604, 0.0241087, 0.033964");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00205543;
      rise_capacitance : 0.00205437;
      fall_capacitance : 0.00205543;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00514071, 0.00544532, 0.00978731");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00856992, 0.00882622, 0.0133253");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0639646, 0.085252, 0.121943");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0024727, -0.00603785, -0.00885265");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.04748, -0.0647673, -0.0974582");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0156604, 0.0248112, 0.035626");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00316075;
      rise_capacitance : 0.00316075;
      fall_capacitance : 0.00315815;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.039453, 0.0383575, 0.0396215, 0.0449859");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.039121, 0.0384836, 0.0399602, 0.0455746");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.174738");
        }
        fall_constraint (scalar) {
          values ("0.168144");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0159776;
      rise_capacitance : 0.0159776;
      fall_capacitance : 0.015966;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00306531, 0.00297779, 0.00831894");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0214609, 0.0213405, 0.0273952");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0718988, 0.0856456, 0.147923");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0686019, -0.0843583, -0.142635");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.12858");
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
            "0.246596, 0.252881, 0.26545, 0.291553, 0.352385", \
            "0.270117, 0.276398, 0.288959, 0.315063, 0.375912", \
            "0.31716, 0.323432, 0.335977, 0.362082, 0.422965", \
            "0.395666, 0.401868, 0.414272, 0.440301, 0.501144", \
            "0.51296, 0.518905, 0.530796, 0.556573, 0.617244" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.023594, 0.0307791, 0.0451492, 0.0791625, 0.165393", \
            "0.0236036, 0.0307925, 0.0451704, 0.0791652, 0.165402", \
            "0.0236227, 0.0308194, 0.0452129, 0.0791705, 0.165421", \
            "0.0237625, 0.0309474, 0.0453172, 0.0792124, 0.165387", \
            "0.0241908, 0.0313548, 0.0456827, 0.0794003, 0.165475" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.26545, 0.271442, 0.283426, 0.306881, 0.358527", \
            "0.288319, 0.294312, 0.306297, 0.329754, 0.381396", \
            "0.334057, 0.340051, 0.352039, 0.3755, 0.427134", \
            "0.411734, 0.417715, 0.429678, 0.453129, 0.504801", \
            "0.526301, 0.53227, 0.544208, 0.567621, 0.619235" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.019349, 0.0253276, 0.0372849, 0.0647997, 0.133059", \
            "0.0193508, 0.0253294, 0.0372865, 0.0648205, 0.133042", \
            "0.0193545, 0.0253329, 0.0372898, 0.0648621, 0.13301", \
            "0.0193544, 0.0253309, 0.0372838, 0.0649171, 0.133193", \
            "0.0194024, 0.0253949, 0.0373798, 0.0649059, 0.133024" \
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
            "0.0641221, 0.0714358, 0.0860633, 0.112808, 0.166466", \
            "0.0864912, 0.0939946, 0.109001, 0.135898, 0.18948", \
            "0.131229, 0.139112, 0.154878, 0.182078, 0.235507", \
            "0.194973, 0.204788, 0.224418, 0.255208, 0.308687", \
            "0.285195, 0.297581, 0.322353, 0.3587, 0.411905" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.018276, 0.0245694, 0.0371563, 0.0660643, 0.132852", \
            "0.020043, 0.0261527, 0.0383721, 0.0665426, 0.132873", \
            "0.0235771, 0.0293193, 0.0408037, 0.0674992, 0.132916", \
            "0.0349657, 0.0410538, 0.05323, 0.075845, 0.135231", \
            "0.0523638, 0.0592062, 0.0728911, 0.089392, 0.139094" \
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
            "0.0104604, 0.0103996, 0.0102781, 0.0103943, 0.0105406", \
            "0.0104624, 0.0104006, 0.0102771, 0.0103916, 0.0105374", \
            "0.0104663, 0.0104026, 0.0102752, 0.0103861, 0.0105311", \
            "0.0105358, 0.0104564, 0.0102974, 0.0103779, 0.0105163", \
            "0.0108206, 0.0107008, 0.0104612, 0.0104925, 0.0105916" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0106662, 0.0106618, 0.010653, 0.0107347, 0.0108436", \
            "0.0106733, 0.0106691, 0.0106607, 0.0107431, 0.0108527", \
            "0.0106874, 0.0106836, 0.0106759, 0.0107601, 0.0108709", \
            "0.0107946, 0.0107927, 0.0107889, 0.0108709, 0.0109828", \
            "0.0110149, 0.0110108, 0.0110024, 0.0110889, 0.0111935" \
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
            "0.24812, 0.25426, 0.266539, 0.292545, 0.353371", \
            "0.27164, 0.277776, 0.290047, 0.316058, 0.376888", \
            "0.318681, 0.324809, 0.337064, 0.363085, 0.423922", \
            "0.397192, 0.403257, 0.415386, 0.441333, 0.502151", \
            "0.514578, 0.520387, 0.532003, 0.557695, 0.618351" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0240737, 0.0312316, 0.0455474, 0.0795347, 0.165797", \
            "0.0240835, 0.0312381, 0.0455474, 0.0795534, 0.165813", \
            "0.0241031, 0.0312511, 0.0455473, 0.0795907, 0.165845", \
            "0.0242405, 0.0313803, 0.0456601, 0.0796137, 0.165835", \
            "0.0246284, 0.0317688, 0.0460496, 0.0798383, 0.165937" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.266393, 0.272256, 0.28398, 0.307328, 0.358926", \
            "0.289264, 0.295127, 0.306852, 0.330203, 0.381801", \
            "0.335005, 0.340869, 0.352596, 0.375953, 0.427549", \
            "0.412685, 0.41854, 0.430249, 0.453598, 0.505219", \
            "0.527285, 0.533127, 0.544811, 0.568115, 0.619696" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0196829, 0.0256416, 0.0375589, 0.0650969, 0.133311", \
            "0.019689, 0.0256459, 0.0375596, 0.0650962, 0.133293", \
            "0.0197012, 0.0256544, 0.0375609, 0.0650949, 0.133258", \
            "0.0197151, 0.025668, 0.0375739, 0.0651826, 0.133462", \
            "0.0197595, 0.0257224, 0.0376483, 0.0651904, 0.133268" \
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
            "0.0646093, 0.0717927, 0.0861596, 0.11279, 0.166446", \
            "0.0869646, 0.0943366, 0.109081, 0.135867, 0.189449", \
            "0.131675, 0.139424, 0.154922, 0.182021, 0.235456", \
            "0.195371, 0.205028, 0.224343, 0.254998, 0.308527", \
            "0.285439, 0.297663, 0.322112, 0.358317, 0.411641" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0186307, 0.0248964, 0.0374278, 0.0663771, 0.133259", \
            "0.0203807, 0.026465, 0.0386337, 0.0668542, 0.133279", \
            "0.0238807, 0.0296023, 0.0410455, 0.0678084, 0.133319", \
            "0.0351326, 0.0411955, 0.0533213, 0.0760782, 0.135638", \
            "0.05229, 0.0591239, 0.0727918, 0.0895593, 0.139518" \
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
            "0.0104604, 0.0103996, 0.0102781, 0.0103943, 0.0105406", \
            "0.0104624, 0.0104006, 0.0102771, 0.0103916, 0.0105374", \
            "0.0104663, 0.0104026, 0.0102752, 0.0103861, 0.0105311", \
            "0.0105358, 0.0104564, 0.0102974, 0.0103779, 0.0105163", \
            "0.0108206, 0.0107008, 0.0104612, 0.0104925, 0.0105916" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0106662, 0.0106618, 0.010653, 0.0107347, 0.0108436", \
            "0.0106733, 0.0106691, 0.0106607, 0.0107431, 0.0108527", \
            "0.0106874, 0.0106836, 0.0106759, 0.0107601, 0.0108709", \
            "0.0107946, 0.0107927, 0.0107889, 0.0108709, 0.0109828", \
            "0.0110149, 0.0110108, 0.0110024, 0.0110889, 0.0111935" \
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
            "0.196092, 0.205274, 0.223638, 0.256458, 0.323139", \
            "0.218944, 0.228125, 0.246488, 0.279319, 0.346004", \
            "0.264649, 0.273828, 0.292188, 0.325042, 0.391733", \
            "0.34211, 0.3513, 0.36968, 0.402581, 0.46929", \
            "0.456142, 0.46538, 0.483857, 0.516842, 0.583566" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.023518, 0.0311941, 0.0465464, 0.083651, 0.168765", \
            "0.0235127, 0.031191, 0.0465476, 0.083652, 0.168751", \
            "0.0235023, 0.0311848, 0.04655, 0.0836538, 0.168724", \
            "0.0235098, 0.0312077, 0.0466033, 0.0836846, 0.168918", \
            "0.0237726, 0.0314521, 0.0468111, 0.0838886, 0.168843" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.161792, 0.172503, 0.193926, 0.230299, 0.29734", \
            "0.185317, 0.196036, 0.217474, 0.253863, 0.320919", \
            "0.232367, 0.243102, 0.264571, 0.30099, 0.368077", \
            "0.310721, 0.321596, 0.343345, 0.379938, 0.44702", \
            "0.426109, 0.437534, 0.460384, 0.49778, 0.565153" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0285933, 0.0368266, 0.0532931, 0.0874848, 0.154948", \
            "0.028654, 0.0368842, 0.0533446, 0.0875203, 0.154997", \
            "0.0287753, 0.0369994, 0.0534475, 0.0875915, 0.155095", \
            "0.0299947, 0.0381494, 0.0544587, 0.0881662, 0.155183", \
            "0.0340848, 0.0420494, 0.0579787, 0.0905464, 0.156142" \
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
            "0.140351, 0.149086, 0.166555, 0.197442, 0.260815", \
            "0.162319, 0.171047, 0.188502, 0.219406, 0.282782", \
            "0.206256, 0.21497, 0.232397, 0.263334, 0.326715", \
            "0.279209, 0.285277, 0.297412, 0.328383, 0.39144", \
            "0.388385, 0.392044, 0.399362, 0.420822, 0.482613" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.020961, 0.0285355, 0.0436846, 0.0785614, 0.164026", \
            "0.0210118, 0.0285842, 0.0437289, 0.0785833, 0.164034", \
            "0.0211133, 0.0286814, 0.0438175, 0.0786271, 0.164049", \
            "0.0212437, 0.0288874, 0.0441748, 0.0784317, 0.163324", \
            "0.0238498, 0.0311, 0.0456003, 0.0780903, 0.163901" \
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
            "0.0106662, 0.0106618, 0.010653, 0.0107347, 0.0108436", \
            "0.0106733, 0.0106691, 0.0106607, 0.0107431, 0.0108527", \
            "0.0106874, 0.0106836, 0.0106759, 0.0107601, 0.0108709", \
            "0.0107946, 0.0107927, 0.0107889, 0.0108709, 0.0109828", \
            "0.0110149, 0.0110108, 0.0110024, 0.0110889, 0.0111935" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0104604, 0.0103996, 0.0102781, 0.0103943, 0.0105406", \
            "0.0104624, 0.0104006, 0.0102771, 0.0103916, 0.0105374", \
            "0.0104663, 0.0104026, 0.0102752, 0.0103861, 0.0105311", \
            "0.0105358, 0.0104564, 0.0102974, 0.0103779, 0.0105163", \
            "0.0108206, 0.0107008, 0.0104612, 0.0104925, 0.0105916" \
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
            "0.196374, 0.205587, 0.224014, 0.256917, 0.323661", \
            "0.219226, 0.228439, 0.246865, 0.27978, 0.346527", \
            "0.264932, 0.274144, 0.292568, 0.325505, 0.392259", \
            "0.342405, 0.351628, 0.370074, 0.403058, 0.469832", \
            "0.45647, 0.46574, 0.484282, 0.51735, 0.584139" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0235876, 0.0312711, 0.0466381, 0.0837838, 0.168825", \
            "0.0235773, 0.031265, 0.0466404, 0.0837893, 0.16881", \
            "0.0235567, 0.0312528, 0.0466451, 0.0838003, 0.16878", \
            "0.0235639, 0.0312784, 0.0467075, 0.0838235, 0.168991", \
            "0.0238269, 0.0315365, 0.0469556, 0.0840176, 0.168898" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.162549, 0.173319, 0.194859, 0.231409, 0.298627", \
            "0.186075, 0.196852, 0.218406, 0.254971, 0.322204", \
            "0.233128, 0.243919, 0.265501, 0.302096, 0.369357", \
            "0.311523, 0.322449, 0.344303, 0.381065, 0.44832", \
            "0.427046, 0.438514, 0.461449, 0.499006, 0.566541" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0287363, 0.0370139, 0.053569, 0.0878264, 0.155165", \
            "0.0287902, 0.0370652, 0.0536154, 0.087866, 0.155224", \
            "0.0288978, 0.0371679, 0.0537081, 0.0879451, 0.155343", \
            "0.0301414, 0.0383154, 0.0546636, 0.0885072, 0.15551", \
            "0.0341859, 0.0421865, 0.0581876, 0.0908736, 0.156373" \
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
            "0.140601, 0.149364, 0.16689, 0.197836, 0.261238", \
            "0.162577, 0.171334, 0.188848, 0.21981, 0.283215", \
            "0.20653, 0.215275, 0.232764, 0.263758, 0.327168", \
            "0.278368, 0.284858, 0.297838, 0.328841, 0.391909", \
            "0.386894, 0.390854, 0.398773, 0.420751, 0.483179" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0210363, 0.0286226, 0.0437953, 0.0786242, 0.16408", \
            "0.0210835, 0.0286639, 0.0438248, 0.078651, 0.164087", \
            "0.0211779, 0.0287466, 0.0438839, 0.0787046, 0.164101", \
            "0.0213007, 0.02895, 0.0442487, 0.0784861, 0.16332", \
            "0.0239451, 0.0311533, 0.0455698, 0.0781351, 0.163915" \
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
            "0.0106662, 0.0106618, 0.010653, 0.0107347, 0.0108436", \
            "0.0106733, 0.0106691, 0.0106607, 0.0107431, 0.0108527", \
            "0.0106874, 0.0106836, 0.0106759, 0.0107601, 0.0108709", \
            "0.0107946, 0.0107927, 0.0107889, 0.0108709, 0.0109828", \
            "0.0110149, 0.0110108, 0.0110024, 0.0110889, 0.0111935" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0104604, 0.0103996, 0.0102781, 0.0103943, 0.0105406", \
            "0.0104624, 0.0104006, 0.0102771, 0.0103916, 0.0105374", \
            "0.0104663, 0.0104026, 0.0102752, 0.0103861, 0.0105311", \
            "0.0105358, 0.0104564, 0.0102974, 0.0103779, 0.0105163", \
            "0.0108206, 0.0107008, 0.0104612, 0.0104925, 0.0105916" \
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
