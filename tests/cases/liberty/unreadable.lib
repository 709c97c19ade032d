/* =============================================================================
   unreadable.lib                   attribute without its colon
   ============================================================================= */

library (unreadable) {
  time_unit : "1ns";
  cell (th22_x1) {
    area 14.5152;
  }
}
