library (nodata) {
  cell (LSCONV_X1) {
    is_level_shifter : true;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
    }
  }
}
