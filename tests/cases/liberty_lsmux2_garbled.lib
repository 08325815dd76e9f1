library (amvel_sg13g2_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (amvel_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174");
    index_2 ("0.001, 0.01");
  }
  cell (amvel_lsmux2_1) {
    pin (A0) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(A0 & !S) | (A1 & S)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (amvel_delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.01");
          values ("0.40, 0.45", \
                  "0.41, 0.4
