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
