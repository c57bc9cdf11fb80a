/* stand-in library for the receiver tests of tests/char.test */
library (lightest) {
  cell (rcv) {
    pin (A) {
      capacitance : 0.00238;
    }
  }
  cell (big) {
    pin (A) {
      capacitance : 0.00339;
    }
  }
  cell (small) {
    pin (A) {
      capacitance : 0.00239;
    }
  }
  cell (tiny) {
    pin (A) {
      capacitance : 0.00237;
    }
  }
  cell (bare) {
    pin (A) {
      direction : input;
    }
  }
  cell (garbled) {
    pin (A) {
      capacitance : 2.4ff;
    }
  }
}
