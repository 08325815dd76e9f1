library (amvel_sg13g2_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (amvel_delay_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (amvel_lsconv_1) {
    area : 87.0912;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (amvel_delay_7x8) {
          values ("0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106, 0.107", \
                  "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116, 0.117", \
                  "0.120, 0.121, 0.122, 0.1
