/* ============================================================================
 * lib_bank.lib              hand-made bank Liberty for the view tests
 * ============================================================================
 * A hand-made test input, not a characterisation result.  The tables are
 * slice_dfrff_x1's from the typical library, with clock-to-Q moved 0.35 ns
 * later and CLK taking slice_buf_x2's pin capacitance. */

library (hvslice_bank_case) {
  comment : "hand-made bank test case, no characterisation run";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;

  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
    index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
    index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.463, 2");
    index_2 ("0.1, 0.463, 2");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.463, 2");
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
  }
  type (bus8) {
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
    downto : true;
  }

  cell (regbank8_dfrff) {
    area : 1014.25;
    cell_leakage_power : 30.29;
    leakage_power () {
      value : 27.41;
      when : "!CLK&!D[0]&!D[1]&!D[2]&!D[3]&!D[4]&!D[5]&!D[6]&!D[7]&!Q[0]&!Q[1]&!Q[2]&!Q[3]&!Q[4]&!Q[5]&!Q[6]&!Q[7]";
    }
    leakage_power () {
      value : 29.86;
      when : "!CLK&D[0]&D[1]&D[2]&D[3]&D[4]&D[5]&D[6]&D[7]&Q[0]&Q[1]&Q[2]&Q[3]&Q[4]&Q[5]&Q[6]&Q[7]";
    }
    leakage_power () {
      value : 29.53;
      when : "CLK&!D[0]&!D[1]&!D[2]&!D[3]&!D[4]&!D[5]&!D[6]&!D[7]&!Q[0]&!Q[1]&!Q[2]&!Q[3]&!Q[4]&!Q[5]&!Q[6]&!Q[7]";
    }
    leakage_power () {
      value : 34.36;
      when : "CLK&D[0]&D[1]&D[2]&D[3]&D[4]&D[5]&D[6]&D[7]&!Q[0]&!Q[1]&!Q[2]&!Q[3]&!Q[4]&!Q[5]&!Q[6]&!Q[7]";
    }
    ff_bank (IQ, IQN, 8) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00550189;
      rise_capacitance : 0.00550106;
      fall_capacitance : 0.00550189;
      max_transition : 3.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.1, 0.463, 2");
          values ("0.689453, 0.664063, 0.573243");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.1, 0.463, 2");
          values ("0.61621, 0.641603, 0.926759");
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          values ("0.120227, 0.121046, 0.129612, 0.162679, 0.239776, 0.3898, 0.617538");
        }
        fall_power (passive_7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          values ("0.231333, 0.231681, 0.239625, 0.271711, 0.346915, 0.495355, 0.721872");
        }
      }
    }
    bus (D) {
      bus_type : bus8;
      direction : input;
      capacitance : 0.00557245;
      rise_capacitance : 0.00557245;
      fall_capacitance : 0.00557223;
      max_transition : 3.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2");
          index_2 ("0.1, 0.463, 2");
          values ( \
            "0.506835, 0.440431, 0.351563", \
            "0.585937, 0.500977, 0.416015", \
            "0.744141, 0.658203, 0.567384" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2");
          index_2 ("0.1, 0.463, 2");
          values ( \
            "0.320312, 0.251954, 0.171875", \
            "0.427735, 0.359376, 0.27832", \
            "0.754884, 0.679687, 0.60254" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2");
          index_2 ("0.1, 0.463, 2");
          values ( \
            "0.117188, 0.168946, 0.215821", \
            "0.152344, 0.179688, 0.214844", \
            "0.376954, 0.344728, 0.323241" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2");
          index_2 ("0.1, 0.463, 2");
          values ( \
            "0.098632, 0.171876, 0.248047", \
            "0.152343, 0.192383, 0.25879", \
            "0.321288, 0.344728, 0.375001" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          values ("0.010012, 0.010102, 0.010503, 0.012301, 0.017203, 0.027504, 0.043105");
        }
        fall_power (passive_7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          values ("0.011013, 0.011102, 0.011603, 0.013402, 0.018304, 0.028605, 0.044206");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          values ("0.090907, 0.092261, 0.096145, 0.109637, 0.142643, 0.209957, 0.31503");
        }
        fall_power (passive_7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          values ("0.153128, 0.154316, 0.157932, 0.171096, 0.20352, 0.269986, 0.374338");
        }
      }
    }
    bus (Q) {
      bus_type : bus8;
      direction : output;
      function : "IQ";
      max_capacitance : 0.004;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "1.170846, 1.190377, 1.219755, 1.266937, 1.35129, 1.50757, 1.81206", \
            "1.183045, 1.202542, 1.231917, 1.279106, 1.36351, 1.51986, 1.82434", \
            "1.20735, 1.226768, 1.256132, 1.303323, 1.38773, 1.54411, 1.84862", \
            "1.249711, 1.268992, 1.298243, 1.34528, 1.42947, 1.58568, 1.8902", \
            "1.296566, 1.315729, 1.344766, 1.39147, 1.47527, 1.63121, 1.93572", \
            "1.339422, 1.35843, 1.38718, 1.43348, 1.51682, 1.67245, 1.97691", \
            "1.3616, 1.38048, 1.40899, 1.45494, 1.53786, 1.69326, 1.9977" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.131763, 0.14953, 0.177632, 0.226834, 0.32774, 0.542215, 0.980264", \
            "0.131858, 0.149632, 0.177741, 0.226944, 0.327867, 0.542354, 0.980418", \
            "0.131885, 0.149561, 0.177729, 0.226936, 0.327847, 0.542361, 0.980475", \
            "0.131113, 0.14882, 0.176933, 0.22609, 0.327076, 0.541769, 0.979609", \
            "0.12951, 0.147164, 0.17526, 0.224424, 0.325603, 0.540714, 0.978399", \
            "0.127512, 0.145104, 0.173082, 0.22228, 0.323776, 0.539496, 0.977262", \
            "0.125647, 0.143194, 0.171164, 0.220401, 0.3222, 0.538487, 0.976428" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "1.167881, 1.18765, 1.216974, 1.263937, 1.346973, 1.49629, 1.77995", \
            "1.180547, 1.200336, 1.229627, 1.276589, 1.35967, 1.50906, 1.79273", \
            "1.205253, 1.224994, 1.254264, 1.301193, 1.38423, 1.53363, 1.8173", \
            "1.245596, 1.265194, 1.294391, 1.341202, 1.42409, 1.57336, 1.85696", \
            "1.289621, 1.309093, 1.338166, 1.38483, 1.46751, 1.6166, 1.90011", \
            "1.326938, 1.34627, 1.37525, 1.42177, 1.50427, 1.6532, 1.93662", \
            "1.341573, 1.36087, 1.38977, 1.43617, 1.51851, 1.66732, 1.9507" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.121629, 0.137938, 0.163243, 0.206714, 0.291835, 0.468147, 0.845159", \
            "0.121699, 0.137901, 0.163234, 0.206779, 0.291948, 0.46824, 0.845185", \
            "0.121396, 0.137643, 0.163054, 0.206518, 0.291738, 0.468116, 0.845161", \
            "0.120601, 0.136799, 0.162193, 0.205713, 0.291016, 0.46759, 0.84485", \
            "0.119362, 0.135629, 0.161054, 0.204579, 0.290016, 0.466862, 0.844428", \
            "0.118164, 0.134399, 0.15978, 0.203368, 0.28896, 0.466096, 0.843961", \
            "0.117155, 0.133372, 0.158772, 0.202439, 0.288144, 0.465529, 0.843651" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.574587, 0.575809, 0.57813, 0.582846, 0.593246, 0.613367, 0.449232", \
            "0.575787, 0.576982, 0.579347, 0.584118, 0.594656, 0.615591, 0.458474", \
            "0.58389, 0.584935, 0.587345, 0.592108, 0.602742, 0.624023, 0.493299", \
            "0.611358, 0.61217, 0.614264, 0.618604, 0.628351, 0.649267, 0.562315", \
            "0.678967, 0.679604, 0.681278, 0.684931, 0.693558, 0.713425, 0.689447", \
            "0.81875, 0.819262, 0.820619, 0.823816, 0.831678, 0.85036, 0.876781", \
            "1.03983, 1.04025, 1.04136, 1.04419, 1.05136, 1.06867, 1.10655" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1, 2, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.54673, 0.546574, 0.546875, 0.548535, 0.55337, 0.565407, 0.587214", \
            "0.547623, 0.547474, 0.547767, 0.549441, 0.554285, 0.566331, 0.588718", \
            "0.555647, 0.555461, 0.555733, 0.557374, 0.562144, 0.574152, 0.596977", \
            "0.585432, 0.585138, 0.585335, 0.58682, 0.591312, 0.602846, 0.627038", \
            "0.658137, 0.657729, 0.657814, 0.659071, 0.663134, 0.673877, 0.698604", \
            "0.804047, 0.803554, 0.803501, 0.80452, 0.808116, 0.8179, 0.841827", \
            "1.02994, 1.02936, 1.02921, 1.03004, 1.03325, 1.04231, 1.06485" \
          );
        }
      }
    }
  }
}
