library (unclosed) {
  cell (X) {
    area : 1;
}
