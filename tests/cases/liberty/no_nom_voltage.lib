/* the library has no nom_voltage */
library (gravel_case) {
  nom_temperature : 25;
  cell (INV_X1) {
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
