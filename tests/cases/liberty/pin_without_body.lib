/* pin A has no braces and no body */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (INV_X1) {
    area : 4.8384;
    pin (A);
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
