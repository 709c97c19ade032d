/* =============================================================================
   no_value.lib                     attribute with an empty value
   ============================================================================= */

library (no_value) {
  time_unit : "1ns";
  cell (th22_x1) {
    area : ;
  }
}
