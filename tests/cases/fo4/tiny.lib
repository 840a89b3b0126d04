library (tiny) {
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.00275;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ( \
            "0.020, 0.060", \
            "0.040, 0.100" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ( \
            "0.010, 0.050", \
            "0.030, 0.070" \
          );
        }
      }
    }
  }
}
