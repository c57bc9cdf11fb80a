/* stand-in library for the static power tests of tests/char.test: another unit, no default */
library (leakage_nw) {
  leakage_power_unit : "10nW";
  cell (own) {
    cell_leakage_power : 19690;
  }
  cell (none) {
    area : 45.36;
  }
}
