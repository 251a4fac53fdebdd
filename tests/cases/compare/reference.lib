/* A small library for the tests of the reference comparison, written by hand: one cell of one input
   and one output, with 2 by 2 tables. */
library (compare_case) {
  time_unit : "1ns";
  cell (case_inv_1) {
    area : 1;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "1";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0200, 0.0400", \
            "0.1000, 0.3000" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0150, 0.0500", \
            "0.0800, 0.2000" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0180, 0.0350", \
            "0.0900, 0.2500" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0120, 0.0400", \
            "0.0700, 0.1800" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "1";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0010, 0.0012", \
            "0.0015, 0.0020" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0008, 0.0009", \
            "0.0011, 0.0016" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0025;
      rise_capacitance_range (0.0024, 0.0025);
      fall_capacitance : 0.0023;
      fall_capacitance_range (0.0022, 0.0023);
    }
  }
}
