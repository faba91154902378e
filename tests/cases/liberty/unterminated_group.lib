/* The second cell is never closed, nor is the library. */
library (dapath_open) {
  cell (closed_cell) {
    area : 1 ;
  }
  cell (open_cell) {
    area : 2 ;
    pin (A) {
      direction : input ;
    }
