/* a cell group alone */
cell (qugdi_case_inv2) {
  area : 10.5;
}
