library (probe_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.1");
    index_2 ("0.02, 0.1");
  }
  lu_table_template (pulse_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.021");
  }
  cell (entrysync_dffr_x1) {
    pin (D) {
      direction : input;
      max_transition : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.20, 0.24", "0.10, 0.14");
        }
        fall_constraint (constraint_2x2) {
          values ("0.30, 0.30", "0.30, 0.30");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.10, -0.10", "-0.10, -0.10");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.10, -0.10", "-0.10, -0.10");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 0.174;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) {
          values ("0.15, 0.25");
        }
        fall_constraint (pulse_2) {
          values ("0.20, 0.20");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ("0.20, 0.20", "0.20, 0.20");
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.10, 0.30", "0.20, 0.40");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.15", "0.05, 0.15");
        }
      }
    }
  }
}
