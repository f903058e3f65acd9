library (broken) {
  cell (a) {
    area : 1;
  }
}
cell (b) {
  area : 2;
}
