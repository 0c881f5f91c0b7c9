/*
 Hand-written test case for the regime chain's OpenSTA side: sg13g2_inv_1
 with made-up 2x2 tables whose corners all differ, and unequal rise and fall
 pin capacitance. The values are not characterised.
*/
library (regime_inverter) {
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
}
