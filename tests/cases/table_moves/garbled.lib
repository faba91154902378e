/* table_moves cases, a library cut short inside a table */
library (moves_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (share_in) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.2, 0.31", "0.45, 0.58");
