/* the ff group of DFFR_X1 is clocked on its own output Q */
library (gravel_case) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (DFFR_X1) {
    area : 24.192;
    ff (IQ, IQN) {
      clocked_on : "Q";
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
