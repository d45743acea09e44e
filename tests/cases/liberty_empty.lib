library (empty) {
  delay_model : table_lookup;
}
