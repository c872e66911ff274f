/* hand-made test input: a typical Liberty in the shape of the DFFR_X1 characterisation, with made-up values; each constraint and pulse table is a plane over its index */
library (gravel_case_typical) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.45, 1, 2");
    index_2 ("0.0005, 0.002, 0.005, 0.0135, 0.03, 0.06, 0.12");
  }
  lu_table_template (delay_clock_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.15, 0.25, 0.4");
    index_2 ("0.0005, 0.002, 0.005, 0.0135, 0.03, 0.06, 0.12");
  }
  lu_table_template (constraint_13x11) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 1");
    index_2 ("0.02, 0.03, 0.05, 0.08, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4");
  }
  lu_table_template (pulse_13) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 1");
  }
  lu_table_template (pulse_clock_11) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.03, 0.05, 0.08, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4");
  }
  cell (DFFR_X1) {
    area : 43.5456;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_clock_11) {
          values ( \
            "0.0896, 0.09085, 0.09335, 0.0971, 0.0996, 0.10585, 0.1121, 0.11835, 0.1246, 0.13085, 0.1371" \
          );
        }
        fall_constraint (pulse_clock_11) {
          values ( \
            "0.0784, 0.07945, 0.08155, 0.0847, 0.0868, 0.09205, 0.0973, 0.10255, 0.1078, 0.11305, 0.1183" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0013;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_13x11) {
          values ( \
            "0.05658, 0.05751, 0.05937, 0.06216, 0.06402, 0.06867, 0.07332, 0.07797, 0.08262, 0.08727, 0.09192", \
            "0.06866, 0.06959, 0.07145, 0.07424, 0.0761, 0.08075, 0.0854, 0.09005, 0.0947, 0.09935, 0.104", \
            "0.07621, 0.07714, 0.079, 0.08179, 0.08365, 0.0883, 0.09295, 0.0976, 0.10225, 0.1069, 0.11155", \
            "0.08376, 0.08469, 0.08655, 0.08934, 0.0912, 0.09585, 0.1005, 0.10515, 0.1098, 0.11445, 0.1191", \
            "0.09131, 0.09224, 0.0941, 0.09689, 0.09875, 0.1034, 0.10805, 0.1127, 0.11735, 0.122, 0.12665", \
            "0.09886, 0.09979, 0.10165, 0.10444, 0.1063, 0.11095, 0.1156, 0.12025, 0.1249, 0.12955, 0.1342", \
            "0.10641, 0.10734, 0.1092, 0.11199, 0.11385, 0.1185, 0.12315, 0.1278, 0.13245, 0.1371, 0.14175", \
            "0.11396, 0.11489, 0.11675, 0.11954, 0.1214, 0.12605, 0.1307, 0.13535, 0.14, 0.14465, 0.1493", \
            "0.12906, 0.12999, 0.13185, 0.13464, 0.1365, 0.14115, 0.1458, 0.15045, 0.1551, 0.15975, 0.1644", \
            "0.14416, 0.14509, 0.14695, 0.14974, 0.1516, 0.15625, 0.1609, 0.16555, 0.1702, 0.17485, 0.1795", \
            "0.15926, 0.16019, 0.16205, 0.16484, 0.1667, 0.17135, 0.176, 0.18065, 0.1853, 0.18995, 0.1946", \
            "0.17436, 0.17529, 0.17715, 0.17994, 0.1818, 0.18645, 0.1911, 0.19575, 0.2004, 0.20505, 0.2097", \
            "0.20456, 0.20549, 0.20735, 0.21014, 0.212, 0.21665, 0.2213, 0.22595, 0.2306, 0.23525, 0.2399" \
          );
        }
        fall_constraint (constraint_13x11) {
          values ( \
            "0.0686, 0.06947, 0.07121, 0.07382, 0.07556, 0.07991, 0.08426, 0.08861, 0.09296, 0.09731, 0.10166", \
            "0.07924, 0.08011, 0.08185, 0.08446, 0.0862, 0.09055, 0.0949, 0.09925, 0.1036, 0.10795, 0.1123", \
            "0.08589, 0.08676, 0.0885, 0.09111, 0.09285, 0.0972, 0.10155, 0.1059, 0.11025, 0.1146, 0.11895", \
            "0.09254, 0.09341, 0.09515, 0.09776, 0.0995, 0.10385, 0.1082, 0.11255, 0.1169, 0.12125, 0.1256", \
            "0.09919, 0.10006, 0.1018, 0.10441, 0.10615, 0.1105, 0.11485, 0.1192, 0.12355, 0.1279, 0.13225", \
            "0.10584, 0.10671, 0.10845, 0.11106, 0.1128, 0.11715, 0.1215, 0.12585, 0.1302, 0.13455, 0.1389", \
            "0.11249, 0.11336, 0.1151, 0.11771, 0.11945, 0.1238, 0.12815, 0.1325, 0.13685, 0.1412, 0.14555", \
            "0.11914, 0.12001, 0.12175, 0.12436, 0.1261, 0.13045, 0.1348, 0.13915, 0.1435, 0.14785, 0.1522", \
            "0.13244, 0.13331, 0.13505, 0.13766, 0.1394, 0.14375, 0.1481, 0.15245, 0.1568, 0.16115, 0.1655", \
            "0.14574, 0.14661, 0.14835, 0.15096, 0.1527, 0.15705, 0.1614, 0.16575, 0.1701, 0.17445, 0.1788", \
            "0.15904, 0.15991, 0.16165, 0.16426, 0.166, 0.17035, 0.1747, 0.17905, 0.1834, 0.18775, 0.1921", \
            "0.17234, 0.17321, 0.17495, 0.17756, 0.1793, 0.18365, 0.188, 0.19235, 0.1967, 0.20105, 0.2054", \
            "0.19894, 0.19981, 0.20155, 0.20416, 0.2059, 0.21025, 0.2146, 0.21895, 0.2233, 0.22765, 0.232" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_13x11) {
          values ( \
            "-0.0216, -0.02089, -0.01947, -0.01734, -0.01592, -0.01237, -0.00882, -0.00527, -0.00172, 0.00183, 0.00538", \
            "-0.02648, -0.02577, -0.02435, -0.02222, -0.0208, -0.01725, -0.0137, -0.01015, -0.0066, -0.00305, 0.0005", \
            "-0.02953, -0.02882, -0.0274, -0.02527, -0.02385, -0.0203, -0.01675, -0.0132, -0.00965, -0.0061, -0.00255", \
            "-0.03258, -0.03187, -0.03045, -0.02832, -0.0269, -0.02335, -0.0198, -0.01625, -0.0127, -0.00915, -0.0056", \
            "-0.03563, -0.03492, -0.0335, -0.03137, -0.02995, -0.0264, -0.02285, -0.0193, -0.01575, -0.0122, -0.00865", \
            "-0.03868, -0.03797, -0.03655, -0.03442, -0.033, -0.02945, -0.0259, -0.02235, -0.0188, -0.01525, -0.0117", \
            "-0.04173, -0.04102, -0.0396, -0.03747, -0.03605, -0.0325, -0.02895, -0.0254, -0.02185, -0.0183, -0.01475", \
            "-0.04478, -0.04407, -0.04265, -0.04052, -0.0391, -0.03555, -0.032, -0.02845, -0.0249, -0.02135, -0.0178", \
            "-0.05088, -0.05017, -0.04875, -0.04662, -0.0452, -0.04165, -0.0381, -0.03455, -0.031, -0.02745, -0.0239", \
            "-0.05698, -0.05627, -0.05485, -0.05272, -0.0513, -0.04775, -0.0442, -0.04065, -0.0371, -0.03355, -0.03", \
            "-0.06308, -0.06237, -0.06095, -0.05882, -0.0574, -0.05385, -0.0503, -0.04675, -0.0432, -0.03965, -0.0361", \
            "-0.06918, -0.06847, -0.06705, -0.06492, -0.0635, -0.05995, -0.0564, -0.05285, -0.0493, -0.04575, -0.0422", \
            "-0.08138, -0.08067, -0.07925, -0.07712, -0.0757, -0.07215, -0.0686, -0.06505, -0.0615, -0.05795, -0.0544" \
          );
        }
        fall_constraint (constraint_13x11) {
          values ( \
            "-0.01388, -0.01305, -0.01139, -0.0089, -0.00724, -0.00309, 0.00106, 0.00521, 0.00936, 0.01351, 0.01766", \
            "-0.01764, -0.01681, -0.01515, -0.01266, -0.011, -0.00685, -0.0027, 0.00145, 0.0056, 0.00975, 0.0139", \
            "-0.01999, -0.01916, -0.0175, -0.01501, -0.01335, -0.0092, -0.00505, -0.0009, 0.00325, 0.0074, 0.01155", \
            "-0.02234, -0.02151, -0.01985, -0.01736, -0.0157, -0.01155, -0.0074, -0.00325, 0.0009, 0.00505, 0.0092", \
            "-0.02469, -0.02386, -0.0222, -0.01971, -0.01805, -0.0139, -0.00975, -0.0056, -0.00145, 0.0027, 0.00685", \
            "-0.02704, -0.02621, -0.02455, -0.02206, -0.0204, -0.01625, -0.0121, -0.00795, -0.0038, 0.00035, 0.0045", \
            "-0.02939, -0.02856, -0.0269, -0.02441, -0.02275, -0.0186, -0.01445, -0.0103, -0.00615, -0.002, 0.00215", \
            "-0.03174, -0.03091, -0.02925, -0.02676, -0.0251, -0.02095, -0.0168, -0.01265, -0.0085, -0.00435, -0.0002", \
            "-0.03644, -0.03561, -0.03395, -0.03146, -0.0298, -0.02565, -0.0215, -0.01735, -0.0132, -0.00905, -0.0049", \
            "-0.04114, -0.04031, -0.03865, -0.03616, -0.0345, -0.03035, -0.0262, -0.02205, -0.0179, -0.01375, -0.0096", \
            "-0.04584, -0.04501, -0.04335, -0.04086, -0.0392, -0.03505, -0.0309, -0.02675, -0.0226, -0.01845, -0.0143", \
            "-0.05054, -0.04971, -0.04805, -0.04556, -0.0439, -0.03975, -0.0356, -0.03145, -0.0273, -0.02315, -0.019", \
            "-0.05994, -0.05911, -0.05745, -0.05496, -0.0533, -0.04915, -0.045, -0.04085, -0.0367, -0.03255, -0.0284" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_13x11) {
          values ( \
            "0.0419, 0.04254, 0.04382, 0.04574, 0.04702, 0.05022, 0.05342, 0.05662, 0.05982, 0.06302, 0.06622", \
            "0.05158, 0.05222, 0.0535, 0.05542, 0.0567, 0.0599, 0.0631, 0.0663, 0.0695, 0.0727, 0.0759", \
            "0.05763, 0.05827, 0.05955, 0.06147, 0.06275, 0.06595, 0.06915, 0.07235, 0.07555, 0.07875, 0.08195", \
            "0.06368, 0.06432, 0.0656, 0.06752, 0.0688, 0.072, 0.0752, 0.0784, 0.0816, 0.0848, 0.088", \
            "0.06973, 0.07037, 0.07165, 0.07357, 0.07485, 0.07805, 0.08125, 0.08445, 0.08765, 0.09085, 0.09405", \
            "0.07578, 0.07642, 0.0777, 0.07962, 0.0809, 0.0841, 0.0873, 0.0905, 0.0937, 0.0969, 0.1001", \
            "0.08183, 0.08247, 0.08375, 0.08567, 0.08695, 0.09015, 0.09335, 0.09655, 0.09975, 0.10295, 0.10615", \
            "0.08788, 0.08852, 0.0898, 0.09172, 0.093, 0.0962, 0.0994, 0.1026, 0.1058, 0.109, 0.1122", \
            "0.09998, 0.10062, 0.1019, 0.10382, 0.1051, 0.1083, 0.1115, 0.1147, 0.1179, 0.1211, 0.1243", \
            "0.11208, 0.11272, 0.114, 0.11592, 0.1172, 0.1204, 0.1236, 0.1268, 0.13, 0.1332, 0.1364", \
            "0.12418, 0.12482, 0.1261, 0.12802, 0.1293, 0.1325, 0.1357, 0.1389, 0.1421, 0.1453, 0.1485", \
            "0.13628, 0.13692, 0.1382, 0.14012, 0.1414, 0.1446, 0.1478, 0.151, 0.1542, 0.1574, 0.1606", \
            "0.16048, 0.16112, 0.1624, 0.16432, 0.1656, 0.1688, 0.172, 0.1752, 0.1784, 0.1816, 0.1848" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_13x11) {
          values ( \
            "-0.00902, -0.0085, -0.00746, -0.0059, -0.00486, -0.00226, 0.00034, 0.00294, 0.00554, 0.00814, 0.01074", \
            "-0.01206, -0.01154, -0.0105, -0.00894, -0.0079, -0.0053, -0.0027, -0.0001, 0.0025, 0.0051, 0.0077", \
            "-0.01396, -0.01344, -0.0124, -0.01084, -0.0098, -0.0072, -0.0046, -0.002, 0.0006, 0.0032, 0.0058", \
            "-0.01586, -0.01534, -0.0143, -0.01274, -0.0117, -0.0091, -0.0065, -0.0039, -0.0013, 0.0013, 0.0039", \
            "-0.01776, -0.01724, -0.0162, -0.01464, -0.0136, -0.011, -0.0084, -0.0058, -0.0032, -0.0006, 0.002", \
            "-0.01966, -0.01914, -0.0181, -0.01654, -0.0155, -0.0129, -0.0103, -0.0077, -0.0051, -0.0025, 0.0001", \
            "-0.02156, -0.02104, -0.02, -0.01844, -0.0174, -0.0148, -0.0122, -0.0096, -0.007, -0.0044, -0.0018", \
            "-0.02346, -0.02294, -0.0219, -0.02034, -0.0193, -0.0167, -0.0141, -0.0115, -0.0089, -0.0063, -0.0037", \
            "-0.02726, -0.02674, -0.0257, -0.02414, -0.0231, -0.0205, -0.0179, -0.0153, -0.0127, -0.0101, -0.0075", \
            "-0.03106, -0.03054, -0.0295, -0.02794, -0.0269, -0.0243, -0.0217, -0.0191, -0.0165, -0.0139, -0.0113", \
            "-0.03486, -0.03434, -0.0333, -0.03174, -0.0307, -0.0281, -0.0255, -0.0229, -0.0203, -0.0177, -0.0151", \
            "-0.03866, -0.03814, -0.0371, -0.03554, -0.0345, -0.0319, -0.0293, -0.0267, -0.0241, -0.0215, -0.0189", \
            "-0.04626, -0.04574, -0.0447, -0.04314, -0.0421, -0.0395, -0.0369, -0.0343, -0.0317, -0.0291, -0.0265" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_13) {
          values ( \
            "0.0717, 0.0809, 0.08665, 0.0924, 0.09815, 0.1039, 0.10965, 0.1154, 0.1269, 0.1384, 0.1499, 0.1614, 0.1844" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_clock_7x7) {
          values ( \
            "0.10569, 0.11275, 0.12688, 0.16692, 0.24463, 0.38593, 0.66853", \
            "0.10781, 0.11488, 0.12901, 0.16905, 0.24676, 0.38806, 0.67066", \
            "0.11207, 0.11914, 0.13327, 0.1733, 0.25102, 0.39232, 0.67492", \
            "0.12059, 0.12766, 0.14179, 0.18183, 0.25954, 0.40084, 0.68344", \
            "0.1355, 0.14257, 0.1567, 0.19673, 0.27445, 0.41575, 0.69835", \
            "0.1568, 0.16387, 0.178, 0.21804, 0.29575, 0.43705, 0.71965", \
            "0.18876, 0.19582, 0.20995, 0.24999, 0.3277, 0.469, 0.7516" \
          );
        }
        rise_transition (delay_clock_7x7) {
          values ( \
            "0.025575, 0.03747, 0.06126, 0.12867, 0.25951, 0.49741, 0.97321", \
            "0.025885, 0.03778, 0.06157, 0.12898, 0.25982, 0.49772, 0.97352", \
            "0.026505, 0.0384, 0.06219, 0.12959, 0.26044, 0.49834, 0.97414", \
            "0.027745, 0.03964, 0.06343, 0.13084, 0.26168, 0.49958, 0.97538", \
            "0.029915, 0.04181, 0.0656, 0.133, 0.26385, 0.50175, 0.97755", \
            "0.033015, 0.04491, 0.0687, 0.13611, 0.26695, 0.50485, 0.98065", \
            "0.037665, 0.04956, 0.07335, 0.14075, 0.2716, 0.5095, 0.9853" \
          );
        }
        cell_fall (delay_clock_7x7) {
          values ( \
            "0.1226, 0.12839, 0.13997, 0.17278, 0.23647, 0.35227, 0.58387", \
            "0.12487, 0.13066, 0.14224, 0.17505, 0.23874, 0.35454, 0.58614", \
            "0.12941, 0.1352, 0.14678, 0.17959, 0.24328, 0.35908, 0.59068", \
            "0.13849, 0.14428, 0.15586, 0.18867, 0.25236, 0.36816, 0.59976", \
            "0.15438, 0.16017, 0.17175, 0.20456, 0.26825, 0.38405, 0.61565", \
            "0.17708, 0.18287, 0.19445, 0.22726, 0.29095, 0.40675, 0.63835", \
            "0.21113, 0.21692, 0.2285, 0.26131, 0.325, 0.4408, 0.6724" \
          );
        }
        fall_transition (delay_clock_7x7) {
          values ( \
            "0.020575, 0.02869, 0.04492, 0.090905, 0.18017, 0.34247, 0.66707", \
            "0.020845, 0.02896, 0.04519, 0.091175, 0.18044, 0.34274, 0.66734", \
            "0.021385, 0.0295, 0.04573, 0.091715, 0.18098, 0.34328, 0.66788", \
            "0.022465, 0.03058, 0.04681, 0.092795, 0.18206, 0.34436, 0.66896", \
            "0.024355, 0.03247, 0.0487, 0.094685, 0.18395, 0.34625, 0.67085", \
            "0.027055, 0.03517, 0.0514, 0.097385, 0.18665, 0.34895, 0.67355", \
            "0.031105, 0.03922, 0.05545, 0.10143, 0.1907, 0.353, 0.6776" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_fall (delay_7x7) {
          values ( \
            "0.1561, 0.16196, 0.17369, 0.20692, 0.27144, 0.38874, 0.62334", \
            "0.15978, 0.16564, 0.17737, 0.2106, 0.27512, 0.39242, 0.62702", \
            "0.16898, 0.17484, 0.18657, 0.21981, 0.28432, 0.40162, 0.63622", \
            "0.19106, 0.19692, 0.20865, 0.24188, 0.3064, 0.4237, 0.6583", \
            "0.23705, 0.24292, 0.25465, 0.28788, 0.3524, 0.4697, 0.7043", \
            "0.33825, 0.34412, 0.35585, 0.38909, 0.4536, 0.5709, 0.8055", \
            "0.52226, 0.52812, 0.53985, 0.57308, 0.6376, 0.7549, 0.9895" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.028308, 0.036363, 0.052473, 0.098118, 0.18672, 0.34782, 0.67002", \
            "0.028788, 0.036843, 0.052953, 0.098598, 0.1872, 0.3483, 0.6705", \
            "0.029988, 0.038043, 0.054153, 0.099798, 0.1884, 0.3495, 0.6717", \
            "0.032868, 0.040923, 0.057033, 0.10268, 0.19128, 0.35238, 0.67458", \
            "0.038868, 0.046923, 0.063033, 0.10868, 0.19728, 0.35838, 0.68058", \
            "0.052068, 0.060123, 0.076233, 0.12188, 0.21048, 0.37158, 0.69378", \
            "0.076068, 0.084123, 0.10023, 0.14588, 0.23448, 0.39558, 0.71778" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_fall (delay_7x7) {
          values ( \
            "0.098495, 0.10436, 0.11609, 0.14932, 0.21384, 0.33114, 0.56574", \
            "0.10218, 0.10804, 0.11977, 0.15301, 0.21752, 0.33482, 0.56942", \
            "0.11138, 0.11724, 0.12897, 0.1622, 0.22672, 0.34402, 0.57862", \
            "0.13346, 0.13932, 0.15105, 0.18429, 0.2488, 0.3661, 0.6007", \
            "0.17946, 0.18532, 0.19705, 0.23028, 0.2948, 0.4121, 0.6467", \
            "0.28065, 0.28652, 0.29825, 0.33149, 0.396, 0.5133, 0.7479", \
            "0.46465, 0.47052, 0.48225, 0.51548, 0.58, 0.6973, 0.9319" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.018708, 0.026763, 0.042873, 0.088518, 0.17712, 0.33822, 0.66042", \
            "0.019188, 0.027243, 0.043353, 0.088998, 0.1776, 0.3387, 0.6609", \
            "0.020388, 0.028443, 0.044553, 0.090198, 0.1788, 0.3399, 0.6621", \
            "0.023268, 0.031323, 0.047433, 0.093078, 0.18168, 0.34278, 0.66498", \
            "0.029268, 0.037323, 0.053433, 0.099078, 0.18768, 0.34878, 0.67098", \
            "0.042468, 0.050523, 0.066633, 0.11228, 0.20088, 0.36198, 0.68418", \
            "0.066468, 0.074523, 0.090633, 0.13628, 0.22488, 0.38598, 0.70818" \
          );
        }
      }
    }
  }
  cell (INV_X1) {
    area : 4.8384;
    pin (A) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.01277, 0.02165, 0.03941, 0.08973, 0.18741, 0.36501, 0.72021", \
            "0.01599, 0.02487, 0.04263, 0.09295, 0.19063, 0.36823, 0.72343", \
            "0.02404, 0.03292, 0.05068, 0.101, 0.19868, 0.37628, 0.73148", \
            "0.04336, 0.05224, 0.07, 0.12032, 0.218, 0.3956, 0.7508", \
            "0.08361, 0.09249, 0.11025, 0.16057, 0.25825, 0.43585, 0.79105", \
            "0.17216, 0.18104, 0.1988, 0.24912, 0.3468, 0.5244, 0.8796", \
            "0.33316, 0.34204, 0.3598, 0.41012, 0.5078, 0.6854, 1.0406" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.011955, 0.0267, 0.05619, 0.13974, 0.30194, 0.59684, 1.1866", \
            "0.013835, 0.02858, 0.05807, 0.14163, 0.30382, 0.59872, 1.1885", \
            "0.018535, 0.03328, 0.06277, 0.14632, 0.30852, 0.60342, 1.1932", \
            "0.029815, 0.04456, 0.07405, 0.1576, 0.3198, 0.6147, 1.2045", \
            "0.053315, 0.06806, 0.09755, 0.1811, 0.3433, 0.6382, 1.228", \
            "0.10501, 0.11976, 0.14925, 0.2328, 0.395, 0.6899, 1.2797", \
            "0.19901, 0.21376, 0.24325, 0.32681, 0.489, 0.7839, 1.3737" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.01026, 0.01683, 0.02997, 0.0672, 0.13947, 0.27087, 0.53367", \
            "0.0126, 0.01917, 0.03231, 0.06954, 0.14181, 0.27321, 0.53601", \
            "0.01845, 0.02502, 0.03816, 0.07539, 0.14766, 0.27906, 0.54186", \
            "0.03249, 0.03906, 0.0522, 0.08943, 0.1617, 0.2931, 0.5559", \
            "0.06174, 0.06831, 0.08145, 0.11868, 0.19095, 0.32235, 0.58515", \
            "0.12609, 0.13266, 0.1458, 0.18303, 0.2553, 0.3867, 0.6495", \
            "0.24309, 0.24966, 0.2628, 0.30003, 0.3723, 0.5037, 0.7665" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.008895, 0.01905, 0.03936, 0.096905, 0.20861, 0.41171, 0.81791", \
            "0.010315, 0.02047, 0.04078, 0.098325, 0.21003, 0.41313, 0.81933", \
            "0.013865, 0.02402, 0.04433, 0.10187, 0.21358, 0.41668, 0.82288", \
            "0.022385, 0.03254, 0.05285, 0.11039, 0.2221, 0.4252, 0.8314", \
            "0.040135, 0.05029, 0.0706, 0.12814, 0.23985, 0.44295, 0.84915", \
            "0.079185, 0.08934, 0.10965, 0.16719, 0.2789, 0.482, 0.8882", \
            "0.15018, 0.16034, 0.18065, 0.23819, 0.3499, 0.553, 0.9592" \
          );
        }
      }
    }
  }
}
