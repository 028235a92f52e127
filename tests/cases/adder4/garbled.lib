library (garbled) {
  cell (sg13g2_inv_1) {
    area : 1
    pin (A) { direction : input; 
}
