/* stand-in library for the static power tests of tests/char.test */
library (leakage) {
  leakage_power_unit : "1pW";
  default_cell_leakage_power : 0;
  cell (own) {
    cell_leakage_power : 1.969e+08;
  }
  cell (none) {
    area : 45.36;
  }
  cell (garbled) {
    cell_leakage_power : 2e8pW;
  }
}
