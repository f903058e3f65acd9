cell (a) {
  area : 1;
}
