/* Test case for qugdi.verilog: a made-up library of qugdi_case_inv2 whose values are chosen, not simulated. */
library (qugdi_typ_1p20V_25C) {
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.2, 0.8, 1.6");
    index_2 ("0.0005, 0.005, 0.01, 0.04, 0.08");
  }
  cell (qugdi_case_inv2) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_5x5) {
          values ("1, 1, 1, 1, 1", "1, 1, 9, 1, 1", "1, 1, 1, 1, 1", "1, 1, 1, 1, 1", "1, 1, 1, 1, 1");
        }
        cell_fall (delay_5x5) {
          values ("1, 1, 1, 1, 1", "1, 1, 9, 1, 1", "1, 1, 1, 1, 1", "1, 1, 1, 1, 1", "1, 1, 1, 1, 1");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) {
          values ("0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0.222, 0.233, 0, 0, 0", "0, 0, 0.322, 0.333, 0, 0, 0",
                  "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0");
        }
        cell_fall (delay_7x7) {
          values ("0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0.111, 0.123, 0, 0, 0", "0, 0, 0.211, 0.222, 0, 0, 0",
                  "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0");
        }
      }
    }
    pin (Z) {
      direction : output;
      function : "!B";
      timing () {
        related_pin : "B";
        cell_rise (delay_7x7) {
          values ("0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0.044, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0",
                  "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0");
        }
        cell_fall (delay_7x7) {
          values ("0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0.055, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0",
                  "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0");
        }
      }
    }
  }
}
