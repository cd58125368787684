/* header_30_70.lib  Own test header with thresholds unlike the kit's */
library (case_30_70) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 40;
  input_threshold_pct_rise : 60;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 70;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100, 1000");
    index_2 ("1, 50");
  }
  cell (case_inv) {
    area : 1;
  }
}
