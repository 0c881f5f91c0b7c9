/*
 Cut from liberty/vexarc_typ_1p20V_25C.lib (sg13g2_inv_1 only) for the Liberty reader tests, cut off halfway.
 Run: configuration sample, commit a953d6d85257, started 2026-12-21 03:55 UTC.
 Corner typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
*/
library (vexarc_typ_1p20V_25C) {
  capacitive_load_unit (1, pf);
  delay_model                   : table_lookup;
  time_unit                     : "1ns";
  voltage_unit                  : "1V";
  current_unit                  : "1uA";
  leakage_power_unit            : "1pW";
  pulling_resistance_unit       : "1kohm";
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
  default_max_transition        : 2.5074;
  default_max_capacitance       : 0.3;
  default_operating_conditions  : typ_1p20V_25C;
  operating_conditions (typ_1p20V_25C) {
    process     : 1;
    temperature : 25;
    voltage     : 1.2;
  }
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_sg13g2_inv_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0324, 0.0558, 0.0966, 0.174, 0.2394, 0.3294, 0.4596, 0.6408, 0.8994, 1.263, 1.7796, 2.5074");
    index_2 ("0.001, 0.0021994, 0.00483735, 0.00717398, 0.0106393, 0.0157784, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_sg13g2_nand2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0324, 0.0558, 0.0966, 0.174, 0.2394, 0.3294, 0.4596, 0.6408, 0.8994, 1.263, 1.7796, 2.5074");
    index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0157784, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_sg13g2_nand4_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0324, 0.0558, 0.0966, 0.174, 0.2394, 0.3294, 0.4596, 0.6408, 0.8994, 1.263, 1.7796, 2.5074");
    index_2 ("0.001, 0.0021994, 0.00483735, 0.0106393, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_sg13g2_mux2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00286026, 0.00818108, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_sg13g2_buf_8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type      : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type      : primary_ground;
    }
    pin (A) {
      direction          : input;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
      capacitance        : 0.00273119;
      rise_capacitance   : 0.00278486;
      fall_capacitance   : 0.00267752;
    }
    pin (Y) {
      direction          : output;
      function           : "!A";
      related_power_pin  : VDD;
      related_ground_pin : VSS;
      max_capacitance    : 0.3;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (delay_sg13g2_inv_1) {
          index_1 ("0.0186, 0.0324, 0.0558, 0.0966, 0.174, 0.2394, 0.3294, 0.4596, 0.6408, 0.8994, 1.263, 1.7796, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.00717398, 0.0106393, 0.0157784, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194179, 0.023011, 0.0307151, 0.0373972, 0.0471621, 0.0615021, 0.0826379, 0.125677, 0.196653, 0.315306, 0.513146, 0.843303", \
            "0.0249462, 0.0288246, 0.0364304, 0.0430975, 0.0528851, 0.0672669, 0.0884571, 0.131586, 0.202685, 0.321547, 0.519632, 0.849852", \
            "0.0314127, 0.0370172, 0.0464309, 0.0530463, 0.0627994, 0.0771839, 0.0984042, 0.141606, 0.212794, 0.331754, 0.529904, 0.860212", \
            "0.0393156, 0.0470709, 0.0601169, 0.0692132, 0.080393, 0.0947427, 0.11594, 0.159167, 0.230422, 0.349467, 0.547663, 0.877844", \
            "0.0492843, 0.0600777, 0.0784954, 0.0914029, 0.107245, 0.126449, 0.149542, 0.192737, 0.263999, 0.383107, 0.581357, 0.911577", \
            "0.0553442, 0.0681068, 0.090107, 0.105651, 0.124789, 0.148001, 0.175885, 0.221233, 0.292478, 0.41158, 0.609877, 0.940141", \
            "0.0618533, 0.0768308, 0.102897, 0.121491, 0.144528, 0.172565, 0.206257, 0.259792, 0.331764, 0.450848, 0.64914, 0.979443", \
            "0.06905, 0.0866439, 0.117518, 0.139744, 0.167505, 0.201519, 0.242548, 0.307723, 0.388643, 0.507759, 0.706009, 1.03632", \
            "0.0765324, 0.0970919, 0.133416, 0.159761, 0.192898, 0.23385, 0.283603, 0.362942, 0.461294, 0.58704, 0.785285, 1.11554", \
            "0.0842383, 0.108232, 0.150875, 0.181998, 0.221388, 0.270444, 0.330578, 0.427255, 0.547452, 0.697594, 0.898544, 1.22872", \
            "0.0916637, 0.11956, 0.169406, 0.205984, 0.252509, 0.310824, 0.382894, 0.499977, 0.646708, 0.830162, 1.05766, 1.38806", \
            "0.0982821, 0.13063, 0.188764, 0.231626, 0.286373, 0.355361, 0.441195, 0.582058, 0.760623, 0.985228, 1.26342, 1.61444", \
            "0.103205, 0.140527, 0.208044, 0.258073, 0.322213, 0.403388, 0.504944, 0.673004, 0.888592, 1.16261, 1.50331, 1.92454" \
          );
        }
        rise_transition (delay_sg13g2_inv_1) {
          index_1 ("0.0186, 0.0324, 0.0558, 0.0966, 0.174, 0.2394, 0.3294, 0.4596, 0.6408, 0.8994, 1.263, 1.7796, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.00717398, 0.0106393, 0.0157784, 0.0234, 0.039, 0.0648, 0.108, 0.18