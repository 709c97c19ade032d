/* =============================================================================
   two_libraries.lib                two library groups in one file
   ============================================================================= */

library (first) {
  time_unit : "1ns";
}
library (second) {
  time_unit : "1ns";
}
