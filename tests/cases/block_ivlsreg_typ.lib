/* stand-in for ivlsreg's typ Liberty, with its header and the block's three cells in single values */
library (ivlsreg_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  cell (ivls_lh_1) {
    area : 54.432;
    pin (A) { direction : input; capacitance : 0.007; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.4"); }
        cell_fall (scalar) { values ("1.6"); }
        rise_transition (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.3"); }
      }
    }
  }
  cell (ivdfrbp2_1) {
    area : 94.3488;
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
    pin (CLK) { direction : input; clock : true; capacitance : 0.003; }
    pin (RESET_B) { direction : input; capacitance : 0.015; }
    pin (D0) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.1"); }
        fall_constraint (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.1"); }
        fall_constraint (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.5"); }
        cell_fall (scalar) { values ("0.5"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.5"); }
        cell_fall (scalar) { values ("0.5"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
    pin (Q_N0) { direction : output; function : "IQN0"; }
    pin (Q_N1) { direction : output; function : "IQN1"; }
  }
  cell (ivlsdfrbp_1) {
    area : 83.4624;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.003; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (RESET_B) { direction : input; capacitance : 0.007; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.8"); }
        cell_fall (scalar) { values ("1.4"); }
        rise_transition (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.3"); }
      }
    }
  }
}
