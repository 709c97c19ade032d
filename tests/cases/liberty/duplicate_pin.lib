/* =============================================================================
   duplicate_pin.lib                cell with the same pin twice
   ============================================================================= */

library (duplicate_pin) {
  time_unit : "1ns";
  cell (th22_x1) {
    pin (A) {
      direction : input;
    }
    pin (A) {
      direction : input;
    }
  }
}
