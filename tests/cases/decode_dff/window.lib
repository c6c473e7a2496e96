/* Hand-written test input: the window groups of cmos2ddpl_1 and ddpl_dff_1 that the decode bench reads, with unequal figures on D and D_N; ddpl_dff_1's are the characteriser's at typ_1p20V_25C on the extracted cell. */
library (decode_dff_window) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  cell (cmos2ddpl_1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : non_seq_setup_falling;
        rise_constraint (scalar) {
          values ("-0.0019531");
        }
        fall_constraint (scalar) {
          values ("-0.063477");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : non_seq_hold_falling;
        rise_constraint (scalar) {
          values ("0.62338");
        }
        fall_constraint (scalar) {
          values ("0.56672");
        }
      }
    }
  }
  cell (ddpl_dff_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.2046");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0453");
        }
      }
    }
    pin (D_N) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.165");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0667");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
}
