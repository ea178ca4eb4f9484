library ("readers_duplicate") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  cell ("dup") {
    area : 1;
    pin ("A") {
      direction : input;
      capacitance : 0.001;
    }
  }
  cell ("dup") {
    area : 2;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
  }
}
