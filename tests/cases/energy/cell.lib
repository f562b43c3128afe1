/* ----------------------------------------------------------------------------
 * cell.lib    Clock and Q power of aplv_dffpg, hand-set values
 * ---------------------------------------------------------------------------- */

library (energy_case) {
  cell (aplv_dffpg) {
    area : 66.3264;
    pin (CLK) {
      direction : input;
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0010, 0.0011, 0.0020, 0.0030, 0.0040");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0090, 0.0091, 0.0092, 0.0093, 0.0094");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "!CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0300, 0.0301, 0.0302, 0.0303, 0.0304");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0400, 0.0401, 0.0402, 0.0403, 0.0404");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.0005, -0.0005, -0.0005, -0.0005, -0.0005");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0010, 0.0010, 0.0010, 0.0010, 0.0010");
        }
      }
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.0007, 0.01638, 0.04536, 0.126, 0.21");
          values ("0.0101, 0.0102, 0.0103, 0.0104, 0.0105", \
                  "0.0111, 0.0112, 0.0113, 0.0114, 0.0115", \
                  "0.0121, 0.0122, 0.0150, 0.0124, 0.0125", \
                  "0.0131, 0.0132, 0.0133, 0.0134, 0.0135", \
                  "0.0141, 0.0142, 0.0143, 0.0144, 0.0145");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.0007, 0.01638, 0.04536, 0.126, 0.21");
          values ("0.0201, 0.0202, 0.0203, 0.0204, 0.0205", \
                  "0.0211, 0.0212, 0.0213, 0.0214, 0.0215", \
                  "0.0221, 0.0222, 0.0160, 0.0224, 0.0225", \
                  "0.0231, 0.0232, 0.0233, 0.0234, 0.0235", \
                  "0.0241, 0.0242, 0.0243, 0.0244, 0.0245");
        }
      }
    }
  }
}
