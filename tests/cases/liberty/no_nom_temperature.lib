/* the library has no nom_temperature */
library (gravel_case) {
  nom_voltage : 1.2;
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
