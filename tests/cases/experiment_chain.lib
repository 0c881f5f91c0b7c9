/*
 Hand-written test case for the four-NAND2 experiment: sg13g2_nand2_1 with made-up
 NLDM tables on A to Y and LVF delay sigma tables with equal early and late values,
 as vexarc writes them, and no transition sigma. Every table's corners differ and
 the rise and fall tables differ. The values are not characterised.
*/
library (experiment_chain) {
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.01, 0.05");
  }
  lu_table_template (sigma_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction   : input;
      capacitance : 0.0027;
    }
    pin (B) {
      direction   : input;
      capacitance : 0.0027;
    }
    pin (Y) {
      direction       : output;
      function        : "!(A&B)";
      max_capacitance : 0.05;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.012, 0.036, 0.130", \
            "0.021, 0.047, 0.146", \
            "0.058, 0.086, 0.195" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.032, 0.062, 0.200", \
            "0.044, 0.074, 0.212", \
            "0.102, 0.126, 0.258" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.010, 0.030, 0.110", \
            "0.018, 0.040, 0.125", \
            "0.050, 0.075, 0.170" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.030, 0.055, 0.170", \
            "0.040, 0.065, 0.180", \
            "0.090, 0.110, 0.220" \
          );
        }
        ocv_sigma_cell_rise (sigma_3x3) {
          sigma_type : early;
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0007, 0.0015, 0.0044", \
            "0.0012, 0.0021, 0.0053", \
            "0.0030, 0.0040, 0.0072" \
          );
        }
        ocv_sigma_cell_rise (sigma_3x3) {
          sigma_type : late;
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0007, 0.0015, 0.0044", \
            "0.0012, 0.0021, 0.0053", \
            "0.0030, 0.0040, 0.0072" \
          );
        }
        ocv_sigma_cell_fall (sigma_3x3) {
          sigma_type : early;
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0010, 0.0022, 0.0061", \
            "0.0016, 0.0030, 0.0072", \
            "0.0041, 0.0055, 0.0098" \
          );
        }
        ocv_sigma_cell_fall (sigma_3x3) {
          sigma_type : late;
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0010, 0.0022, 0.0061", \
            "0.0016, 0.0030, 0.0072", \
            "0.0041, 0.0055, 0.0098" \
          );
        }
      }
    }
  }
}
