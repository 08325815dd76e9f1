library (domains_kit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  cell (sg13g2_buf_1) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
  cell (sg13g2_tiehi) {
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sg13g2_tielo) {
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
