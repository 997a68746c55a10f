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
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.139606, 0.135342, 0.131077, 0.126027, 0.123027", \
            "0.139353, 0.135096, 0.130803, 0.125783, 0.122771", \
            "0.139194, 0.13492, 0.130652, 0.125645, 0.122631", \
            "0.13985, 0.135588, 0.131323, 0.126317, 0.12328", \
            "0.145401, 0.141136, 0.136875, 0.131666, 0.128163" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.27076, 0.263705, 0.253111, 0.235669, 0.214235", \
            "0.269873, 0.262791, 0.252212, 0.234764, 0.213344", \
            "0.268866, 0.261785, 0.251204, 0.233756, 0.212319", \
            "0.267989, 0.260919, 0.250322, 0.232875, 0.21145", \
            "0.266424, 0.259348, 0.248764, 0.231314, 0.20989" \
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
      value : 2637.79;
    }
    leakage_power () {
      when : "D0&D1&!CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2709.06;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2488.91;
    }
    leakage_power () {
      when : "D0&D1&CLK&!RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2560.18;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2822.06;
    }
    leakage_power () {
      when : "!D0&!D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 3428.68;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 4077.28;
    }
    leakage_power () {
      when : "D0&D1&!CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 3962.35;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 2748.57;
    }
    leakage_power () {
      when : "!D0&!D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 3761.11;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&!Q0&!Q1&Q_N0&Q_N1";
      related_pg_pin : VDD;
      value : 3744.73;
    }
    leakage_power () {
      when : "D0&D1&CLK&RESET_B&Q0&Q1&!Q_N0&!Q_N1";
      related_pg_pin : VDD;
      value : 4035.79;
    }
    cell_leakage_power : 3248.04;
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
      capacitance : 0.00176237;
      rise_capacitance : 0.00176146;
      fall_capacitance : 0.00176237;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00364163, 0.00357236, 0.003875");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00574723, 0.00561385, 0.00588099");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.16969, 0.194884, 0.29152");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.00589099, 0.00589099, 0.0116934");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.130224, -0.147418, -0.228054");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0247526, 0.0327526, 0.0429503");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0019279;
      rise_capacitance : 0.00192697;
      fall_capacitance : 0.0019279;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00364163, 0.00357236, 0.003875");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00574723, 0.00561385, 0.00588099");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.166651, 0.195868, 0.290144");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0045783, 0.00034294, 0.00727945");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.129108, -0.146325, -0.2246");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0281082, 0.0337416, 0.0495208");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00275313;
      rise_capacitance : 0.0027529;
      fall_capacitance : 0.00275313;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0268038, 0.0262057, 0.0257761, 0.0258512");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0260812, 0.0256676, 0.0252531, 0.0252884");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.392238");
        }
        fall_constraint (scalar) {
          values ("0.384067");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0152603;
      rise_capacitance : 0.0152603;
      fall_capacitance : 0.0152556;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00253237, 0.00227249, 0.00236404");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.0141726, 0.0137877, 0.0139063");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.192298, 0.211629, 0.316065");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.18617, -0.2055, -0.309936");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.23902");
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
            "0.620047, 0.635122, 0.665272, 0.727036, 0.875721", \
            "0.648133, 0.663208, 0.693359, 0.755118, 0.903785", \
            "0.704306, 0.719382, 0.749533, 0.811283, 0.959911", \
            "0.83593, 0.850989, 0.881108, 0.942856, 1.09147", \
            "1.06756, 1.08249, 1.11237, 1.17408, 1.32266" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0572894, 0.07388, 0.107061, 0.189327, 0.398545", \
            "0.0572926, 0.0738779, 0.107049, 0.189332, 0.398518", \
            "0.057299, 0.0738737, 0.107023, 0.189341, 0.398466", \
            "0.057315, 0.0738978, 0.107063, 0.189343, 0.398555", \
            "0.0575811, 0.074155, 0.107303, 0.189466, 0.398596" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.668983, 0.6837, 0.713134, 0.770337, 0.898765", \
            "0.696191, 0.710908, 0.740343, 0.797552, 0.925973", \
            "0.750607, 0.765325, 0.79476, 0.851982, 0.980389", \
            "0.879544, 0.894267, 0.923713, 0.980926, 1.10932", \
            "1.11089, 1.1256, 1.15502, 1.21224, 1.34063" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0472428, 0.061426, 0.0897923, 0.156645, 0.322498", \
            "0.0472399, 0.0614187, 0.0897764, 0.156639, 0.322497", \
            "0.0472339, 0.0614042, 0.0897447, 0.156627, 0.322494", \
            "0.0472901, 0.0614488, 0.0897661, 0.156643, 0.322506", \
            "0.0473658, 0.0615091, 0.0897956, 0.156663, 0.322458" \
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
            "0.152841, 0.17057, 0.206028, 0.272223, 0.406288", \
            "0.180493, 0.19818, 0.233554, 0.299792, 0.433979", \
            "0.235797, 0.2534, 0.288607, 0.354929, 0.489359", \
            "0.363752, 0.382556, 0.420164, 0.486798, 0.620698", \
            "0.558661, 0.583268, 0.632483, 0.70835, 0.841855" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0452404, 0.0604517, 0.0908744, 0.161738, 0.32304", \
            "0.04529, 0.0605091, 0.0909472, 0.16184, 0.323139", \
            "0.0453893, 0.0606238, 0.0910928, 0.162044, 0.323337", \
            "0.0565248, 0.0700092, 0.0969779, 0.163746, 0.323349", \
            "0.0887024, 0.10236, 0.129676, 0.184667, 0.328129" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00670198, 0.00672233, 0.00676303, 0.006877, 0.00699147", \
            "0.0067065, 0.00672652, 0.00676655, 0.00688115, 0.00699506", \
            "0.00671554, 0.00673489, 0.00677358, 0.00688946, 0.00700224", \
            "0.00669409, 0.00671231, 0.00674877, 0.00686225, 0.00697424", \
            "0.00667601, 0.00668955, 0.00671663, 0.00682233, 0.00693368" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00680637, 0.00684134, 0.00691128, 0.00699848, 0.00708346", \
            "0.00680794, 0.00684289, 0.00691277, 0.00700009, 0.00708516", \
            "0.00681107, 0.00684597, 0.00691576, 0.00700331, 0.00708857", \
            "0.00681237, 0.00684741, 0.00691751, 0.00700563, 0.00709074", \
            "0.00688011, 0.00691496, 0.00698465, 0.00707312, 0.00715566" \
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
            "0.615435, 0.630882, 0.661775, 0.724499, 0.873585", \
            "0.643527, 0.658974, 0.689868, 0.752588, 0.90166", \
            "0.699709, 0.715157, 0.746054, 0.808765, 0.95781", \
            "0.83135, 0.846778, 0.877632, 0.94034, 1.08933", \
            "1.06282, 1.07815, 1.10881, 1.17148, 1.32046" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0572723, 0.073774, 0.106777, 0.189191, 0.398523", \
            "0.0572798, 0.0737805, 0.106782, 0.189202, 0.398512", \
            "0.0572948, 0.0737935, 0.106791, 0.189225, 0.398491", \
            "0.0573491, 0.0738451, 0.106837, 0.189224, 0.398523", \
            "0.0575854, 0.0740376, 0.106942, 0.189373, 0.398568" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.666529, 0.681467, 0.711344, 0.769037, 0.897689", \
            "0.693735, 0.708675, 0.738553, 0.796251, 0.924897", \
            "0.748147, 0.763089, 0.792972, 0.85068, 0.979312", \
            "0.877094, 0.892036, 0.92192, 0.979624, 1.10824", \
            "1.10837, 1.12332, 1.15321, 1.21092, 1.33953" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0473122, 0.061435, 0.0896806, 0.156571, 0.322435", \
            "0.0473093, 0.0614336, 0.089682, 0.156556, 0.322434", \
            "0.0473035, 0.0614306, 0.0896849, 0.156527, 0.32243", \
            "0.0473241, 0.0614479, 0.0896954, 0.156586, 0.322443", \
            "0.0473917, 0.0615039, 0.0897284, 0.156588, 0.322389" \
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
            "0.152806, 0.17054, 0.20601, 0.272223, 0.406237", \
            "0.180458, 0.198151, 0.233537, 0.299793, 0.433927", \
            "0.235764, 0.253372, 0.28859, 0.354931, 0.489309", \
            "0.36372, 0.38253, 0.42015, 0.486797, 0.62064", \
            "0.558626, 0.583242, 0.632474, 0.708339, 0.841747" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0452489, 0.0604683, 0.0909072, 0.161728, 0.322975", \
            "0.0452989, 0.060526, 0.0909803, 0.16183, 0.323075", \
            "0.0453989, 0.0606414, 0.0911264, 0.162034, 0.323275", \
            "0.0565461, 0.0700345, 0.0970113, 0.163727, 0.323279", \
            "0.08873, 0.102395, 0.129724, 0.184593, 0.328006" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00670198, 0.00672233, 0.00676303, 0.006877, 0.00699147", \
            "0.0067065, 0.00672652, 0.00676655, 0.00688115, 0.00699506", \
            "0.00671554, 0.00673489, 0.00677358, 0.00688946, 0.00700224", \
            "0.00669409, 0.00671231, 0.00674877, 0.00686225, 0.00697424", \
            "0.00667601, 0.00668955, 0.00671663, 0.00682233, 0.00693368" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00680637, 0.00684134, 0.00691128, 0.00699848, 0.00708346", \
            "0.00680794, 0.00684289, 0.00691277, 0.00700009, 0.00708516", \
            "0.00681107, 0.00684597, 0.00691576, 0.00700331, 0.00708857", \
            "0.00681237, 0.00684741, 0.00691751, 0.00700563, 0.00709074", \
            "0.00688011, 0.00691496, 0.00698465, 0.00707312, 0.00715566" \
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
            "0.496336, 0.518068, 0.561534, 0.640351, 0.802637", \
            "0.523545, 0.545277, 0.588742, 0.667557, 0.829846", \
            "0.577964, 0.599695, 0.643157, 0.721968, 0.884263", \
            "0.706803, 0.728524, 0.771968, 0.850855, 1.01318", \
            "0.937627, 0.959383, 1.00289, 1.08189, 1.24426" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0564324, 0.0741358, 0.109543, 0.199242, 0.405254", \
            "0.0564352, 0.0741424, 0.109557, 0.199241, 0.405254", \
            "0.0564409, 0.0741555, 0.109585, 0.19924, 0.405255", \
            "0.0564152, 0.07415, 0.109619, 0.199264, 0.405303", \
            "0.0564415, 0.0742033, 0.109727, 0.199481, 0.40547" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.401705, 0.428735, 0.482796, 0.572958, 0.738461", \
            "0.429752, 0.456799, 0.510895, 0.601079, 0.766587", \
            "0.485846, 0.512928, 0.567092, 0.657319, 0.82284", \
            "0.617441, 0.644573, 0.698839, 0.789125, 0.954666", \
            "0.848713, 0.876195, 0.931159, 1.02175, 1.18725" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0732247, 0.0929966, 0.13254, 0.214994, 0.375213", \
            "0.0733108, 0.093072, 0.132594, 0.215047, 0.375228", \
            "0.073483, 0.093223, 0.132703, 0.215153, 0.37526", \
            "0.0737495, 0.093488, 0.132965, 0.215341, 0.375026", \
            "0.076382, 0.0958733, 0.134856, 0.216293, 0.375272" \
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
            "0.355679, 0.37645, 0.417991, 0.491575, 0.64629", \
            "0.382881, 0.403652, 0.445193, 0.518777, 0.673525", \
            "0.437285, 0.458056, 0.499598, 0.573181, 0.727995", \
            "0.56546, 0.586195, 0.627665, 0.701198, 0.856067", \
            "0.773718, 0.793885, 0.83422, 0.907619, 1.06148" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.051377, 0.0686739, 0.103268, 0.187107, 0.394612", \
            "0.0513689, 0.0686656, 0.103259, 0.187105, 0.39462", \
            "0.0513529, 0.0686489, 0.103241, 0.187101, 0.394636", \
            "0.0514506, 0.0687296, 0.103288, 0.187068, 0.394655", \
            "0.0517098, 0.069045, 0.103715, 0.186299, 0.393575" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00680637, 0.00684134, 0.00691128, 0.00699848, 0.00708346", \
            "0.00680794, 0.00684289, 0.00691277, 0.00700009, 0.00708516", \
            "0.00681107, 0.00684597, 0.00691576, 0.00700331, 0.00708857", \
            "0.00681237, 0.00684741, 0.00691751, 0.00700563, 0.00709074", \
            "0.00688011, 0.00691496, 0.00698465, 0.00707312, 0.00715566" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00670198, 0.00672233, 0.00676303, 0.006877, 0.00699147", \
            "0.0067065, 0.00672652, 0.00676655, 0.00688115, 0.00699506", \
            "0.00671554, 0.00673489, 0.00677358, 0.00688946, 0.00700224", \
            "0.00669409, 0.00671231, 0.00674877, 0.00686225, 0.00697424", \
            "0.00667601, 0.00668955, 0.00671663, 0.00682233, 0.00693368" \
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
            "0.499415, 0.520473, 0.56259, 0.640988, 0.802941", \
            "0.526621, 0.54768, 0.589798, 0.668192, 0.830149", \
            "0.581033, 0.602093, 0.644213, 0.722601, 0.884566", \
            "0.70985, 0.730907, 0.773022, 0.851486, 1.01348", \
            "0.940706, 0.96178, 1.00393, 1.0825, 1.24455" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0586368, 0.0762699, 0.111536, 0.201199, 0.407259", \
            "0.0586311, 0.0762657, 0.111535, 0.201203, 0.407259", \
            "0.0586196, 0.0762573, 0.111533, 0.201211, 0.407261", \
            "0.0585247, 0.0762266, 0.11163, 0.201243, 0.407307", \
            "0.0586984, 0.0763592, 0.111681, 0.201442, 0.40748" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.404972, 0.431043, 0.483184, 0.572391, 0.737129", \
            "0.433016, 0.459108, 0.51129, 0.600519, 0.765262", \
            "0.489105, 0.515237, 0.567502, 0.656774, 0.821529", \
            "0.620764, 0.646928, 0.699256, 0.788589, 0.953371", \
            "0.852032, 0.878531, 0.931531, 1.02117, 1.18591" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0754437, 0.0948726, 0.13373, 0.215893, 0.375823", \
            "0.0755229, 0.0949417, 0.133779, 0.215949, 0.375849", \
            "0.0756813, 0.0950797, 0.133877, 0.21606, 0.375901", \
            "0.0759354, 0.0953369, 0.13414, 0.216248, 0.375694", \
            "0.0785825, 0.0977299, 0.136025, 0.217183, 0.375855" \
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
            "0.358617, 0.378701, 0.41887, 0.491934, 0.646438", \
            "0.38581, 0.405896, 0.446068, 0.519133, 0.673669", \
            "0.440197, 0.460286, 0.500464, 0.573529, 0.728132", \
            "0.568355, 0.58841, 0.628519, 0.701536, 0.856194", \
            "0.77622, 0.795834, 0.83506, 0.90794, 1.06159" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.053734, 0.0708436, 0.105063, 0.189051, 0.396763", \
            "0.0537332, 0.0708445, 0.105067, 0.18905, 0.396754", \
            "0.0537317, 0.0708461, 0.105075, 0.189047, 0.396736", \
            "0.0538359, 0.0709574, 0.105201, 0.189039, 0.396798", \
            "0.0536837, 0.0709878, 0.105596, 0.188239, 0.395696" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00680637, 0.00684134, 0.00691128, 0.00699848, 0.00708346", \
            "0.00680794, 0.00684289, 0.00691277, 0.00700009, 0.00708516", \
            "0.00681107, 0.00684597, 0.00691576, 0.00700331, 0.00708857", \
            "0.00681237, 0.00684741, 0.00691751, 0.00700563, 0.00709074", \
            "0.00688011, 0.00691496, 0.00698465, 0.00707312, 0.00715566" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.00670198, 0.00672233, 0.00676303, 0.006877, 0.00699147", \
            "0.0067065, 0.00672652, 0.00676655, 0.00688115, 0.00699506", \
            "0.00671554, 0.00673489, 0.00677358, 0.00688946, 0.00700224", \
            "0.00669409, 0.00671231, 0.00674877, 0.00686225, 0.00697424", \
            "0.00667601, 0.00668955, 0.00671663, 0.00682233, 0.00693368" \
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
      value : 944.357;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 980.031;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 869.893;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      related_pg_pin : VDD;
      value : 905.565;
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
      value : 1664.11;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.374;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 1606.69;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      related_pg_pin : VDDH;
      value : 139.995;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDD;
      value : 999.691;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      related_pg_pin : VDDH;
      value : 130.373;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      related_pg_pin : VDD;
      value : 1506.01;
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
      capacitance : 0.00189963;
      rise_capacitance : 0.0018973;
      fall_capacitance : 0.00189963;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00362836, 0.00354001, 0.00383482");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00574337, 0.00560629, 0.00586807");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.190152, 0.226789, 0.371329");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.0909425, 0.106644, 0.188045");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.13228, -0.164916, -0.291456");
        }
        fall_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.0323595, -0.0400607, -0.0994722");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00272231;
      rise_capacitance : 0.00272231;
      fall_capacitance : 0.00272061;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0141781, 0.0136461, 0.0135226, 0.0139435");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 0.5, 1.2");
          values ("0.0157118, 0.015291, 0.0151558, 0.0155475");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.438177");
        }
        fall_constraint (scalar) {
          values ("0.275583");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00715294;
      rise_capacitance : 0.00715294;
      fall_capacitance : 0.00712378;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.000754378, 0.000617201, 0.000647155");
        }
        fall_power (passive) {
          index_1 ("0.02, 0.2, 1.2");
          values ("0.00760822, 0.00745606, 0.00751358");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("0.210821, 0.242224, 0.395431");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint) {
          index_1 ("0.04, 0.3, 1.2");
          values ("-0.208065, -0.239468, -0.393894");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.298757");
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
            "1.23673, 1.30401, 1.43858, 1.73276, 2.42021", \
            "1.26419, 1.33147, 1.46603, 1.76021, 2.44767", \
            "1.31912, 1.38639, 1.52094, 1.8151, 2.5026", \
            "1.43391, 1.50118, 1.63573, 1.92988, 2.61737", \
            "1.62345, 1.69071, 1.82525, 2.11946, 2.80696" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.121021, 0.200838, 0.360473, 0.771228, 1.75784", \
            "0.12102, 0.200845, 0.360496, 0.771307, 1.75799", \
            "0.12102, 0.20086, 0.360541, 0.771464, 1.75828", \
            "0.12102, 0.200848, 0.360505, 0.771499, 1.75833", \
            "0.120983, 0.200871, 0.360648, 0.771446, 1.7583" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "2.27247, 2.32962, 2.44392, 2.6169, 2.87955", \
            "2.29979, 2.35691, 2.47115, 2.64428, 2.9068", \
            "2.35442, 2.41148, 2.52561, 2.69903, 2.9613", \
            "2.47133, 2.52837, 2.64245, 2.81572, 3.07805", \
            "2.65925, 2.71646, 2.83086, 3.00338, 3.26614" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.241011, 0.274741, 0.342203, 0.438259, 0.594263", \
            "0.241015, 0.274766, 0.342268, 0.438224, 0.594151", \
            "0.241025, 0.274816, 0.342399, 0.438154, 0.593926", \
            "0.24096, 0.274772, 0.342396, 0.438214, 0.594016", \
            "0.241014, 0.274677, 0.342003, 0.438414, 0.594172" \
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
            "1.85058, 1.9078, 2.02225, 2.19541, 2.45772", \
            "1.87847, 1.93569, 2.05014, 2.22321, 2.48567", \
            "1.93424, 1.99147, 2.10592, 2.2788, 2.54156", \
            "2.0804, 2.13764, 2.25214, 2.42465, 2.68777", \
            "2.37572, 2.43286, 2.54715, 2.71999, 2.98282" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.241001, 0.274731, 0.342191, 0.438293, 0.594223", \
            "0.240998, 0.274745, 0.34224, 0.438305, 0.594253", \
            "0.240993, 0.274774, 0.342337, 0.438331, 0.594311", \
            "0.240998, 0.274667, 0.342006, 0.438472, 0.594279", \
            "0.240974, 0.274773, 0.342373, 0.438438, 0.594254" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.151571, 0.150276, 0.147686, 0.145261, 0.13797", \
            "0.151573, 0.150277, 0.147685, 0.145262, 0.138094", \
            "0.151577, 0.150279, 0.147683, 0.145264, 0.138343", \
            "0.151525, 0.150227, 0.14763, 0.145211, 0.138927", \
            "0.151471, 0.15017, 0.147568, 0.145155, 0.140194" \
          );
        }
        fall_power (energy) {
          index_1 ("0.02, 0.08, 0.2, 0.5, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.247401, 0.242992, 0.234173, 0.222626, 0.209093", \
            "0.247459, 0.24305, 0.234231, 0.222688, 0.209154", \
            "0.247575, 0.243166, 0.234348, 0.22281, 0.209276", \
            "0.247846, 0.243439, 0.234625, 0.223086, 0.209557", \
            "0.24837, 0.243961, 0.235144, 0.223598, 0.21008" \
          );
        }
      }
    }
  }
}
