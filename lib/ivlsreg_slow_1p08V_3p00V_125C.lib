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
      value : 2637.69;
    }
    leakage_power () {
      when : "D0&D1&!CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2708.95;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2488.85;
    }
    leakage_power () {
      when : "D0&D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2560.1;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2821.97;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 3428.7;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 4077.18;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 3962.37;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2748.49;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 3761.16;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 3744.66;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 4035.83;
    }
    cell_leakage_power : 3248;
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
      capacitance : 0.00179971;
      rise_capacitance : 0.00179895;
      fall_capacitance : 0.00179971;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00364329, 0.0035718, 0.00387148");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00574833, 0.00561621, 0.00588382");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.166737, 0.195898, 0.292362");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.00620943, 0.00620943, 0.0142094");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.129184, -0.146345, -0.228809");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0243475, 0.0323475, 0.0403475");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00193998;
      rise_capacitance : 0.00193917;
      fall_capacitance : 0.00193998;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00364329, 0.0035718, 0.00387148");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00574833, 0.00561621, 0.00588382");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.167045, 0.196093, 0.292184");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.00582824, 0.00582824, 0.0113554");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.129431, -0.14648, -0.228571");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0267658, 0.0326559, 0.0470145");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00296315;
      rise_capacitance : 0.00296315;
      fall_capacitance : 0.00295761;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0263904, 0.0257694, 0.0253331, 0.0254105");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0259835, 0.0255577, 0.0251383, 0.025178");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.391128");
        }
        fall_constraint (scalar) {
          values ("0.380381");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0153253;
      rise_capacitance : 0.0153253;
      fall_capacitance : 0.0153185;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00252019, 0.00225923, 0.00235233");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0141715, 0.0137898, 0.0139066");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.190011, 0.209809, 0.316339");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.185937, -0.206821, -0.313351");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.238344");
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
            "0.619634, 0.634715, 0.664877, 0.726644, 0.87536", \
            "0.647661, 0.662743, 0.692907, 0.754674, 0.903353", \
            "0.703714, 0.718798, 0.748966, 0.810733, 0.959339", \
            "0.835086, 0.850163, 0.880318, 0.94206, 1.09068", \
            "1.06598, 1.08093, 1.11084, 1.17253, 1.32107" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0572681, 0.0738499, 0.107014, 0.189283, 0.398609", \
            "0.0572598, 0.0738457, 0.107017, 0.18929, 0.398616", \
            "0.0572432, 0.0738373, 0.107025, 0.189303, 0.398631", \
            "0.0573007, 0.0738689, 0.107005, 0.189356, 0.398631", \
            "0.0575059, 0.0740646, 0.107182, 0.189433, 0.398642" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.665731, 0.680457, 0.709909, 0.767091, 0.89554", \
            "0.692893, 0.70762, 0.737075, 0.794254, 0.922698", \
            "0.747216, 0.761947, 0.791407, 0.848579, 0.977015", \
            "0.876036, 0.890771, 0.920241, 0.977434, 1.10586", \
            "1.10653, 1.12127, 1.15074, 1.20794, 1.33635" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0472691, 0.0614117, 0.089697, 0.156636, 0.322417", \
            "0.0472682, 0.0614138, 0.0897048, 0.156636, 0.322418", \
            "0.0472665, 0.0614178, 0.0897205, 0.156636, 0.32242", \
            "0.0473025, 0.0614408, 0.0897173, 0.156575, 0.322316", \
            "0.0473401, 0.0614859, 0.0897776, 0.156584, 0.322315" \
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
            "0.152852, 0.170579, 0.206032, 0.272225, 0.406289", \
            "0.180503, 0.198188, 0.233558, 0.299793, 0.433979", \
            "0.235805, 0.253406, 0.288609, 0.354929, 0.48936", \
            "0.363753, 0.382555, 0.420159, 0.486799, 0.620694", \
            "0.558666, 0.583267, 0.632469, 0.708357, 0.841844" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0452647, 0.0604658, 0.0908681, 0.161796, 0.32333", \
            "0.0452959, 0.0605104, 0.0909394, 0.161896, 0.323399", \
            "0.0453583, 0.0605995, 0.0910819, 0.162095, 0.323535", \
            "0.0565215, 0.0700049, 0.0969716, 0.163784, 0.323133", \
            "0.0886453, 0.102321, 0.129673, 0.184646, 0.328118" \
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
            "0.00668964, 0.00670837, 0.00674585, 0.006861, 0.00697635", \
            "0.0066945, 0.00671304, 0.00675012, 0.00686497, 0.00698049", \
            "0.00670422, 0.00672236, 0.00675866, 0.00687292, 0.00698876", \
            "0.0066819, 0.0066994, 0.00673441, 0.00684657, 0.00696162", \
            "0.00666573, 0.00667805, 0.00670267, 0.00680675, 0.00691659" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00680349, 0.00683731, 0.00690496, 0.00699258, 0.00707915", \
            "0.00680522, 0.00683908, 0.0069068, 0.0069944, 0.00708084", \
            "0.00680869, 0.00684261, 0.00691047, 0.00699805, 0.00708422", \
            "0.00681122, 0.00684534, 0.00691358, 0.00700231, 0.00708833", \
            "0.00687899, 0.00691275, 0.00698025, 0.00707025, 0.00715415" \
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
            "0.624321, 0.638943, 0.668187, 0.729708, 0.878329", \
            "0.652359, 0.666979, 0.69622, 0.757737, 0.906335", \
            "0.708434, 0.723051, 0.752284, 0.813794, 0.962348", \
            "0.839802, 0.854411, 0.883628, 0.94514, 1.09366", \
            "1.07074, 1.08523, 1.1142, 1.17567, 1.32415" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0586796, 0.075223, 0.10831, 0.190795, 0.400079", \
            "0.0587063, 0.0752436, 0.108318, 0.190795, 0.400109", \
            "0.0587595, 0.0752847, 0.108335, 0.190794, 0.400171", \
            "0.0588041, 0.0753356, 0.108399, 0.190855, 0.400186", \
            "0.0590165, 0.0755369, 0.108578, 0.190925, 0.40016" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.668775, 0.683096, 0.711737, 0.768598, 0.896945", \
            "0.695938, 0.71026, 0.738902, 0.795761, 0.924104", \
            "0.750264, 0.764587, 0.793233, 0.850087, 0.978423", \
            "0.879089, 0.893416, 0.922072, 0.978944, 1.10727", \
            "1.10963, 1.12396, 1.15261, 1.20947, 1.33779" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0484145, 0.0624994, 0.0906692, 0.157573, 0.323373", \
            "0.0484147, 0.0625009, 0.0906733, 0.157574, 0.323374", \
            "0.0484152, 0.062504, 0.0906815, 0.157576, 0.323377", \
            "0.048447, 0.0625293, 0.0906939, 0.157493, 0.323257", \
            "0.0484884, 0.0625553, 0.0906891, 0.15751, 0.323255" \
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
            "0.154665, 0.171987, 0.206633, 0.272502, 0.406546", \
            "0.182293, 0.199579, 0.234149, 0.300066, 0.434236", \
            "0.237551, 0.254762, 0.289183, 0.355194, 0.489617", \
            "0.365576, 0.383934, 0.42065, 0.486991, 0.620884", \
            "0.56083, 0.584782, 0.632687, 0.708104, 0.841693" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0464882, 0.0616271, 0.0919049, 0.162903, 0.324684", \
            "0.0465411, 0.0616878, 0.0919812, 0.163012, 0.324762", \
            "0.0466468, 0.0618092, 0.0921339, 0.16323, 0.324918", \
            "0.0575303, 0.0709991, 0.0979367, 0.164898, 0.324529", \
            "0.0894367, 0.103015, 0.130171, 0.185505, 0.329473" \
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
            "0.00668964, 0.00670837, 0.00674585, 0.006861, 0.00697635", \
            "0.0066945, 0.00671304, 0.00675012, 0.00686497, 0.00698049", \
            "0.00670422, 0.00672236, 0.00675866, 0.00687292, 0.00698876", \
            "0.0066819, 0.0066994, 0.00673441, 0.00684657, 0.00696162", \
            "0.00666573, 0.00667805, 0.00670267, 0.00680675, 0.00691659" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00680349, 0.00683731, 0.00690496, 0.00699258, 0.00707915", \
            "0.00680522, 0.00683908, 0.0069068, 0.0069944, 0.00708084", \
            "0.00680869, 0.00684261, 0.00691047, 0.00699805, 0.00708422", \
            "0.00681122, 0.00684534, 0.00691358, 0.00700231, 0.00708833", \
            "0.00687899, 0.00691275, 0.00698025, 0.00707025, 0.00715415" \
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
            "0.49321, 0.514911, 0.558311, 0.637116, 0.799381", \
            "0.52037, 0.542072, 0.585474, 0.664277, 0.826539", \
            "0.574691, 0.596394, 0.639802, 0.718599, 0.880857", \
            "0.7034, 0.725101, 0.768501, 0.847363, 1.00966", \
            "0.933415, 0.95515, 0.99862, 1.07758, 1.23993" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0562784, 0.0740035, 0.109454, 0.199156, 0.405145", \
            "0.0562856, 0.0740077, 0.109452, 0.199155, 0.405144", \
            "0.0563002, 0.074016, 0.109448, 0.199154, 0.405142", \
            "0.0562213, 0.0739707, 0.109469, 0.199182, 0.405246", \
            "0.0562597, 0.0740436, 0.109611, 0.199368, 0.405365" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.401297, 0.428334, 0.48241, 0.57261, 0.73813", \
            "0.4293, 0.456352, 0.510455, 0.600675, 0.766199", \
            "0.485308, 0.512387, 0.566544, 0.656806, 0.822336", \
            "0.616669, 0.643803, 0.698071, 0.78837, 0.953931", \
            "0.847197, 0.874682, 0.929651, 1.02026, 1.18578" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0732537, 0.0930001, 0.132493, 0.21507, 0.375287", \
            "0.0733309, 0.0930745, 0.132562, 0.215116, 0.375381", \
            "0.0734852, 0.0932232, 0.132699, 0.215209, 0.375568", \
            "0.0737058, 0.0934757, 0.133016, 0.215389, 0.375602", \
            "0.0764114, 0.095924, 0.134949, 0.216355, 0.375664" \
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
            "0.355658, 0.376429, 0.417972, 0.49156, 0.646229", \
            "0.382865, 0.403636, 0.445177, 0.518762, 0.673478", \
            "0.43728, 0.458049, 0.499585, 0.573167, 0.727976", \
            "0.565422, 0.58616, 0.627636, 0.701189, 0.85599", \
            "0.773693, 0.793865, 0.83421, 0.907584, 1.06139" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0513529, 0.0686496, 0.103243, 0.187114, 0.394637", \
            "0.0513525, 0.0686543, 0.103258, 0.18709, 0.394619", \
            "0.0513517, 0.0686637, 0.103288, 0.187041, 0.394583", \
            "0.0514831, 0.0687784, 0.103369, 0.187083, 0.39461", \
            "0.0516698, 0.0690489, 0.103807, 0.186338, 0.393518" \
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
            "0.00680349, 0.00683731, 0.00690496, 0.00699258, 0.00707915", \
            "0.00680522, 0.00683908, 0.0069068, 0.0069944, 0.00708084", \
            "0.00680869, 0.00684261, 0.00691047, 0.00699805, 0.00708422", \
            "0.00681122, 0.00684534, 0.00691358, 0.00700231, 0.00708833", \
            "0.00687899, 0.00691275, 0.00698025, 0.00707025, 0.00715415" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00668964, 0.00670837, 0.00674585, 0.006861, 0.00697635", \
            "0.0066945, 0.00671304, 0.00675012, 0.00686497, 0.00698049", \
            "0.00670422, 0.00672236, 0.00675866, 0.00687292, 0.00698876", \
            "0.0066819, 0.0066994, 0.00673441, 0.00684657, 0.00696162", \
            "0.00666573, 0.00667805, 0.00670267, 0.00680675, 0.00691659" \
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
            "0.493984, 0.515768, 0.559336, 0.638337, 0.800727", \
            "0.521148, 0.542932, 0.5865, 0.665498, 0.827886", \
            "0.575475, 0.597259, 0.640828, 0.719821, 0.882205", \
            "0.704177, 0.725963, 0.769533, 0.848594, 1.01102", \
            "0.934224, 0.956043, 0.999682, 1.07884, 1.24133" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0564438, 0.0742246, 0.109786, 0.199519, 0.405352", \
            "0.0564451, 0.0742213, 0.109774, 0.199518, 0.405352", \
            "0.0564476, 0.0742145, 0.109748, 0.199518, 0.40535", \
            "0.0563896, 0.0741915, 0.109795, 0.199518, 0.40544", \
            "0.0564498, 0.0742682, 0.109905, 0.199633, 0.40556" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.403337, 0.43053, 0.484915, 0.575576, 0.741516", \
            "0.431329, 0.45854, 0.512963, 0.603644, 0.769587", \
            "0.487312, 0.514561, 0.569059, 0.659779, 0.825728", \
            "0.618664, 0.645971, 0.700585, 0.791332, 0.95731", \
            "0.84927, 0.876916, 0.932208, 1.02326, 1.1892" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0736516, 0.0935281, 0.133281, 0.215926, 0.376072", \
            "0.0737502, 0.0936164, 0.133349, 0.215976, 0.376128", \
            "0.0739475, 0.0937932, 0.133484, 0.216077, 0.376239", \
            "0.0742063, 0.0940654, 0.133784, 0.21627, 0.37628", \
            "0.0768267, 0.0964095, 0.135575, 0.217193, 0.376277" \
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
            "0.356347, 0.377191, 0.418879, 0.492606, 0.647323", \
            "0.383589, 0.404433, 0.446122, 0.519848, 0.674613", \
            "0.438072, 0.458917, 0.500609, 0.574332, 0.729195", \
            "0.566222, 0.587041, 0.628678, 0.702369, 0.857224", \
            "0.773165, 0.79388, 0.835308, 0.908778, 1.06262" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0515519, 0.068866, 0.103494, 0.187249, 0.394713", \
            "0.0515531, 0.0688696, 0.103503, 0.187248, 0.394701", \
            "0.0515557, 0.0688768, 0.103519, 0.187245, 0.394677", \
            "0.051659, 0.0689811, 0.103625, 0.187245, 0.394697", \
            "0.0523461, 0.0695532, 0.103967, 0.186425, 0.393512" \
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
            "0.00680349, 0.00683731, 0.00690496, 0.00699258, 0.00707915", \
            "0.00680522, 0.00683908, 0.0069068, 0.0069944, 0.00708084", \
            "0.00680869, 0.00684261, 0.00691047, 0.00699805, 0.00708422", \
            "0.00681122, 0.00684534, 0.00691358, 0.00700231, 0.00708833", \
            "0.00687899, 0.00691275, 0.00698025, 0.00707025, 0.00715415" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00668964, 0.00670837, 0.00674585, 0.006861, 0.00697635", \
            "0.0066945, 0.00671304, 0.00675012, 0.00686497, 0.00698049", \
            "0.00670422, 0.00672236, 0.00675866, 0.00687292, 0.00698876", \
            "0.0066819, 0.0066994, 0.00673441, 0.00684657, 0.00696162", \
            "0.00666573, 0.00667805, 0.00670267, 0.00680675, 0.00691659" \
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
