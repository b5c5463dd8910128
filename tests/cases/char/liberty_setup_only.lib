/* liberty_setup_only.lib: a latch data pin with a setup and no hold */
library (case) {
  cell (cml_dlat_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          values ("-0.02");
        }
        fall_constraint (constraint_1x1) {
          values ("-0.02");
        }
      }
    }
  }
}
