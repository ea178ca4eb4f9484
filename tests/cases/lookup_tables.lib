/* tables for the lookup tests, with values chosen so that no surface is bilinear */
library ("lookup_tables") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  slew_derate_from_library : 1;
  lu_table_template ("delay_slew_first") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.04");
  }
  lu_table_template ("delay_load_first") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.02, 0.04");
    index_2 ("0.1, 0.2, 0.4");
  }
  lu_table_template ("delay_three") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.04");
    index_3 ("0.01, 0.04");
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }
  power_lut_template ("power_slew") {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2, 0.4");
  }
  cell ("inv") {
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        rise_power ("power_slew") {
          values ("0.5, 0.7, 1.3");
        }
        fall_power (scalar) {
          values ("0.25");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_slew_first") {
          values ("10, 14, 21", \
                  "12, 17, 26", \
                  "15, 22, 35");
        }
        cell_fall ("delay_slew_first") {
          index_1 ("0.1, 0.4, 0.2");
          values ("10, 14, 21", \
                  "12, 17, 26", \
                  "15, 22, 35");
        }
      }
    }
  }
  cell ("inv_load_first") {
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
        cell_rise ("delay_load_first") {
          values ("10, 12, 15", \
                  "14, 17, 22", \
                  "21, 26, 35");
        }
      }
    }
  }
  cell ("and2") {
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("X") {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (scalar) {
          values ("0.11");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (scalar) {
          values ("0.13");
        }
      }
      timing () {
        related_pin : "A B";
        timing_sense : positive_unate;
        cell_fall ("delay_three") {
          values ("1, 2", "3, 4", "5, 6", "7, 8");
        }
      }
    }
  }
  cell ("dff") {
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2x2") {
          values ("0.05, 0.09", \
                  "0.02, 0.07");
        }
        fall_constraint (scalar) {
          values ("0.08");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_2x2") {
          values ("-0.03, 0.01", \
                  "-0.01, 0.04");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
}
