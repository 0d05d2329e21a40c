/* a character that Liberty has no use for,
   after a comment and a table that span lines */
library (qugdi_case) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.2");
    index_2 ("0.0005, 0.08");
  }
  cell (qugdi_case_inv2) {
    area : 10.5;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( \
            "0.01, 0.2", \
            "0.02, 0.3" \
          );
        }
      }
      max_capacitance : 0.08 @;
    }
  }
}
