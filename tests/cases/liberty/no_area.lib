/* the cell INV_X1 has no area */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (INV_X1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
