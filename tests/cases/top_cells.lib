library (small) {
  cell (lib_inv) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
  cell (lib_nand2) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell (lib_dffr) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (R_N) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "!R_N";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (lib_tiehi) {
    pin (H) {
      direction : "output";
      function : "1";
    }
  }
}
