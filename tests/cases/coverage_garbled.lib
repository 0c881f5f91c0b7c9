/* Written library cut off inside a timing group */
library (coverage_garbled) {
  cell (sg13g2_nand4_1) {
    pin (Y) {
      direction : output;
      function  : "!(A&B&C&D)";
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate
