/* garbled capacitance of pin A and leakage of state !A */
library (stand_in) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (pn_inv4) {
    leakage_power () {
      value : 6.97e+07.1;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0058x;
    }
  }
}
