/* Test case for qugdi.datasheet: a made-up library of qugdi_case_inv2 whose values are chosen, not simulated. */
library (qugdi_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.2");
    index_2 ("0.002, 0.005, 0.01");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.2");
    index_2 ("0.002, 0.005, 0.01");
  }
  cell (qugdi_case_inv2) {
    area : 21.7728;
    cell_leakage_power : 50.5;
    leakage_power () {
      when : "!A&!B";
      value : 40;
    }
    leakage_power () {
      when : "!A&B";
      value : 45;
    }
    leakage_power () {
      when : "A&!B";
      value : 55;
    }
    leakage_power () {
      when : "A&B";
      value : 62;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0023;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.1851", \
            "0.15, 0.15, 0.15" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.375, 0.375, 0.375", \
            "0.375, 0.375, 0.30015", \
            "0.375, 0.375, 0.375" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.195, 0.195, 0.195", \
            "0.195, 0.195, 0.16665", \
            "0.195, 0.195, 0.195" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.315, 0.315, 0.315", \
            "0.315, 0.315, 0.35175", \
            "0.315, 0.315, 0.315" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.195, 0.195, 0.195", \
            "0.195, 0.195, 0.1851", \
            "0.195, 0.195, 0.195" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.375, 0.375, 0.375", \
            "0.375, 0.375, 0.35175", \
            "0.375, 0.375, 0.375" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0048, 0.0048, 0.0048", \
            "0.0048, 0.0048, 0.0024", \
            "0.0048, 0.0048, 0.0048" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0048, 0.0048, 0.0048", \
            "0.0048, 0.0048, 0.004", \
            "0.0048, 0.0048, 0.0048" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0016, 0.0016, 0.0016", \
            "0.0016, 0.0016, 0.0016", \
            "0.0016, 0.0016, 0.0016" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0024, 0.0024, 0.0024", \
            "0.0024, 0.0024, 0.0056", \
            "0.0024, 0.0024, 0.0024" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0032, 0.0032, 0.0032", \
            "0.0032, 0.0032, 0.002", \
            "0.0032, 0.0032, 0.0032" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0036, 0.0036, 0.0036", \
            "0.0036, 0.0036, 0.0048", \
            "0.0036, 0.0036, 0.0036" \
          );
        }
      }
    }
    pin (Z) {
      direction : output;
      function : "!B";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.495, 0.495, 0.495", \
            "0.495, 0.495, 0.45", \
            "0.495, 0.495, 0.495" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.435, 0.435, 0.435", \
            "0.435, 0.435, 0.465", \
            "0.435, 0.435, 0.435" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.405, 0.405, 0.405", \
            "0.405, 0.405, 0.4575", \
            "0.405, 0.405, 0.405" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.48, 0.48, 0.48", \
            "0.48, 0.48, 0.462", \
            "0.48, 0.48, 0.48" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.495, 0.495, 0.495", \
            "0.495, 0.495, 0.4575", \
            "0.495, 0.495, 0.495" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.48, 0.48, 0.48", \
            "0.48, 0.48, 0.465", \
            "0.48, 0.48, 0.48" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0016, 0.0016, 0.0016", \
            "0.0016, 0.0016, 0.0032", \
            "0.0016, 0.0016, 0.0016" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0024, 0.0024, 0.0024", \
            "0.0024, 0.0024, 0.0048", \
            "0.0024, 0.0024, 0.0024" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0048, 0.0048, 0.0048", \
            "0.0048, 0.0048, 0.0024", \
            "0.0048, 0.0048, 0.0048" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0048, 0.0048, 0.0048", \
            "0.0048, 0.0048, 0.004", \
            "0.0048, 0.0048, 0.0048" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0032, 0.0032, 0.0032", \
            "0.0032, 0.0032, 0.0028", \
            "0.0032, 0.0032, 0.0032" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0036, 0.0036, 0.0036", \
            "0.0036, 0.0036, 0.0044", \
            "0.0036, 0.0036, 0.0036" \
          );
        }
      }
    }
  }
}
