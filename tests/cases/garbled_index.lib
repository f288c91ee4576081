library (garbled_index) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (cc_small_1) {
    pin (X) {
      timing () {
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1");
        }
      }
    }
  }
}
