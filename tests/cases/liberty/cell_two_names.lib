/* the cell group holds two names */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (INV_X1, INV_X2) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
