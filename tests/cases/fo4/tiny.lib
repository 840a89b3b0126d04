library (tiny) {
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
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
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.110" \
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
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ( \
            "0.010, 0.030", \
            "0.020, 0.040" \
          );
        }
      }
    }
  }
}
