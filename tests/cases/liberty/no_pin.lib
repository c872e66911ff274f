/* the cell INV_X1 has no pin */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (INV_X1) {
    area : 4.8384;
  }
}
