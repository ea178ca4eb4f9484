/* one buffer whose input pin A has no direction */
library ("readers_no_direction") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  cell ("readers_buf") {
    area : 1;
    pin ("A") {
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "A";
    }
  }
}
