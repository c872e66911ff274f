/* hand-made test input: a typical Liberty in the shape of the DFFR_X1 characterisation, with made-up values */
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
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.4, 0.8");
    index_2 ("0.02, 0.08, 0.2, 0.4");
  }
  lu_table_template (pulse_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.4, 0.8");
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
        rise_constraint (pulse_4) {
          values ( \
            "0.0896, 0.0996, 0.1371, 0.1871" \
          );
        }
        fall_constraint (pulse_4) {
          values ( \
            "0.0784, 0.0868, 0.1183, 0.1603" \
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
        rise_constraint (constraint_4x4) {
          values ( \
            "0.05658, 0.06216, 0.07332, 0.09192", \
            "0.06866, 0.07424, 0.0854, 0.104", \
            "0.11396, 0.11954, 0.1307, 0.1493", \
            "0.17436, 0.17994, 0.1911, 0.2097" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
            "0.0686, 0.07382, 0.08426, 0.10166", \
            "0.07924, 0.08446, 0.0949, 0.1123", \
            "0.11914, 0.12436, 0.1348, 0.1522", \
            "0.17234, 0.17756, 0.188, 0.2054" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          values ( \
            "-0.0216, -0.01734, -0.00882, 0.00538", \
            "-0.02648, -0.02222, -0.0137, 0.0005", \
            "-0.04478, -0.04052, -0.032, -0.0178", \
            "-0.06918, -0.06492, -0.0564, -0.0422" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
            "-0.01388, -0.0089, 0.00106, 0.01766", \
            "-0.01764, -0.01266, -0.0027, 0.0139", \
            "-0.03174, -0.02676, -0.0168, -0.0002", \
            "-0.05054, -0.04556, -0.0356, -0.019" \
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
        rise_constraint (constraint_4x4) {
          values ( \
            "0.0419, 0.04574, 0.05342, 0.06622", \
            "0.05158, 0.05542, 0.0631, 0.0759", \
            "0.08788, 0.09172, 0.0994, 0.1122", \
            "0.13628, 0.14012, 0.1478, 0.1606" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          values ( \
            "-0.00902, -0.0059, 0.00034, 0.01074", \
            "-0.01206, -0.00894, -0.0027, 0.0077", \
            "-0.02346, -0.02034, -0.0141, -0.0037", \
            "-0.03866, -0.03554, -0.0293, -0.0189" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_4) {
          values ( \
            "0.0717, 0.0809, 0.1154, 0.1614" \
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
