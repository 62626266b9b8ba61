/* ==========================================================================
   entry_check.lib           constraint tables of one flip-flop
   ========================================================================== */
library (entry_check) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (slice_dfrff_x1) {
    area : 125.8;
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.1, 0.463, 2");
          values ("0.5, 0.47, 0.48");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.1, 0.463, 2");
          values ("0.47, 0.53, 0.92");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2");
          index_2 ("0.1, 0.463, 2");
          values ("0.35, 0.29, 0.28", "0.44, 0.37, 0.35", "0.64, 0.57, 0.52");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2");
          index_2 ("0.1, 0.463, 2");
          values ("0.30, 0.23, 0.15", "0.41, 0.35, 0.26", "0.76, 0.70, 0.62");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2");
          index_2 ("0.1, 0.463, 2");
          values ("-0.01, 0.03, 0.07", "-0.05, -0.03, 0.005", "-0.05, -0.04, -0.05");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2");
          index_2 ("0.1, 0.463, 2");
          values ("-0.01, 0.04, 0.12", "-0.10, -0.055, 0.03", "-0.32, -0.29, -0.20");
        }
      }
    }
    pin (Q) {
      direction : output;
    }
  }
}
