/* the area of INV_X1 carries a unit */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (INV_X1) {
    area : 4.8384um;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
