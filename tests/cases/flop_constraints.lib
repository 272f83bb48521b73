library (cases) {
  cell (ibdual_dfrbpq_1) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.05, -0.04, -0.03", \
            "-0.02, -0.01, 0", \
            "0.01, 0.02, 0.03" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.06, -0.05, -0.04", \
            "-0.03, -0.02, -0.01", \
            "0, 0.01, 0.02" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.215, 0.2, 0.19", \
            "0.3, 0.29, 0.28", \
            "0.5, 0.49, 0.48" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.26, 0.25, 0.24", \
            "0.35, 0.34, 0.33", \
            "0.55, 0.54, 0.53" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.2, 0.19, 0.18", \
            "0.3, 0.29, 0.28", \
            "0.5, 0.49, 0.48" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.146, -0.14, -0.13", \
            "-0.3, -0.29, -0.28", \
            "-0.5, -0.49, -0.48" \
          );
        }
      }
    }
  }
}
