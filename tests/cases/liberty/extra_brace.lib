/* =============================================================================
   extra_brace.lib                  closing brace with no group to close
   ============================================================================= */

library (extra_brace) {
  time_unit : "1ns";
  cell (th22_x1) {
    area : 14.5152;
  }
  }
}
