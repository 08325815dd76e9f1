library (amvel_sg13g2_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  cell (amvel_lsgate_1) {
    pin (EN) {
      direction : input;
      capacitance : 5.0;
      rise_capacitance : 5.0;
      fall_capacitance : 5.0;
    }
    pin (ENB) {
      direction : input;
      capacitance : 15.0;
      fall_capacitance : 15.0;
    }
  }
}
