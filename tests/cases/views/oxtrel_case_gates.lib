/* Liberty written for the views tests: two-input cells, an index written in descending order,
   a template with its axes swapped and arcs with several timing groups. Figures are made up. */
library (oxtrel_case_gates) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4, 1.6");
    index_2 ("0.002, 0.01, 0.05");
  }
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("3, 1.6, 0.4, 0.1");
    index_2 ("0.1, 0.05, 0.01, 0.002");
  }
  lu_table_template (delay_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.002, 0.01, 0.05, 0.1");
    index_2 ("0.1, 0.4, 1.6");
  }
  cell (NAND2_X1) {
    area : 14.5152;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          index_1 ("3, 1.6, 0.4, 0.1");
          index_2 ("0.1, 0.05, 0.01, 0.002");
          values ( \
            "0.7712, 0.5661, 0.402, 0.3691", \
            "0.6169, 0.4118, 0.2477, 0.2148", \
            "0.4846, 0.2795, 0.1154, 0.0825", \
            "0.4513, 0.2462, 0.0821, 0.0492" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("3, 1.6, 0.4, 0.1");
          index_2 ("0.1, 0.05, 0.01, 0.002");
          values ( \
            "1.2712, 0.8711, 0.551, 0.4869", \
            "1.0609, 0.6608, 0.3407, 0.2766", \
            "0.8806, 0.4805, 0.1604, 0.0963", \
            "0.8353, 0.4352, 0.1151, 0.051" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("3, 1.6, 0.4, 0.1");
          index_2 ("0.1, 0.05, 0.01, 0.002");
          values ( \
            "0.6262, 0.4611, 0.329, 0.3025", \
            "0.4999, 0.3348, 0.2027, 0.1762", \
            "0.3916, 0.2265, 0.0944, 0.0679", \
            "0.3643, 0.1992, 0.0671, 0.0406" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("3, 1.6, 0.4, 0.1");
          index_2 ("0.1, 0.05, 0.01, 0.002");
          values ( \
            "0.9892, 0.6841, 0.44, 0.3911", \
            "0.8209, 0.5158, 0.2717, 0.2228", \
            "0.6766, 0.3715, 0.1274, 0.0785", \
            "0.6403, 0.3352, 0.0911, 0.0422" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_load_first) {
          index_1 ("0.002, 0.01, 0.05, 0.1");
          index_2 ("0.1, 0.4, 1.6");
          values ( \
            "0.0546, 0.0907, 0.2348", \
            "0.0893, 0.1254, 0.2695", \
            "0.2616, 0.2977, 0.4418", \
            "0.4769, 0.513, 0.6571" \
          );
        }
        rise_transition (delay_load_first) {
          index_1 ("0.002, 0.01, 0.05, 0.1");
          index_2 ("0.1, 0.4, 1.6");
          values ( \
            "0.0534, 0.1015, 0.2936", \
            "0.1193, 0.1674, 0.3595", \
            "0.4476, 0.4957, 0.6878", \
            "0.8579, 0.906, 1.0981" \
          );
        }
        cell_fall (delay_load_first) {
          index_1 ("0.002, 0.01, 0.05, 0.1");
          index_2 ("0.1, 0.4, 1.6");
          values ( \
            "0.0447, 0.0733, 0.1874", \
            "0.0738, 0.1024, 0.2165", \
            "0.2181, 0.2467, 0.3608", \
            "0.3984, 0.427, 0.5411" \
          );
        }
        fall_transition (delay_load_first) {
          index_1 ("0.002, 0.01, 0.05, 0.1");
          index_2 ("0.1, 0.4, 1.6");
          values ( \
            "0.0448, 0.0839, 0.24", \
            "0.0963, 0.1354, 0.2915", \
            "0.3526, 0.3917, 0.5478", \
            "0.6729, 0.712, 0.8681" \
          );
        }
      }
    }
  }
  cell (XOR2_X1) {
    area : 24.192;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "A ^ B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.058, 0.0901, 0.2502", \
            "0.0883, 0.1204, 0.2805", \
            "0.2086, 0.2407, 0.4008" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.051, 0.1151, 0.4352", \
            "0.0963, 0.1604, 0.4805", \
            "0.2766, 0.3407, 0.6608" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.062, 0.0901, 0.2302", \
            "0.0923, 0.1204, 0.2605", \
            "0.2126, 0.2407, 0.3808" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.0422, 0.0911, 0.3352", \
            "0.0785, 0.1274, 0.3715", \
            "0.2228, 0.2717, 0.5158" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.088, 0.1201, 0.2802", \
            "0.1183, 0.1504, 0.3105", \
            "0.2386, 0.2707, 0.4308" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.052, 0.1161, 0.4362", \
            "0.0973, 0.1614, 0.4815", \
            "0.2776, 0.3417, 0.6618" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.042, 0.0701, 0.2102", \
            "0.0723, 0.1004, 0.2405", \
            "0.1926, 0.2207, 0.3608" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.0412, 0.0901, 0.3342", \
            "0.0775, 0.1264, 0.3705", \
            "0.2218, 0.2707, 0.5148" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.098, 0.1301, 0.2902", \
            "0.1283, 0.1604, 0.3205", \
            "0.2486, 0.2807, 0.4408" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.051, 0.1151, 0.4352", \
            "0.0963, 0.1604, 0.4805", \
            "0.2766, 0.3407, 0.6608" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.037, 0.0651, 0.2052", \
            "0.0673, 0.0954, 0.2355", \
            "0.1876, 0.2157, 0.3558" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.0422, 0.0911, 0.3352", \
            "0.0785, 0.1274, 0.3715", \
            "0.2228, 0.2717, 0.5158" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.068, 0.1001, 0.2602", \
            "0.0983, 0.1304, 0.2905", \
            "0.2186, 0.2507, 0.4108" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.052, 0.1161, 0.4362", \
            "0.0973, 0.1614, 0.4815", \
            "0.2776, 0.3417, 0.6618" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.047, 0.0751, 0.2152", \
            "0.0773, 0.1054, 0.2455", \
            "0.1976, 0.2257, 0.3658" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.0412, 0.0901, 0.3342", \
            "0.0775, 0.1264, 0.3705", \
            "0.2218, 0.2707, 0.5148" \
          );
        }
      }
    }
  }
}
