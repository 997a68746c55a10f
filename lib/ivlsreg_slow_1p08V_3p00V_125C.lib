/* written by char/liberty.tcl from the characteriser's results; rebuilt by make */
library (ivlsreg_slow_1p08V_3p00V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  operating_conditions (ivlsreg_slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ivlsreg_slow_1p08V_3p00V_125C;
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
      value : 108.492;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 144.736;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 424.525;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 86.7357;
    }
    cell_leakage_power : 382.244;
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      capacitance : 0.0074127;
      rise_capacitance : 0.0074127;
      fall_capacitance : 0.00740569;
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
            "0.522059, 0.579362, 0.666137, 0.836658, 1.18848", \
            "0.554564, 0.611877, 0.698539, 0.869133, 1.22097", \
            "0.620125, 0.6775, 0.764136, 0.934721, 1.28656", \
            "0.788812, 0.846154, 0.93278, 1.10334, 1.45511", \
            "1.19955, 1.25685, 1.34344, 1.51348, 1.86421" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.104933, 0.15479, 0.237978, 0.425742, 0.898906", \
            "0.104897, 0.15473, 0.237931, 0.425713, 0.898411", \
            "0.10483, 0.154573, 0.237912, 0.425525, 0.898418", \
            "0.104549, 0.154535, 0.237783, 0.425587, 0.898337", \
            "0.104451, 0.154246, 0.237717, 0.425723, 0.898972" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "2.51272, 2.59626, 2.71765, 2.93289, 3.28881", \
            "2.52746, 2.61111, 2.73242, 2.94778, 3.30408", \
            "2.56378, 2.64724, 2.7683, 2.98416, 3.33976", \
            "2.63738, 2.72091, 2.84188, 3.05747, 3.41362", \
            "2.72724, 2.8107, 2.93147, 3.1472, 3.50313" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.27784, 0.345456, 0.436383, 0.591547, 0.850886", \
            "0.277406, 0.345446, 0.436762, 0.591495, 0.851711", \
            "0.277707, 0.345849, 0.437293, 0.591635, 0.850778", \
            "0.277691, 0.34553, 0.437099, 0.591549, 0.849787", \
            "0.277844, 0.345175, 0.437482, 0.591684, 0.850369" \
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
            "0.00073113, 0.000730891, 0.000731235, 0.000731148, 0.000731072", \
            "0.000573983, 0.000573864, 0.000573972, 0.000574201, 0.000573983", \
            "0.000521986, 0.000521954, 0.000521977, 0.000522062, 0.000521913", \
            "0.000685891, 0.000686049, 0.000685902, 0.000686035, 0.000685686", \
            "0.00139487, 0.00139476, 0.00139483, 0.00139454, 0.00139424" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00855012, 0.00854961, 0.00854963, 0.00855195, 0.00855079", \
            "0.00839887, 0.00839779, 0.0083969, 0.00839679, 0.00839697", \
            "0.00839002, 0.00838985, 0.00838913, 0.00838928, 0.00838882", \
            "0.00859041, 0.00859055, 0.00859052, 0.00859084, 0.00859062", \
            "0.00932433, 0.00932415, 0.00932454, 0.00932437, 0.00932534" \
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
            "0.138875, 0.134611, 0.130346, 0.125296, 0.122296", \
            "0.138779, 0.134522, 0.130229, 0.125209, 0.122197", \
            "0.138672, 0.134398, 0.13013, 0.125123, 0.122109", \
            "0.139165, 0.134902, 0.130637, 0.125631, 0.122594", \
            "0.144006, 0.139741, 0.13548, 0.130271, 0.126769" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.26221, 0.255155, 0.244561, 0.227117, 0.205685", \
            "0.261474, 0.254394, 0.243815, 0.226367, 0.204947", \
            "0.260476, 0.253395, 0.242815, 0.225367, 0.20393", \
            "0.259398, 0.252329, 0.241732, 0.224284, 0.20286", \
            "0.257099, 0.250023, 0.23944, 0.22199, 0.200564" \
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
      value : 3048.59;
    }
    leakage_power () {
      when : "D0&D1&!CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 3119.85;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 3100.87;
    }
    leakage_power () {
      when : "D0&D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 3172.13;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 3185.42;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 4084.09;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 5216.06;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 5068.29;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 3236.8;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 4740.04;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 4071.04;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 5122.84;
    }
    cell_leakage_power : 3930.5;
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
      capacitance : 0.00228688;
      rise_capacitance : 0.00228605;
      fall_capacitance : 0.00228688;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00801845, 0.00781207, 0.00799124");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0103425, 0.0101507, 0.0103193");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.226873, 0.273947, 0.455063");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.214733, 0.214431, 0.315599");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.219244, -0.260763, -0.429879");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.214733, -0.210431, -0.309171");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00228991;
      rise_capacitance : 0.00228908;
      fall_capacitance : 0.00228991;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00801845, 0.00781207, 0.00799124");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0103425, 0.0101507, 0.0103193");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.226884, 0.276135, 0.459245");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.210846, 0.210696, 0.312298");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.219254, -0.256505, -0.425615");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.210846, -0.204696, -0.300555");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00316824;
      rise_capacitance : 0.00316824;
      fall_capacitance : 0.00316775;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0134563, 0.0118192, 0.0118129, 0.0123607");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0165564, 0.0162947, 0.0163195, 0.0168355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.251778");
        }
        fall_constraint (scalar) {
          values ("0.327507");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0151702;
      rise_capacitance : 0.0151702;
      fall_capacitance : 0.015165;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00784882, 0.00736138, 0.00705952");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0249657, 0.0244288, 0.0241453");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.259795, 0.302626, 0.486728");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.252166, -0.282996, -0.449098");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.255592");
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
            "0.313348, 0.329067, 0.360506, 0.423933, 0.564297", \
            "0.34093, 0.356651, 0.388094, 0.451519, 0.591883", \
            "0.396094, 0.41182, 0.44327, 0.506693, 0.647055", \
            "0.518439, 0.534164, 0.565615, 0.629023, 0.769384", \
            "0.709017, 0.72474, 0.756188, 0.819616, 0.959915" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0408025, 0.0558393, 0.0859127, 0.166324, 0.35958", \
            "0.0408169, 0.0558525, 0.0859238, 0.166328, 0.359587", \
            "0.0408457, 0.055879, 0.0859458, 0.166336, 0.3596", \
            "0.0408195, 0.0558493, 0.0859087, 0.166325, 0.359644", \
            "0.0407923, 0.0558345, 0.0859189, 0.166325, 0.359678" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.278651, 0.296616, 0.332545, 0.395537, 0.517983", \
            "0.306183, 0.324145, 0.360069, 0.423062, 0.545509", \
            "0.361248, 0.379204, 0.415118, 0.478113, 0.600562", \
            "0.483275, 0.501211, 0.537083, 0.600032, 0.722492", \
            "0.676627, 0.694814, 0.731188, 0.794476, 0.917111" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0500718, 0.0639504, 0.0917075, 0.154034, 0.288642", \
            "0.0500764, 0.0639575, 0.0917198, 0.154001, 0.288625", \
            "0.0500855, 0.0639718, 0.0917444, 0.153934, 0.288591", \
            "0.050153, 0.0640207, 0.0917562, 0.154046, 0.288652", \
            "0.0523974, 0.0660585, 0.0933806, 0.155022, 0.288677" \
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
            "0.320026, 0.333626, 0.360826, 0.412786, 0.524164", \
            "0.347329, 0.36093, 0.388132, 0.440089, 0.551431", \
            "0.401934, 0.415537, 0.442743, 0.494695, 0.605965", \
            "0.531843, 0.545431, 0.572606, 0.624564, 0.735792", \
            "0.771981, 0.786149, 0.814486, 0.867475, 0.979336" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0355326, 0.0469744, 0.069858, 0.128534, 0.266581", \
            "0.0355347, 0.0469747, 0.0698546, 0.128513, 0.266649", \
            "0.0355391, 0.0469753, 0.0698476, 0.128469, 0.266786", \
            "0.0352636, 0.046729, 0.0696598, 0.128421, 0.266509", \
            "0.0376044, 0.0491912, 0.072365, 0.130708, 0.267843" \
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
            "0.00629528, 0.00633963, 0.00642832, 0.00651706, 0.00660874", \
            "0.00640551, 0.00644986, 0.00653855, 0.0066274, 0.00671885", \
            "0.00662596, 0.00667031, 0.006759, 0.00684808, 0.00693906", \
            "0.0066755, 0.00672099, 0.00681196, 0.00689959, 0.00698891", \
            "0.00675195, 0.00679736, 0.00688818, 0.00698002, 0.00705866" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00615335, 0.00619706, 0.00628448, 0.00640087, 0.00649275", \
            "0.00625415, 0.00629769, 0.00638477, 0.00650135, 0.00659314", \
            "0.00645575, 0.00649894, 0.00658533, 0.00670232, 0.00679391", \
            "0.00643052, 0.00647127, 0.00655275, 0.0066664, 0.00676096", \
            "0.00640695, 0.00644133, 0.00651008, 0.00661426, 0.00671056" \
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
            "0.313344, 0.329065, 0.360506, 0.423935, 0.564301", \
            "0.340926, 0.356649, 0.388094, 0.451522, 0.591887", \
            "0.396091, 0.411817, 0.443271, 0.506696, 0.647059", \
            "0.518435, 0.534161, 0.565615, 0.629026, 0.769388", \
            "0.709012, 0.724737, 0.756187, 0.819618, 0.959917" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0408055, 0.0558429, 0.0859176, 0.166327, 0.359582", \
            "0.0408198, 0.0558561, 0.0859286, 0.166332, 0.359589", \
            "0.0408485, 0.0558825, 0.0859507, 0.16634, 0.359602", \
            "0.040822, 0.0558525, 0.0859134, 0.166329, 0.359645", \
            "0.0407945, 0.0558374, 0.0859232, 0.166329, 0.35968" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.278668, 0.296632, 0.332561, 0.395553, 0.518003", \
            "0.306199, 0.32416, 0.360084, 0.423077, 0.545527", \
            "0.36126, 0.379216, 0.415129, 0.478125, 0.600576", \
            "0.48328, 0.501216, 0.537087, 0.600038, 0.722501", \
            "0.676627, 0.694814, 0.731188, 0.794477, 0.917116" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0500683, 0.0639477, 0.0917066, 0.154036, 0.288646", \
            "0.050073, 0.0639549, 0.0917187, 0.154002, 0.288629", \
            "0.0500825, 0.0639693, 0.091743, 0.153934, 0.288595", \
            "0.0501505, 0.0640187, 0.0917551, 0.154048, 0.288657", \
            "0.0523953, 0.0660569, 0.0933801, 0.155025, 0.288682" \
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
            "0.321708, 0.335311, 0.362517, 0.414473, 0.52585", \
            "0.348929, 0.362534, 0.389743, 0.441696, 0.553036", \
            "0.403371, 0.416978, 0.444193, 0.496141, 0.607408", \
            "0.533315, 0.546906, 0.574087, 0.626038, 0.737266", \
            "0.773759, 0.787919, 0.816239, 0.869211, 0.981074" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0355892, 0.0470017, 0.0698267, 0.128505, 0.266682", \
            "0.0355906, 0.0470062, 0.0698374, 0.128483, 0.26672", \
            "0.0355934, 0.0470151, 0.0698586, 0.128439, 0.266798", \
            "0.0352799, 0.0467478, 0.0696834, 0.128399, 0.266577", \
            "0.0376206, 0.0491793, 0.0722967, 0.130691, 0.267791" \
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
            "0.00629528, 0.00633963, 0.00642832, 0.00651706, 0.00660874", \
            "0.00640551, 0.00644986, 0.00653855, 0.0066274, 0.00671885", \
            "0.00662596, 0.00667031, 0.006759, 0.00684808, 0.00693906", \
            "0.0066755, 0.00672099, 0.00681196, 0.00689959, 0.00698891", \
            "0.00675195, 0.00679736, 0.00688818, 0.00698002, 0.00705866" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00615335, 0.00619706, 0.00628448, 0.00640087, 0.00649275", \
            "0.00625415, 0.00629769, 0.00638477, 0.00650135, 0.00659314", \
            "0.00645575, 0.00649894, 0.00658533, 0.00670232, 0.00679391", \
            "0.00643052, 0.00647127, 0.00655275, 0.0066664, 0.00676096", \
            "0.00640695, 0.00644133, 0.00651008, 0.00661426, 0.00671056" \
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
            "0.452001, 0.467584, 0.49875, 0.559389, 0.706885", \
            "0.479521, 0.495103, 0.526267, 0.586904, 0.734405", \
            "0.534559, 0.55014, 0.581301, 0.641935, 0.789444", \
            "0.656308, 0.671888, 0.703047, 0.763683, 0.911173", \
            "0.850798, 0.866315, 0.89735, 0.957865, 1.10523" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0459272, 0.0619364, 0.0939549, 0.177409, 0.388841", \
            "0.0459313, 0.0619368, 0.0939479, 0.177429, 0.38883", \
            "0.0459395, 0.0619376, 0.093934, 0.177468, 0.388807", \
            "0.04596, 0.0619263, 0.0938588, 0.177404, 0.388842", \
            "0.0461018, 0.0620875, 0.0940589, 0.177477, 0.388792" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.458583, 0.474997, 0.507825, 0.568079, 0.698234", \
            "0.486182, 0.502595, 0.535422, 0.595673, 0.725829", \
            "0.541378, 0.557791, 0.590616, 0.650861, 0.781019", \
            "0.663801, 0.680222, 0.713063, 0.773299, 0.903482", \
            "0.854615, 0.87103, 0.903859, 0.964112, 1.09428" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0442231, 0.0580692, 0.0857614, 0.151576, 0.317009", \
            "0.0442237, 0.0580723, 0.0857693, 0.151588, 0.317008", \
            "0.0442251, 0.0580785, 0.0857853, 0.151612, 0.317007", \
            "0.0442251, 0.0580787, 0.0857858, 0.15158, 0.317002", \
            "0.0442265, 0.0580832, 0.0857967, 0.151557, 0.316914" \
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
            "0.454783, 0.4709, 0.503133, 0.567857, 0.718167", \
            "0.482081, 0.498191, 0.530412, 0.59512, 0.74543", \
            "0.536678, 0.552775, 0.584969, 0.649646, 0.799955", \
            "0.666373, 0.682466, 0.714652, 0.779322, 0.929655", \
            "0.909248, 0.925023, 0.956573, 1.02056, 1.17057" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0408034, 0.0571096, 0.089722, 0.175713, 0.388556", \
            "0.0407832, 0.0570904, 0.0897048, 0.175692, 0.388551", \
            "0.0407429, 0.057052, 0.0896704, 0.175649, 0.388541", \
            "0.0407471, 0.0570129, 0.0895446, 0.175621, 0.388553", \
            "0.0409502, 0.0571129, 0.0894383, 0.175354, 0.388396" \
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
            "0.00615335, 0.00619706, 0.00628448, 0.00640087, 0.00649275", \
            "0.00625415, 0.00629769, 0.00638477, 0.00650135, 0.00659314", \
            "0.00645575, 0.00649894, 0.00658533, 0.00670232, 0.00679391", \
            "0.00643052, 0.00647127, 0.00655275, 0.0066664, 0.00676096", \
            "0.00640695, 0.00644133, 0.00651008, 0.00661426, 0.00671056" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00629528, 0.00633963, 0.00642832, 0.00651706, 0.00660874", \
            "0.00640551, 0.00644986, 0.00653855, 0.0066274, 0.00671885", \
            "0.00662596, 0.00667031, 0.006759, 0.00684808, 0.00693906", \
            "0.0066755, 0.00672099, 0.00681196, 0.00689959, 0.00698891", \
            "0.00675195, 0.00679736, 0.00688818, 0.00698002, 0.00705866" \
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
            "0.452014, 0.467597, 0.498764, 0.559404, 0.706901", \
            "0.479532, 0.495114, 0.526279, 0.586918, 0.734419", \
            "0.534568, 0.550149, 0.58131, 0.641946, 0.789456", \
            "0.656311, 0.671891, 0.703051, 0.763687, 0.911178", \
            "0.850797, 0.866315, 0.89735, 0.957866, 1.10524" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.045929, 0.061938, 0.0939559, 0.17741, 0.388841", \
            "0.0459329, 0.0619382, 0.0939487, 0.17743, 0.38883", \
            "0.0459407, 0.0619386, 0.0939344, 0.177468, 0.388807", \
            "0.045961, 0.0619271, 0.0938592, 0.177404, 0.388842", \
            "0.0461028, 0.0620885, 0.0940597, 0.177478, 0.388792" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.458588, 0.475001, 0.507829, 0.568083, 0.698238", \
            "0.486186, 0.502599, 0.535426, 0.595677, 0.725833", \
            "0.541383, 0.557795, 0.59062, 0.650865, 0.781023", \
            "0.663805, 0.680226, 0.713066, 0.773303, 0.903486", \
            "0.854618, 0.871032, 0.903862, 0.964114, 1.09428" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0442239, 0.05807, 0.0857621, 0.151577, 0.317009", \
            "0.0442245, 0.058073, 0.08577, 0.151588, 0.317008", \
            "0.0442258, 0.0580792, 0.0857858, 0.151612, 0.317007", \
            "0.044226, 0.0580795, 0.0857866, 0.151581, 0.317002", \
            "0.0442272, 0.0580839, 0.0857974, 0.151557, 0.316914" \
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
            "0.456484, 0.472596, 0.504818, 0.569547, 0.719875", \
            "0.4837, 0.499806, 0.53202, 0.596729, 0.747051", \
            "0.53813, 0.554228, 0.586423, 0.651091, 0.801403", \
            "0.667858, 0.68395, 0.716135, 0.78081, 0.931148", \
            "0.910957, 0.926739, 0.958303, 1.02231, 1.1723" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0408283, 0.0571446, 0.0897772, 0.175707, 0.388586", \
            "0.0408103, 0.0571157, 0.0897265, 0.17568, 0.388563", \
            "0.0407743, 0.0570579, 0.0896251, 0.175627, 0.388517", \
            "0.0407596, 0.0570569, 0.0896515, 0.175648, 0.388564", \
            "0.0409554, 0.0571195, 0.0894475, 0.175371, 0.388396" \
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
            "0.00615335, 0.00619706, 0.00628448, 0.00640087, 0.00649275", \
            "0.00625415, 0.00629769, 0.00638477, 0.00650135, 0.00659314", \
            "0.00645575, 0.00649894, 0.00658533, 0.00670232, 0.00679391", \
            "0.00643052, 0.00647127, 0.00655275, 0.0066664, 0.00676096", \
            "0.00640695, 0.00644133, 0.00651008, 0.00661426, 0.00671056" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00629528, 0.00633963, 0.00642832, 0.00651706, 0.00660874", \
            "0.00640551, 0.00644986, 0.00653855, 0.0066274, 0.00671885", \
            "0.00662596, 0.00667031, 0.006759, 0.00684808, 0.00693906", \
            "0.0066755, 0.00672099, 0.00681196, 0.00689959, 0.00698891", \
            "0.00675195, 0.00679736, 0.00688818, 0.00698002, 0.00705866" \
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
      value : 944.352;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 980.002;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 869.898;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 905.548;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 1036.47;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 1339.8;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 139.995;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 1664.1;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.374;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 1606.67;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 139.995;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 999.702;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 1506.02;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 139.995;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 1497.8;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 1643.38;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 139.995;
    }
    cell_leakage_power : 1383.06;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00190552;
      rise_capacitance : 0.00190552;
      fall_capacitance : 0.00190341;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00359809, 0.00351385, 0.00380882");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0057872, 0.00565579, 0.00591713");
        }
      }
      internal_power () {
        related_pg_pin : VDDH;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("4.84885e-05, 4.80248e-05, 4.78117e-05");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("-4.90541e-05, -4.86044e-05, -4.85517e-05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.190135, 0.226739, 0.37369");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0909344, 0.106622, 0.187943");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.132268, -0.164872, -0.291823");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0325227, -0.0402099, -0.100171");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00278668;
      rise_capacitance : 0.00278668;
      fall_capacitance : 0.00277667;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0142772, 0.0137384, 0.0136078, 0.0140333");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0155752, 0.0151626, 0.0150266, 0.0154169");
        }
      }
      internal_power () {
        related_pg_pin : VDDH;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("-0.000138891, -0.00013884, -0.000138565, -0.000138463");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.000137445, 0.000139288, 0.000138984, 0.0001389");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.438138");
        }
        fall_constraint (scalar) {
          values ("0.275559");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00718485;
      rise_capacitance : 0.00718485;
      fall_capacitance : 0.00716911;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00114936, 0.00101003, 0.00104457");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00722886, 0.00705371, 0.007111");
        }
      }
      internal_power () {
        related_pg_pin : VDDH;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("-0.000377984, -0.000381553, -0.000381334");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.000373763, 0.000379731, 0.000380774");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.210802, 0.242177, 0.395584");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.208047, -0.239421, -0.393911");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.29876");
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
            "1.23659, 1.30386, 1.43841, 1.73257, 2.42006", \
            "1.26403, 1.33131, 1.46586, 1.76002, 2.4475", \
            "1.3189, 1.38619, 1.52076, 1.81493, 2.50239", \
            "1.43353, 1.5008, 1.63534, 1.92951, 2.617", \
            "1.62272, 1.69, 1.82455, 2.11873, 2.80623" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.121022, 0.200895, 0.360643, 0.771518, 1.75833", \
            "0.121021, 0.200863, 0.360546, 0.771468, 1.75817", \
            "0.12102, 0.200797, 0.360351, 0.77137, 1.75785", \
            "0.12102, 0.200894, 0.360642, 0.771518, 1.75829", \
            "0.12098, 0.200832, 0.360536, 0.77149, 1.75772" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "2.27231, 2.32938, 2.44351, 2.61695, 2.87919", \
            "2.29962, 2.35669, 2.47082, 2.64424, 2.9065", \
            "2.35423, 2.4113, 2.52544, 2.69881, 2.96112", \
            "2.47098, 2.52802, 2.6421, 2.81536, 3.0777", \
            "2.65832, 2.71547, 2.82975, 3.00269, 3.26545" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.241026, 0.274808, 0.34237, 0.438128, 0.59419", \
            "0.241027, 0.274806, 0.342366, 0.438093, 0.594196", \
            "0.241027, 0.274804, 0.342356, 0.438024, 0.594208", \
            "0.240959, 0.274772, 0.342397, 0.438215, 0.594017", \
            "0.240858, 0.274687, 0.342345, 0.438394, 0.594154" \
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
            "1.85054, 1.90778, 2.02227, 2.19534, 2.45787", \
            "1.87844, 1.93567, 2.05014, 2.22316, 2.48576", \
            "1.93423, 1.99145, 2.10589, 2.27879, 2.54154", \
            "2.08035, 2.13757, 2.252, 2.42497, 2.68761", \
            "2.3758, 2.43292, 2.54716, 2.72004, 2.98285" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.241, 0.274714, 0.342142, 0.43798, 0.594311", \
            "0.240998, 0.274734, 0.342205, 0.438102, 0.594311", \
            "0.240994, 0.274773, 0.342332, 0.438346, 0.594311", \
            "0.241013, 0.274774, 0.342298, 0.437779, 0.594309", \
            "0.24104, 0.274833, 0.342418, 0.438292, 0.594267" \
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
            "0.0166097, 0.0166102, 0.0166114, 0.0166116, 0.016611", \
            "0.0166105, 0.016611, 0.0166121, 0.0166117, 0.0166117", \
            "0.0166121, 0.0166126, 0.0166135, 0.0166119, 0.0166131", \
            "0.0165629, 0.0165636, 0.0165649, 0.0165629, 0.0165621", \
            "0.0164929, 0.0164938, 0.0164955, 0.0164952, 0.0164951" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0141896, 0.0141898, 0.0141902, 0.0141906, 0.0141911", \
            "0.0142023, 0.0142026, 0.014203, 0.0142034, 0.0142039", \
            "0.0142279, 0.0142281, 0.0142286, 0.014229, 0.0142294", \
            "0.0142905, 0.0142907, 0.0142912, 0.0142916, 0.014292", \
            "0.0144063, 0.0144065, 0.014407, 0.0144074, 0.0144077" \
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
            "0.134958, 0.133658, 0.131058, 0.128647, 0.121355", \
            "0.134958, 0.133659, 0.131061, 0.128647, 0.121477", \
            "0.13496, 0.133662, 0.131066, 0.128646, 0.121722", \
            "0.134958, 0.133664, 0.131075, 0.128646, 0.122356", \
            "0.134968, 0.133666, 0.131063, 0.128651, 0.123681" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.233214, 0.228805, 0.219987, 0.208446, 0.194907", \
            "0.233257, 0.228848, 0.22003, 0.20849, 0.194951", \
            "0.233344, 0.228935, 0.220116, 0.208578, 0.19504", \
            "0.233557, 0.22915, 0.220335, 0.208795, 0.195266", \
            "0.233962, 0.229551, 0.220728, 0.209193, 0.195676" \
          );
        }
      }
    }
  }
}
