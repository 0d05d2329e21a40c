library (rounds) {
  delay_model : table_lookup;
}
