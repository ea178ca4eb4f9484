/* one inverter whose rising arc has cell_rise but no rise_transition */
library ("readers_missing_transition") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.1");
  }
  cell ("readers_inv") {
    area : 1;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_2x2") {
          values ("0.03, 1.0", "0.05, 1.1");
        }
        cell_fall ("delay_2x2") {
          values ("0.02, 0.8", "0.04, 0.9");
        }
        fall_transition ("delay_2x2") {
          values ("0.02, 1.2", "0.05, 1.3");
        }
      }
    }
  }
}
