/* stand-in for the kit's typ Liberty, with its header and the block's four kit cells in single values */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  cell (sg13g2_buf_2) {
    area : 5.4432;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
  }
  cell (sg13g2_buf_4) {
    area : 9.072;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    pin (A0) { direction : input; capacitance : 0.002; }
    pin (A1) { direction : input; capacitance : 0.002; }
    pin (S) { direction : input; capacitance : 0.004; }
    pin (X) { direction : output; function : "(A0 & !S) | (A1 & S)"; }
  }
  cell (sg13g2_tiehi) {
    area : 5.4432;
    pin (L_HI) { direction : output; function : "1"; }
  }
}
