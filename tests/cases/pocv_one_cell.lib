/*
 Hand-written test case for the OpenSTA POCV reader: sg13g2_nand2_1 with made-up
 NLDM tables and, on the A to Y arc only, LVF sigma tables whose corners, senses
 and edges all differ. The values are not characterised.
*/
library (pocv_one_cell) {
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
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
    index_2 ("0.001, 0.0234, 0.108, 0.3");
  }
  lu_table_template (sigma_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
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
      max_capacitance : 0.3;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.3");
          values ( \
            "0.020, 0.060, 0.200, 0.560", \
            "0.040, 0.085, 0.230, 0.600", \
            "0.110, 0.170, 0.330, 0.720", \
            "0.260, 0.350, 0.560, 1.000" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.3");
          values ( \
            "0.015, 0.080, 0.300, 0.900", \
            "0.040, 0.095, 0.310, 0.910", \
            "0.150, 0.200, 0.380, 0.960", \
            "0.480, 0.520, 0.700, 1.200" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.3");
          values ( \
            "0.018, 0.045, 0.150, 0.420", \
            "0.035, 0.070, 0.180, 0.460", \
            "0.095, 0.140, 0.260, 0.560", \
            "0.230, 0.300, 0.450, 0.800" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.3");
          values ( \
            "0.012, 0.060, 0.220, 0.650", \
            "0.035, 0.075, 0.230, 0.660", \
            "0.120, 0.160, 0.290, 0.700", \
            "0.400, 0.430, 0.560, 0.900" \
          );
        }
        ocv_sigma_cell_rise (sigma_4x4) {
          sigma_type : early;
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0030, 0.0070, 0.0150, 0.0380", \
            "0.0045, 0.0090, 0.0180, 0.0420", \
            "0.0080, 0.0130, 0.0240, 0.0500", \
            "0.0160, 0.0230, 0.0370, 0.0650" \
          );
        }
        ocv_sigma_cell_rise (sigma_4x4) {
          sigma_type : late;
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0040, 0.0090, 0.0200, 0.0500", \
            "0.0060, 0.0120, 0.0240, 0.0560", \
            "0.0110, 0.0180, 0.0330, 0.0680", \
            "0.0220, 0.0310, 0.0500, 0.0900" \
          );
        }
        ocv_sigma_cell_fall (sigma_4x4) {
          sigma_type : early;
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0035, 0.0080, 0.0170, 0.0440", \
            "0.0050, 0.0100, 0.0210, 0.0480", \
            "0.0095, 0.0150, 0.0280, 0.0570", \
            "0.0190, 0.0270, 0.0420, 0.0760" \
          );
        }
        ocv_sigma_cell_fall (sigma_4x4) {
          sigma_type : late;
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0050, 0.0100, 0.0230, 0.0600", \
            "0.0070, 0.0140, 0.0280, 0.0660", \
            "0.0130, 0.0210, 0.0380, 0.0790", \
            "0.0260, 0.0360, 0.0580, 0.1050" \
          );
        }
        ocv_sigma_rise_transition (sigma_4x4) {
          sigma_type : early;
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0015, 0.0045, 0.0110, 0.0300", \
            "0.0025, 0.0060, 0.0135, 0.0340", \
            "0.0050, 0.0090, 0.0190, 0.0410", \
            "0.0110, 0.0160, 0.0280, 0.0540" \
          );
        }
        ocv_sigma_rise_transition (sigma_4x4) {
          sigma_type : late;
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0020, 0.0060, 0.0150, 0.0400", \
            "0.0035, 0.0080, 0.0180, 0.0450", \
            "0.0070, 0.0120, 0.0250, 0.0550", \
            "0.0150, 0.0210, 0.0380, 0.0720" \
          );
        }
        ocv_sigma_fall_transition (sigma_4x4) {
          sigma_type : early;
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0018, 0.0052, 0.0125, 0.0340", \
            "0.0030, 0.0068, 0.0155, 0.0380", \
            "0.0060, 0.0105, 0.0215, 0.0470", \
            "0.0125, 0.0180, 0.0320, 0.0610" \
          );
        }
        ocv_sigma_fall_transition (sigma_4x4) {
          sigma_type : late;
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0025, 0.0070, 0.0170, 0.0460", \
            "0.0040, 0.0090, 0.0210, 0.0510", \
            "0.0080, 0.0140, 0.0290, 0.0630", \
            "0.0170, 0.0240, 0.0430, 0.0820" \
          );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.3");
          values ( \
            "0.020, 0.060, 0.200, 0.560", \
            "0.040, 0.085, 0.230, 0.600", \
            "0.110, 0.170, 0.330, 0.720", \
            "0.260, 0.350, 0.560, 1.000" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.3");
          values ( \
            "0.015, 0.080, 0.300, 0.900", \
            "0.040, 0.095, 0.310, 0.910", \
            "0.150, 0.200, 0.380, 0.960", \
            "0.480, 0.520, 0.700, 1.200" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.3");
          values ( \
            "0.018, 0.045, 0.150, 0.420", \
            "0.035, 0.070, 0.180, 0.460", \
            "0.095, 0.140, 0.260, 0.560", \
            "0.230, 0.300, 0.450, 0.800" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.3");
          values ( \
            "0.012, 0.060, 0.220, 0.650", \
            "0.035, 0.075, 0.230, 0.660", \
            "0.120, 0.160, 0.290, 0.700", \
            "0.400, 0.430, 0.560, 0.900" \
          );
        }
      }
    }
  }
}
