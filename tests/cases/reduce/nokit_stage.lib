/* Small nokit library for the reducer tests, written by hand. The tables follow, with s the
   input slew in ns and C the load in pF: cell_rise 0.03 + 0.2 s + 0.7 C + 0.5 s C,
   rise_transition 0.02 + 0.3 s + 1.6 C, cell_fall 0.025 + 0.25 s + 0.6 C + 0.4 s C and
   fall_transition 0.01 + 0.2 s + 1.0 C. The falling slew is shorter than the step response of
   the delay slope's R_d at large loads, so the fall arc lowers R_d there. */
library (nokit_stage) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_operating_conditions : nokit_typical;
  lu_table_template (nokit_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1, 0.5");
  }
  lu_table_template (nokit_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.1, 0.5");
    index_2 ("0.01, 0.1, 0.5");
  }
  cell (nokit_buf) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.032705, 0.03905, 0.1025, 0.3845", \
                  "0.05075, 0.0575, 0.125, 0.425", \
                  "0.13095, 0.1395, 0.225, 0.605");
        }
        rise_transition (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.0246, 0.039, 0.183, 0.823", \
                  "0.0516, 0.066, 0.21, 0.85", \
                  "0.1716, 0.186, 0.33, 0.97");
        }
        cell_fall (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.028104, 0.03354, 0.0879, 0.3295", \
                  "0.05064, 0.0564, 0.114, 0.37", \
                  "0.1508, 0.158, 0.23, 0.55");
        }
        fall_transition (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.013, 0.022, 0.112, 0.512", \
                  "0.031, 0.04, 0.13, 0.53", \
                  "0.111, 0.12, 0.21, 0.61");
        }
      }
    }
  }
  /* E has only a conditional arc, A's delay table uses the swapped template, and A has no
     fall_capacitance. */
  cell (nokit_gate) {
    pin (E) {
      direction : input;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (A) {
      direction : input;
      rise_capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "A&E";
      timing () {
        related_pin : "E";
        when : "A";
        timing_sense : positive_unate;
        cell_rise (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.032705, 0.03905, 0.1025, 0.3845", \
                  "0.05075, 0.0575, 0.125, 0.425", \
                  "0.13095, 0.1395, 0.225, 0.605");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (nokit_swapped) {
          index_1 ("0.001, 0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("0.032705, 0.05075, 0.13095", \
                  "0.03905, 0.0575, 0.1395", \
                  "0.1025, 0.125, 0.225", \
                  "0.3845, 0.425, 0.605");
        }
        rise_transition (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.0246, 0.039, 0.183, 0.823", \
                  "0.0516, 0.066, 0.21, 0.85", \
                  "0.1716, 0.186, 0.33, 0.97");
        }
      }
    }
  }
  /* B comes before A among the pins, while the timings list A first, and A's conditional arc
     comes before its unconditional one. */
  cell (nokit_and2) {
    pin (B) {
      direction : input;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (A) {
      direction : input;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        cell_rise (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.5, 0.6, 0.7, 0.8", \
                  "0.5, 0.6, 0.7, 0.8", \
                  "0.5, 0.6, 0.7, 0.8");
        }
        rise_transition (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.5, 0.6, 0.7, 0.8", \
                  "0.5, 0.6, 0.7, 0.8", \
                  "0.5, 0.6, 0.7, 0.8");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.032705, 0.03905, 0.1025, 0.3845", \
                  "0.05075, 0.0575, 0.125, 0.425", \
                  "0.13095, 0.1395, 0.225, 0.605");
        }
        rise_transition (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.0246, 0.039, 0.183, 0.823", \
                  "0.0516, 0.066, 0.21, 0.85", \
                  "0.1716, 0.186, 0.33, 0.97");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.032705, 0.03905, 0.1025, 0.3845", \
                  "0.05075, 0.0575, 0.125, 0.425", \
                  "0.13095, 0.1395, 0.225, 0.605");
        }
        rise_transition (nokit_3x4) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1, 0.5");
          values ("0.0246, 0.039, 0.183, 0.823", \
                  "0.0516, 0.066, 0.21, 0.85", \
                  "0.1716, 0.186, 0.33, 0.97");
        }
      }
    }
  }
}
