/* Test case for qugdi.datasheet: a made-up library of qugdi_case_inv2 whose values are chosen, not simulated. */
library (qugdi_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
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
    cell_leakage_power : 12.5;
    leakage_power () {
      when : "!A&!B";
      value : 10;
    }
    leakage_power () {
      when : "!A&B";
      value : 12;
    }
    leakage_power () {
      when : "A&!B";
      value : 13;
    }
    leakage_power () {
      when : "A&B";
      value : 15;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0022;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0023;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0024;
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
            "0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1234", \
            "0.1, 0.1, 0.1" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.25, 0.25, 0.25", \
            "0.25, 0.25, 0.2001", \
            "0.25, 0.25, 0.25" \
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
            "0.13, 0.13, 0.13", \
            "0.13, 0.13, 0.1111", \
            "0.13, 0.13, 0.13" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.21, 0.21, 0.21", \
            "0.21, 0.21, 0.2345", \
            "0.21, 0.21, 0.21" \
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
            "0.13, 0.13, 0.13", \
            "0.13, 0.13, 0.1234", \
            "0.13, 0.13, 0.13" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.25, 0.25, 0.25", \
            "0.25, 0.25, 0.2345", \
            "0.25, 0.25, 0.25" \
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
            "0.006, 0.006, 0.006", \
            "0.006, 0.006, 0.003", \
            "0.006, 0.006, 0.006" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.006, 0.006, 0.006", \
            "0.006, 0.006, 0.005", \
            "0.006, 0.006, 0.006" \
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
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.003, 0.003, 0.003", \
            "0.003, 0.003, 0.007", \
            "0.003, 0.003, 0.003" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.0025", \
            "0.004, 0.004, 0.004" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0045, 0.0045, 0.0045", \
            "0.0045, 0.0045, 0.006", \
            "0.0045, 0.0045, 0.0045" \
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
            "0.33, 0.33, 0.33", \
            "0.33, 0.33, 0.3", \
            "0.33, 0.33, 0.33" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.29, 0.29, 0.29", \
            "0.29, 0.29, 0.31", \
            "0.29, 0.29, 0.29" \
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
            "0.27, 0.27, 0.27", \
            "0.27, 0.27, 0.305", \
            "0.27, 0.27, 0.27" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.32, 0.32, 0.32", \
            "0.32, 0.32, 0.308", \
            "0.32, 0.32, 0.32" \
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
            "0.33, 0.33, 0.33", \
            "0.33, 0.33, 0.305", \
            "0.33, 0.33, 0.33" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.32, 0.32, 0.32", \
            "0.32, 0.32, 0.31", \
            "0.32, 0.32, 0.32" \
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
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.004", \
            "0.002, 0.002, 0.002" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.003, 0.003, 0.003", \
            "0.003, 0.003, 0.006", \
            "0.003, 0.003, 0.003" \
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
            "0.006, 0.006, 0.006", \
            "0.006, 0.006, 0.003", \
            "0.006, 0.006, 0.006" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.006, 0.006, 0.006", \
            "0.006, 0.006, 0.005", \
            "0.006, 0.006, 0.006" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.004, 0.004, 0.004", \
            "0.004, 0.004, 0.0035", \
            "0.004, 0.004, 0.004" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.01");
          values ( \
            "0.0045, 0.0045, 0.0045", \
            "0.0045, 0.0045, 0.0055", \
            "0.0045, 0.0045, 0.0045" \
          );
        }
      }
    }
  }
}
