/* Small library for the parser tests.
   This block comment spans two lines. */
library (sample_lib) {
  // Line comment before the attributes
  comment : "text with ; and { } and // inside";
  delay_model : table_lookup ;
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2; /* trailing comment */
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (inv_a) {
    area : 3.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.011, 0.021, 0.031", \
            "0.041, 0.051, 0.061" \
          );
        }
      }
    }
  }
  cell (ff_a) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
  }
}
