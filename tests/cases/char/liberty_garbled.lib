/* liberty_garbled.lib: a cell group closed with a bracket the format does not have */
library (case) {
  time_unit : "1ns";
  cell (cml_buf_1) {
    area : 125.194;
  ]
}
