/* Liberty that OpenSTA reads with warnings: an arc from a pin the cell lacks */
library (warn) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (warn_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "B";
        cell_rise (scalar) {
          values ("0.01");
        }
      }
    }
  }
}
