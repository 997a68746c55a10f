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
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.176627, 0.172505, 0.168467, 0.164752, 0.163937", \
            "0.176734, 0.172605, 0.168587, 0.164808, 0.164013", \
            "0.180507, 0.176382, 0.172279, 0.168174, 0.166828", \
            "0.210422, 0.204924, 0.199049, 0.191629, 0.18596", \
            "0.281312, 0.272927, 0.263547, 0.251029, 0.237063" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.457203, 0.445652, 0.427791, 0.396879, 0.355972", \
            "0.455885, 0.444289, 0.426434, 0.395526, 0.354643", \
            "0.454944, 0.443357, 0.425524, 0.394603, 0.353726", \
            "0.446219, 0.434632, 0.416792, 0.385884, 0.344993", \
            "0.449063, 0.437454, 0.419542, 0.388492, 0.347339" \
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
      capacitance : 0.00187915;
      rise_capacitance : 0.00187789;
      fall_capacitance : 0.00187915;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00513511, 0.00544818, 0.00978763");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00857221, 0.00882233, 0.0133221");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0639373, 0.0850849, 0.119597");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.00247869, -0.0060473, -0.0076732");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0474127, -0.0645603, -0.099072");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0156984, 0.0247289, 0.0314244");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00204472;
      rise_capacitance : 0.00204337;
      fall_capacitance : 0.00204472;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00513511, 0.00544818, 0.00978763");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00857221, 0.00882233, 0.0133221");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0640279, 0.0850783, 0.121404");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.00247869, -0.00582653, -0.0122398");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0475033, -0.0645537, -0.0968792");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0156984, 0.0270462, 0.03588");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00295077;
      rise_capacitance : 0.00295077;
      fall_capacitance : 0.00294762;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0400483, 0.0389818, 0.0402405, 0.0455931");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0392355, 0.0386283, 0.0400963, 0.0456977");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.175161");
        }
        fall_constraint (scalar) {
          values ("0.168551");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0159206;
      rise_capacitance : 0.0159206;
      fall_capacitance : 0.0159039;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00306691, 0.0029932, 0.00833348");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0214634, 0.0213311, 0.0273866");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.069599, 0.0861086, 0.145534");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0662941, -0.0828036, -0.144402");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.128892");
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
            "0.246685, 0.252967, 0.26553, 0.291634, 0.352476", \
            "0.270247, 0.276526, 0.289084, 0.315188, 0.376042", \
            "0.31737, 0.323644, 0.336191, 0.362296, 0.423172", \
            "0.396112, 0.402316, 0.414722, 0.440746, 0.501589", \
            "0.51388, 0.519815, 0.531686, 0.557454, 0.6181" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0236149, 0.0307952, 0.0451558, 0.0791643, 0.165378", \
            "0.0236168, 0.0307999, 0.0451661, 0.079171, 0.165392", \
            "0.0236206, 0.0308093, 0.0451867, 0.0791842, 0.165418", \
            "0.0237547, 0.0309303, 0.0452817, 0.0792296, 0.16544", \
            "0.0241833, 0.0313632, 0.0457229, 0.0794492, 0.16548" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.266619, 0.272602, 0.284568, 0.308027, 0.359684", \
            "0.289509, 0.295494, 0.307463, 0.330923, 0.382582", \
            "0.335289, 0.341278, 0.353255, 0.376714, 0.428379", \
            "0.413238, 0.419219, 0.431182, 0.454626, 0.506256", \
            "0.528361, 0.534327, 0.54626, 0.569674, 0.621293" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0193523, 0.0253429, 0.0373241, 0.0648352, 0.133079", \
            "0.0193567, 0.0253496, 0.0373354, 0.0648523, 0.133077", \
            "0.0193655, 0.025363, 0.0373579, 0.0648865, 0.133073", \
            "0.0193687, 0.0253655, 0.0373591, 0.0648849, 0.132967", \
            "0.0194111, 0.0254133, 0.0374177, 0.0648376, 0.133001" \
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
            "0.0641192, 0.0714334, 0.0860616, 0.112807, 0.166464", \
            "0.0864884, 0.0939921, 0.109, 0.135897, 0.189478", \
            "0.131227, 0.13911, 0.154876, 0.182078, 0.235507", \
            "0.194982, 0.204794, 0.224419, 0.255206, 0.308691", \
            "0.285205, 0.297587, 0.322352, 0.358696, 0.411892" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0182767, 0.0245705, 0.0371581, 0.0660549, 0.132925", \
            "0.0200472, 0.0261557, 0.0383728, 0.0665244, 0.132902", \
            "0.0235882, 0.0293262, 0.0408022, 0.0674634, 0.132858", \
            "0.0349584, 0.0410492, 0.0532307, 0.0758528, 0.135161", \
            "0.0523946, 0.0592305, 0.0729022, 0.0894473, 0.139005" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0104529, 0.0103954, 0.0102804, 0.0104024, 0.0105494", \
            "0.0104558, 0.0103973, 0.0102803, 0.0104006, 0.0105468", \
            "0.0104614, 0.010401, 0.0102802, 0.0103972, 0.0105416", \
            "0.0105279, 0.0104523, 0.0103011, 0.0103892, 0.0105273", \
            "0.0108111, 0.0106957, 0.010465, 0.0105011, 0.0106051" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0106725, 0.0106694, 0.0106633, 0.0107467, 0.0108595", \
            "0.010679, 0.0106762, 0.0106704, 0.0107541, 0.0108671", \
            "0.0106919, 0.0106896, 0.0106848, 0.0107689, 0.0108822", \
            "0.0107993, 0.0107987, 0.0107974, 0.0108827, 0.0109948", \
            "0.0110186, 0.0110158, 0.0110102, 0.0110991, 0.0112044" \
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
            "0.245021, 0.251452, 0.264315, 0.290721, 0.351715", \
            "0.268583, 0.275012, 0.28787, 0.314276, 0.37528", \
            "0.315706, 0.322131, 0.334982, 0.361388, 0.422411", \
            "0.394386, 0.40075, 0.413479, 0.439805, 0.500799", \
            "0.511951, 0.518073, 0.530319, 0.556417, 0.617203" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0236095, 0.030761, 0.0450641, 0.079126, 0.165387", \
            "0.0236204, 0.0307713, 0.0450729, 0.0791308, 0.165393", \
            "0.0236423, 0.0307917, 0.0450906, 0.0791405, 0.165405", \
            "0.0237497, 0.0308923, 0.0451776, 0.0791853, 0.165422", \
            "0.0241922, 0.0313144, 0.0455588, 0.079386, 0.165449" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.265669, 0.271752, 0.283918, 0.307549, 0.359282", \
            "0.288562, 0.294646, 0.306812, 0.330443, 0.382177", \
            "0.334349, 0.340433, 0.352601, 0.376232, 0.427967", \
            "0.412289, 0.418365, 0.430518, 0.454134, 0.505848", \
            "0.527375, 0.533441, 0.545574, 0.569164, 0.620852" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0193607, 0.0253364, 0.0372879, 0.0647732, 0.13309", \
            "0.0193624, 0.0253392, 0.0372927, 0.0648034, 0.133078", \
            "0.0193658, 0.0253446, 0.0373022, 0.0648639, 0.133054", \
            "0.0193714, 0.0253432, 0.0372868, 0.0648607, 0.132988", \
            "0.0194077, 0.0253919, 0.0373603, 0.0648214, 0.132972" \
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
            "0.0641041, 0.0714205, 0.0860531, 0.112803, 0.166445", \
            "0.0864744, 0.0939803, 0.108992, 0.135893, 0.189458", \
            "0.131215, 0.1391, 0.154871, 0.182074, 0.235485", \
            "0.19497, 0.204786, 0.224417, 0.255195, 0.308647", \
            "0.285189, 0.297577, 0.322354, 0.358649, 0.411784" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0182811, 0.0245773, 0.0371696, 0.0660526, 0.132903", \
            "0.0200528, 0.0261633, 0.0383845, 0.0665202, 0.132879", \
            "0.0235962, 0.0293355, 0.0408141, 0.0674554, 0.132831", \
            "0.0349681, 0.0410604, 0.0532451, 0.0758209, 0.135117", \
            "0.0524166, 0.0592447, 0.072901, 0.0893405, 0.138915" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0104529, 0.0103954, 0.0102804, 0.0104024, 0.0105494", \
            "0.0104558, 0.0103973, 0.0102803, 0.0104006, 0.0105468", \
            "0.0104614, 0.010401, 0.0102802, 0.0103972, 0.0105416", \
            "0.0105279, 0.0104523, 0.0103011, 0.0103892, 0.0105273", \
            "0.0108111, 0.0106957, 0.010465, 0.0105011, 0.0106051" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0106725, 0.0106694, 0.0106633, 0.0107467, 0.0108595", \
            "0.010679, 0.0106762, 0.0106704, 0.0107541, 0.0108671", \
            "0.0106919, 0.0106896, 0.0106848, 0.0107689, 0.0108822", \
            "0.0107993, 0.0107987, 0.0107974, 0.0108827, 0.0109948", \
            "0.0110186, 0.0110158, 0.0110102, 0.0110991, 0.0112044" \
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
            "0.197202, 0.206391, 0.224768, 0.257604, 0.324289", \
            "0.220077, 0.229266, 0.247644, 0.280488, 0.347176", \
            "0.265828, 0.275017, 0.293395, 0.326258, 0.392949", \
            "0.343568, 0.352767, 0.371166, 0.404075, 0.470787", \
            "0.458139, 0.46739, 0.485892, 0.518893, 0.585619" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0235844, 0.0312573, 0.046603, 0.083662, 0.16884", \
            "0.023574, 0.0312461, 0.0465904, 0.0836715, 0.168804", \
            "0.0235531, 0.0312238, 0.0465651, 0.0836904, 0.168732", \
            "0.0235627, 0.0312564, 0.0466439, 0.0837096, 0.168818", \
            "0.0238461, 0.0315132, 0.0468476, 0.083929, 0.168816" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.161862, 0.172577, 0.194006, 0.23036, 0.297392", \
            "0.18543, 0.196153, 0.217599, 0.253968, 0.321009", \
            "0.232565, 0.243305, 0.264784, 0.301185, 0.368244", \
            "0.311169, 0.322045, 0.343798, 0.380372, 0.447439", \
            "0.426962, 0.438394, 0.461259, 0.498655, 0.566041" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0285906, 0.03682, 0.0532787, 0.0874331, 0.155012", \
            "0.0286403, 0.0368723, 0.0533362, 0.0874805, 0.155046", \
            "0.0287397, 0.0369768, 0.0534511, 0.0875753, 0.155113", \
            "0.0300034, 0.0381378, 0.0544066, 0.0881527, 0.155266", \
            "0.0341071, 0.0420655, 0.0579824, 0.0905807, 0.156098" \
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
            "0.140369, 0.149102, 0.166569, 0.197456, 0.260811", \
            "0.162338, 0.171065, 0.18852, 0.219423, 0.282788", \
            "0.206275, 0.214991, 0.232424, 0.263356, 0.326741", \
            "0.279215, 0.285284, 0.297423, 0.328393, 0.39144", \
            "0.38837, 0.392033, 0.399359, 0.420826, 0.482646" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0209502, 0.0285141, 0.043642, 0.0785759, 0.164071", \
            "0.0209986, 0.0285623, 0.0436896, 0.0785891, 0.16407", \
            "0.0210954, 0.0286585, 0.0437848, 0.0786154, 0.164068", \
            "0.0212317, 0.0288789, 0.0441734, 0.0784345, 0.163328", \
            "0.0238103, 0.0310729, 0.0455983, 0.0780787, 0.163949" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0106725, 0.0106694, 0.0106633, 0.0107467, 0.0108595", \
            "0.010679, 0.0106762, 0.0106704, 0.0107541, 0.0108671", \
            "0.0106919, 0.0106896, 0.0106848, 0.0107689, 0.0108822", \
            "0.0107993, 0.0107987, 0.0107974, 0.0108827, 0.0109948", \
            "0.0110186, 0.0110158, 0.0110102, 0.0110991, 0.0112044" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0104529, 0.0103954, 0.0102804, 0.0104024, 0.0105494", \
            "0.0104558, 0.0103973, 0.0102803, 0.0104006, 0.0105468", \
            "0.0104614, 0.010401, 0.0102802, 0.0103972, 0.0105416", \
            "0.0105279, 0.0104523, 0.0103011, 0.0103892, 0.0105273", \
            "0.0108111, 0.0106957, 0.010465, 0.0105011, 0.0106051" \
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
            "0.198055, 0.207034, 0.224993, 0.257671, 0.324234", \
            "0.220931, 0.22991, 0.247868, 0.280555, 0.34712", \
            "0.266683, 0.275661, 0.293618, 0.326323, 0.392891", \
            "0.344413, 0.353403, 0.371382, 0.404133, 0.470723", \
            "0.458982, 0.468017, 0.486088, 0.51893, 0.585534" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0243259, 0.0319328, 0.0471466, 0.0842066, 0.169404", \
            "0.0243114, 0.0319209, 0.0471398, 0.0842183, 0.169375", \
            "0.0242825, 0.031897, 0.047126, 0.0842417, 0.169317", \
            "0.0242975, 0.0319277, 0.0471882, 0.0842795, 0.169376", \
            "0.024559, 0.0321744, 0.0474052, 0.0844789, 0.169371" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.162561, 0.173015, 0.193923, 0.229965, 0.296747", \
            "0.186136, 0.196597, 0.217518, 0.253577, 0.320368", \
            "0.233284, 0.243759, 0.264709, 0.300802, 0.367611", \
            "0.311848, 0.322465, 0.3437, 0.379971, 0.446789", \
            "0.427596, 0.438757, 0.46108, 0.498176, 0.565319" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0291722, 0.0372999, 0.0535553, 0.0876238, 0.155132", \
            "0.0292294, 0.0373572, 0.0536129, 0.0876706, 0.15516", \
            "0.0293438, 0.0374718, 0.0537279, 0.0877644, 0.155218", \
            "0.0305889, 0.0386195, 0.0546805, 0.0883249, 0.15537", \
            "0.0346424, 0.0425073, 0.0582371, 0.0907569, 0.156177" \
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
            "0.141179, 0.149701, 0.166745, 0.19744, 0.260704", \
            "0.163146, 0.171662, 0.188693, 0.219404, 0.282676", \
            "0.207081, 0.215584, 0.23259, 0.263331, 0.32662", \
            "0.279861, 0.285769, 0.297586, 0.328364, 0.391315", \
            "0.389006, 0.39243, 0.399277, 0.4206, 0.482516" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0217144, 0.0292083, 0.0441961, 0.079115, 0.164667", \
            "0.0217651, 0.0292564, 0.0442389, 0.0791286, 0.164667", \
            "0.0218667, 0.0293527, 0.0443247, 0.0791559, 0.164666", \
            "0.0219273, 0.0295125, 0.0446828, 0.0789655, 0.163915", \
            "0.0244795, 0.0316692, 0.0460486, 0.0786076, 0.164534" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0106725, 0.0106694, 0.0106633, 0.0107467, 0.0108595", \
            "0.010679, 0.0106762, 0.0106704, 0.0107541, 0.0108671", \
            "0.0106919, 0.0106896, 0.0106848, 0.0107689, 0.0108822", \
            "0.0107993, 0.0107987, 0.0107974, 0.0108827, 0.0109948", \
            "0.0110186, 0.0110158, 0.0110102, 0.0110991, 0.0112044" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0104529, 0.0103954, 0.0102804, 0.0104024, 0.0105494", \
            "0.0104558, 0.0103973, 0.0102803, 0.0104006, 0.0105468", \
            "0.0104614, 0.010401, 0.0102802, 0.0103972, 0.0105416", \
            "0.0105279, 0.0104523, 0.0103011, 0.0103892, 0.0105273", \
            "0.0108111, 0.0106957, 0.010465, 0.0105011, 0.0106051" \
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
      value : 1.77629;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 498.862;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77612;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 486.184;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77624;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 469.583;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77634;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 622.582;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.7762;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 661.092;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 0.76932;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 750.966;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77604;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 749.623;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 0.769324;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 646.219;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77616;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 679.302;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 0.769316;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 732.755;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 1.77609;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 725.986;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 0.769345;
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
      capacitance : 0.00201466;
      rise_capacitance : 0.00201466;
      fall_capacitance : 0.00200929;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00512713, 0.00541158, 0.0097473");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00857595, 0.00883277, 0.0133311");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0718719, 0.110741, 0.169708");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0344985, 0.0533672, 0.0940821");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0488729, -0.0837416, -0.142709");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0114995, -0.0223682, -0.0550831");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00291976;
      rise_capacitance : 0.00291976;
      fall_capacitance : 0.00291075;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0209362, 0.0205884, 0.0225468, 0.0287579");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0235173, 0.0234967, 0.0256168, 0.0320322");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.187825");
        }
        fall_constraint (scalar) {
          values ("0.130328");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00747926;
      rise_capacitance : 0.00747926;
      fall_capacitance : 0.00744418;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.000806865, 0.000723435, 0.00337831");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0114983, 0.0114913, 0.014511");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0804965, 0.111365, 0.194886");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0766634, -0.107532, -0.191053");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.159036");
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
            "0.390235, 0.416922, 0.470296, 0.60113, 0.908838", \
            "0.410974, 0.437661, 0.491036, 0.62187, 0.929578", \
            "0.452453, 0.47914, 0.532514, 0.663349, 0.971058", \
            "0.515099, 0.541783, 0.595152, 0.725986, 1.03368", \
            "0.609338, 0.636023, 0.689391, 0.820221, 1.12788" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0399825, 0.0746019, 0.143841, 0.325673, 0.750124", \
            "0.0399825, 0.0746016, 0.14384, 0.325668, 0.750099", \
            "0.0399825, 0.0746011, 0.143838, 0.325659, 0.75005", \
            "0.040028, 0.0746279, 0.143828, 0.32564, 0.750041", \
            "0.0400058, 0.0746198, 0.143848, 0.325329, 0.750101" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.822504, 0.846707, 0.895114, 0.971642, 1.09187", \
            "0.84339, 0.867602, 0.916024, 0.992507, 1.11272", \
            "0.885164, 0.90939, 0.957843, 1.03424, 1.15444", \
            "0.946557, 0.97076, 1.01917, 1.09569, 1.21592", \
            "1.03377, 1.058, 1.10645, 1.18281, 1.30313" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.103211, 0.118691, 0.149651, 0.195251, 0.271506", \
            "0.103228, 0.118684, 0.149597, 0.195326, 0.271541", \
            "0.103263, 0.118671, 0.149488, 0.195477, 0.271611", \
            "0.103209, 0.118689, 0.149651, 0.195249, 0.271507", \
            "0.103223, 0.118588, 0.149317, 0.195267, 0.271436" \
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
            "0.604976, 0.6292, 0.677647, 0.754169, 0.874426", \
            "0.631925, 0.656139, 0.704569, 0.781093, 0.901333", \
            "0.685823, 0.710019, 0.758411, 0.834941, 0.955146", \
            "0.799914, 0.824141, 0.872595, 0.949137, 1.06926", \
            "0.935286, 0.959538, 1.00804, 1.08448, 1.20469" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.103302, 0.118749, 0.149642, 0.195239, 0.271471", \
            "0.103238, 0.118708, 0.149649, 0.195276, 0.271509", \
            "0.103112, 0.118628, 0.149662, 0.195352, 0.271585", \
            "0.103207, 0.118604, 0.149399, 0.19526, 0.271637", \
            "0.103204, 0.118579, 0.149329, 0.195288, 0.271348" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.196544, 0.195339, 0.192928, 0.190753, 0.188123", \
            "0.196538, 0.195328, 0.19291, 0.190744, 0.188107", \
            "0.196524, 0.195307, 0.192873, 0.190725, 0.188076", \
            "0.196583, 0.195368, 0.192937, 0.190783, 0.188123", \
            "0.196903, 0.195693, 0.193274, 0.191071, 0.188396" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.405197, 0.398132, 0.384003, 0.364302, 0.339389", \
            "0.405258, 0.398193, 0.384064, 0.364364, 0.33945", \
            "0.40538, 0.398315, 0.384184, 0.364489, 0.339571", \
            "0.405567, 0.398503, 0.384374, 0.364673, 0.33976", \
            "0.405799, 0.398733, 0.3846, 0.364895, 0.339952" \
          );
        }
      }
    }
  }
}
