/* =============================================================================
   kept.lib                         5 by 5 subset of full.lib
   ============================================================================= */

library (kept) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (TIMING_DELAY_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (th22_x1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.10672, 0.17392, 0.29812, 0.64372, 1.00372", \
            "0.12232, 0.18952, 0.31372, 0.65932, 1.01932", \
            "0.16888, 0.23608, 0.36028, 0.70588, 1.06588", \
            "0.3556, 0.4228, 0.547, 0.8926, 1.2526", \
            "0.60448, 0.67168, 0.79588, 1.14148, 1.50148" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03493, 0.12453, 0.29013, 0.75093, 1.23093", \
            "0.03883, 0.12843, 0.29403, 0.75483, 1.23483", \
            "0.05047, 0.14007, 0.30567, 0.76647, 1.24647", \
            "0.09715, 0.18675, 0.35235, 0.81315, 1.29315", \
            "0.15937, 0.24897, 0.41457, 0.87537, 1.35537" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.11715, 0.17315, 0.27665, 0.56465, 0.86465", \
            "0.13665, 0.19265, 0.29615, 0.58415, 0.88415", \
            "0.19485, 0.25085, 0.35435, 0.64235, 0.94235", \
            "0.42825, 0.48425, 0.58775, 0.87575, 1.17575", \
            "0.73935, 0.79535, 0.89885, 1.18685, 1.48685" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.033744, 0.100944, 0.225144, 0.570744, 0.930744", \
            "0.036864, 0.104064, 0.228264, 0.573864, 0.933864", \
            "0.046176, 0.113376, 0.237576, 0.583176, 0.943176", \
            "0.08352, 0.15072, 0.27492, 0.62052, 0.98052", \
            "0.133296, 0.200496, 0.324696, 0.670296, 1.0303" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0080206, 0.0080654, 0.0081482, 0.0083786, 0.0086186", \
            "0.0080986, 0.0081434, 0.0082262, 0.0084566, 0.0086966", \
            "0.0083314, 0.0083762, 0.008459, 0.0086894, 0.0089294", \
            "0.009265, 0.0093098, 0.0093926, 0.009623, 0.009863", \
            "0.0105094, 0.0105542, 0.010637, 0.0108674, 0.0111074" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0120206, 0.0120654, 0.0121482, 0.0123786, 0.0126186", \
            "0.0120986, 0.0121434, 0.0122262, 0.0124566, 0.0126966", \
            "0.0123314, 0.0123762, 0.012459, 0.0126894, 0.0129294", \
            "0.013265, 0.0133098, 0.0133926, 0.013623, 0.013863", \
            "0.0145094, 0.0145542, 0.014637, 0.0148674, 0.0151074" \
          );
        }
      }
    }
  }
}
