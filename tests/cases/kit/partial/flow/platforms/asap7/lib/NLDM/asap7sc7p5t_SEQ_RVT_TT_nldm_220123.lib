/* The small header, placed as the SEQ TT Liberty of a partial kit tree. */

library (partial_seq) {
  comment : "";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  input_threshold_pct_fall : 60;
  input_threshold_pct_rise : 40;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (PVT_A) {
    process : 1;
    voltage : 0.7;
  }
  /* lu_table_template (commented_out) { */
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2.5, 4");
    index_2 ("0.5, 1");
  }
  power_lut_template (power_3) {
    variable_1 : input_transition_time;
    index_1 ("1, \
2, 3");
  }
  cell (SMALL_CELL) {
    lu_table_template (cell_template) {
      variable_1 : ;
      index_1 ("x");
