/* slow.lib    Constraint tables of aplv_dffpg, distinct middle entries */
library (crossing_case) {
  time_unit : "1ns";
  cell (aplv_dffpg) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.100, 0.861, 1.500");
        }
        fall_constraint (width_template) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.200, 1.171, 1.600");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ("0.9, 0.9, 0.9", "0.9, 1.0698, 0.9", "0.9, 0.9, 0.9");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ("0.8, 0.8, 0.8", "0.8, 0.9225, 0.8", "0.8, 0.8, 0.8");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ("-0.9, -0.9, -0.9", "-0.9, -1.0441, -0.9", "-0.9, -0.9, -0.9");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ("-0.8, -0.8, -0.8", "-0.8, -0.8935, -0.8", "-0.8, -0.8, -0.8");
        }
      }
    }
  }
}
