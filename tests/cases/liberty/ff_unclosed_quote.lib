/* the clocked_on value of the ff group lacks its closing quote */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (DFFR_X1) {
    area : 24.192;
    ff (IQ, IQN) {
      clocked_on : "CLK;
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
