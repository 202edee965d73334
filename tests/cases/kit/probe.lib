library (probe) {
  cell (probe_einv) {
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!(A)";
      three_state : "TE_B";
    }
  }
  cell (probe_hold) {
    pin (SH) {
      direction : inout;
    }
  }
  cell (probe_xor) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
    }
  }
  cell (probe_nand) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
