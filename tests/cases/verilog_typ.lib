library (ivlsreg_verilog_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.4;
  default_fanout_load : 1;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.002;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;

  /* input slew (ns) by output load (pF) */
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04");
  }
  lu_table_template (constraint_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.4");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.4");
  }

  cell (ivls_lh_1) {
    area : 54.432;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.0, 3.6);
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
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.2547, 0.2799, 0.3114, 0.3744, 0.5004", \
            "0.2658, 0.2910, 0.3225, 0.3855, 0.5115", \
            "0.2843, 0.3095, 0.3410, 0.4040, 0.5300", \
            "0.3213, 0.3465, 0.3780, 0.4410, 0.5670", \
            "0.3953, 0.4205, 0.4520, 0.5150, 0.6410" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0479, 0.0867, 0.1352, 0.2322, 0.4262", \
            "0.0542, 0.0930, 0.1415, 0.2385, 0.4325", \
            "0.0647, 0.1035, 0.1520, 0.2490, 0.4430", \
            "0.0857, 0.1245, 0.1730, 0.2700, 0.4640", \
            "0.1277, 0.1665, 0.2150, 0.3120, 0.5060" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "1.4927, 1.5211, 1.5566, 1.6276, 1.7696", \
            "1.5056, 1.5340, 1.5695, 1.6405, 1.7825", \
            "1.5271, 1.5555, 1.5910, 1.6620, 1.8040", \
            "1.5701, 1.5985, 1.6340, 1.7050, 1.8470", \
            "1.6561, 1.6845, 1.7200, 1.7910, 1.9330" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.1241, 0.1573, 0.1988, 0.2818, 0.4478", \
            "0.1298, 0.1630, 0.2045, 0.2875, 0.4535", \
            "0.1393, 0.1725, 0.2140, 0.2970, 0.4630", \
            "0.1583, 0.1915, 0.2330, 0.3160, 0.4820", \
            "0.1963, 0.2295, 0.2710, 0.3540, 0.5200" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      level_shifter_data_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (ivdfrbp2_1) {
    area : 94.349;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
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
    pin (Q0) {
      direction : output;
      function : "IQ0";
      max_capacitance : 0.04;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.3551, 0.3763, 0.4028, 0.4558, 0.5618", \
            "0.3638, 0.3850, 0.4115, 0.4645, 0.5705", \
            "0.3783, 0.3995, 0.4260, 0.4790, 0.5850", \
            "0.4073, 0.4285, 0.4550, 0.5080, 0.6140", \
            "0.4653, 0.4865, 0.5130, 0.5660, 0.6720" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0203, 0.0359, 0.0554, 0.0944, 0.1724", \
            "0.0224, 0.0380, 0.0575, 0.0965, 0.1745", \
            "0.0259, 0.0415, 0.0610, 0.1000, 0.1780", \
            "0.0329, 0.0485, 0.0680, 0.1070, 0.1850", \
            "0.0469, 0.0625, 0.0820, 0.1210, 0.1990" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.3869, 0.4057, 0.4292, 0.4762, 0.5702", \
            "0.3962, 0.4150, 0.4385, 0.4855, 0.5795", \
            "0.4117, 0.4305, 0.4540, 0.5010, 0.5950", \
            "0.4427, 0.4615, 0.4850, 0.5320, 0.6260", \
            "0.5047, 0.5235, 0.5470, 0.5940, 0.6880" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0193, 0.0317, 0.0472, 0.0782, 0.1402", \
            "0.0211, 0.0335, 0.0490, 0.0800, 0.1420", \
            "0.0241, 0.0365, 0.0520, 0.0830, 0.1450", \
            "0.0301, 0.0425, 0.0580, 0.0890, 0.1510", \
            "0.0421, 0.0545, 0.0700, 0.1010, 0.1630" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          values ( \
            "0.2315, 0.2511, 0.2756, 0.3246, 0.4226", \
            "0.2414, 0.2610, 0.2855, 0.3345, 0.4325", \
            "0.2579, 0.2775, 0.3020, 0.3510, 0.4490", \
            "0.2909, 0.3105, 0.3350, 0.3840, 0.4820", \
            "0.3569, 0.3765, 0.4010, 0.4500, 0.5480" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0153, 0.0285, 0.0450, 0.0780, 0.1440", \
            "0.0168, 0.0300, 0.0465, 0.0795, 0.1455", \
            "0.0193, 0.0325, 0.0490, 0.0820, 0.1480", \
            "0.0243, 0.0375, 0.0540, 0.0870, 0.1530", \
            "0.0343, 0.0475, 0.0640, 0.0970, 0.1630" \
          );
        }
      }
    }
    pin (Q_N0) {
      direction : output;
      function : "IQN0";
      max_capacitance : 0.04;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (delay_5x5) {
          values ( \
            "0.3807, 0.3979, 0.4194, 0.4624, 0.5484", \
            "0.3888, 0.4060, 0.4275, 0.4705, 0.5565", \
            "0.4023, 0.4195, 0.4410, 0.4840, 0.5700", \
            "0.4293, 0.4465, 0.4680, 0.5110, 0.5970", \
            "0.4833, 0.5005, 0.5220, 0.5650, 0.6510" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0165, 0.0281, 0.0426, 0.0716, 0.1296", \
            "0.0181, 0.0297, 0.0442, 0.0732, 0.1312", \
            "0.0209, 0.0325, 0.0470, 0.0760, 0.1340", \
            "0.0264, 0.0380, 0.0525, 0.0815, 0.1395", \
            "0.0374, 0.0490, 0.0635, 0.0925, 0.1505" \
          );
        }
        cell_rise (delay_5x5) {
          values ( \
            "0.3887, 0.4115, 0.4400, 0.4970, 0.6110", \
            "0.3992, 0.4220, 0.4505, 0.5075, 0.6215", \
            "0.4167, 0.4395, 0.4680, 0.5250, 0.6390", \
            "0.4517, 0.4745, 0.5030, 0.5600, 0.6740", \
            "0.5217, 0.5445, 0.5730, 0.6300, 0.7440" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0231, 0.0395, 0.0600, 0.1010, 0.1830", \
            "0.0253, 0.0418, 0.0622, 0.1032, 0.1852", \
            "0.0291, 0.0455, 0.0660, 0.1070, 0.1890", \
            "0.0366, 0.0530, 0.0735, 0.1145, 0.1965", \
            "0.0516, 0.0680, 0.0885, 0.1295, 0.2115" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          values ( \
            "0.2841, 0.3061, 0.3336, 0.3886, 0.4986", \
            "0.2910, 0.3130, 0.3405, 0.3955, 0.5055", \
            "0.3025, 0.3245, 0.3520, 0.4070, 0.5170", \
            "0.3255, 0.3475, 0.3750, 0.4300, 0.5400", \
            "0.3715, 0.3935, 0.4210, 0.4760, 0.5860" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0255, 0.0403, 0.0588, 0.0958, 0.1698", \
            "0.0274, 0.0422, 0.0607, 0.0978, 0.1718", \
            "0.0307, 0.0455, 0.0640, 0.1010, 0.1750", \
            "0.0372, 0.0520, 0.0705, 0.1075, 0.1815", \
            "0.0502, 0.0650, 0.0835, 0.1205, 0.1945" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      max_capacitance : 0.04;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.3501, 0.3713, 0.3978, 0.4508, 0.5568", \
            "0.3588, 0.3800, 0.4065, 0.4595, 0.5655", \
            "0.3733, 0.3945, 0.4210, 0.4740, 0.5800", \
            "0.4023, 0.4235, 0.4500, 0.5030, 0.6090", \
            "0.4603, 0.4815, 0.5080, 0.5610, 0.6670" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0153, 0.0309, 0.0504, 0.0894, 0.1674", \
            "0.0174, 0.0330, 0.0525, 0.0915, 0.1695", \
            "0.0209, 0.0365, 0.0560, 0.0950, 0.1730", \
            "0.0279, 0.0435, 0.0630, 0.1020, 0.1800", \
            "0.0419, 0.0575, 0.0770, 0.1160, 0.1940" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.3819, 0.4007, 0.4242, 0.4712, 0.5652", \
            "0.3912, 0.4100, 0.4335, 0.4805, 0.5745", \
            "0.4067, 0.4255, 0.4490, 0.4960, 0.5900", \
            "0.4377, 0.4565, 0.4800, 0.5270, 0.6210", \
            "0.4997, 0.5185, 0.5420, 0.5890, 0.6830" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0143, 0.0267, 0.0422, 0.0732, 0.1352", \
            "0.0161, 0.0285, 0.0440, 0.0750, 0.1370", \
            "0.0191, 0.0315, 0.0470, 0.0780, 0.1400", \
            "0.0251, 0.0375, 0.0530, 0.0840, 0.1460", \
            "0.0371, 0.0495, 0.0650, 0.0960, 0.1580" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          values ( \
            "0.2265, 0.2461, 0.2706, 0.3196, 0.4176", \
            "0.2364, 0.2560, 0.2805, 0.3295, 0.4275", \
            "0.2529, 0.2725, 0.2970, 0.3460, 0.4440", \
            "0.2859, 0.3055, 0.3300, 0.3790, 0.4770", \
            "0.3519, 0.3715, 0.3960, 0.4450, 0.5430" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0103, 0.0235, 0.0400, 0.0730, 0.1390", \
            "0.0118, 0.0250, 0.0415, 0.0745, 0.1405", \
            "0.0143, 0.0275, 0.0440, 0.0770, 0.1430", \
            "0.0193, 0.0325, 0.0490, 0.0820, 0.1480", \
            "0.0293, 0.0425, 0.0590, 0.0920, 0.1580" \
          );
        }
      }
    }
    pin (Q_N1) {
      direction : output;
      function : "IQN1";
      max_capacitance : 0.04;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (delay_5x5) {
          values ( \
            "0.3757, 0.3929, 0.4144, 0.4574, 0.5434", \
            "0.3838, 0.4010, 0.4225, 0.4655, 0.5515", \
            "0.3973, 0.4145, 0.4360, 0.4790, 0.5650", \
            "0.4243, 0.4415, 0.4630, 0.5060, 0.5920", \
            "0.4783, 0.4955, 0.5170, 0.5600, 0.6460" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0115, 0.0231, 0.0376, 0.0666, 0.1246", \
            "0.0131, 0.0248, 0.0393, 0.0683, 0.1263", \
            "0.0159, 0.0275, 0.0420, 0.0710, 0.1290", \
            "0.0214, 0.0330, 0.0475, 0.0765, 0.1345", \
            "0.0324, 0.0440, 0.0585, 0.0875, 0.1455" \
          );
        }
        cell_rise (delay_5x5) {
          values ( \
            "0.3837, 0.4065, 0.4350, 0.4920, 0.6060", \
            "0.3942, 0.4170, 0.4455, 0.5025, 0.6165", \
            "0.4117, 0.4345, 0.4630, 0.5200, 0.6340", \
            "0.4467, 0.4695, 0.4980, 0.5550, 0.6690", \
            "0.5167, 0.5395, 0.5680, 0.6250, 0.7390" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0181, 0.0345, 0.0550, 0.0960, 0.1780", \
            "0.0204, 0.0368, 0.0573, 0.0983, 0.1802", \
            "0.0241, 0.0405, 0.0610, 0.1020, 0.1840", \
            "0.0316, 0.0480, 0.0685, 0.1095, 0.1915", \
            "0.0466, 0.0630, 0.0835, 0.1245, 0.2065" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          values ( \
            "0.2791, 0.3011, 0.3286, 0.3836, 0.4936", \
            "0.2860, 0.3080, 0.3355, 0.3905, 0.5005", \
            "0.2975, 0.3195, 0.3470, 0.4020, 0.5120", \
            "0.3205, 0.3425, 0.3700, 0.4250, 0.5350", \
            "0.3665, 0.3885, 0.4160, 0.4710, 0.5810" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0205, 0.0353, 0.0538, 0.0908, 0.1648", \
            "0.0224, 0.0372, 0.0558, 0.0927, 0.1668", \
            "0.0257, 0.0405, 0.0590, 0.0960, 0.1700", \
            "0.0322, 0.0470, 0.0655, 0.1025, 0.1765", \
            "0.0452, 0.0600, 0.0785, 0.1155, 0.1895" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0034;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.1420, 0.1580, 0.2310");
        }
        fall_constraint (pulse_3) {
          values ("0.1710, 0.1860, 0.2620");
        }
      }
    }
    pin (D0) {
      direction : input;
      capacitance : 0.0018;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3) {
          values ("0.0810, 0.0940, 0.1370");
        }
        fall_constraint (constraint_3) {
          values ("0.1120, 0.1270, 0.1780");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3) {
          values ("-0.0310, -0.0220, 0.0120");
        }
        fall_constraint (constraint_3) {
          values ("-0.0520, -0.0410, -0.0130");
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.0018;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3) {
          values ("-0.0540, -0.0430, -0.0160");
        }
        rise_constraint (constraint_3) {
          values ("-0.0330, -0.0240, 0.0110");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3) {
          values ("0.1140, 0.1290, 0.1810");
        }
        rise_constraint (constraint_3) {
          values ("0.0830, 0.0960, 0.1390");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0036;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3) {
          values ("0.0610, 0.0730, 0.1180");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3) {
          values ("0.0210, 0.0340, 0.0710");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          values ("0.2010, 0.2140, 0.2870");
        }
      }
    }
  }

  cell (ivlsdfrbp_1) {
    area : 83.462;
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
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (delay_5x5) {
          values ( \
            "1.3439, 1.3707, 1.4042, 1.4712, 1.6052", \
            "1.3562, 1.3830, 1.4165, 1.4835, 1.6175", \
            "1.3767, 1.4035, 1.4370, 1.5040, 1.6380", \
            "1.4177, 1.4445, 1.4780, 1.5450, 1.6790", \
            "1.4997, 1.5265, 1.5600, 1.6270, 1.7610" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.1141, 0.1433, 0.1798, 0.2528, 0.3988", \
            "0.1168, 0.1460, 0.1825, 0.2555, 0.4015", \
            "0.1213, 0.1505, 0.1870, 0.2600, 0.4060", \
            "0.1303, 0.1595, 0.1960, 0.2690, 0.4150", \
            "0.1483, 0.1775, 0.2140, 0.2870, 0.4330" \
          );
        }
        cell_rise (delay_5x5) {
          values ( \
            "0.7089, 0.7413, 0.7818, 0.8628, 1.0248", \
            "0.7206, 0.7530, 0.7935, 0.8745, 1.0365", \
            "0.7401, 0.7725, 0.8130, 0.8940, 1.0560", \
            "0.7791, 0.8115, 0.8520, 0.9330, 1.0950", \
            "0.8571, 0.8895, 0.9300, 1.0110, 1.1730" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0705, 0.1077, 0.1542, 0.2472, 0.4332", \
            "0.0738, 0.1110, 0.1575, 0.2505, 0.4365", \
            "0.0793, 0.1165, 0.1630, 0.2560, 0.4420", \
            "0.0903, 0.1275, 0.1740, 0.2670, 0.4530", \
            "0.1123, 0.1495, 0.1960, 0.2890, 0.4750" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          values ( \
            "1.1211, 1.1487, 1.1832, 1.2522, 1.3902", \
            "1.1319, 1.1595, 1.1940, 1.2630, 1.4010", \
            "1.1499, 1.1775, 1.2120, 1.2810, 1.4190", \
            "1.1859, 1.2135, 1.2480, 1.3170, 1.4550", \
            "1.2579, 1.2855, 1.3200, 1.3890, 1.5270" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.1049, 0.1357, 0.1742, 0.2512, 0.4052", \
            "0.1074, 0.1382, 0.1767, 0.2537, 0.4077", \
            "0.1117, 0.1425, 0.1810, 0.2580, 0.4120", \
            "0.1202, 0.1510, 0.1895, 0.2665, 0.4205", \
            "0.1372, 0.1680, 0.2065, 0.2835, 0.4375" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0026;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          values ("0.1730, 0.1890, 0.2660");
        }
        rise_constraint (pulse_3) {
          values ("0.1440, 0.1610, 0.2340");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3) {
          values ("0.0840, 0.0970, 0.1410");
        }
        fall_constraint (constraint_3) {
          values ("0.1160, 0.1310, 0.1830");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3) {
          values ("-0.0350, -0.0260, 0.0090");
        }
        fall_constraint (constraint_3) {
          values ("-0.0570, -0.0450, -0.0180");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0031;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3) {
          values ("0.0630, 0.0760, 0.1210");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3) {
          values ("0.0230, 0.0360, 0.0740");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          values ("0.2040, 0.2180, 0.2910");
        }
      }
    }
  }
}
