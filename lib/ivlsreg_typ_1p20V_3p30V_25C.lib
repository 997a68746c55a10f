/* written by char/liberty.tcl from the characteriser's results; rebuilt by make */
library (ivlsreg_typ_1p20V_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (ivlsreg_typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ivlsreg_typ_1p20V_3p30V_25C;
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
      value : 32.0502;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 1.60644;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 69.6568;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.23801;
    }
    cell_leakage_power : 52.2757;
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      capacitance : 0.00776513;
      rise_capacitance : 0.00776513;
      fall_capacitance : 0.00775954;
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
            "0.246275, 0.276573, 0.323317, 0.42087, 0.64244", \
            "0.276941, 0.307244, 0.35398, 0.451542, 0.672864", \
            "0.339719, 0.370019, 0.416748, 0.514288, 0.735867", \
            "0.502986, 0.533262, 0.579899, 0.67704, 0.89763", \
            "0.876756, 0.910414, 0.959828, 1.05726, 1.27317" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0509273, 0.0782121, 0.125879, 0.246843, 0.553313", \
            "0.0508479, 0.0782612, 0.125847, 0.246833, 0.553209", \
            "0.0507985, 0.0782298, 0.12584, 0.246829, 0.553406", \
            "0.0508533, 0.0781118, 0.125913, 0.24694, 0.553365", \
            "0.064358, 0.0920383, 0.138536, 0.253395, 0.554113" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.45466, 1.50655, 1.58224, 1.71878, 1.94765", \
            "1.469, 1.52085, 1.59657, 1.73324, 1.96201", \
            "1.49929, 1.55118, 1.62681, 1.76321, 1.99218", \
            "1.53698, 1.58889, 1.6644, 1.80089, 2.02982", \
            "1.5638, 1.61592, 1.69121, 1.82787, 2.05684" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.179492, 0.222846, 0.281004, 0.380622, 0.550424", \
            "0.179513, 0.222639, 0.281018, 0.380345, 0.550389", \
            "0.179326, 0.223071, 0.281194, 0.381069, 0.550364", \
            "0.179299, 0.222776, 0.281035, 0.380784, 0.550448", \
            "0.179532, 0.222988, 0.281306, 0.380308, 0.550339" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.154796, 0.150785, 0.146877, 0.142727, 0.141473", \
            "0.154515, 0.150521, 0.146605, 0.142466, 0.141208", \
            "0.154955, 0.150957, 0.147055, 0.142896, 0.141584", \
            "0.160245, 0.156228, 0.152262, 0.147728, 0.145769", \
            "0.194007, 0.188612, 0.182858, 0.175179, 0.1689" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.347962, 0.338868, 0.325021, 0.301859, 0.27268", \
            "0.346374, 0.337254, 0.323432, 0.30028, 0.271095", \
            "0.345215, 0.336101, 0.322267, 0.299094, 0.26992", \
            "0.343094, 0.333969, 0.320142, 0.296963, 0.267803", \
            "0.33858, 0.329452, 0.315627, 0.292431, 0.263255" \
          );
        }
      }
    }
  }
  cell (ivdfrbp2_1) {
    area : 94.3488;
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
      value : 588.774;
    }
    leakage_power () {
      when : "D0&D1&!CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 589.05;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 547.705;
    }
    leakage_power () {
      when : "D0&D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 547.982;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 648.254;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 760.903;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 837.573;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 820.641;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 638.139;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 808.62;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 789.855;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 830.756;
    }
    cell_leakage_power : 700.688;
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
      capacitance : 0.00181971;
      rise_capacitance : 0.00181623;
      fall_capacitance : 0.00181971;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00434302, 0.00430936, 0.00540554");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00705441, 0.00694637, 0.00806505");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0983179, 0.124795, 0.184502");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.00491796, 0.00277512, 0.003677");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0730194, -0.096874, -0.144581");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0153208, 0.0231797, 0.0342778");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00198525;
      rise_capacitance : 0.00198163;
      fall_capacitance : 0.00198525;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00434302, 0.00430936, 0.00540554");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00705441, 0.00694637, 0.00806505");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0982475, 0.124647, 0.180178");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.00241854, 0.000330822, 0.00021764");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.072949, -0.096357, -0.143888");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0178203, 0.0253697, 0.0374829");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00284945;
      rise_capacitance : 0.00284945;
      fall_capacitance : 0.00284488;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.03308, 0.032044, 0.0318688, 0.0329622");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0322947, 0.0315907, 0.031438, 0.0325809");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.252985");
        }
        fall_constraint (scalar) {
          values ("0.250455");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0155662;
      rise_capacitance : 0.0155662;
      fall_capacitance : 0.0155536;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00281051, 0.00249274, 0.00348146");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0175427, 0.0170809, 0.0183672");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.110974, 0.130795, 0.199867");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.105915, -0.12811, -0.197181");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.1695");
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
            "0.381294, 0.390729, 0.4096, 0.449104, 0.544171", \
            "0.408153, 0.417588, 0.436457, 0.475964, 0.571003", \
            "0.461871, 0.471305, 0.490173, 0.529683, 0.624667", \
            "0.568162, 0.577569, 0.596383, 0.635894, 0.730869", \
            "0.736823, 0.746019, 0.764412, 0.803741, 0.89866" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0355675, 0.0463834, 0.0680152, 0.121354, 0.25687", \
            "0.0355814, 0.0463964, 0.0680265, 0.121341, 0.256848", \
            "0.035609, 0.0464224, 0.0680491, 0.121315, 0.256806", \
            "0.0356211, 0.0464401, 0.068078, 0.12138, 0.256818", \
            "0.0360255, 0.0467929, 0.0683276, 0.121493, 0.256844" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.41065, 0.419768, 0.438003, 0.473116, 0.550499", \
            "0.436615, 0.445733, 0.46397, 0.499086, 0.576469", \
            "0.488545, 0.497665, 0.515904, 0.551025, 0.628407", \
            "0.593926, 0.603053, 0.621307, 0.656415, 0.733792", \
            "0.760915, 0.77003, 0.788259, 0.823336, 0.900712" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0291881, 0.0379147, 0.0553678, 0.0955723, 0.194975", \
            "0.0291915, 0.0379169, 0.0553677, 0.0955742, 0.195055", \
            "0.0291984, 0.0379214, 0.0553675, 0.0955779, 0.195213", \
            "0.0292394, 0.0379501, 0.0553716, 0.0956161, 0.195017", \
            "0.0292545, 0.0379639, 0.0553827, 0.09562, 0.194964" \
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
            "0.098022, 0.10912, 0.131315, 0.17184, 0.252442", \
            "0.124332, 0.135405, 0.157553, 0.198095, 0.278741", \
            "0.176951, 0.187977, 0.21003, 0.250606, 0.33134", \
            "0.271902, 0.285364, 0.312288, 0.355849, 0.436149", \
            "0.40486, 0.42279, 0.45865, 0.510856, 0.591155" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0281054, 0.0374395, 0.0561075, 0.098578, 0.195367", \
            "0.0286542, 0.0378765, 0.0563209, 0.0986467, 0.195357", \
            "0.0297518, 0.0387504, 0.0567477, 0.0987842, 0.195339", \
            "0.0443013, 0.0527076, 0.0695203, 0.10582, 0.196531", \
            "0.0685245, 0.0782404, 0.0976721, 0.125195, 0.201984" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00832396, 0.00833273, 0.00835028, 0.00849061, 0.00863038", \
            "0.00832506, 0.00833366, 0.00835086, 0.00849035, 0.0086293", \
            "0.00832727, 0.00833552, 0.00835201, 0.00848982, 0.00862712", \
            "0.00830637, 0.00831076, 0.00831954, 0.00845184, 0.0085867", \
            "0.0083327, 0.00832395, 0.00830645, 0.00841866, 0.00854453" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00846792, 0.00850285, 0.0085727, 0.00867735, 0.00878216", \
            "0.00846744, 0.00850252, 0.00857268, 0.00867747, 0.00878221", \
            "0.00846647, 0.00850186, 0.00857264, 0.0086777, 0.00878232", \
            "0.00850998, 0.00854559, 0.00861681, 0.00872412, 0.00882841", \
            "0.00862704, 0.0086632, 0.00873552, 0.00884158, 0.00894601" \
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
            "0.378512, 0.388184, 0.407527, 0.447593, 0.542885", \
            "0.405379, 0.415049, 0.434388, 0.474453, 0.569716", \
            "0.459114, 0.46878, 0.48811, 0.528174, 0.623377", \
            "0.565372, 0.575017, 0.594309, 0.634381, 0.729605", \
            "0.733841, 0.743302, 0.762224, 0.802119, 0.897285" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0355659, 0.0463227, 0.0678364, 0.121252, 0.256862", \
            "0.0355759, 0.0463312, 0.0678417, 0.121251, 0.256849", \
            "0.0355959, 0.046348, 0.0678522, 0.12125, 0.256822", \
            "0.0356568, 0.0464012, 0.0678901, 0.121284, 0.256837", \
            "0.0360361, 0.0467477, 0.0681708, 0.1214, 0.256873" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.409205, 0.418463, 0.436978, 0.472368, 0.54987", \
            "0.435171, 0.444429, 0.462947, 0.498336, 0.575838", \
            "0.487102, 0.496363, 0.514884, 0.55027, 0.627774", \
            "0.592472, 0.60174, 0.620276, 0.655661, 0.733158", \
            "0.759439, 0.768697, 0.787213, 0.822563, 0.900055" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0292023, 0.0378999, 0.0552952, 0.0955249, 0.195003", \
            "0.0292019, 0.0379006, 0.0552981, 0.0955366, 0.195076", \
            "0.0292011, 0.037902, 0.0553038, 0.0955599, 0.195221", \
            "0.0292331, 0.0379262, 0.0553124, 0.0955657, 0.194977", \
            "0.0292719, 0.0379584, 0.0553313, 0.0955518, 0.194969" \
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
            "0.0979991, 0.1091, 0.131303, 0.171837, 0.252409", \
            "0.12431, 0.135388, 0.157543, 0.198094, 0.278708", \
            "0.176932, 0.187962, 0.210021, 0.250606, 0.331306", \
            "0.271882, 0.285349, 0.312282, 0.355844, 0.4361", \
            "0.404835, 0.422775, 0.458654, 0.510827, 0.591039" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0281129, 0.0374514, 0.0561284, 0.0985713, 0.195326", \
            "0.0286625, 0.0378888, 0.0563414, 0.0986385, 0.195316", \
            "0.0297616, 0.0387635, 0.0567673, 0.0987731, 0.195296", \
            "0.0443161, 0.052726, 0.0695457, 0.105791, 0.196476", \
            "0.0685447, 0.0782642, 0.097703, 0.12509, 0.201857" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00832396, 0.00833273, 0.00835028, 0.00849061, 0.00863038", \
            "0.00832506, 0.00833366, 0.00835086, 0.00849035, 0.0086293", \
            "0.00832727, 0.00833552, 0.00835201, 0.00848982, 0.00862712", \
            "0.00830637, 0.00831076, 0.00831954, 0.00845184, 0.0085867", \
            "0.0083327, 0.00832395, 0.00830645, 0.00841866, 0.00854453" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00846792, 0.00850285, 0.0085727, 0.00867735, 0.00878216", \
            "0.00846744, 0.00850252, 0.00857268, 0.00867747, 0.00878221", \
            "0.00846647, 0.00850186, 0.00857264, 0.0086777, 0.00878232", \
            "0.00850998, 0.00854559, 0.00861681, 0.00872412, 0.00882841", \
            "0.00862704, 0.0086632, 0.00873552, 0.00884158, 0.00894601" \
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
            "0.304113, 0.317882, 0.345419, 0.395337, 0.498558", \
            "0.330067, 0.343836, 0.371375, 0.421298, 0.524524", \
            "0.381974, 0.395745, 0.423287, 0.473221, 0.576456", \
            "0.487206, 0.50098, 0.528528, 0.578523, 0.681781", \
            "0.653652, 0.667472, 0.695111, 0.745188, 0.848489" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0352056, 0.0466222, 0.0694554, 0.127132, 0.260686", \
            "0.0352031, 0.0466218, 0.0694592, 0.127125, 0.260674", \
            "0.0351982, 0.0466211, 0.0694668, 0.127111, 0.26065", \
            "0.0351359, 0.0465485, 0.0693738, 0.127183, 0.260756", \
            "0.0353157, 0.0467499, 0.0696184, 0.127341, 0.260794" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.248417, 0.265193, 0.298745, 0.354592, 0.456176", \
            "0.275243, 0.292036, 0.325623, 0.381495, 0.483086", \
            "0.328895, 0.345723, 0.379378, 0.435301, 0.536907", \
            "0.435422, 0.452282, 0.486003, 0.541938, 0.643523", \
            "0.602576, 0.619988, 0.654812, 0.711416, 0.813125" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0445058, 0.0569089, 0.081715, 0.132587, 0.230097", \
            "0.0445681, 0.0569699, 0.0817733, 0.132633, 0.23015", \
            "0.0446928, 0.0570919, 0.0818899, 0.132725, 0.230255", \
            "0.0451952, 0.0575362, 0.0822182, 0.132882, 0.230238", \
            "0.0488427, 0.0609455, 0.0851512, 0.134677, 0.23057" \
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
            "0.217852, 0.230937, 0.257107, 0.30398, 0.402763", \
            "0.243554, 0.256635, 0.282795, 0.329677, 0.428467", \
            "0.294959, 0.30803, 0.334172, 0.381071, 0.479875", \
            "0.392867, 0.405851, 0.431818, 0.478777, 0.577571", \
            "0.554438, 0.561224, 0.574795, 0.619965, 0.718545" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0313708, 0.0426822, 0.065305, 0.119778, 0.254389", \
            "0.0313775, 0.0426863, 0.0653039, 0.119786, 0.254386", \
            "0.0313908, 0.0426944, 0.0653016, 0.119803, 0.254379", \
            "0.0316201, 0.0429053, 0.0654757, 0.119896, 0.254418", \
            "0.0341039, 0.0449048, 0.0665068, 0.120113, 0.253589" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00846792, 0.00850285, 0.0085727, 0.00867735, 0.00878216", \
            "0.00846744, 0.00850252, 0.00857268, 0.00867747, 0.00878221", \
            "0.00846647, 0.00850186, 0.00857264, 0.0086777, 0.00878232", \
            "0.00850998, 0.00854559, 0.00861681, 0.00872412, 0.00882841", \
            "0.00862704, 0.0086632, 0.00873552, 0.00884158, 0.00894601" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00832396, 0.00833273, 0.00835028, 0.00849061, 0.00863038", \
            "0.00832506, 0.00833366, 0.00835086, 0.00849035, 0.0086293", \
            "0.00832727, 0.00833552, 0.00835201, 0.00848982, 0.00862712", \
            "0.00830637, 0.00831076, 0.00831954, 0.00845184, 0.0085867", \
            "0.0083327, 0.00832395, 0.00830645, 0.00841866, 0.00854453" \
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
            "0.305692, 0.319096, 0.345905, 0.395591, 0.498634", \
            "0.331647, 0.345051, 0.37186, 0.421552, 0.5246", \
            "0.383555, 0.396961, 0.423772, 0.473472, 0.576531", \
            "0.488804, 0.502206, 0.529008, 0.578771, 0.68185", \
            "0.655236, 0.668682, 0.695574, 0.745418, 0.848539" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0364005, 0.0477642, 0.0704916, 0.128194, 0.261824", \
            "0.0363889, 0.0477598, 0.0705016, 0.128205, 0.261795", \
            "0.0363658, 0.0477511, 0.0705217, 0.128225, 0.261738", \
            "0.0363597, 0.0477265, 0.0704602, 0.128239, 0.26189", \
            "0.0365358, 0.0479227, 0.0706966, 0.128402, 0.261885" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.249929, 0.266197, 0.298735, 0.354037, 0.455184", \
            "0.276757, 0.293043, 0.325616, 0.380945, 0.482097", \
            "0.330414, 0.346735, 0.379378, 0.434761, 0.535925", \
            "0.436937, 0.453291, 0.485998, 0.541396, 0.64254", \
            "0.604075, 0.620962, 0.654736, 0.710807, 0.81208" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0456376, 0.0578353, 0.0822308, 0.132906, 0.230302", \
            "0.0457064, 0.0579025, 0.0822946, 0.132961, 0.230346", \
            "0.045844, 0.0580368, 0.0824223, 0.13307, 0.230434", \
            "0.0463271, 0.058461, 0.0827287, 0.133227, 0.230408", \
            "0.0499404, 0.0618413, 0.0856432, 0.134994, 0.230785" \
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
            "0.219356, 0.232072, 0.257503, 0.304091, 0.402754", \
            "0.245052, 0.257764, 0.283189, 0.329785, 0.428454", \
            "0.296445, 0.30915, 0.334559, 0.381172, 0.479855", \
            "0.394341, 0.406958, 0.432192, 0.478867, 0.57754", \
            "0.555746, 0.562121, 0.574873, 0.620054, 0.718511" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0326854, 0.043899, 0.0663261, 0.120857, 0.255548", \
            "0.0326926, 0.0439013, 0.0663185, 0.120861, 0.255546", \
            "0.0327071, 0.0439059, 0.0663035, 0.120869, 0.255543", \
            "0.0329232, 0.0441115, 0.0664882, 0.120972, 0.255571", \
            "0.035223, 0.0459461, 0.0673923, 0.121172, 0.254741" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00846792, 0.00850285, 0.0085727, 0.00867735, 0.00878216", \
            "0.00846744, 0.00850252, 0.00857268, 0.00867747, 0.00878221", \
            "0.00846647, 0.00850186, 0.00857264, 0.0086777, 0.00878232", \
            "0.00850998, 0.00854559, 0.00861681, 0.00872412, 0.00882841", \
            "0.00862704, 0.0086632, 0.00873552, 0.00884158, 0.00894601" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00832396, 0.00833273, 0.00835028, 0.00849061, 0.00863038", \
            "0.00832506, 0.00833366, 0.00835086, 0.00849035, 0.0086293", \
            "0.00832727, 0.00833552, 0.00835201, 0.00848982, 0.00862712", \
            "0.00830637, 0.00831076, 0.00831954, 0.00845184, 0.0085867", \
            "0.0083327, 0.00832395, 0.00830645, 0.00841866, 0.00854453" \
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
      value : 224.55;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62417;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 224.688;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62419;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 204.016;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62425;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 204.153;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62432;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 254.289;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62399;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 310.614;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 2.01512;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 348.949;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.6243;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 340.483;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 2.01511;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 249.233;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.624;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 334.472;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 2.01511;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 325.09;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62434;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 345.541;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 2.01513;
    }
    cell_leakage_power : 282.261;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00196316;
      rise_capacitance : 0.00196316;
      fall_capacitance : 0.00195001;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00430982, 0.00427471, 0.00536336");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00704952, 0.00694863, 0.00806217");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.110321, 0.153051, 0.245885");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0561998, 0.0741916, 0.137929");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0759765, -0.114707, -0.199541");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0218555, -0.0358473, -0.0820387");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00281739;
      rise_capacitance : 0.00281739;
      fall_capacitance : 0.00280983;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.01739, 0.0166679, 0.0169282, 0.0185329");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.019385, 0.0188596, 0.0191581, 0.0207997");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.277877");
        }
        fall_constraint (scalar) {
          values ("0.181088");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00730049;
      rise_capacitance : 0.00730049;
      fall_capacitance : 0.00726311;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.000798552, 0.000606455, 0.00108457");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00939675, 0.0092274, 0.00986591");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.121766, 0.15775, 0.264963");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.118644, -0.154628, -0.26184");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.212173");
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
            "0.67483, 0.714543, 0.793969, 0.97986, 1.41612", \
            "0.699798, 0.739511, 0.818938, 1.00479, 1.44109", \
            "0.749732, 0.789446, 0.868875, 1.05465, 1.49102", \
            "0.837144, 0.876862, 0.956297, 1.1421, 1.57844", \
            "0.971455, 1.01115, 1.09055, 1.27641, 1.71274" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0657165, 0.115358, 0.21464, 0.476085, 1.0927", \
            "0.065716, 0.115379, 0.214704, 0.476146, 1.09263", \
            "0.065715, 0.115421, 0.214833, 0.476268, 1.09251", \
            "0.0656782, 0.115408, 0.214867, 0.476249, 1.09248", \
            "0.0656545, 0.115384, 0.214844, 0.476227, 1.09241" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.30669, 1.34176, 1.41191, 1.52028, 1.68787", \
            "1.3318, 1.36687, 1.43701, 1.5454, 1.71299", \
            "1.38203, 1.41709, 1.48721, 1.59566, 1.76325", \
            "1.46971, 1.50477, 1.57489, 1.68329, 1.85087", \
            "1.59987, 1.63494, 1.70507, 1.81348, 1.98102" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.148243, 0.169563, 0.212204, 0.274556, 0.377589", \
            "0.148234, 0.169544, 0.212163, 0.274567, 0.377589", \
            "0.148215, 0.169504, 0.212082, 0.274589, 0.37759", \
            "0.148232, 0.169572, 0.212253, 0.274489, 0.377576", \
            "0.148375, 0.169679, 0.212288, 0.274469, 0.37753" \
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
            "1.02549, 1.06061, 1.13084, 1.23932, 1.40691", \
            "1.05276, 1.08784, 1.15802, 1.26647, 1.43413", \
            "1.10728, 1.14232, 1.21238, 1.32078, 1.48858", \
            "1.25083, 1.28588, 1.35599, 1.46439, 1.63198", \
            "1.45926, 1.49434, 1.5645, 1.67294, 1.84043" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.148215, 0.169473, 0.21199, 0.274579, 0.377598", \
            "0.14824, 0.169512, 0.212056, 0.274547, 0.377481", \
            "0.148289, 0.169589, 0.212189, 0.274481, 0.377249", \
            "0.148409, 0.169664, 0.212173, 0.274583, 0.377621", \
            "0.14822, 0.16956, 0.212239, 0.274401, 0.377573" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.174946, 0.173711, 0.171242, 0.168996, 0.165951", \
            "0.174934, 0.173701, 0.171236, 0.168981, 0.16594", \
            "0.174909, 0.173681, 0.171225, 0.168953, 0.165917", \
            "0.174859, 0.173632, 0.171178, 0.168906, 0.165853", \
            "0.174844, 0.173612, 0.171149, 0.168891, 0.165822" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.314613, 0.309065, 0.297969, 0.283106, 0.265095", \
            "0.314653, 0.309105, 0.29801, 0.283147, 0.265137", \
            "0.314731, 0.309185, 0.298092, 0.283229, 0.26522", \
            "0.314862, 0.309312, 0.298212, 0.283351, 0.265342", \
            "0.315016, 0.309465, 0.298362, 0.2835, 0.265489" \
          );
        }
      }
    }
  }
}
