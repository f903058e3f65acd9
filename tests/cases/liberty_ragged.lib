library (ragged) {
  cell (a) {
    pin (Y) {
      timing () {
        cell_rise (scalar) {
          index_1 ("0.01, 0.07");
          index_2 ("0.5, 5");
          values ("0.011, 0.022", "0.033");
        }
      }
    }
  }
}
