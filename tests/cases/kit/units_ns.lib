/* Buffer timed in nanoseconds and picofarads */
library (units_ns) {
  delay_model : "table_lookup";
  nom_temperature : 25;
  voltage_map (VDDIO, 3.3);
  voltage_map (VCCD, 1.8);
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_table) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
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
          index_1 ("0.01, 0.2");
          index_2 ("1.5, 12, 96");
          values ("0.5, 0.75, 2.25", \
                  "0.625, 0.875, 2.5");
        }
        rise_transition (delay_table) {
          index_1 ("0.01, 0.2");
          index_2 ("1.5, 12, 96");
          values ("0.25, 0.5, 3", \
                  "0.3, 0.55, 3.1");
        }
        cell_fall (delay_table) {
          index_1 ("0.01, 0.2");
          index_2 ("1.5, 12, 96");
          values ("0.45, 0.7, 2", \
                  "0.6, 0.8, 2.2");
        }
        fall_transition (delay_table) {
          index_1 ("0.01, 0.2");
          index_2 ("1.5, 12, 96");
          values ("0.2, 0.4, 2.5", \
                  "0.25, 0.45, 2.6");
        }
      }
    }
  }
}
