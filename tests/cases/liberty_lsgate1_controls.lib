library (amvel_sg13g2_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (amvel_lsgate_1) {
    pin (EN) {
      direction : input;
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.005;
    }
    pin (ENB) {
      direction : input;
      capacitance : 0.015;
      fall_capacitance : 0.015;
    }
  }
}
