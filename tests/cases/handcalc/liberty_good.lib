/* stand-in library: another cell with an A pin, units other than the characteriser's */
library (stand_in) {
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  cell (other) {
    pin (A) {
      direction : input;
      capacitance : 9.0;
    }
  }
  cell (pn_inv4) {
    leakage_power () {
      value : 6.5e+04;
      when : "!A";
    }
    leakage_power () {
      value : 0.08;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 5.5;
    }
    pin (Y0) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
      }
    }
  }
}
