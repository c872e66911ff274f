/* the function of pin Y is a number */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (INV_X1) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : 1.5;
    }
  }
}
