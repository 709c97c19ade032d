/* =============================================================================
   open_group.lib                   cell group still open at the end of the file
   ============================================================================= */

library (open_group) {
  time_unit : "1ns";
  cell (th22_x1) {
    area : 14.5152;
    pin (Y) {
      direction : output;
    }
