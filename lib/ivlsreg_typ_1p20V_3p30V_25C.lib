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
      capacitance : 0.00207206;
      rise_capacitance : 0.00207046;
      fall_capacitance : 0.00207206;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00997038, 0.00977056, 0.0107047");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0123472, 0.0121666, 0.0131579");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.12899, 0.182661, 0.304041");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.128369, 0.134102, 0.210726");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.126573, -0.180244, -0.297541");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.125953, -0.131686, -0.212309");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00207513;
      rise_capacitance : 0.00207353;
      fall_capacitance : 0.00207513;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00997038, 0.00977056, 0.0107047");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0123472, 0.0121666, 0.0131579");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.130737, 0.184408, 0.303972");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.121236, 0.129384, 0.205824");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.127527, -0.181198, -0.302762");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.121236, -0.131384, -0.207824");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00333801;
      rise_capacitance : 0.00333659;
      fall_capacitance : 0.00333801;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0161246, 0.0144491, 0.0148564, 0.0166204");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0204197, 0.020115, 0.0205841, 0.0223699");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.164318");
        }
        fall_constraint (scalar) {
          values ("0.201285");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0160136;
      rise_capacitance : 0.0160136;
      fall_capacitance : 0.0160104;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00941866, 0.00874421, 0.00907276");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0313763, 0.0305103, 0.0313027");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.152146, 0.196474, 0.321576");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.144897, -0.189224, -0.314327");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.181233");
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
            "0.193848, 0.203958, 0.224179, 0.264635, 0.354083", \
            "0.219821, 0.229931, 0.250151, 0.290619, 0.380064", \
            "0.271768, 0.281878, 0.302096, 0.342588, 0.432027", \
            "0.362755, 0.372868, 0.393094, 0.433559, 0.522977", \
            "0.493867, 0.503984, 0.524218, 0.564675, 0.654073" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0259546, 0.0356616, 0.0550756, 0.106774, 0.231358", \
            "0.0259474, 0.0356548, 0.0550695, 0.106788, 0.231441", \
            "0.0259332, 0.0356412, 0.0550572, 0.106816, 0.231607", \
            "0.0258947, 0.0356016, 0.0550156, 0.106817, 0.231591", \
            "0.0259505, 0.0356407, 0.055021, 0.106826, 0.231726" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.175511, 0.18692, 0.209737, 0.249143, 0.324206", \
            "0.201353, 0.212759, 0.23557, 0.274971, 0.350035", \
            "0.253036, 0.264436, 0.287237, 0.326627, 0.401694", \
            "0.344911, 0.356363, 0.379268, 0.418733, 0.49387", \
            "0.47907, 0.490873, 0.514478, 0.55443, 0.629791" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0312991, 0.0400497, 0.057551, 0.0957173, 0.17684", \
            "0.0312936, 0.0400453, 0.0575486, 0.0957074, 0.176839", \
            "0.0312827, 0.0400364, 0.0575438, 0.0956876, 0.176839", \
            "0.0318811, 0.0405876, 0.0580005, 0.095998, 0.176903", \
            "0.0344881, 0.0429945, 0.0600075, 0.0972868, 0.177326" \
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
            "0.201502, 0.210059, 0.227172, 0.25912, 0.32655", \
            "0.22709, 0.235648, 0.252764, 0.284715, 0.352117", \
            "0.278266, 0.286826, 0.303948, 0.335906, 0.403252", \
            "0.388605, 0.397245, 0.414525, 0.446543, 0.5138", \
            "0.54571, 0.555205, 0.574194, 0.607905, 0.676331" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0220192, 0.0291007, 0.0432638, 0.0787867, 0.162137", \
            "0.0220221, 0.0291024, 0.0432629, 0.0787704, 0.162112", \
            "0.0220281, 0.0291058, 0.0432612, 0.0787376, 0.162061", \
            "0.0221911, 0.0292868, 0.0434782, 0.0788354, 0.161906", \
            "0.0257532, 0.033018, 0.0475476, 0.0826109, 0.164202" \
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
            "0.00785308, 0.00790357, 0.00800456, 0.00811867, 0.00823178", \
            "0.00796864, 0.00801907, 0.00811991, 0.00823464, 0.00834772", \
            "0.00819977, 0.00825005, 0.00835061, 0.00846659, 0.00857961", \
            "0.00827794, 0.00832886, 0.0084307, 0.00854459, 0.00865511", \
            "0.00837916, 0.00843024, 0.0085324, 0.00864574, 0.00875387" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00773261, 0.00777795, 0.00786865, 0.00801655, 0.00813368", \
            "0.00782274, 0.00786762, 0.00795739, 0.0081046, 0.00822251", \
            "0.008003, 0.00804696, 0.00813488, 0.0082807, 0.00840018", \
            "0.00797206, 0.0080097, 0.00808499, 0.0082243, 0.00834696", \
            "0.00797399, 0.00799838, 0.00804717, 0.00817462, 0.00829646" \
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
            "0.193846, 0.203957, 0.224179, 0.264637, 0.354085", \
            "0.219819, 0.22993, 0.250151, 0.290621, 0.380067", \
            "0.271766, 0.281876, 0.302096, 0.342589, 0.43203", \
            "0.362753, 0.372866, 0.393093, 0.43356, 0.522979", \
            "0.493864, 0.503982, 0.524217, 0.564675, 0.654074" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0259561, 0.0356636, 0.0550787, 0.106776, 0.231359", \
            "0.025949, 0.0356568, 0.0550725, 0.10679, 0.231442", \
            "0.0259348, 0.0356433, 0.0550602, 0.106818, 0.231608", \
            "0.0258958, 0.0356033, 0.0550183, 0.106819, 0.231592", \
            "0.0259512, 0.035642, 0.0550235, 0.106828, 0.231727" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.175524, 0.186932, 0.209749, 0.249154, 0.324218", \
            "0.201363, 0.212769, 0.23558, 0.274981, 0.350046", \
            "0.253042, 0.264442, 0.287242, 0.326633, 0.401701", \
            "0.344913, 0.356365, 0.37927, 0.418735, 0.493874", \
            "0.479071, 0.490873, 0.514478, 0.55443, 0.629794" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0312971, 0.0400481, 0.0575502, 0.0957171, 0.176841", \
            "0.0312919, 0.0400438, 0.0575478, 0.0957073, 0.176841", \
            "0.0312814, 0.0400353, 0.057543, 0.0956877, 0.176842", \
            "0.0318801, 0.0405867, 0.0579999, 0.0959987, 0.176905", \
            "0.0344866, 0.0429934, 0.0600068, 0.0972879, 0.177329" \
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
            "0.202475, 0.211036, 0.228156, 0.260102, 0.327531", \
            "0.228021, 0.236582, 0.253704, 0.285654, 0.353055", \
            "0.279112, 0.287675, 0.304801, 0.336757, 0.404103", \
            "0.3895, 0.398138, 0.415413, 0.447421, 0.514678", \
            "0.546856, 0.55635, 0.575336, 0.609038, 0.677461" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0220468, 0.0291268, 0.0432867, 0.0787994, 0.162158", \
            "0.0220483, 0.0291266, 0.0432833, 0.0787791, 0.162129", \
            "0.0220511, 0.0291263, 0.0432765, 0.0787383, 0.16207", \
            "0.0221505, 0.0292594, 0.0434771, 0.0788118, 0.161942", \
            "0.0257209, 0.0329969, 0.047549, 0.0826093, 0.164271" \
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
            "0.00785308, 0.00790357, 0.00800456, 0.00811867, 0.00823178", \
            "0.00796864, 0.00801907, 0.00811991, 0.00823464, 0.00834772", \
            "0.00819977, 0.00825005, 0.00835061, 0.00846659, 0.00857961", \
            "0.00827794, 0.00832886, 0.0084307, 0.00854459, 0.00865511", \
            "0.00837916, 0.00843024, 0.0085324, 0.00864574, 0.00875387" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00773261, 0.00777795, 0.00786865, 0.00801655, 0.00813368", \
            "0.00782274, 0.00786762, 0.00795739, 0.0081046, 0.00822251", \
            "0.008003, 0.00804696, 0.00813488, 0.0082807, 0.00840018", \
            "0.00797206, 0.0080097, 0.00808499, 0.0082243, 0.00834696", \
            "0.00797399, 0.00799838, 0.00804717, 0.00817462, 0.00829646" \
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
            "0.279897, 0.289585, 0.308962, 0.347823, 0.442246", \
            "0.305713, 0.3154, 0.334776, 0.373636, 0.468059", \
            "0.357345, 0.367031, 0.386403, 0.425263, 0.519686", \
            "0.449368, 0.459036, 0.478373, 0.517202, 0.611594", \
            "0.585276, 0.594854, 0.614009, 0.652686, 0.746976" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0287527, 0.0391434, 0.059925, 0.113919, 0.250917", \
            "0.0287517, 0.0391429, 0.0599254, 0.113918, 0.250917", \
            "0.0287497, 0.0391419, 0.0599263, 0.113918, 0.250916", \
            "0.028822, 0.0392031, 0.0599653, 0.113927, 0.250908", \
            "0.0289779, 0.0393541, 0.0601066, 0.114001, 0.250921" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.284118, 0.29431, 0.314693, 0.351678, 0.430156", \
            "0.310106, 0.320297, 0.34068, 0.377672, 0.45615", \
            "0.362082, 0.372273, 0.392654, 0.429659, 0.508137", \
            "0.45315, 0.463346, 0.483736, 0.520729, 0.599174", \
            "0.584453, 0.594635, 0.615, 0.651984, 0.730422" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0272826, 0.0358103, 0.0528656, 0.0925149, 0.191693", \
            "0.0272852, 0.0358111, 0.052863, 0.0925281, 0.19166", \
            "0.0272903, 0.0358128, 0.0528577, 0.0925546, 0.191595", \
            "0.0272946, 0.0358156, 0.0528575, 0.0925513, 0.191681", \
            "0.0273104, 0.0358285, 0.0528648, 0.0925296, 0.191568" \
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
            "0.281984, 0.292112, 0.312369, 0.353744, 0.449802", \
            "0.307571, 0.317694, 0.33794, 0.379313, 0.475359", \
            "0.358745, 0.368858, 0.389084, 0.430449, 0.526473", \
            "0.468587, 0.478655, 0.498791, 0.540139, 0.63622", \
            "0.632086, 0.641873, 0.661445, 0.70199, 0.797405" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.025229, 0.0358707, 0.057154, 0.112873, 0.250782", \
            "0.0252246, 0.0358627, 0.0571388, 0.112866, 0.250779", \
            "0.0252157, 0.0358466, 0.0571085, 0.112851, 0.250773", \
            "0.0252489, 0.0358587, 0.0570782, 0.112835, 0.250751", \
            "0.0258986, 0.0364473, 0.0575449, 0.112752, 0.250183" \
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
            "0.00773261, 0.00777795, 0.00786865, 0.00801655, 0.00813368", \
            "0.00782274, 0.00786762, 0.00795739, 0.0081046, 0.00822251", \
            "0.008003, 0.00804696, 0.00813488, 0.0082807, 0.00840018", \
            "0.00797206, 0.0080097, 0.00808499, 0.0082243, 0.00834696", \
            "0.00797399, 0.00799838, 0.00804717, 0.00817462, 0.00829646" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00785308, 0.00790357, 0.00800456, 0.00811867, 0.00823178", \
            "0.00796864, 0.00801907, 0.00811991, 0.00823464, 0.00834772", \
            "0.00819977, 0.00825005, 0.00835061, 0.00846659, 0.00857961", \
            "0.00827794, 0.00832886, 0.0084307, 0.00854459, 0.00865511", \
            "0.00837916, 0.00843024, 0.0085324, 0.00864574, 0.00875387" \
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
            "0.279906, 0.289595, 0.308972, 0.347834, 0.442257", \
            "0.30572, 0.315408, 0.334784, 0.373645, 0.468068", \
            "0.357349, 0.367035, 0.386407, 0.425268, 0.519692", \
            "0.449369, 0.459037, 0.478374, 0.517204, 0.611597", \
            "0.585275, 0.594853, 0.614009, 0.652686, 0.746976" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0287528, 0.0391436, 0.0599253, 0.113919, 0.250917", \
            "0.0287519, 0.0391432, 0.0599257, 0.113919, 0.250917", \
            "0.0287502, 0.0391423, 0.0599266, 0.113918, 0.250916", \
            "0.0288224, 0.0392035, 0.0599656, 0.113928, 0.250908", \
            "0.0289784, 0.0393546, 0.060107, 0.114001, 0.250921" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.284121, 0.294313, 0.314695, 0.351681, 0.430159", \
            "0.310109, 0.3203, 0.340682, 0.377674, 0.456152", \
            "0.362085, 0.372275, 0.392657, 0.429662, 0.508139", \
            "0.453152, 0.463348, 0.483738, 0.520731, 0.599175", \
            "0.584454, 0.594636, 0.615001, 0.651986, 0.730424" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0272832, 0.0358108, 0.0528659, 0.092515, 0.191693", \
            "0.0272857, 0.0358115, 0.0528633, 0.0925282, 0.19166", \
            "0.0272907, 0.0358131, 0.052858, 0.0925548, 0.191595", \
            "0.0272952, 0.0358161, 0.0528579, 0.0925514, 0.191681", \
            "0.0273109, 0.035829, 0.0528651, 0.0925297, 0.191568" \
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
            "0.282962, 0.293091, 0.313349, 0.354724, 0.450781", \
            "0.308507, 0.318631, 0.338878, 0.380251, 0.476294", \
            "0.359598, 0.36971, 0.389935, 0.431304, 0.52732", \
            "0.469466, 0.479537, 0.499677, 0.541023, 0.63711", \
            "0.633208, 0.642995, 0.662568, 0.703126, 0.798548" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0252554, 0.0358815, 0.0571337, 0.112895, 0.250787", \
            "0.0252459, 0.0358702, 0.0571188, 0.112877, 0.250783", \
            "0.0252271, 0.0358477, 0.0570889, 0.11284, 0.250777", \
            "0.0252548, 0.0358497, 0.0570393, 0.112848, 0.25076", \
            "0.0259299, 0.0364645, 0.0575336, 0.112744, 0.250162" \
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
            "0.00773261, 0.00777795, 0.00786865, 0.00801655, 0.00813368", \
            "0.00782274, 0.00786762, 0.00795739, 0.0081046, 0.00822251", \
            "0.008003, 0.00804696, 0.00813488, 0.0082807, 0.00840018", \
            "0.00797206, 0.0080097, 0.00808499, 0.0082243, 0.00834696", \
            "0.00797399, 0.00799838, 0.00804717, 0.00817462, 0.00829646" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00785308, 0.00790357, 0.00800456, 0.00811867, 0.00823178", \
            "0.00796864, 0.00801907, 0.00811991, 0.00823464, 0.00834772", \
            "0.00819977, 0.00825005, 0.00835061, 0.00846659, 0.00857961", \
            "0.00827794, 0.00832886, 0.0084307, 0.00854459, 0.00865511", \
            "0.00837916, 0.00843024, 0.0085324, 0.00864574, 0.00875387" \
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
