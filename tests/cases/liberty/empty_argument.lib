/* =============================================================================
   empty_argument.lib               complex attribute with an empty argument
   ============================================================================= */

library (empty_argument) {
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_2x2) {
    index_1 ("0.1, 0.2",, "0.3");
  }
}
