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
        related_pg_pin : VDD;
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.000735254, 0.000735311, 0.000735923, 0.000735826, 0.000735408", \
            "0.000548885, 0.00054877, 0.000548986, 0.000549081, 0.000548805", \
            "0.000613266, 0.000613593, 0.000613225, 0.000613295, 0.000613066", \
            "0.00122361, 0.00122351, 0.00122368, 0.00122362, 0.00122331", \
            "0.00323323, 0.003233, 0.00323312, 0.00323287, 0.00323116" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0108774, 0.0108807, 0.0108747, 0.0108787, 0.0108735", \
            "0.0107509, 0.0107499, 0.0107493, 0.0107511, 0.0107507", \
            "0.0109193, 0.0109194, 0.0109202, 0.0109195, 0.0109197", \
            "0.0116602, 0.0116607, 0.0116605, 0.0116602, 0.0116604", \
            "0.013835, 0.0138341, 0.013834, 0.0138354, 0.0138353" \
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
            "0.154061, 0.15005, 0.146141, 0.141991, 0.140737", \
            "0.153966, 0.149972, 0.146056, 0.141917, 0.140659", \
            "0.154342, 0.150344, 0.146442, 0.142283, 0.140971", \
            "0.159022, 0.155005, 0.151038, 0.146504, 0.144546", \
            "0.190774, 0.185379, 0.179625, 0.171946, 0.165669" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.337084, 0.327987, 0.314147, 0.29098, 0.261806", \
            "0.335623, 0.326504, 0.312682, 0.289529, 0.260344", \
            "0.334295, 0.325181, 0.311347, 0.288175, 0.259", \
            "0.331434, 0.322308, 0.308482, 0.285303, 0.256143", \
            "0.324745, 0.315618, 0.301793, 0.278595, 0.249419" \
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
      value : 665.644;
    }
    leakage_power () {
      when : "D0&D1&!CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 665.92;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 677.761;
    }
    leakage_power () {
      when : "D0&D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 678.038;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 689.274;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 808.042;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 974.424;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 916.665;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 699.698;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 904.355;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 829.545;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 948.393;
    }
    cell_leakage_power : 788.147;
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
      capacitance : 0.00233869;
      rise_capacitance : 0.00233869;
      fall_capacitance : 0.00233785;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00976714, 0.00952086, 0.0104261");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.012753, 0.0125408, 0.0135117");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.13114, 0.187117, 0.309402");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.129673, 0.140862, 0.229161");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.127595, -0.175572, -0.289858");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.129673, -0.138862, -0.221495");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00234171;
      rise_capacitance : 0.00234171;
      fall_capacitance : 0.00234087;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00976714, 0.00952086, 0.0104261");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.012753, 0.0125408, 0.0135117");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.132062, 0.188039, 0.312533");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.128086, 0.140074, 0.226662");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.127249, -0.171226, -0.287719");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.126086, -0.132764, -0.214059");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00327066;
      rise_capacitance : 0.00327066;
      fall_capacitance : 0.00327006;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0162385, 0.0145734, 0.0149854, 0.0167469");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0205743, 0.020288, 0.0207588, 0.0225502");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.163651");
        }
        fall_constraint (scalar) {
          values ("0.20449");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0154249;
      rise_capacitance : 0.0154249;
      fall_capacitance : 0.0154162;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00933933, 0.00867263, 0.00913409");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0308817, 0.0300612, 0.0309143");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.151566, 0.19618, 0.330065");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.144753, -0.181367, -0.301251");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.180497");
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
            "0.193946, 0.204007, 0.22413, 0.264529, 0.353915", \
            "0.219917, 0.229979, 0.250104, 0.290501, 0.379891", \
            "0.271857, 0.281922, 0.302051, 0.342445, 0.431844", \
            "0.362713, 0.372779, 0.392909, 0.43329, 0.522664", \
            "0.493698, 0.503772, 0.52392, 0.564302, 0.653668" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0259229, 0.0355855, 0.0549106, 0.106685, 0.231347", \
            "0.0259136, 0.0355845, 0.0549261, 0.106703, 0.231413", \
            "0.025895, 0.0355824, 0.0549572, 0.106738, 0.231546", \
            "0.0258488, 0.0355331, 0.0549018, 0.106675, 0.231498", \
            "0.0259246, 0.035591, 0.0549236, 0.106706, 0.231727" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.173842, 0.185126, 0.207695, 0.246803, 0.321597", \
            "0.199691, 0.210971, 0.233533, 0.272635, 0.347431", \
            "0.251387, 0.262661, 0.285208, 0.324301, 0.399098", \
            "0.343066, 0.354391, 0.377042, 0.416224, 0.491089", \
            "0.476875, 0.48856, 0.511929, 0.551588, 0.626679" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0309219, 0.0396317, 0.0570513, 0.09517, 0.176318", \
            "0.0309254, 0.0396335, 0.0570497, 0.0951676, 0.17632", \
            "0.0309323, 0.0396371, 0.0570466, 0.0951626, 0.176325", \
            "0.0315475, 0.0402009, 0.0575079, 0.0954699, 0.176445", \
            "0.0342091, 0.0426665, 0.0595813, 0.0967537, 0.176949" \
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
            "0.19943, 0.20792, 0.224901, 0.256727, 0.324076", \
            "0.225056, 0.233547, 0.25053, 0.28236, 0.349683", \
            "0.276309, 0.284802, 0.301787, 0.333626, 0.400897", \
            "0.38626, 0.394838, 0.411996, 0.443904, 0.511082", \
            "0.542416, 0.551834, 0.57067, 0.604242, 0.672523" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0217854, 0.0288678, 0.0430327, 0.0785758, 0.162045", \
            "0.021784, 0.0288659, 0.0430296, 0.0785678, 0.162008", \
            "0.0217812, 0.0288619, 0.0430234, 0.0785519, 0.161934", \
            "0.0220175, 0.0291028, 0.0432733, 0.0786547, 0.161707", \
            "0.0255641, 0.0328035, 0.0472823, 0.0823496, 0.163988" \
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
            "0.00790986, 0.00795897, 0.00805717, 0.00817147, 0.00828436", \
            "0.00802595, 0.00807521, 0.00817373, 0.00828805, 0.00840106", \
            "0.00825811, 0.00830769, 0.00840686, 0.0085212, 0.00863445", \
            "0.00833701, 0.00838736, 0.00848807, 0.00860177, 0.00871153", \
            "0.00844209, 0.00849283, 0.00859429, 0.00870679, 0.00881189" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0076392, 0.00768581, 0.00777901, 0.00792722, 0.00804407", \
            "0.0077295, 0.00777563, 0.00786788, 0.00801573, 0.00813314", \
            "0.0079101, 0.00795527, 0.00804562, 0.00819276, 0.00831126", \
            "0.00787855, 0.00791739, 0.00799507, 0.00813484, 0.00825794", \
            "0.00788023, 0.00790577, 0.00795685, 0.00808505, 0.008207" \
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
            "0.193943, 0.204006, 0.22413, 0.26453, 0.353917", \
            "0.219914, 0.229977, 0.250103, 0.290502, 0.379893", \
            "0.271855, 0.28192, 0.302051, 0.342446, 0.431846", \
            "0.36271, 0.372776, 0.392908, 0.433291, 0.522666", \
            "0.493695, 0.50377, 0.523919, 0.564302, 0.653669" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0259243, 0.0355874, 0.0549137, 0.106688, 0.231348", \
            "0.0259149, 0.0355864, 0.0549292, 0.106705, 0.231415", \
            "0.0258962, 0.0355843, 0.0549603, 0.106741, 0.231547", \
            "0.0258497, 0.0355347, 0.0549047, 0.106677, 0.231499", \
            "0.0259253, 0.0355922, 0.054926, 0.106708, 0.231728" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.173855, 0.185139, 0.207707, 0.246815, 0.321611", \
            "0.199701, 0.210981, 0.233543, 0.272646, 0.347442", \
            "0.251394, 0.262667, 0.285214, 0.324308, 0.399106", \
            "0.343069, 0.354394, 0.377044, 0.416227, 0.491094", \
            "0.476876, 0.48856, 0.511929, 0.551589, 0.626682" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0309203, 0.0396303, 0.0570504, 0.0951707, 0.17632", \
            "0.0309239, 0.0396323, 0.0570489, 0.0951682, 0.176322", \
            "0.0309313, 0.0396362, 0.0570459, 0.0951632, 0.176328", \
            "0.0315466, 0.0402002, 0.0575074, 0.0954709, 0.176448", \
            "0.0342076, 0.0426653, 0.0595807, 0.0967549, 0.176953" \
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
            "0.200446, 0.208938, 0.225924, 0.257748, 0.325095", \
            "0.22603, 0.234524, 0.251511, 0.283339, 0.350661", \
            "0.2772, 0.285695, 0.302684, 0.334521, 0.401791", \
            "0.38721, 0.395785, 0.412936, 0.444836, 0.512015", \
            "0.543637, 0.55305, 0.571877, 0.605441, 0.673723" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0218314, 0.0289039, 0.043049, 0.0786024, 0.162062", \
            "0.0218298, 0.0289014, 0.0430445, 0.0785876, 0.162026", \
            "0.0218266, 0.0288963, 0.0430357, 0.078558, 0.161955", \
            "0.0219886, 0.0290811, 0.0432661, 0.0786276, 0.161698", \
            "0.0255062, 0.0327615, 0.047272, 0.0823284, 0.164005" \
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
            "0.00790986, 0.00795897, 0.00805717, 0.00817147, 0.00828436", \
            "0.00802595, 0.00807521, 0.00817373, 0.00828805, 0.00840106", \
            "0.00825811, 0.00830769, 0.00840686, 0.0085212, 0.00863445", \
            "0.00833701, 0.00838736, 0.00848807, 0.00860177, 0.00871153", \
            "0.00844209, 0.00849283, 0.00859429, 0.00870679, 0.00881189" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0076392, 0.00768581, 0.00777901, 0.00792722, 0.00804407", \
            "0.0077295, 0.00777563, 0.00786788, 0.00801573, 0.00813314", \
            "0.0079101, 0.00795527, 0.00804562, 0.00819276, 0.00831126", \
            "0.00787855, 0.00791739, 0.00799507, 0.00813484, 0.00825794", \
            "0.00788023, 0.00790577, 0.00795685, 0.00808505, 0.008207" \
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
            "0.277995, 0.287695, 0.307096, 0.345924, 0.44029", \
            "0.303814, 0.313514, 0.332913, 0.371743, 0.466102", \
            "0.355453, 0.365151, 0.384548, 0.423381, 0.517727", \
            "0.447282, 0.456962, 0.476323, 0.515132, 0.609451", \
            "0.582892, 0.592476, 0.611644, 0.65028, 0.744532" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0286446, 0.0390484, 0.0598558, 0.113903, 0.25089", \
            "0.0286465, 0.0390499, 0.0598567, 0.113906, 0.250895", \
            "0.0286501, 0.0390528, 0.0598583, 0.113913, 0.250905", \
            "0.0287153, 0.0391142, 0.0599119, 0.113923, 0.250912", \
            "0.0288875, 0.0392714, 0.0600392, 0.113987, 0.250909" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.284034, 0.29423, 0.314622, 0.351633, 0.430091", \
            "0.310019, 0.320216, 0.340608, 0.377617, 0.456084", \
            "0.361989, 0.372187, 0.392581, 0.429584, 0.508069", \
            "0.452938, 0.463137, 0.483535, 0.520538, 0.598992", \
            "0.584121, 0.594316, 0.614704, 0.651696, 0.730169" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0273284, 0.0358599, 0.0529229, 0.0925621, 0.19173", \
            "0.0273314, 0.0358592, 0.0529149, 0.0925842, 0.191694", \
            "0.0273372, 0.0358578, 0.052899, 0.0926285, 0.191624", \
            "0.0273072, 0.0358385, 0.0529011, 0.0925607, 0.191722", \
            "0.0273305, 0.0358554, 0.0529052, 0.0925513, 0.191669" \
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
            "0.279758, 0.289902, 0.31019, 0.351572, 0.447609", \
            "0.305386, 0.315524, 0.335799, 0.377175, 0.473213", \
            "0.356641, 0.366767, 0.387019, 0.428383, 0.524421", \
            "0.466114, 0.476193, 0.496351, 0.537693, 0.633758", \
            "0.628634, 0.63842, 0.657992, 0.698547, 0.793924" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0252081, 0.0358572, 0.0571553, 0.112884, 0.250779", \
            "0.0252109, 0.0358496, 0.0571269, 0.112871, 0.250778", \
            "0.0252165, 0.0358344, 0.0570701, 0.112844, 0.250775", \
            "0.0252279, 0.0358558, 0.0571115, 0.112837, 0.250748", \
            "0.0258765, 0.0364131, 0.0574861, 0.112739, 0.250178" \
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
            "0.0076392, 0.00768581, 0.00777901, 0.00792722, 0.00804407", \
            "0.0077295, 0.00777563, 0.00786788, 0.00801573, 0.00813314", \
            "0.0079101, 0.00795527, 0.00804562, 0.00819276, 0.00831126", \
            "0.00787855, 0.00791739, 0.00799507, 0.00813484, 0.00825794", \
            "0.00788023, 0.00790577, 0.00795685, 0.00808505, 0.008207" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00790986, 0.00795897, 0.00805717, 0.00817147, 0.00828436", \
            "0.00802595, 0.00807521, 0.00817373, 0.00828805, 0.00840106", \
            "0.00825811, 0.00830769, 0.00840686, 0.0085212, 0.00863445", \
            "0.00833701, 0.00838736, 0.00848807, 0.00860177, 0.00871153", \
            "0.00844209, 0.00849283, 0.00859429, 0.00870679, 0.00881189" \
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
            "0.278005, 0.287705, 0.307106, 0.345935, 0.440301", \
            "0.303822, 0.313522, 0.332922, 0.371752, 0.466112", \
            "0.355457, 0.365156, 0.384553, 0.423387, 0.517733", \
            "0.447283, 0.456964, 0.476325, 0.515134, 0.609454", \
            "0.582892, 0.592476, 0.611644, 0.65028, 0.744533" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0286451, 0.0390489, 0.0598564, 0.113903, 0.25089", \
            "0.0286469, 0.0390503, 0.0598572, 0.113906, 0.250895", \
            "0.0286505, 0.0390532, 0.0598587, 0.113913, 0.250905", \
            "0.0287159, 0.0391147, 0.0599123, 0.113923, 0.250912", \
            "0.0288882, 0.0392719, 0.0600395, 0.113987, 0.250909" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.284037, 0.294232, 0.314624, 0.351635, 0.430093", \
            "0.310022, 0.320218, 0.34061, 0.377619, 0.456086", \
            "0.361992, 0.372189, 0.392583, 0.429586, 0.508071", \
            "0.45294, 0.463139, 0.483536, 0.520539, 0.598994", \
            "0.584122, 0.594316, 0.614705, 0.651697, 0.73017" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.027329, 0.0358604, 0.0529232, 0.0925622, 0.19173", \
            "0.0273319, 0.0358597, 0.0529153, 0.0925843, 0.191694", \
            "0.0273378, 0.0358583, 0.0528993, 0.0926286, 0.191624", \
            "0.0273078, 0.035839, 0.0529015, 0.0925609, 0.191722", \
            "0.027331, 0.0358559, 0.0529055, 0.0925514, 0.191669" \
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
            "0.280777, 0.290922, 0.311212, 0.352591, 0.448625", \
            "0.306362, 0.316501, 0.336779, 0.378153, 0.474188", \
            "0.357531, 0.367658, 0.387912, 0.429276, 0.525313", \
            "0.467044, 0.477126, 0.497289, 0.538631, 0.634708", \
            "0.629819, 0.639608, 0.659185, 0.699742, 0.795138" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0252454, 0.03587, 0.0571191, 0.112904, 0.25079", \
            "0.0252301, 0.035859, 0.0571169, 0.112892, 0.250786", \
            "0.0251994, 0.0358371, 0.0571125, 0.112868, 0.250777", \
            "0.0252626, 0.0358696, 0.0570834, 0.112859, 0.250758", \
            "0.0259029, 0.036446, 0.0575324, 0.112734, 0.250156" \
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
            "0.0076392, 0.00768581, 0.00777901, 0.00792722, 0.00804407", \
            "0.0077295, 0.00777563, 0.00786788, 0.00801573, 0.00813314", \
            "0.0079101, 0.00795527, 0.00804562, 0.00819276, 0.00831126", \
            "0.00787855, 0.00791739, 0.00799507, 0.00813484, 0.00825794", \
            "0.00788023, 0.00790577, 0.00795685, 0.00808505, 0.008207" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00790986, 0.00795897, 0.00805717, 0.00817147, 0.00828436", \
            "0.00802595, 0.00807521, 0.00817373, 0.00828805, 0.00840106", \
            "0.00825811, 0.00830769, 0.00840686, 0.0085212, 0.00863445", \
            "0.00833701, 0.00838736, 0.00848807, 0.00860177, 0.00871153", \
            "0.00844209, 0.00849283, 0.00859429, 0.00870679, 0.00881189" \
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
      value : 1.62427;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 224.688;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62438;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 204.016;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62431;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 204.153;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62434;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 254.289;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62403;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 310.614;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 2.01508;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 348.949;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62434;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 340.484;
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
      value : 1.62432;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 334.472;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 2.01512;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 325.09;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.62436;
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
      capacitance : 0.00196012;
      rise_capacitance : 0.00196012;
      fall_capacitance : 0.00195429;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00429277, 0.00424076, 0.00533014");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00710277, 0.00700323, 0.00811686");
        }
      }
      internal_power () {
        related_pg_pin : VDDH;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("5.96593e-05, 5.88291e-05, 5.88239e-05");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("-6.02696e-05, -5.93663e-05, -5.93806e-05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.110347, 0.153038, 0.245728");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0561978, 0.0764198, 0.140562");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0760038, -0.114695, -0.201385");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0218547, -0.0340767, -0.0822192");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00288281;
      rise_capacitance : 0.00288281;
      fall_capacitance : 0.0028735;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.017515, 0.0167839, 0.0170424, 0.0186466");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0192423, 0.0187059, 0.0190055, 0.0206445");
        }
      }
      internal_power () {
        related_pg_pin : VDDH;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("-0.000168501, -0.000168324, -0.000168573, -0.000169623");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.000169054, 0.000170095, 0.000170453, 0.000170822");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.277867");
        }
        fall_constraint (scalar) {
          values ("0.181082");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00734152;
      rise_capacitance : 0.00734152;
      fall_capacitance : 0.00730507;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00126165, 0.00108731, 0.00156994");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00893341, 0.00873637, 0.00937426");
        }
      }
      internal_power () {
        related_pg_pin : VDDH;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("-0.00046536, -0.000466751, -0.000466001");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0004515, 0.000464841, 0.000465474");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.121762, 0.157712, 0.264759");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.11864, -0.155605, -0.262652");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.212271");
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
            "0.674786, 0.714495, 0.793914, 0.97971, 1.41608", \
            "0.699727, 0.739441, 0.818868, 1.00466, 1.44102", \
            "0.74961, 0.789331, 0.868775, 1.05455, 1.4909", \
            "0.836911, 0.876626, 0.956054, 1.14184, 1.57821", \
            "0.971029, 1.01073, 1.09012, 1.27602, 1.71232" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0657165, 0.115412, 0.214804, 0.476267, 1.09269", \
            "0.0657097, 0.115412, 0.214817, 0.476268, 1.09268", \
            "0.0656962, 0.115412, 0.214844, 0.476268, 1.09267", \
            "0.0657556, 0.115459, 0.214865, 0.476269, 1.09272", \
            "0.0656846, 0.115407, 0.214852, 0.476236, 1.09269" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.30667, 1.34174, 1.41186, 1.52027, 1.68784", \
            "1.33179, 1.36684, 1.43694, 1.54535, 1.71291", \
            "1.38202, 1.41705, 1.4871, 1.59551, 1.76305", \
            "1.46947, 1.50453, 1.57464, 1.68305, 1.85062", \
            "1.59946, 1.63456, 1.70475, 1.81313, 1.98094" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.148278, 0.169603, 0.212254, 0.274533, 0.377579", \
            "0.148248, 0.169583, 0.212254, 0.274517, 0.377563", \
            "0.148188, 0.169543, 0.212254, 0.274484, 0.37753", \
            "0.14822, 0.169565, 0.212253, 0.274533, 0.377576", \
            "0.148212, 0.169489, 0.212042, 0.274152, 0.377233" \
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
            "1.02548, 1.06059, 1.1308, 1.2393, 1.40689", \
            "1.05275, 1.08783, 1.15799, 1.26645, 1.43405", \
            "1.10729, 1.14231, 1.21236, 1.32075, 1.48837", \
            "1.25082, 1.28586, 1.35592, 1.46436, 1.63196", \
            "1.45928, 1.49435, 1.56449, 1.67289, 1.8405" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.148212, 0.169473, 0.211995, 0.27458, 0.377598", \
            "0.148224, 0.169503, 0.212061, 0.274557, 0.377607", \
            "0.148248, 0.169563, 0.212192, 0.274512, 0.377624", \
            "0.1484, 0.169698, 0.212293, 0.274577, 0.377621", \
            "0.148195, 0.169561, 0.212292, 0.274544, 0.37761" \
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
            "0.0210108, 0.0210118, 0.0210139, 0.0210093, 0.0210088", \
            "0.0210007, 0.021002, 0.0210046, 0.0209994, 0.0209989", \
            "0.0209806, 0.0209824, 0.0209861, 0.0209797, 0.0209791", \
            "0.0209122, 0.0209134, 0.0209159, 0.0209108, 0.0209121", \
            "0.0208487, 0.0208498, 0.0208518, 0.0208475, 0.0208473" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0180059, 0.0180062, 0.0180067, 0.0180069, 0.0180071", \
            "0.0180321, 0.0180324, 0.0180329, 0.0180332, 0.0180334", \
            "0.0180846, 0.0180848, 0.0180853, 0.0180857, 0.0180859", \
            "0.0181935, 0.0181938, 0.0181943, 0.0181946, 0.0181947", \
            "0.0183889, 0.0183891, 0.0183896, 0.0183901, 0.0183902" \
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
            "0.153915, 0.152683, 0.150218, 0.147961, 0.144925", \
            "0.153915, 0.152684, 0.150221, 0.147962, 0.144925", \
            "0.153916, 0.152686, 0.150228, 0.147963, 0.144925", \
            "0.153933, 0.152706, 0.150251, 0.147983, 0.14494", \
            "0.153981, 0.152751, 0.15029, 0.148026, 0.144967" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.296612, 0.291062, 0.279962, 0.265101, 0.24709", \
            "0.296625, 0.291075, 0.279975, 0.265114, 0.247103", \
            "0.296651, 0.2911, 0.28, 0.265139, 0.247128", \
            "0.296665, 0.291115, 0.280014, 0.265154, 0.247144", \
            "0.296615, 0.291069, 0.279976, 0.265111, 0.247096" \
          );
        }
      }
    }
  }
}
