/* The same buffer timed in picoseconds and femtofarads */
library (units_ps) {
  delay_model : "table_lookup";
  nom_temperature : 25;
  voltage_map (VDDIO, 3.3);
  voltage_map (VCCD, 1.8);
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_table) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (buffer) {
    pin (A) {
      direction : input;
      capacitance : 4;
    }
    pin (Y) {
      direction : output;
      capacitance : 1250;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        cell_rise (delay_table) {
          index_1 ("10, 200");
          index_2 ("1500, 12000, 96000");
          values ("500, 750, 2250", \
                  "625, 875, 2500");
        }
        rise_transition (delay_table) {
          index_1 ("10, 200");
          index_2 ("1500, 12000, 96000");
          values ("250, 500, 3000", \
                  "300, 550, 3100");
        }
        cell_fall (delay_table) {
          index_1 ("10, 200");
          index_2 ("1500, 12000, 96000");
          values ("450, 700, 2000", \
                  "600, 800, 2200");
        }
        fall_transition (delay_table) {
          index_1 ("10, 200");
          index_2 ("1500, 12000, 96000");
          values ("200, 400, 2500", \
                  "250, 450, 2600");
        }
      }
    }
  }
}
