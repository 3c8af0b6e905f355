/* A buffer cut off inside its pin group */
library (rejected) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (buffer) {
    pin (Y) {
      direction : output;
      capacitance : 0.5 ;;
      timing ( {
