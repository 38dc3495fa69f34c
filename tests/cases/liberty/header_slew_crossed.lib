/* Header whose lower fall slew threshold lies just above the upper */
library (small_slew_crossed) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1mA";
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 70.001;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_voltage : 1.8;
  nom_temperature : -40;
}
