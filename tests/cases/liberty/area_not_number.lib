/* the area of INV_X1 is a word */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (INV_X1) {
    area : wide;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
