/* Buffers whose delay tables are each broken in one way */
library (garbled) {
  delay_model : "table_lookup";
  nom_temperature : 25;
  voltage_map (VDDIO, 3.3);
  voltage_map (VCCD, 1.8);
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (short_row) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.11, 1.12, 1.13", \
                  "1.14, 1.15, 1.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.21, 1.22, 1.23", \
                  "1.24, 1.25, 1.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.31, 1.32, 1.33", \
                  "1.34, 1.35");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.41, 1.42, 1.43", \
                  "1.44, 1.45, 1.46");
        }
      }
    }
  }
  cell (extra_row) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.11, 1.12, 1.13", \
                  "1.14, 1.15, 1.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.21, 1.22, 1.23", \
                  "1.24, 1.25, 1.26", \
                  "1.27, 1.28, 1.29");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.31, 1.32, 1.33", \
                  "1.34, 1.35, 1.36");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.41, 1.42, 1.43", \
                  "1.44, 1.45, 1.46");
        }
      }
    }
  }
  cell (ragged_row) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.11, 1.12, 1.13", \
                  "1.14, 1.15, 1.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.21, 1.22, 1.23", \
                  "1.24, 1.25, 1.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.31, 1.32, 1.33", \
                  "1.34, 1.35, 1.36");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.41, 1.42, 1.43, 1.44", \
                  "1.45, 1.46");
        }
      }
    }
  }
  cell (falling_index) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("100, 10, 1");
          values ("1.11, 1.12, 1.13", \
                  "1.14, 1.15, 1.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.21, 1.22, 1.23", \
                  "1.24, 1.25, 1.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.31, 1.32, 1.33", \
                  "1.34, 1.35, 1.36");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.41, 1.42, 1.43", \
                  "1.44, 1.45, 1.46");
        }
      }
    }
  }
  cell (no_fall_transition) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.11, 1.12, 1.13", \
                  "1.14, 1.15, 1.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.21, 1.22, 1.23", \
                  "1.24, 1.25, 1.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("1.31, 1.32, 1.33", \
                  "1.34, 1.35, 1.36");
        }
      }
    }
  }
}
