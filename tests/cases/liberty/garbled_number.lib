/* =============================================================================
   garbled_number.lib               letter inside a table index
   ============================================================================= */

library (garbled_number) {
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_2x2) {
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.o2");
  }
}
