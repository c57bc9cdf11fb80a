/* pin A without capacitance, no leakage of state !A */
library (stand_in) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (pn_inv4) {
    leakage_power () {
      value : 78.5;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 0.5;
    }
  }
}
