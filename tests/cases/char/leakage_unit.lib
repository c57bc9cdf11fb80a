/* stand-in library for the static power tests of tests/char.test: a unit Liberty does not allow */
library (leakage_unit) {
  leakage_power_unit : "1 picowatt";
  cell (own) {
    cell_leakage_power : 1.969e+08;
  }
}
