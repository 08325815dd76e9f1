library (timing_garbled) {
  cell (amvel_lsconv_1) {
    area : 1;
