/* The same buffer with the load as its first table index */
library (load_first) {
  delay_model : "table_lookup";
  nom_temperature : 25;
  voltage_map (VDDIO, 3.3);
  voltage_map (VCCD, 1.8);
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_table) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  cell (buffer) {
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      capacitance : 1.25;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        cell_rise (delay_table) {
          index_1 ("1.5, 12, 96");
          index_2 ("0.01, 0.2");
          values ("0.5, 0.625", \
                  "0.75, 0.875", \
                  "2.25, 2.5");
        }
        rise_transition (delay_table) {
          index_1 ("1.5, 12, 96");
          index_2 ("0.01, 0.2");
          values ("0.25, 0.3", \
                  "0.5, 0.55", \
                  "3, 3.1");
        }
        cell_fall (delay_table) {
          index_1 ("1.5, 12, 96");
          index_2 ("0.01, 0.2");
          values ("0.45, 0.6", \
                  "0.7, 0.8", \
                  "2, 2.2");
        }
        fall_transition (delay_table) {
          index_1 ("1.5, 12, 96");
          index_2 ("0.01, 0.2");
          values ("0.2, 0.25", \
                  "0.4, 0.45", \
                  "2.5, 2.6");
        }
      }
    }
  }
}
