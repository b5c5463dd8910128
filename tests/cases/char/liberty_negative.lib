/* liberty_negative.lib: a clock-to-output table whose middle entry is negative */
library (case) {
  cell (cml_dlat_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.08, 0.09, 0.12", "0.05, -0.01, 0.1", "0.01, 0.02, 0.04");
        }
        cell_fall (delay_3x3) {
          values ("0.06, 0.07, 0.09", "0.05, 0.06, 0.08", "0.01, 0.02, 0.04");
        }
      }
    }
  }
}
