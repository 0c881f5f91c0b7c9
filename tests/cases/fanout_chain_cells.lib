/*
 Hand-written test case for the fan-out chain's OpenSTA side: sg13g2_inv_1
 and sg13g2_nand2_1 with made-up 2x2 tables whose corners all differ, unequal
 rise and fall pin capacitance, and a rise_capacitance_range on nand2 pin B.
 The values are not characterised.
*/
library (fanout_chain_cells) {
  delay_model                   : table_lookup;
  time_unit                     : "1ns";
  voltage_unit                  : "1V";
  current_unit                  : "1uA";
  pulling_resistance_unit       : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise      : 50;
  input_threshold_pct_fall      : 50;
  output_threshold_pct_rise     : 50;
  output_threshold_pct_fall     : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library      : 1;
  nom_process                   : 1;
  nom_temperature               : 25;
  nom_voltage                   : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 3");
    index_2 ("0.001, 0.4");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction        : input;
      rise_capacitance : 0.004;
      fall_capacitance : 0.003;
      capacitance      : 0.004;
    }
    pin (Y) {
      direction : output;
      function  : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 3");
          index_2 ("0.001, 0.4");
          values ("0.010, 1.610", "0.310, 2.410");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 3");
          index_2 ("0.001, 0.4");
          values ("0.020, 2.420", "0.120, 2.820");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 3");
          index_2 ("0.001, 0.4");
          values ("0.008, 1.208", "0.208, 1.808");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 3");
          index_2 ("0.001, 0.4");
          values ("0.015, 1.615", "0.095, 1.895");
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction        : input;
      rise_capacitance : 0.0035;
      fall_capacitance : 0.0025;
      capacitance      : 0.0035;
    }
    pin (B) {
      direction        : input;
      rise_capacitance : 0.005;
      fall_capacitance : 0.002;
      capacitance      : 0.005;
      rise_capacitance_range (0.0042, 0.0063);
    }
    pin (Y) {
      direction : output;
      function  : "!(A&B)";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 3");
          index_2 ("0.001, 0.4");
          values ("0.012, 1.412", "0.262, 2.012");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 3");
          index_2 ("0.001, 0.4");
          values ("0.018, 2.218", "0.108, 2.608");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 3");
          index_2 ("0.001, 0.4");
          values ("0.009, 1.109", "0.189, 1.589");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 3");
          index_2 ("0.001, 0.4");
          values ("0.014, 1.514", "0.084, 1.784");
        }
      }
    }
  }
}
