/* one buffer with a broken attribute statement */
library ("readers_garbled") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit ( : "1V" ;
  capacitive_load_unit (1, "pf");
  cell ("readers_buf") {
    area : 1;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "A";
    }
  }
}
