library (broken) {
  cell (a) {
    pin (A) {
      direction input;
    }
  }
}
