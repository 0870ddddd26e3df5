library (meta_case) {
  time_unit : "1ns";
  /* a template like the entrysync Liberty's, related pin first */
  lu_table_template (related_first) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.2");
    index_2 ("0.02, 0.1, 0.2");
  }
  /* the PDK's order, constrained pin first */
  lu_table_template (constrained_first) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.2");
    index_2 ("0.02, 0.1, 0.2");
  }
  cell (related_flop) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_first) {
          values ( \
            "-0.5, -0.5, -0.5", \
            "-0.5, -0.5, -0.5", \
            "-0.5, -0.5, -0.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_first) {
          values ( \
            "0.10, 0.14, 0.18", \
            "0.20, 0.24, 0.28", \
            "0.40, 0.44, 0.48" \
          );
        }
        fall_constraint (related_first) {
          values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
        }
      }
    }
  }
  cell ("constrained_flop") {
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint (constrained_first) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.02, 0.1, 0.2");
          values ( \
            "0.10, 0.20, 0.40", \
            "0.14, 0.24, 0.44", \
            "0.18, 0.28, 0.48" \
          );
        }
      }
    }
  }
}
