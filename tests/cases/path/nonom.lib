/* Liberty with a temperature but no nominal voltage */
library (nonom) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
}
