/* =============================================================================
   short.lib                        every statement form the reader takes
   ============================================================================= */

library (short) {
  comment : "two cells, one with a statetable";
  time_unit : "1ns";
  nom_voltage : 1.2;
  capacitive_load_unit (1,pf);
  delay_model : table_lookup
  lu_table_template (TIMING_DELAY_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02, 0.04");
  }
  cell (latch_x1) {
    area : 7.2576;
    statetable ("D G", "IQ") {
      table : "- L : - : N ,\
               L H : - : L ,\
               H H : - : H ";
    }
    /* output
       pin */
    pin (Q) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "D";
        cell_rise (TIMING_DELAY_2x3) {
          values ( \
            "0.11, 0.12, 0.13", \
            "0.21, 0.22, 0.23" \
          );
        }
      }
    }
    bus (D[0:3]) { direction : input; }
  };
  cell ("inv_x1") { area : 3.6288; pin (A) { direction : input; capacitance : 0.002; } }
}
