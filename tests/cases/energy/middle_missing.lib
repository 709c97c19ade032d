/* =============================================================================
   middle_missing.lib               power table whose axes lack the middle point
   ============================================================================= */

library (middle_missing) {
  time_unit : "1ns";
  cell (th22_x1) {
    pin (Y) {
      direction : "output";
      internal_power () {
        related_pin : "A";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.171, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.001, 0.002, 0.003, 0.004, 0.005", \
                  "0.001, 0.002, 0.003, 0.004, 0.005", \
                  "0.001, 0.002, 0.003, 0.004, 0.005", \
                  "0.001, 0.002, 0.003, 0.004, 0.005", \
                  "0.001, 0.002, 0.003, 0.004, 0.005");
        }
      }
    }
  }
}
