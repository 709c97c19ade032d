/* =============================================================================
   open_string.lib                  string without its closing quote
   ============================================================================= */

library (open_string) {
  time_unit : "1ns";
  comment : "no closing quote;
  cell (th22_x1) {
    area : 14.5152;
  }
}
