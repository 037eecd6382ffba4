/* Liberty written for the views tests. Its figures are made up and come from no simulation. */
library (oxtrel_case_typ_3p30V_25C) {
  comment : "views test case, typ corner";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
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
  slew_derate_from_library : 1;
  default_max_transition : 3;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : typ;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1.2, 3");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1.2, 3");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.2, 0.5, 1.2, 3");
  }
  cell (INV_X1) {
    area : 9.6768;
    cell_leakage_power : 41.5;
    leakage_power () {
      value : 23.7;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 59.3;
      when : "A";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00412;
      rise_capacitance : 0.00418;
      fall_capacitance : 0.00406;
      max_transition : 3;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          values ("0.000627, 0.000688, 0.0008, 0.001048, 0.00167");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          values ("0.0005345, 0.000588, 0.000685, 0.000898, 0.00143");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.031912, 0.05346, 0.13344, 0.2931, 0.559", \
            "0.049418, 0.07129, 0.15166, 0.3118, 0.5783", \
            "0.08373, 0.10595, 0.1868, 0.3476, 0.615", \
            "0.162858, 0.18549, 0.26706, 0.429, 0.6981", \
            "0.36523, 0.38845, 0.4714, 0.6358, 0.9088" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0353915, 0.0750575, 0.22298, 0.518525, 1.0109", \
            "0.058746, 0.09873, 0.24702, 0.543, 1.0359", \
            "0.104755, 0.145075, 0.2938, 0.59035, 1.084", \
            "0.211176, 0.25188, 0.40122, 0.6987, 1.1937", \
            "0.48373, 0.52495, 0.6754, 0.9748, 1.4728" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.023471, 0.036255, 0.08337, 0.1773, 0.33365", \
            "0.037224, 0.05032, 0.09778, 0.1921, 0.3489", \
            "0.06403, 0.07745, 0.1253, 0.2201, 0.3775", \
            "0.125644, 0.13942, 0.18778, 0.2833, 0.4417", \
            "0.28298, 0.2972, 0.3464, 0.4433, 0.6038" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0243625, 0.0465125, 0.12875, 0.292925, 0.56635", \
            "0.04277, 0.06525, 0.1479, 0.3126, 0.5867", \
            "0.078885, 0.101725, 0.1849, 0.35035, 0.6255", \
            "0.16222, 0.1855, 0.2695, 0.4363, 0.7135", \
            "0.37541, 0.39935, 0.485, 0.6548, 0.9368" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0114059, 0.0117095, 0.012023, 0.01235, 0.012695", \
            "0.0127209, 0.0133245, 0.013938, 0.014565, 0.01521", \
            "0.0146509, 0.0155545, 0.016468, 0.017395, 0.01834", \
            "0.0182209, 0.0194245, 0.020638, 0.021865, 0.02311", \
            "0.0263009, 0.0278045, 0.029318, 0.030845, 0.03239" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0088807, 0.0091835, 0.009494, 0.009815, 0.01015", \
            "0.0101207, 0.0107235, 0.011334, 0.011955, 0.01259", \
            "0.0119007, 0.0128035, 0.013714, 0.014635, 0.01557", \
            "0.0151207, 0.0163235, 0.017534, 0.018755, 0.01999", \
            "0.0223007, 0.0238035, 0.025314, 0.026835, 0.02837" \
          );
        }
      }
    }
  }
  cell (FILL1) {
    area : 3.2256;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (FILL4) {
    area : 12.9024;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (TAP) {
    area : 9.6768;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
