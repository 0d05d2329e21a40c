library (qugdi_case) {
  delay_model : table_lookup;
}
cell (qugdi_case_inv2) {
  area : 10.5;
}
