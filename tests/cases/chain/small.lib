/* A hand-written library for the chain's Liberty lookup: thresholds of 30% to 70% on the rise and
   10% to 90% on the fall, a derate of 0.5, and CI to CO arcs that differ in every side state. */

library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_rise : 70;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.005");
  }
  cell (um_fa_mirror_1) {
    pin (S) {
      direction : "output";
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        when : "A&!B";
        cell_rise (delay_2x2) {
          values ("5, 5", "5, 5");
        }
        cell_fall (delay_2x2) {
          values ("6, 6", "6, 6");
        }
      }
    }
    pin (CO) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B&CI";
        cell_rise (delay_2x2) {
          values ("7, 7", "7, 7");
        }
        cell_fall (delay_2x2) {
          values ("8, 8", "8, 8");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        when : "!A&B";
        cell_rise (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        cell_fall (delay_2x2) {
          values ("2, 2", "2, 2");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        when : "A & !B";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.005");
          values ( \
            "0.10, 0.14", \
            "0.18, 0.22" \
          );
        }
        cell_fall (delay_2x2) {
          values ("0.30, 0.38", "0.34, 0.42");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("3, 3", "3, 3");
        }
        cell_fall (delay_2x2) {
          values ("4, 4", "4, 4");
        }
      }
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.004;
      rise_capacitance : 0.003;
      fall_capacitance : 0.002;
    }
  }
}
