/* Liberty written for the views tests. Its figures are made up and come from no simulation. */
library (oxtrel_case_slow_3p00V_125C) {
  comment : "views test case, slow corner";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.0;
  nom_temperature : 125;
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
  voltage_map (VDD, 3.0);
  voltage_map (VSS, 0);
  operating_conditions (slow) {
    process : 1;
    voltage : 3.0;
    temperature : 125;
  }
  default_operating_conditions : slow;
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
    cell_leakage_power : 70.55;
    leakage_power () {
      value : 40.29;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 100.8;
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
      capacitance : 0.007004;
      rise_capacitance : 0.007106;
      fall_capacitance : 0.006902;
      max_transition : 3;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          values ("0.0010659, 0.0011696, 0.00136, 0.0017816, 0.002839");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          values ("0.00090865, 0.0009996, 0.0011645, 0.0015266, 0.002431");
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
            "0.0542504, 0.090882, 0.226848, 0.49827, 0.9503", \
            "0.0840106, 0.121193, 0.257822, 0.53006, 0.98311", \
            "0.142341, 0.180115, 0.31756, 0.59092, 1.0455", \
            "0.276859, 0.315333, 0.454002, 0.7293, 1.18677", \
            "0.620891, 0.660365, 0.80138, 1.08086, 1.54496" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0601655, 0.127598, 0.379066, 0.881493, 1.71853", \
            "0.0998682, 0.167841, 0.419934, 0.9231, 1.76103", \
            "0.178084, 0.246627, 0.49946, 1.0036, 1.8428", \
            "0.358999, 0.428196, 0.682074, 1.18779, 2.02929", \
            "0.822341, 0.892415, 1.14818, 1.65716, 2.50376" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0399007, 0.0616335, 0.141729, 0.30141, 0.567205", \
            "0.0632808, 0.085544, 0.166226, 0.32657, 0.59313", \
            "0.108851, 0.131665, 0.21301, 0.37417, 0.64175", \
            "0.213595, 0.237014, 0.319226, 0.48161, 0.75089", \
            "0.481066, 0.50524, 0.58888, 0.75361, 1.02646" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0414162, 0.0790713, 0.218875, 0.497973, 0.962795", \
            "0.072709, 0.110925, 0.25143, 0.53142, 0.99739", \
            "0.134104, 0.172932, 0.31433, 0.595595, 1.06335", \
            "0.275774, 0.31535, 0.45815, 0.74171, 1.21295", \
            "0.638197, 0.678895, 0.8245, 1.11316, 1.59256" \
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
            "0.01939, 0.0199061, 0.0204391, 0.020995, 0.0215815", \
            "0.0216255, 0.0226516, 0.0236946, 0.0247605, 0.025857", \
            "0.0249065, 0.0264426, 0.0279956, 0.0295715, 0.031178", \
            "0.0309755, 0.0330216, 0.0350846, 0.0371705, 0.039287", \
            "0.0447115, 0.0472677, 0.0498406, 0.0524365, 0.055063" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0150972, 0.0156119, 0.0161398, 0.0166855, 0.017255", \
            "0.0172052, 0.0182299, 0.0192678, 0.0203235, 0.021403", \
            "0.0202312, 0.0217659, 0.0233138, 0.0248795, 0.026469", \
            "0.0257052, 0.02775, 0.0298078, 0.0318835, 0.033983", \
            "0.0379112, 0.040466, 0.0430338, 0.0456195, 0.048229" \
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
