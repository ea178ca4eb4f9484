/* A small library for the round-trip tests: its input capacitance has twelve significant digits. */
library ("reader_small") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  slew_derate_from_library : 1;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template ("delay_2x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template ("unused_2") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1");
  }
  cell ("small_inv") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.00123456789012;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("delay_2x3") {
          values ("0.021, 0.043, 0.251", \
                  "0.035, 0.058, 0.269");
        }
        rise_transition ("delay_2x3") {
          index_1 ("0.02, 0.2");
          values ("0.011, 0.052, 0.461", \
                  "0.024, 0.061, 0.472");
        }
        cell_fall ("scalar") {
          values ("0.031");
        }
        fall_transition ("delay_2x3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.009, 0.041, 0.352", \
                  "0.021, 0.050, 0.366");
        }
      }
    }
  }
}
