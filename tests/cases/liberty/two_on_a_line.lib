/* =============================================================================
   two_on_a_line.lib                two attributes on one line without a semicolon
   ============================================================================= */

library (two_on_a_line) {
  time_unit : "1ns";
  cell (th22_x1) {
    area : 14.5152 dont_use : true;
  }
}
