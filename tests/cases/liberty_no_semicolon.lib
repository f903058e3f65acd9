library (broken) {
  cell (a) {
    area : 1
  }
}
