/* Library header whose cell group is left open */
library (broken) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_1 {
    area : 5.4432;
