/* Hand-written library for the pulse width reader: index 0.02, 0.08, 0.15 ns */
library (pulses_ss) {
  time_unit : "1ns";
  lu_table_template (related_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.08, 0.15");
  }
  cell (CPFF_X1) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (related_3) {
          values ("0.1, 0.2, 0.34");
        }
        fall_constraint (related_3) {
          values ("3.0, 3.0, 3.0");
        }
      }
    }
  }
  cell (CPFF_X2) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (related_3) {
          values ("0.3, 0.3, 0.3");
        }
      }
    }
  }
  cell (CPLT_X1) {
    pin (GATE) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (related_3) {
          values ("0.8, 0.7, 0.6");
        }
      }
    }
  }
}
