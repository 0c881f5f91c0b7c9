/*
 Hand-written test case for the AOCV playback: sg13g2_inv_1 with constant
 made-up NLDM tables (rise 50 ps, fall 30 ps, every slew 40 ps) and an
 ocv_derate group whose edges, senses and depths all differ. The values are
 not characterised.
*/
library (aocv_inverter) {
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
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  ocv_table_template (aocv_depth_8) {
    variable_1 : path_depth;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  ocv_derate (aocv_sg13g2_inv_1) {
    ocv_derate_factors (aocv_depth_8) {
      rf_type     : rise;
      derate_type : early;
      path_type   : clock_and_data;
      values ("0.910000, 0.920000, 0.930000, 0.940000, 0.950000, 0.960000, 0.970000, 0.980000");
    }
    ocv_derate_factors (aocv_depth_8) {
      rf_type     : rise;
      derate_type : late;
      path_type   : clock_and_data;
      values ("1.200000, 1.190000, 1.180000, 1.170000, 1.160000, 1.150000, 1.140000, 1.130000");
    }
    ocv_derate_factors (aocv_depth_8) {
      rf_type     : fall;
      derate_type : early;
      path_type   : clock_and_data;
      values ("0.810000, 0.820000, 0.830000, 0.840000, 0.850000, 0.860000, 0.870000, 0.880000");
    }
    ocv_derate_factors (aocv_depth_8) {
      rf_type     : fall;
      derate_type : late;
      path_type   : clock_and_data;
      values ("1.400000, 1.380000, 1.360000, 1.340000, 1.320000, 1.300000, 1.280000, 1.260000");
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    ocv_derate_group : aocv_sg13g2_inv_1;
    pin (A) {
      direction   : input;
      capacitance : 0.0030;
    }
    pin (Y) {
      direction       : output;
      function        : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (delay_2x2) {
          values ("0.050, 0.050", "0.050, 0.050");
        }
        rise_transition (delay_2x2) {
          values ("0.040, 0.040", "0.040, 0.040");
        }
        cell_fall (delay_2x2) {
          values ("0.030, 0.030", "0.030, 0.030");
        }
        fall_transition (delay_2x2) {
          values ("0.040, 0.040", "0.040, 0.040");
        }
      }
    }
  }
}
