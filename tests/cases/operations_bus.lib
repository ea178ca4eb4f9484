/* A small library for the operation tests: two inverters, a 4-bit register on a bus type, and an unused template. */
library ("operations_bus") {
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
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  type ("bus4") {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
    downto : true;
  }
  type ("bus8") {
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
    downto : true;
  }
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  lu_table_template ("constraint_2") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1");
  }
  lu_table_template ("unused_3") {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1, 1");
  }
  cell ("ops_inv_1") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          values ("0.021, 0.043", "0.035, 0.058");
        }
        rise_transition ("delay_2x2") {
          values ("0.011, 0.052", "0.024, 0.061");
        }
        cell_fall ("delay_2x2") {
          values ("0.019, 0.038", "0.031, 0.049");
        }
        fall_transition ("delay_2x2") {
          values ("0.009, 0.041", "0.021, 0.050");
        }
      }
    }
  }
  cell ("ops_inv_2") {
    area : 5.0;
    pin ("A") {
      direction : input;
      capacitance : 0.0034;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          values ("0.018, 0.031", "0.030, 0.044");
        }
        rise_transition ("delay_2x2") {
          values ("0.009, 0.031", "0.020, 0.040");
        }
        cell_fall ("delay_2x2") {
          values ("0.016, 0.027", "0.027, 0.038");
        }
        fall_transition ("delay_2x2") {
          values ("0.008, 0.025", "0.018, 0.033");
        }
      }
    }
  }
  cell ("ops_reg_4") {
    area : 80.0;
    ff_bank ("IQ", "IQ_N", 4) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    bus ("D") {
      bus_type : bus4;
      direction : input;
      capacitance : 0.0018;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2") {
          values ("0.05, 0.07");
        }
        fall_constraint ("constraint_2") {
          values ("0.06, 0.08");
        }
      }
    }
    bus ("Q") {
      bus_type : bus4;
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("delay_2x2") {
          values ("0.21, 0.24", "0.23, 0.26");
        }
        rise_transition ("delay_2x2") {
          values ("0.03, 0.06", "0.04, 0.07");
        }
        cell_fall ("delay_2x2") {
          values ("0.22, 0.25", "0.24, 0.27");
        }
        fall_transition ("delay_2x2") {
          values ("0.03, 0.05", "0.04, 0.06");
        }
      }
    }
  }
}
