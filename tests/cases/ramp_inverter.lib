/*
 The ramp-made case of the second-deck test: the header and sg13g2_inv_1 of
 liberty/vexarc_typ_1p20V_25C.lib as vexarc run config/sample.toml wrote it at
 commit 5d8f2ff, when every deck drove its input with a straight ramp. Cut out
 of that generated library; its numbers are unchanged.
*/
library (ramp_inverter) {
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
            "0.0194179, 0.023011, 0.0307151, 0.0373972, 0.0471621, 0.0615021, 0.0826379, 0.125677, 0.196653, 0.315306, 0.513145, 0.843321", \
            "0.0249462, 0.0288246, 0.0364304, 0.0430975, 0.0528851, 0.067267, 0.0884571, 0.131586, 0.202685, 0.321547, 0.519637, 0.849847", \
            "0.0314127, 0.0370172, 0.046431, 0.0530463, 0.0627994, 0.0771839, 0.0984042, 0.141606, 0.212794, 0.331754, 0.52989, 0.860237", \
            "0.0393156, 0.047071, 0.0601169, 0.0692132, 0.080393, 0.0947427, 0.11594, 0.159167, 0.230422, 0.349467, 0.547663, 0.877872", \
            "0.0492843, 0.0600777, 0.0784954, 0.0914029, 0.107245, 0.126449, 0.149542, 0.192737, 0.263999, 0.383107, 0.581368, 0.911573", \
            "0.0553389, 0.0681057, 0.090107, 0.105651, 0.124789, 0.148001, 0.175885, 0.221233, 0.292478, 0.411583, 0.60987, 0.940143", \
            "0.061853, 0.0768309, 0.102897, 0.121491, 0.14453, 0.172567, 0.206258, 0.259791, 0.331764, 0.450846, 0.649133, 0.979398", \
            "0.0690467, 0.086643, 0.117518, 0.139745, 0.167506, 0.20152, 0.242549, 0.307723, 0.388643, 0.507758, 0.706004, 1.03629", \
            "0.0765324, 0.097092, 0.133416, 0.159761, 0.192898, 0.23385, 0.283603, 0.362942, 0.461294, 0.587039, 0.785283, 1.11553", \
            "0.0842383, 0.108232, 0.150875, 0.181998, 0.221388, 0.270444, 0.330578, 0.427251, 0.547452, 0.697594, 0.898543, 1.22872", \
            "0.0916637, 0.11956, 0.16941, 0.205988, 0.252512, 0.310825, 0.382896, 0.499983, 0.646711, 0.830156, 1.05766, 1.38805", \
            "0.0982829, 0.13063, 0.188764, 0.231627, 0.286374, 0.35536, 0.441195, 0.582061, 0.760628, 0.985228, 1.26342, 1.61444", \
            "0.103205, 0.140527, 0.208044, 0.258073, 0.322213, 0.403388, 0.504944, 0.673004, 0.888592, 1.16261, 1.50331, 1.92453" \
          );
        }
        rise_transition (delay_sg13g2_inv_1) {
          index_1 ("0.0186, 0.0324, 0.0558, 0.0966, 0.174, 0.2394, 0.3294, 0.4596, 0.6408, 0.8994, 1.263, 1.7796, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.00717398, 0.0106393, 0.0157784, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110584, 0.0155588, 0.0260655, 0.0354016, 0.0492428, 0.0697858, 0.100239, 0.162588, 0.26569, 0.438353, 0.726078, 1.2057", \
            "0.0139564, 0.0173577, 0.0264218, 0.0354112, 0.0492443, 0.0697801, 0.10024, 0.162588, 0.265684, 0.438348, 0.726075, 1.20563", \
            "0.0200138, 0.0232785, 0.030267, 0.037768, 0.0500616, 0.0697814, 0.100237, 0.162588, 0.265701, 0.438356, 0.726061, 1.20568", \
            "0.0280824, 0.0327318, 0.0407708, 0.0465227, 0.0564929, 0.0733918, 0.101114, 0.162586, 0.265686, 0.438323, 0.726113, 1.20568", \
            "0.0402775, 0.046951, 0.0581114, 0.0659388, 0.0758078, 0.0889709, 0.111797, 0.165857, 0.265697, 0.438357, 0.7261, 1.20564", \
            "0.0489105, 0.0569892, 0.0705363, 0.0799607, 0.091594, 0.106047, 0.12588, 0.174525, 0.267701, 0.438356, 0.726095, 1.20569", \
            "0.0594113, 0.0691149, 0.0855491, 0.0969841, 0.110968, 0.12804, 0.149067, 0.191679, 0.276757, 0.438853, 0.726078, 1.20568", \
            "0.0729039, 0.084553, 0.104504, 0.118501, 0.135621, 0.156298, 0.1813, 0.222781, 0.298033, 0.447389, 0.726068, 1.2057", \
            "0.0897718, 0.103626, 0.127593, 0.144586, 0.165526, 0.190816, 0.221083, 0.269687, 0.337484, 0.471618, 0.73147, 1.2057", \
            "0.111559, 0.127994, 0.156669, 0.17718, 0.202669, 0.233705, 0.270855, 0.329671, 0.404042, 0.521514, 0.75768, 1.20715", \
            "0.139569, 0.15893, 0.193025, 0.217595, 0.248333, 0.286121, 0.331719, 0.403778, 0.49312, 0.609174, 0.817968, 1.23158", \
            "0.176472, 0.199085, 0.239391, 0.268686, 0.305555, 0.351191, 0.406815, 0.495484, 0.604722, 0.742091, 0.931538, 1.30187", \
            "0.225324, 0.251407, 0.298646, 0.333326, 0.377257, 0.431978, 0.499169, 0.60755, 0.741991, 0.908955, 1.11918, 1.44413" \
          );
        }
        cell_fall (delay_sg13g2_inv_1) {
          index_1 ("0.0186, 0.0324, 0.0558, 0.0966, 0.174, 0.2394, 0.3294, 0.4596, 0.6408, 0.8994, 1.263, 1.7796, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.00717398, 0.0106393, 0.0157784, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180497, 0.0209831, 0.0271688, 0.032485, 0.0402585, 0.051663, 0.068474, 0.102705, 0.159154, 0.253513, 0.410883, 0.673701", \
            "0.0234994, 0.0270293, 0.0331834, 0.038518, 0.0463238, 0.0577751, 0.0746322, 0.108943, 0.165511, 0.260093, 0.417773, 0.680585", \
            "0.0302068, 0.0351053, 0.0433095, 0.0489676, 0.0567636, 0.0682334, 0.0851259, 0.119497, 0.176141, 0.270802, 0.428485, 0.69143", \
            "0.0387319, 0.0455931, 0.057066, 0.0650325, 0.0747802, 0.0866922, 0.103571, 0.137975, 0.194666, 0.289393, 0.447102, 0.709906", \
            "0.0501031, 0.0598002, 0.0761991, 0.0876217, 0.101581, 0.118422, 0.138599, 0.173246, 0.229929, 0.32469, 0.482458, 0.745234", \
            "0.0573795, 0.0689651, 0.0887324, 0.102579, 0.119546, 0.140009, 0.164468, 0.203222, 0.259836, 0.354571, 0.512339, 0.775133", \
            "0.0655193, 0.0792796, 0.102949, 0.119658, 0.14022, 0.165086, 0.194799, 0.241709, 0.301124, 0.395775, 0.553515, 0.816292", \
            "0.0750883, 0.0914327, 0.119781, 0.13996, 0.164945, 0.19533, 0.231733, 0.289156, 0.359941, 0.455532, 0.613166, 0.875914", \
            "0.0857905, 0.105086, 0.138803, 0.162987, 0.193127, 0.230033, 0.274491, 0.344809, 0.431291, 0.53893, 0.696339, 0.958965", \
            "0.0980261, 0.120765, 0.160762, 0.189648, 0.225872, 0.270538, 0.324752, 0.411037, 0.517338, 0.649085, 0.815353, 1.0777", \
            "0.11175, 0.138414, 0.185617, 0.219917, 0.263164, 0.316841, 0.382483, 0.48787, 0.618482, 0.780335, 0.979512, 1.24493", \
            "0.127248, 0.158396, 0.213914, 0.254489, 0.305903, 0.370086, 0.449112, 0.577162, 0.737369, 0.936747, 1.18161, 1.48311", \
            "0.144592, 0.180769, 0.245721, 0.293481, 0.354276, 0.430562, 0.525059, 0.679466, 0.874694, 1.11972, 1.42133, 1.7912" \
          );
        }
        fall_transition (delay_sg13g2_inv_1) {
          index_1 ("0.0186, 0.0324, 0.0558, 0.0966, 0.174, 0.2394, 0.3294, 0.4596, 0.6408, 0.8994, 1.263, 1.7796, 2.5074");
          index_2 ("0.001, 0.0021994, 0.00483735, 0.00717398, 0.0106393, 0.0157784, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00828477, 0.0115011, 0.019292, 0.0262129, 0.0364886, 0.0517319, 0.0743516, 0.120662, 0.197252, 0.325487, 0.539232, 0.895395", \
            "0.0111244, 0.0134788, 0.0198708, 0.0262922, 0.0364747, 0.0517368, 0.0743475, 0.120658, 0.197249, 0.325489, 0.539232, 0.895462", \
            "0.0163305, 0.0190036, 0.023887, 0.0290411, 0.0377575, 0.0519113, 0.0743481, 0.120659, 0.197243, 0.325467, 0.539235, 0.895424", \
            "0.0237661, 0.0274555, 0.0337101, 0.0381211, 0.0446964, 0.0563641, 0.0760229, 0.120663, 0.197248, 0.325493, 0.539161, 0.895411", \
            "0.0354464, 0.0408448, 0.0497161, 0.0558501, 0.0634405, 0.0728871, 0.0880259, 0.125757, 0.197459, 0.325496, 0.539229, 0.895436", \
            "0.0438761, 0.0505148, 0.0614138, 0.0688606, 0.077954, 0.0890857, 0.102943, 0.135648, 0.201346, 0.325496, 0.539172, 0.895357", \
            "0.0542205, 0.0623572, 0.0757604, 0.0849027, 0.0959598, 0.109274, 0.12544, 0.154124, 0.2124, 0.327764, 0.539171, 0.895449", \
            "0.0676645, 0.0776159, 0.0941759, 0.105527, 0.119209, 0.135541, 0.155023, 0.186483, 0.235907, 0.339707, 0.539769, 0.895424", \
            "0.0845112, 0.0966022, 0.116886, 0.130905, 0.147885, 0.168097, 0.191963, 0.22968, 0.277921, 0.367553, 0.550414, 0.895457", \
            "0.10634, 0.120971, 0.145745, 0.16301, 0.184047, 0.209208, 0.238865, 0.285088, 0.342424, 0.421504, 0.582575, 0.902074", \
            "0.134464, 0.152027, 0.182074, 0.20318, 0.229065, 0.260234, 0.297155, 0.354484, 0.424296, 0.512474, 0.64932, 0.936151", \
            "0.171503, 0.192405, 0.228618, 0.254289, 0.285977, 0.324387, 0.370219, 0.441739, 0.528167, 0.634856, 0.770506, 1.01692", \
            "0.220499, 0.245034, 0.288268, 0.319246, 0.357752, 0.404755, 0.461235, 0.550115, 0.657869, 0.789221, 0.951472, 1.17077" \
          );
        }
      }
    }
  }
}
