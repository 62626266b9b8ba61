/* ============================================================================
 * liberty_small.lib         hand-written Liberty for the view writer tests
 * ============================================================================ */

library (hvslice_small) {
  comment : "hand-written test case, no characterisation run";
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
    index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
    index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
    index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.463, 2.0");
    index_2 ("0.1, 0.463, 2.0");
  }
  lu_table_template (mpw_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.463, 2.0");
  }

  cell (slice_inv_x1) {
    area : 7.8624;
    cell_leakage_power : 12.46;
    leakage_power () {
      value : 9.83;
      when : "A";
    }
    leakage_power () {
      value : 15.09;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00352;
      rise_capacitance : 0.00361;
      fall_capacitance : 0.00343;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.0443, 0.0538, 0.0695, 0.0975, 0.1535, 0.2655, 0.4895", \
            "0.0498, 0.0593, 0.0750, 0.1030, 0.1590, 0.2710, 0.4950", \
            "0.0608, 0.0703, 0.0860, 0.1140, 0.1700, 0.2820, 0.5060", \
            "0.0897, 0.0993, 0.1149, 0.1429, 0.1989, 0.3109, 0.5349", \
            "0.1488, 0.1583, 0.1740, 0.2020, 0.2580, 0.3700, 0.5940", \
            "0.2588, 0.2683, 0.2840, 0.3120, 0.3680, 0.4800, 0.7040", \
            "0.4238, 0.4333, 0.4490, 0.4770, 0.5330, 0.6450, 0.8690" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.0377, 0.0539, 0.0805, 0.1280, 0.2230, 0.4130, 0.7930", \
            "0.0428, 0.0589, 0.0855, 0.1330, 0.2280, 0.4180, 0.7980", \
            "0.0527, 0.0689, 0.0955, 0.1430, 0.2380, 0.4280, 0.8080", \
            "0.0791, 0.0952, 0.1218, 0.1693, 0.2643, 0.4543, 0.8343", \
            "0.1328, 0.1489, 0.1755, 0.2230, 0.3180, 0.5080, 0.8880", \
            "0.2328, 0.2489, 0.2755, 0.3230, 0.4180, 0.6080, 0.9880", \
            "0.3828, 0.3989, 0.4255, 0.4730, 0.5680, 0.7580, 1.1380" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.0379, 0.0461, 0.0595, 0.0835, 0.1315, 0.2275, 0.4195", \
            "0.0424, 0.0506, 0.0640, 0.0880, 0.1360, 0.2320, 0.4240", \
            "0.0514, 0.0596, 0.0730, 0.0970, 0.1450, 0.2410, 0.4330", \
            "0.0751, 0.0832, 0.0967, 0.1207, 0.1687, 0.2647, 0.4567", \
            "0.1234, 0.1316, 0.1450, 0.1690, 0.2170, 0.3130, 0.5050", \
            "0.2134, 0.2216, 0.2350, 0.2590, 0.3070, 0.4030, 0.5950", \
            "0.3484, 0.3566, 0.3700, 0.3940, 0.4420, 0.5380, 0.7300" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.0321, 0.0458, 0.0685, 0.1090, 0.1900, 0.3520, 0.6760", \
            "0.0360, 0.0498, 0.0725, 0.1130, 0.1940, 0.3560, 0.6800", \
            "0.0440, 0.0578, 0.0805, 0.1210, 0.2020, 0.3640, 0.6880", \
            "0.0651, 0.0789, 0.1015, 0.1420, 0.2230, 0.3850, 0.7090", \
            "0.1081, 0.1218, 0.1445, 0.1850, 0.2660, 0.4280, 0.7520", \
            "0.1880, 0.2018, 0.2245, 0.2650, 0.3460, 0.5080, 0.8320", \
            "0.3081, 0.3218, 0.3445, 0.3850, 0.4660, 0.6280, 0.9520" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.0062, 0.0062, 0.0063, 0.0064, 0.0066, 0.0070, 0.0078", \
            "0.0062, 0.0063, 0.0063, 0.0064, 0.0066, 0.0070, 0.0078", \
            "0.0063, 0.0064, 0.0064, 0.0065, 0.0067, 0.0071, 0.0079", \
            "0.0067, 0.0067, 0.0068, 0.0069, 0.0071, 0.0075, 0.0083", \
            "0.0073, 0.0073, 0.0074, 0.0075, 0.0077, 0.0081, 0.0089", \
            "0.0085, 0.0085, 0.0086, 0.0087, 0.0089, 0.0093, 0.0101", \
            "0.0103, 0.0103, 0.0104, 0.0105, 0.0107, 0.0111, 0.0119" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.0055, 0.0055, 0.0055, 0.0056, 0.0058, 0.0062, 0.0069", \
            "0.0055, 0.0055, 0.0056, 0.0057, 0.0059, 0.0062, 0.0069", \
            "0.0056, 0.0057, 0.0057, 0.0058, 0.0060, 0.0063, 0.0071", \
            "0.0059, 0.0059, 0.0060, 0.0061, 0.0063, 0.0066, 0.0073", \
            "0.0065, 0.0065, 0.0066, 0.0067, 0.0069, 0.0072, 0.0079", \
            "0.0076, 0.0076, 0.0077, 0.0078, 0.0080, 0.0083, 0.0090", \
            "0.0093, 0.0093, 0.0093, 0.0094, 0.0096, 0.0100, 0.0107" \
          );
        }
      }
    }
  }

  cell (slice_tgff_x1) {
    area : 62.8992;
    cell_leakage_power : 96.4;
    leakage_power () {
      value : 88.2;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 101.6;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 92.4;
      when : "CLK&!Q";
    }
    leakage_power () {
      value : 103.4;
      when : "CLK&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00415;
      rise_capacitance : 0.00428;
      fall_capacitance : 0.00402;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("0.1, 0.463, 2.0");
          values ("0.2260, 0.2442, 0.3210");
        }
        fall_constraint (mpw_3) {
          index_1 ("0.1, 0.463, 2.0");
          values ("0.2535, 0.2738, 0.3580");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00198;
      rise_capacitance : 0.00204;
      fall_capacitance : 0.00192;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2.0");
          index_2 ("0.1, 0.463, 2.0");
          values ( \
            "0.1220, 0.1147, 0.0840", \
            "0.1438, 0.1362, 0.1058", \
            "0.2360, 0.2287, 0.1980" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2.0");
          index_2 ("0.1, 0.463, 2.0");
          values ( \
            "0.1095, 0.1041, 0.0810", \
            "0.1349, 0.1295, 0.1064", \
            "0.2425, 0.2371, 0.2140" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2.0");
          index_2 ("0.1, 0.463, 2.0");
          values ( \
            "-0.0220, -0.0147, 0.0160", \
            "-0.0329, -0.0256, 0.0051", \
            "-0.0790, -0.0717, -0.0410" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.1, 0.463, 2.0");
          index_2 ("0.1, 0.463, 2.0");
          values ( \
            "-0.0343, -0.0263, 0.0075", \
            "-0.0434, -0.0354, -0.0016", \
            "-0.0818, -0.0738, -0.0400" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.3580, 0.3667, 0.3810, 0.4065, 0.4575, 0.5595, 0.7635", \
            "0.3615, 0.3702, 0.3845, 0.4100, 0.4610, 0.5630, 0.7670", \
            "0.3685, 0.3772, 0.3915, 0.4170, 0.4680, 0.5700, 0.7740", \
            "0.3870, 0.3956, 0.4099, 0.4354, 0.4864, 0.5884, 0.7924", \
            "0.4245, 0.4332, 0.4475, 0.4730, 0.5240, 0.6260, 0.8300", \
            "0.4945, 0.5032, 0.5175, 0.5430, 0.5940, 0.6960, 0.9000", \
            "0.5996, 0.6082, 0.6225, 0.6480, 0.6990, 0.8010, 1.0050" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.0308, 0.0458, 0.0704, 0.1144, 0.2024, 0.3784, 0.7304", \
            "0.0310, 0.0460, 0.0706, 0.1146, 0.2026, 0.3786, 0.7306", \
            "0.0314, 0.0464, 0.0710, 0.1150, 0.2030, 0.3790, 0.7310", \
            "0.0325, 0.0474, 0.0721, 0.1161, 0.2041, 0.3801, 0.7321", \
            "0.0346, 0.0496, 0.0742, 0.1182, 0.2062, 0.3822, 0.7342", \
            "0.0386, 0.0536, 0.0782, 0.1222, 0.2102, 0.3862, 0.7382", \
            "0.0446, 0.0596, 0.0842, 0.1282, 0.2162, 0.3922, 0.7442" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.3364, 0.3439, 0.3563, 0.3782, 0.4223, 0.5102, 0.6863", \
            "0.3397, 0.3472, 0.3595, 0.3815, 0.4255, 0.5135, 0.6895", \
            "0.3462, 0.3537, 0.3660, 0.3880, 0.4320, 0.5200, 0.6960", \
            "0.3633, 0.3708, 0.3831, 0.4051, 0.4491, 0.5371, 0.7131", \
            "0.3982, 0.4057, 0.4180, 0.4400, 0.4840, 0.5720, 0.7480", \
            "0.4632, 0.4707, 0.4830, 0.5050, 0.5490, 0.6370, 0.8130", \
            "0.5607, 0.5682, 0.5805, 0.6025, 0.6465, 0.7345, 0.9105" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5");
          index_2 ("0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.0261, 0.0390, 0.0602, 0.0983, 0.1742, 0.3262, 0.6302", \
            "0.0262, 0.0391, 0.0604, 0.0984, 0.1744, 0.3264, 0.6304", \
            "0.0265, 0.0394, 0.0607, 0.0987, 0.1747, 0.3267, 0.6307", \
            "0.0273, 0.0402, 0.0615, 0.0995, 0.1755, 0.3275, 0.6315", \
            "0.0289, 0.0418, 0.0631, 0.1011, 0.1771, 0.3291, 0.6331", \
            "0.0319, 0.0448, 0.0661, 0.1041, 0.1801, 0.3321, 0.6361", \
            "0.0364, 0.0493, 0.0706, 0.1086, 0.1846, 0.3366, 0.6406" \
          );
        }
      }
    }
  }

  cell (slice_fill) {
    area : 2.6208;
  }

  cell (slice_tie) {
    area : 13.104;
    cell_leakage_power : 0.00033;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
}
