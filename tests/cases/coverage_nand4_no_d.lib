/*
 Test library holding timing groups only, without the D to Y group of sg13g2_nand4_1.
*/
library (coverage_nand4_no_d) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_nand4_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function  : "!(A&B&C&D)";
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
      }
      timing () {
        related_pin  : "B";
        timing_sense : negative_unate;
        timing_type  : combinational;
      }
      timing () {
        related_pin  : "C";
        timing_sense : negative_unate;
        timing_type  : combinational;
      }
    }
  }
}
