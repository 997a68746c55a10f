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
      capacitance : 0.00201249;
      rise_capacitance : 0.00201249;
      fall_capacitance : 0.00200997;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00818567, 0.00800536, 0.00820745");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.009994, 0.00983703, 0.0100261");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.217638, 0.269148, 0.446616");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.210293, 0.20559, 0.296227");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.217638, -0.265878, -0.440637");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.210293, -0.20559, -0.298227");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00201556;
      rise_capacitance : 0.00201556;
      fall_capacitance : 0.00201303;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00818567, 0.00800536, 0.00820745");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.009994, 0.00983703, 0.0100261");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.218122, 0.269662, 0.44838");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.202084, 0.197997, 0.287047");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.219231, -0.268083, -0.446801");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.202084, -0.197997, -0.287047");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00323577;
      rise_capacitance : 0.00323385;
      fall_capacitance : 0.00323577;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0133654, 0.0117196, 0.0117086, 0.0122557");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0164339, 0.0161577, 0.0161783, 0.0166927");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.252871");
        }
        fall_constraint (scalar) {
          values ("0.327591");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0157597;
      rise_capacitance : 0.0157597;
      fall_capacitance : 0.0157591;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00791938, 0.00742832, 0.00703648");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0253713, 0.0248126, 0.0244723");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.25682, 0.299657, 0.479338");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.252989, -0.293826, -0.469507");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.256702");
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
            "0.31326, 0.329048, 0.360624, 0.424164, 0.564608", \
            "0.340826, 0.356617, 0.3882, 0.451738, 0.59218", \
            "0.395956, 0.411755, 0.443353, 0.506885, 0.647323", \
            "0.518445, 0.534243, 0.56584, 0.629361, 0.769776", \
            "0.709253, 0.725057, 0.756664, 0.82018, 0.960586" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0409232, 0.0559824, 0.0861009, 0.16645, 0.359578", \
            "0.0409274, 0.0559916, 0.0861199, 0.166466, 0.3596", \
            "0.0409359, 0.0560099, 0.0861578, 0.166497, 0.359644", \
            "0.0408563, 0.0559567, 0.0861573, 0.166443, 0.359741", \
            "0.0408584, 0.0559483, 0.086128, 0.166431, 0.358972" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.281397, 0.299562, 0.335892, 0.399344, 0.522177", \
            "0.308922, 0.327086, 0.363414, 0.426867, 0.549701", \
            "0.363972, 0.382134, 0.418459, 0.481914, 0.604749", \
            "0.486158, 0.504295, 0.540568, 0.60399, 0.726839", \
            "0.679831, 0.698225, 0.735013, 0.798755, 0.921789" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0507031, 0.0646618, 0.0925792, 0.154856, 0.289171", \
            "0.0506975, 0.0646566, 0.092575, 0.15486, 0.289199", \
            "0.0506863, 0.0646464, 0.0925665, 0.154867, 0.289254", \
            "0.0507807, 0.0647242, 0.0926113, 0.154856, 0.289209", \
            "0.0529552, 0.0666913, 0.0941637, 0.155765, 0.289323" \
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
            "0.323449, 0.33715, 0.36455, 0.416699, 0.528181", \
            "0.350748, 0.36445, 0.391854, 0.443998, 0.555455", \
            "0.405346, 0.41905, 0.44646, 0.498596, 0.610002", \
            "0.535105, 0.548802, 0.576197, 0.628331, 0.739661", \
            "0.776559, 0.790823, 0.819351, 0.872548, 0.984581" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0359292, 0.047356, 0.0702097, 0.128844, 0.267096", \
            "0.0359317, 0.0473568, 0.0702071, 0.128829, 0.267033", \
            "0.0359365, 0.0473583, 0.070202, 0.128799, 0.266908", \
            "0.035626, 0.0470808, 0.0699905, 0.128691, 0.266748", \
            "0.0379387, 0.0495354, 0.0727288, 0.131088, 0.26808" \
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
            "0.00625081, 0.00629611, 0.00638673, 0.00647497, 0.00656621", \
            "0.00636084, 0.00640606, 0.00649651, 0.00658498, 0.00667618", \
            "0.00658092, 0.00662597, 0.00671608, 0.00680501, 0.0068961", \
            "0.00663002, 0.00667562, 0.00676683, 0.00685629, 0.00694451", \
            "0.00670433, 0.00674994, 0.00684114, 0.00693372, 0.00701303" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00622776, 0.00627054, 0.0063561, 0.00647245, 0.00656536", \
            "0.00632889, 0.00637154, 0.00645684, 0.00657324, 0.00666601", \
            "0.00653115, 0.00657353, 0.00665831, 0.00677483, 0.0068673", \
            "0.00650628, 0.00654635, 0.00662649, 0.00673961, 0.00683519", \
            "0.00648197, 0.00651558, 0.0065828, 0.00668702, 0.00678399" \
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
            "0.313258, 0.329047, 0.360625, 0.424167, 0.564613", \
            "0.340823, 0.356616, 0.388201, 0.451741, 0.592184", \
            "0.395954, 0.411754, 0.443354, 0.506889, 0.647327", \
            "0.518442, 0.534241, 0.565841, 0.629364, 0.76978", \
            "0.709249, 0.725054, 0.756664, 0.820181, 0.960589" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0409258, 0.0559858, 0.0861058, 0.166454, 0.35958", \
            "0.0409301, 0.055995, 0.0861248, 0.16647, 0.359602", \
            "0.0409387, 0.0560133, 0.0861626, 0.166501, 0.359646", \
            "0.0408587, 0.0559598, 0.0861619, 0.166447, 0.359743", \
            "0.0408601, 0.0559508, 0.0861323, 0.166434, 0.358973" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.281413, 0.299577, 0.335907, 0.399359, 0.522195", \
            "0.308936, 0.3271, 0.363428, 0.426881, 0.549718", \
            "0.363983, 0.382146, 0.41847, 0.481925, 0.604763", \
            "0.486163, 0.504299, 0.540572, 0.603995, 0.726846", \
            "0.679831, 0.698225, 0.735013, 0.798756, 0.921793" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0507002, 0.0646592, 0.0925773, 0.154857, 0.289174", \
            "0.0506945, 0.064654, 0.0925731, 0.154861, 0.289202", \
            "0.0506831, 0.0646436, 0.0925646, 0.154868, 0.289258", \
            "0.0507783, 0.0647223, 0.0926103, 0.154858, 0.289213", \
            "0.052953, 0.0666897, 0.0941632, 0.155768, 0.289328" \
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
            "0.325066, 0.338773, 0.366189, 0.418326, 0.529804", \
            "0.352283, 0.365991, 0.393408, 0.445544, 0.556996", \
            "0.406717, 0.420427, 0.447846, 0.499979, 0.611382", \
            "0.536503, 0.550203, 0.577603, 0.62973, 0.741059", \
            "0.778215, 0.792478, 0.821004, 0.874187, 0.986216" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0359971, 0.047404, 0.0702178, 0.128813, 0.267101", \
            "0.035995, 0.0474055, 0.0702263, 0.128796, 0.267043", \
            "0.0359909, 0.0474084, 0.0702435, 0.128762, 0.266927", \
            "0.0356654, 0.0471229, 0.0700381, 0.128659, 0.266796", \
            "0.0378716, 0.0494712, 0.0726704, 0.131055, 0.268079" \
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
            "0.00625081, 0.00629611, 0.00638673, 0.00647497, 0.00656621", \
            "0.00636084, 0.00640606, 0.00649651, 0.00658498, 0.00667618", \
            "0.00658092, 0.00662597, 0.00671608, 0.00680501, 0.0068961", \
            "0.00663002, 0.00667562, 0.00676683, 0.00685629, 0.00694451", \
            "0.00670433, 0.00674994, 0.00684114, 0.00693372, 0.00701303" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00622776, 0.00627054, 0.0063561, 0.00647245, 0.00656536", \
            "0.00632889, 0.00637154, 0.00645684, 0.00657324, 0.00666601", \
            "0.00653115, 0.00657353, 0.00665831, 0.00677483, 0.0068673", \
            "0.00650628, 0.00654635, 0.00662649, 0.00673961, 0.00683519", \
            "0.00648197, 0.00651558, 0.0065828, 0.00668702, 0.00678399" \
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
            "0.455162, 0.470723, 0.501846, 0.562508, 0.710068", \
            "0.482681, 0.498241, 0.529361, 0.590025, 0.73758", \
            "0.537719, 0.553277, 0.584391, 0.645061, 0.792606", \
            "0.659615, 0.675175, 0.706295, 0.766962, 0.914515", \
            "0.854436, 0.869931, 0.900921, 0.961472, 1.1089" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0460909, 0.0620342, 0.0939208, 0.177434, 0.388829", \
            "0.0460875, 0.0620425, 0.0939525, 0.177428, 0.388834", \
            "0.0460809, 0.0620593, 0.094016, 0.177416, 0.388844", \
            "0.0461189, 0.0620924, 0.0940395, 0.177416, 0.388837", \
            "0.0462541, 0.0621907, 0.0940641, 0.177483, 0.388816" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.458801, 0.475198, 0.507992, 0.568219, 0.69837", \
            "0.486379, 0.502778, 0.535577, 0.595801, 0.725951", \
            "0.541535, 0.557939, 0.590746, 0.650965, 0.781114", \
            "0.66411, 0.680518, 0.713334, 0.773539, 0.903735", \
            "0.855128, 0.871537, 0.904353, 0.96455, 1.09471" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0441787, 0.0580272, 0.0857243, 0.151535, 0.316978", \
            "0.0441829, 0.0580326, 0.0857322, 0.151534, 0.316979", \
            "0.0441912, 0.0580435, 0.085748, 0.151533, 0.316981", \
            "0.0441848, 0.0580417, 0.0857556, 0.151573, 0.316819", \
            "0.0441825, 0.058032, 0.085731, 0.151314, 0.316687" \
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
            "0.458447, 0.474532, 0.506701, 0.571399, 0.721761", \
            "0.485743, 0.501821, 0.533978, 0.598665, 0.749023", \
            "0.540333, 0.5564, 0.588534, 0.653197, 0.803546", \
            "0.669884, 0.685955, 0.718096, 0.782756, 0.933111", \
            "0.914003, 0.929767, 0.961295, 1.02532, 1.17538" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0407859, 0.057109, 0.0897551, 0.175669, 0.388572", \
            "0.0407758, 0.0570954, 0.0897345, 0.175654, 0.388565", \
            "0.0407557, 0.0570682, 0.0896931, 0.175625, 0.38855", \
            "0.0407628, 0.0570279, 0.0895581, 0.175597, 0.388549", \
            "0.04097, 0.0571198, 0.0894195, 0.175365, 0.38842" \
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
            "0.00622776, 0.00627054, 0.0063561, 0.00647245, 0.00656536", \
            "0.00632889, 0.00637154, 0.00645684, 0.00657324, 0.00666601", \
            "0.00653115, 0.00657353, 0.00665831, 0.00677483, 0.0068673", \
            "0.00650628, 0.00654635, 0.00662649, 0.00673961, 0.00683519", \
            "0.00648197, 0.00651558, 0.0065828, 0.00668702, 0.00678399" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00625081, 0.00629611, 0.00638673, 0.00647497, 0.00656621", \
            "0.00636084, 0.00640606, 0.00649651, 0.00658498, 0.00667618", \
            "0.00658092, 0.00662597, 0.00671608, 0.00680501, 0.0068961", \
            "0.00663002, 0.00667562, 0.00676683, 0.00685629, 0.00694451", \
            "0.00670433, 0.00674994, 0.00684114, 0.00693372, 0.00701303" \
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
            "0.455174, 0.470736, 0.501859, 0.562522, 0.710082", \
            "0.482692, 0.498252, 0.529373, 0.590038, 0.737594", \
            "0.537727, 0.553285, 0.5844, 0.64507, 0.792617", \
            "0.659618, 0.675178, 0.706299, 0.766966, 0.91452", \
            "0.854435, 0.86993, 0.90092, 0.961472, 1.1089" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0460919, 0.0620354, 0.0939223, 0.177435, 0.38883", \
            "0.0460885, 0.0620435, 0.0939537, 0.177428, 0.388834", \
            "0.0460815, 0.0620598, 0.0940164, 0.177416, 0.388844", \
            "0.0461198, 0.0620932, 0.0940401, 0.177417, 0.388837", \
            "0.046255, 0.0621916, 0.0940647, 0.177483, 0.388816" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.458806, 0.475203, 0.507997, 0.568223, 0.698374", \
            "0.486384, 0.502783, 0.535582, 0.595806, 0.725956", \
            "0.54154, 0.557944, 0.590751, 0.65097, 0.781119", \
            "0.664114, 0.680522, 0.713338, 0.773543, 0.90374", \
            "0.855132, 0.87154, 0.904356, 0.964553, 1.09471" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0441794, 0.058028, 0.085725, 0.151535, 0.316978", \
            "0.0441836, 0.0580334, 0.0857328, 0.151535, 0.316979", \
            "0.044192, 0.0580441, 0.0857485, 0.151534, 0.316981", \
            "0.0441856, 0.0580425, 0.0857563, 0.151573, 0.316819", \
            "0.0441833, 0.0580328, 0.0857316, 0.151315, 0.316687" \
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
            "0.460084, 0.476165, 0.508327, 0.573039, 0.723392", \
            "0.487296, 0.503371, 0.535522, 0.600221, 0.750573", \
            "0.541718, 0.557783, 0.589912, 0.654587, 0.804933", \
            "0.671289, 0.687361, 0.719504, 0.784169, 0.934525", \
            "0.91562, 0.931386, 0.962919, 1.02696, 1.17703" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0408153, 0.0571196, 0.0897284, 0.175699, 0.388545", \
            "0.0407984, 0.0571027, 0.0897115, 0.175679, 0.388541", \
            "0.0407646, 0.0570689, 0.0896776, 0.175638, 0.388533", \
            "0.0407356, 0.0570182, 0.0895834, 0.175624, 0.388548", \
            "0.0409501, 0.0571318, 0.0894953, 0.175352, 0.388395" \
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
            "0.00622776, 0.00627054, 0.0063561, 0.00647245, 0.00656536", \
            "0.00632889, 0.00637154, 0.00645684, 0.00657324, 0.00666601", \
            "0.00653115, 0.00657353, 0.00665831, 0.00677483, 0.0068673", \
            "0.00650628, 0.00654635, 0.00662649, 0.00673961, 0.00683519", \
            "0.00648197, 0.00651558, 0.0065828, 0.00668702, 0.00678399" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00625081, 0.00629611, 0.00638673, 0.00647497, 0.00656621", \
            "0.00636084, 0.00640606, 0.00649651, 0.00658498, 0.00667618", \
            "0.00658092, 0.00662597, 0.00671608, 0.00680501, 0.0068961", \
            "0.00663002, 0.00667562, 0.00676683, 0.00685629, 0.00694451", \
            "0.00670433, 0.00674994, 0.00684114, 0.00693372, 0.00701303" \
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
