/*
 Test library holding timing groups only, with a default group per related pin and a when group per stack-position class.
*/
library (coverage_written) {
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
      timing () {
        related_pin  : "D";
        timing_sense : negative_unate;
        timing_type  : combinational;
      }
    }
  }
  cell (sg13g2_mux2_1) {
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function  : "(A0&!S)|(A1&S)";
      timing () {
        related_pin  : "A0";
        timing_sense : positive_unate;
        timing_type  : combinational;
      }
      timing () {
        related_pin  : "A1";
        timing_sense : positive_unate;
        timing_type  : combinational;
      }
      timing () {
        related_pin  : "S";
        timing_sense : non_unate;
        timing_type  : combinational;
      }
      timing () {
        related_pin  : "S";
        timing_sense : positive_unate;
        timing_type  : combinational;
        when         : "!A0&A1";
      }
      timing () {
        related_pin  : "S";
        timing_sense : negative_unate;
        timing_type  : combinational;
        when         : "A0&!A1";
      }
    }
  }
  cell (sg13g2_a221oi_1) {
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (B2) {
      direction : input;
    }
    pin (C1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function  : "!((A1&A2)|(B1&B2)|C1)";
      timing () {
        related_pin  : "A1";
        timing_sense : negative_unate;
        timing_type  : combinational;
      }
      timing () {
        related_pin  : "A2";
        timing_sense : negative_unate;
        timing_type  : combinational;
      }
      timing () {
        related_pin  : "B1";
        timing_sense : negative_unate;
        timing_type  : combinational;
      }
      timing () {
        related_pin  : "B2";
        timing_sense : negative_unate;
        timing_type  : combinational;
      }
      timing () {
        related_pin  : "C1";
        timing_sense : negative_unate;
        timing_type  : combinational;
      }
    }
  }
}
