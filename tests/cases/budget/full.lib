/* =============================================================================
   full.lib                         7 by 7 tables, two points off plane
   ============================================================================= */

library (full) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (th22_x1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10672, 0.17392, 0.22072, 0.29812, 0.42772, 0.64372, 1.00372", \
            "0.12232, 0.18952, 0.23632, 0.31372, 0.44332, 0.65932, 1.01932", \
            "0.1378, 0.205, 0.2518, 0.3292, 0.4588, 0.6748, 1.0348", \
            "0.16888, 0.23608, 0.28288, 0.36028, 0.48988, 0.70588, 1.06588", \
            "0.24116, 0.29836, 0.34516, 0.42256, 0.55216, 0.76816, 1.12816", \
            "0.3556, 0.4228, 0.4696, 0.547, 0.6766, 0.8926, 1.2526", \
            "0.60448, 0.67168, 0.71848, 0.79588, 0.92548, 1.14148, 1.50148" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03493, 0.12453, 0.18693, 0.29013, 0.46293, 0.75093, 1.23093", \
            "0.03883, 0.12843, 0.19083, 0.29403, 0.46683, 0.75483, 1.23483", \
            "0.0427, 0.1323, 0.1947, 0.2979, 0.4707, 0.7587, 1.2387", \
            "0.05047, 0.14007, 0.20247, 0.30567, 0.47847, 0.76647, 1.24647", \
            "0.06604, 0.15564, 0.21804, 0.32124, 0.49404, 0.78204, 1.26204", \
            "0.09715, 0.18675, 0.24915, 0.35235, 0.52515, 0.81315, 1.29315", \
            "0.15937, 0.24897, 0.31137, 0.41457, 0.58737, 0.87537, 1.35537" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11715, 0.17315, 0.21215, 0.27665, 0.38465, 0.56465, 0.86465", \
            "0.13665, 0.19265, 0.23165, 0.29615, 0.40415, 0.58415, 0.88415", \
            "0.156, 0.212, 0.251, 0.3155, 0.4235, 0.6035, 0.9035", \
            "0.19485, 0.25085, 0.28985, 0.35435, 0.46235, 0.64235, 0.94235", \
            "0.2727, 0.3287, 0.3677, 0.4322, 0.5402, 0.7202, 1.0202", \
            "0.42825, 0.48425, 0.52325, 0.58775, 0.69575, 0.87575, 1.17575", \
            "0.73935, 0.79535, 0.83435, 0.89885, 1.00685, 1.18685, 1.48685" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033744, 0.100944, 0.147744, 0.225144, 0.354744, 0.570744, 0.930744", \
            "0.036864, 0.104064, 0.150864, 0.228264, 0.357864, 0.573864, 0.933864", \
            "0.03996, 0.10716, 0.15396, 0.23136, 0.36496, 0.57696, 0.93696", \
            "0.046176, 0.113376, 0.160176, 0.237576, 0.367176, 0.583176, 0.943176", \
            "0.058632, 0.125832, 0.172632, 0.250032, 0.379632, 0.595632, 0.955632", \
            "0.08352, 0.15072, 0.19752, 0.27492, 0.40452, 0.62052, 0.98052", \
            "0.133296, 0.200496, 0.247296, 0.324696, 0.454296, 0.670296, 1.0303" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0080206, 0.0080654, 0.0080966, 0.0081482, 0.0082346, 0.0083786, 0.0086186", \
            "0.0080986, 0.0081434, 0.0081746, 0.0082262, 0.0083126, 0.0084566, 0.0086966", \
            "0.008176, 0.0082208, 0.008252, 0.0083036, 0.00839, 0.008534, 0.008774", \
            "0.0083314, 0.0083762, 0.0084074, 0.008459, 0.0085454, 0.0086894, 0.0089294", \
            "0.0086428, 0.0086876, 0.0087188, 0.0087704, 0.0088568, 0.0090008, 0.0092408", \
            "0.009265, 0.0093098, 0.009341, 0.0093926, 0.009479, 0.009623, 0.009863", \
            "0.0105094, 0.0105542, 0.0105854, 0.010637, 0.0107234, 0.0108674, 0.0111074" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0120206, 0.0120654, 0.0120966, 0.0121482, 0.0122346, 0.0123786, 0.0126186", \
            "0.0120986, 0.0121434, 0.0121746, 0.0122262, 0.0123126, 0.0124566, 0.0126966", \
            "0.012176, 0.0122208, 0.012252, 0.0123036, 0.01239, 0.012534, 0.012774", \
            "0.0123314, 0.0123762, 0.0124074, 0.012459, 0.0125454, 0.0126894, 0.0129294", \
            "0.0126428, 0.0126876, 0.0127188, 0.0127704, 0.0128568, 0.0130008, 0.0132408", \
            "0.013265, 0.0133098, 0.013341, 0.0133926, 0.013479, 0.013623, 0.013863", \
            "0.0145094, 0.0145542, 0.0145854, 0.014637, 0.0147234, 0.0148674, 0.0151074" \
          );
        }
      }
    }
  }
}
