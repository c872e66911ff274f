/* the library has no cell */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
}
