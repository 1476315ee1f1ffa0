/* Trimmed from the clock pin of sg13g2_dfrbpq_1 in the kit's typical
   standard-cell library, for the Liberty reader's tests. */
library (clock_pin_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.00276976;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0926208, 0.852051, 2.08496, 4.13818" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.131073, 0.852051, 2.08496, 4.13818" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00141954;
    }
  }
}
