/* Output drivers with one delay arc a drive mode, for the arc finder */
library (arcs) {
  delay_model : "table_lookup";
  nom_temperature : 25;
  voltage_map (VDDIO, 3.3);
  voltage_map (VCCD, 1.8);
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  power_lut_template (energy_2_3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (driver) {
    pin (OUT) {
      direction : input;
      capacitance : 0.002;
    }
    pin (OE_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SLOW) {
      direction : input;
      capacitance : 0.002;
    }
    pin (DM_2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (DM_1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (DM_0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (PAD) {
      direction : inout;
      capacitance : 1.25;
      internal_power () {
        related_pin : "OUT";
        when : "(  !OE_N & DM_2 & DM_1 & !DM_0 & !SLOW )";
        rise_power (energy_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("9.01, 9.02, 9.03", \
                  "9.04, 9.05, 9.06");
        }
        fall_power (energy_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("9.51, 9.52, 9.53", \
                  "9.54, 9.55, 9.56");
        }
      }
      internal_power () {
        related_pin : "OUT";
        when : "(  !OE_N & DM_2 & !DM_1 & DM_0 & !SLOW )";
        rise_power (energy_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("9.61, 9.62, 9.63", \
                  "9.64, 9.65, 9.66");
        }
        fall_power (energy_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("9.71, 9.72, 9.73", \
                  "9.74, 9.75, 9.76");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "(  !OE_N & !DM_2 & DM_1 & !DM_0 & !SLOW )";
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
          values ("1.41, 1.42, 1.43", \
                  "1.44, 1.45, 1.46");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : "three_state_enable";
        timing_sense : "positive_unate";
        when : "(  !OE_N & DM_2 & DM_1 & !DM_0 & !SLOW )";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("2.11, 2.12, 2.13", \
                  "2.14, 2.15, 2.16");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("2.31, 2.32, 2.33", \
                  "2.34, 2.35, 2.36");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "(!SLOW&DM_1 & DM_2&!OE_N   & !DM_0)";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("3.11, 3.12, 3.13", \
                  "3.14, 3.15, 3.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("3.21, 3.22, 3.23", \
                  "3.24, 3.25, 3.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("3.31, 3.32, 3.33", \
                  "3.34, 3.35, 3.36");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("3.41, 3.42, 3.43", \
                  "3.44, 3.45, 3.46");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        when : "(  !OE_N & DM_2 & DM_1 & !DM_0 & !SLOW )";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("4.11, 4.12, 4.13", \
                  "4.14, 4.15, 4.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("4.21, 4.22, 4.23", \
                  "4.24, 4.25, 4.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("4.31, 4.32, 4.33", \
                  "4.34, 4.35, 4.36");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("4.41, 4.42, 4.43", \
                  "4.44, 4.45, 4.46");
        }
      }
    }
  }
  type (mode_bus) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell (bus_driver) {
    pin (OUT) {
      direction : input;
      capacitance : 0.002;
    }
    pin (OE_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SLOW) {
      direction : input;
      capacitance : 0.002;
    }
    bus (DM) {
      bus_type : mode_bus;
      direction : input;
      pin ("DM[2]") {
        direction : input;
        capacitance : 0.002;
      }
      pin ("DM[1]") {
        direction : input;
        capacitance : 0.002;
      }
      pin ("DM[0]") {
        direction : input;
        capacitance : 0.002;
      }
    }
    pin (PAD) {
      direction : inout;
      capacitance : 1.25;
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "(  !OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("5.11, 5.12, 5.13", \
                  "5.14, 5.15, 5.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("5.21, 5.22, 5.23", \
                  "5.24, 5.25, 5.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("5.31, 5.32, 5.33", \
                  "5.34, 5.35, 5.36");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("5.41, 5.42, 5.43", \
                  "5.44, 5.45, 5.46");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : "three_state_enable";
        timing_sense : "positive_unate";
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("6.11, 6.12, 6.13", \
                  "6.14, 6.15, 6.16");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("7.11, 7.12, 7.13", \
                  "7.14, 7.15, 7.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("7.21, 7.22, 7.23", \
                  "7.24, 7.25, 7.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("7.31, 7.32, 7.33", \
                  "7.34, 7.35, 7.36");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("7.41, 7.42, 7.43", \
                  "7.44, 7.45, 7.46");
        }
      }
    }
  }
  cell (twin) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "EN";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("8.11, 8.12, 8.13", \
                  "8.14, 8.15, 8.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("8.21, 8.22, 8.23", \
                  "8.24, 8.25, 8.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("8.31, 8.32, 8.33", \
                  "8.34, 8.35, 8.36");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("8.41, 8.42, 8.43", \
                  "8.44, 8.45, 8.46");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        when : "EN";
        cell_rise (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("9.11, 9.12, 9.13", \
                  "9.14, 9.15, 9.16");
        }
        rise_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("9.21, 9.22, 9.23", \
                  "9.24, 9.25, 9.26");
        }
        cell_fall (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("9.31, 9.32, 9.33", \
                  "9.34, 9.35, 9.36");
        }
        fall_transition (delay_2_3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("9.41, 9.42, 9.43", \
                  "9.44, 9.45, 9.46");
        }
      }
    }
  }
}
