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
      value : 588.774;
    }
    leakage_power () {
      when : "D0&D1&!CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 589.049;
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
      capacitance : 0.00185652;
      rise_capacitance : 0.00185652;
      fall_capacitance : 0.0018543;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00433944, 0.00430736, 0.00540411");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00705139, 0.00694821, 0.00806694");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0978445, 0.124277, 0.183764");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.00507107, 0.00298349, 0.00628542");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0726117, -0.0968379, -0.144325");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0151152, 0.0227125, 0.0294106");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00199679;
      rise_capacitance : 0.00199679;
      fall_capacitance : 0.00199452;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00433944, 0.00430736, 0.00540411");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00705139, 0.00694821, 0.00806694");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0981378, 0.124592, 0.184128");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.00499123, 0.00284671, 0.00279115");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.072905, -0.0972199, -0.144756");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.015195, 0.0232531, 0.0353087");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00305945;
      rise_capacitance : 0.00305945;
      fall_capacitance : 0.00305659;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0325815, 0.0315166, 0.031336, 0.0324444");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0322002, 0.0314599, 0.0313102, 0.032459");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.252328");
        }
        fall_constraint (scalar) {
          values ("0.247281");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0156344;
      rise_capacitance : 0.015626;
      fall_capacitance : 0.0156344;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00280553, 0.00247564, 0.00346949");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0175719, 0.0170846, 0.0183709");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.109984, 0.129774, 0.201062");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.104937, -0.125962, -0.197251");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.171583");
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
            "0.381121, 0.390561, 0.409442, 0.448957, 0.54402", \
            "0.407946, 0.417384, 0.43626, 0.475769, 0.570818", \
            "0.461597, 0.47103, 0.489896, 0.529394, 0.624414", \
            "0.567614, 0.577027, 0.595853, 0.635386, 0.730422", \
            "0.735637, 0.744846, 0.763263, 0.80259, 0.897504" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.035552, 0.0463614, 0.0679802, 0.121341, 0.256824", \
            "0.0355546, 0.0463673, 0.0679927, 0.121334, 0.256831", \
            "0.0355597, 0.0463791, 0.0680178, 0.121321, 0.256845", \
            "0.0356402, 0.0464506, 0.0680715, 0.121362, 0.256863", \
            "0.0359804, 0.0467654, 0.0683352, 0.121498, 0.256857" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.408742, 0.417865, 0.436112, 0.471222, 0.548556", \
            "0.434677, 0.443803, 0.462054, 0.497165, 0.574501", \
            "0.486548, 0.495678, 0.513938, 0.549052, 0.626389", \
            "0.591719, 0.600851, 0.619116, 0.654235, 0.73161", \
            "0.757962, 0.767081, 0.785317, 0.820404, 0.897779" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0291878, 0.0379037, 0.0553354, 0.0956248, 0.19514", \
            "0.0291852, 0.0379013, 0.0553335, 0.095626, 0.195135", \
            "0.02918, 0.0378966, 0.0553297, 0.0956285, 0.195123", \
            "0.0292207, 0.0379341, 0.0553607, 0.0955378, 0.195284", \
            "0.0292683, 0.0379692, 0.055371, 0.0956553, 0.195002" \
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
            "0.0980316, 0.109127, 0.131319, 0.17184, 0.252445", \
            "0.12434, 0.135412, 0.157556, 0.198096, 0.278744", \
            "0.176956, 0.187981, 0.21003, 0.250607, 0.33134", \
            "0.271907, 0.285366, 0.312283, 0.355848, 0.436143", \
            "0.404844, 0.422774, 0.458634, 0.510856, 0.591153" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.028123, 0.0374499, 0.0561036, 0.0985912, 0.195298", \
            "0.0286629, 0.0378815, 0.0563186, 0.0986677, 0.19524", \
            "0.0297428, 0.0387446, 0.0567484, 0.0988207, 0.195126", \
            "0.044288, 0.0526995, 0.0695225, 0.10586, 0.196613", \
            "0.0684954, 0.0782194, 0.0976675, 0.125147, 0.201906" \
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
            "0.00831702, 0.00832527, 0.00834177, 0.00847677, 0.00861521", \
            "0.00831854, 0.00832633, 0.00834192, 0.00847707, 0.00861528", \
            "0.00832158, 0.00832845, 0.0083422, 0.00847768, 0.00861544", \
            "0.00830142, 0.00830449, 0.00831062, 0.00843904, 0.00857651", \
            "0.00832629, 0.00831602, 0.00829548, 0.00840543, 0.00852985" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00846355, 0.00849752, 0.00856546, 0.00866923, 0.00877171", \
            "0.00846339, 0.0084975, 0.00856572, 0.00866951, 0.00877195", \
            "0.00846308, 0.00849746, 0.00856622, 0.00867006, 0.00877243", \
            "0.00850816, 0.00854325, 0.00861341, 0.00871865, 0.00882406", \
            "0.00862337, 0.00865801, 0.00872728, 0.0088361, 0.00893866" \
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
            "0.38377, 0.392958, 0.411333, 0.450704, 0.545726", \
            "0.410594, 0.41978, 0.438151, 0.477524, 0.572522", \
            "0.464241, 0.473423, 0.491786, 0.531163, 0.626115", \
            "0.570264, 0.579425, 0.597748, 0.637146, 0.732144", \
            "0.738361, 0.747321, 0.765242, 0.804442, 0.899341" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0363981, 0.0471735, 0.0687243, 0.122143, 0.257708", \
            "0.0364034, 0.0471779, 0.0687269, 0.122129, 0.25771", \
            "0.036414, 0.0471867, 0.0687322, 0.122102, 0.257715", \
            "0.0364719, 0.047229, 0.0687433, 0.122154, 0.257671", \
            "0.0368157, 0.0475679, 0.0690723, 0.122286, 0.25774" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.410357, 0.419255, 0.43705, 0.471978, 0.549231", \
            "0.436298, 0.445197, 0.462995, 0.497923, 0.575177", \
            "0.488178, 0.497081, 0.514886, 0.549815, 0.627067", \
            "0.593345, 0.602253, 0.62007, 0.655003, 0.732303", \
            "0.759626, 0.768519, 0.786305, 0.821209, 0.898504" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0297795, 0.0384386, 0.0557567, 0.0960526, 0.195649", \
            "0.0297838, 0.0384395, 0.0557509, 0.0960507, 0.195643", \
            "0.0297923, 0.0384413, 0.0557392, 0.0960471, 0.195633", \
            "0.0298085, 0.0384606, 0.0557647, 0.0959944, 0.195759", \
            "0.0298259, 0.0384758, 0.0557758, 0.0960713, 0.195468" \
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
            "0.0989384, 0.109805, 0.131538, 0.171866, 0.252467", \
            "0.125226, 0.136074, 0.157769, 0.198121, 0.278766", \
            "0.177802, 0.188612, 0.210233, 0.250629, 0.331363", \
            "0.272834, 0.286003, 0.312341, 0.355698, 0.436033", \
            "0.405769, 0.423337, 0.458473, 0.510389, 0.590819" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0287416, 0.038024, 0.0565889, 0.0991169, 0.195978", \
            "0.0292718, 0.0384483, 0.0568013, 0.0991957, 0.195915", \
            "0.0303324, 0.0392969, 0.057226, 0.0993534, 0.19579", \
            "0.0447298, 0.053101, 0.0698433, 0.106334, 0.197306", \
            "0.0687647, 0.0783963, 0.0976594, 0.125453, 0.202594" \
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
            "0.00831702, 0.00832527, 0.00834177, 0.00847677, 0.00861521", \
            "0.00831854, 0.00832633, 0.00834192, 0.00847707, 0.00861528", \
            "0.00832158, 0.00832845, 0.0083422, 0.00847768, 0.00861544", \
            "0.00830142, 0.00830449, 0.00831062, 0.00843904, 0.00857651", \
            "0.00832629, 0.00831602, 0.00829548, 0.00840543, 0.00852985" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00846355, 0.00849752, 0.00856546, 0.00866923, 0.00877171", \
            "0.00846339, 0.0084975, 0.00856572, 0.00866951, 0.00877195", \
            "0.00846308, 0.00849746, 0.00856622, 0.00867006, 0.00877243", \
            "0.00850816, 0.00854325, 0.00861341, 0.00871865, 0.00882406", \
            "0.00862337, 0.00865801, 0.00872728, 0.0088361, 0.00893866" \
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
            "0.302277, 0.316031, 0.343537, 0.393439, 0.496645", \
            "0.328199, 0.341955, 0.369467, 0.419375, 0.522584", \
            "0.380042, 0.393803, 0.421325, 0.471248, 0.574461", \
            "0.485081, 0.498838, 0.526352, 0.576329, 0.679581", \
            "0.650792, 0.664587, 0.692177, 0.74226, 0.845541" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0351337, 0.0465546, 0.0693965, 0.127052, 0.260794", \
            "0.0351026, 0.046531, 0.0693878, 0.127051, 0.260797", \
            "0.0350406, 0.0464838, 0.0693704, 0.127047, 0.260803", \
            "0.0350603, 0.0465136, 0.0694201, 0.127171, 0.260835", \
            "0.0352316, 0.0466685, 0.0695424, 0.12732, 0.260921" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.248267, 0.26504, 0.298588, 0.354459, 0.456076", \
            "0.275054, 0.291844, 0.325425, 0.381319, 0.48294", \
            "0.328629, 0.345453, 0.3791, 0.435039, 0.536669", \
            "0.434877, 0.451743, 0.485474, 0.541443, 0.643037", \
            "0.601458, 0.618862, 0.653671, 0.710273, 0.811995" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0444971, 0.0569156, 0.0817528, 0.132629, 0.230044", \
            "0.0445701, 0.0569818, 0.0818052, 0.132692, 0.230097", \
            "0.0447162, 0.0571142, 0.08191, 0.132818, 0.230203", \
            "0.0451675, 0.0575383, 0.08228, 0.132909, 0.230155", \
            "0.0488228, 0.0609473, 0.0851962, 0.134666, 0.230671" \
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
            "0.217834, 0.230918, 0.257085, 0.303969, 0.402663", \
            "0.24354, 0.256619, 0.282778, 0.329666, 0.428382", \
            "0.294953, 0.308023, 0.334164, 0.38106, 0.479821", \
            "0.392845, 0.405828, 0.431794, 0.478753, 0.577591", \
            "0.554454, 0.561231, 0.574785, 0.619948, 0.718538" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0313813, 0.0427129, 0.0653761, 0.119834, 0.25434", \
            "0.0313866, 0.042718, 0.0653808, 0.11983, 0.254334", \
            "0.0313972, 0.0427282, 0.0653902, 0.119822, 0.254322", \
            "0.0316247, 0.0429335, 0.0655509, 0.11989, 0.2544", \
            "0.0340994, 0.0449211, 0.0665645, 0.120125, 0.253579" \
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
            "0.00846355, 0.00849752, 0.00856546, 0.00866923, 0.00877171", \
            "0.00846339, 0.0084975, 0.00856572, 0.00866951, 0.00877195", \
            "0.00846308, 0.00849746, 0.00856622, 0.00867006, 0.00877243", \
            "0.00850816, 0.00854325, 0.00861341, 0.00871865, 0.00882406", \
            "0.00862337, 0.00865801, 0.00872728, 0.0088361, 0.00893866" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00831702, 0.00832527, 0.00834177, 0.00847677, 0.00861521", \
            "0.00831854, 0.00832633, 0.00834192, 0.00847707, 0.00861528", \
            "0.00832158, 0.00832845, 0.0083422, 0.00847768, 0.00861544", \
            "0.00830142, 0.00830449, 0.00831062, 0.00843904, 0.00857651", \
            "0.00832629, 0.00831602, 0.00829548, 0.00840543, 0.00852985" \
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
            "0.302721, 0.316526, 0.344136, 0.394156, 0.497444", \
            "0.328646, 0.342452, 0.370066, 0.420092, 0.523381", \
            "0.380496, 0.394306, 0.421925, 0.471965, 0.575257", \
            "0.485537, 0.499345, 0.526962, 0.577052, 0.680387", \
            "0.651282, 0.665127, 0.692818, 0.743021, 0.84638" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0352143, 0.0466691, 0.0695789, 0.127235, 0.260891", \
            "0.0351972, 0.0466546, 0.0695694, 0.127247, 0.260894", \
            "0.035163, 0.0466254, 0.0695503, 0.127272, 0.260899", \
            "0.0351514, 0.0466301, 0.0695874, 0.127379, 0.260917", \
            "0.0353336, 0.0467825, 0.0696805, 0.127492, 0.261004" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.249495, 0.266368, 0.300114, 0.356274, 0.458168", \
            "0.27629, 0.293177, 0.326952, 0.383134, 0.485033", \
            "0.32988, 0.346796, 0.380628, 0.436853, 0.538762", \
            "0.436114, 0.453075, 0.486997, 0.543253, 0.64512", \
            "0.602837, 0.620322, 0.655291, 0.712165, 0.81415" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0447348, 0.0572241, 0.0822028, 0.133165, 0.230585", \
            "0.0448126, 0.0572971, 0.0822661, 0.133227, 0.230625", \
            "0.0449682, 0.0574431, 0.0823929, 0.133351, 0.230706", \
            "0.0454388, 0.0578699, 0.0827321, 0.133438, 0.230486", \
            "0.0490031, 0.0611861, 0.0855521, 0.135203, 0.231013" \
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
            "0.218218, 0.23135, 0.257613, 0.304576, 0.403318", \
            "0.243947, 0.257075, 0.28333, 0.330299, 0.429061", \
            "0.295405, 0.308525, 0.334764, 0.381745, 0.480549", \
            "0.393313, 0.406338, 0.432388, 0.479421, 0.578293", \
            "0.552432, 0.559596, 0.573924, 0.620722, 0.719321" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0315015, 0.0428324, 0.0654943, 0.11992, 0.254396", \
            "0.031508, 0.0428415, 0.0655085, 0.119913, 0.254392", \
            "0.0315212, 0.0428598, 0.0655368, 0.119898, 0.254382", \
            "0.0317132, 0.0430281, 0.065658, 0.119993, 0.254428", \
            "0.0342975, 0.0450637, 0.0665961, 0.12018, 0.253581" \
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
            "0.00846355, 0.00849752, 0.00856546, 0.00866923, 0.00877171", \
            "0.00846339, 0.0084975, 0.00856572, 0.00866951, 0.00877195", \
            "0.00846308, 0.00849746, 0.00856622, 0.00867006, 0.00877243", \
            "0.00850816, 0.00854325, 0.00861341, 0.00871865, 0.00882406", \
            "0.00862337, 0.00865801, 0.00872728, 0.0088361, 0.00893866" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00831702, 0.00832527, 0.00834177, 0.00847677, 0.00861521", \
            "0.00831854, 0.00832633, 0.00834192, 0.00847707, 0.00861528", \
            "0.00832158, 0.00832845, 0.0083422, 0.00847768, 0.00861544", \
            "0.00830142, 0.00830449, 0.00831062, 0.00843904, 0.00857651", \
            "0.00832629, 0.00831602, 0.00829548, 0.00840543, 0.00852985" \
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
