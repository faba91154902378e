/* table_moves cases, time in units of 10 ps */
library (moves_tenps_old) {
  capacitive_load_unit (1,pf);
  time_unit : "10ps";
  cell (ten) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("1.0, 2.5", "4.0, 6.0");
        }
      }
    }
  }
}
