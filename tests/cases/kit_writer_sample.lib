/* written by taprow.liberty.writer.render at commit 61163b8 from the library of make_sample_library in tests/test_writer.py */
library ("taprow_tt_025C_1v80") {
  technology ("cmos");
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
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template ("delay_2x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1224745");
    index_2 ("0.0005, 0.0089443, 0.16");
  }
  lu_table_template ("constraint_2") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1224745");
  }
  cell ("taprow_inv") {
    area : 3.7536;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0016956;
      rise_capacitance : 0.0017123;
      fall_capacitance : 0.0016789;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.1224745");
          index_2 ("0.0005, 0.0089443, 0.16");
          values ("0.0312345, 0.0734567, 1.123456", \
            "0.0456789, 0.0912345, 1.234567");
        }
        rise_transition ("delay_2x3") {
          index_1 ("0.01, 0.1224745");
          index_2 ("0.0005, 0.0089443, 0.16");
          values ("0.0211111, 0.0822222, 1.633333", \
            "0.0544444, 0.1055556, 1.644444");
        }
      }
    }
  }
  cell ("taprow_flop") {
    area : 20.0192;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
      capacitance : 0.00165;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0016;
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00175;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2") {
          index_1 ("0.01, 0.1224745");
          values ("0.051234, -0.0123456");
        }
        fall_constraint ("constraint_2") {
          index_1 ("0.01, 0.1224745");
          values ("0.0712345, 0.0834567");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_2") {
          index_1 ("0.01, 0.1224745");
          values ("0.051234, -0.0123456");
        }
        fall_constraint ("constraint_2") {
          index_1 ("0.01, 0.1224745");
          values ("0.0712345, 0.0834567");
        }
      }
    }
    pin ("Q") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      max_capacitance : 0.16;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.1224745");
          index_2 ("0.0005, 0.0089443, 0.16");
          values ("0.04685175, 0.11018505, 1.685184", \
            "0.06851835, 0.13685175, 1.8518505");
        }
        rise_transition ("delay_2x3") {
          index_1 ("0.01, 0.1224745");
          index_2 ("0.0005, 0.0089443, 0.16");
          values ("0.0211111, 0.0822222, 1.633333", \
            "0.0544444, 0.1055556, 1.644444");
        }
      }
    }
  }
  cell ("taprow_latch") {
    area : 15.0144;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    latch ("IQ", "IQ_N") {
      enable : "GATE";
      data_in : "D";
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00175;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0017;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_2") {
          index_1 ("0.01, 0.1224745");
          values ("0.051234, -0.0123456");
        }
        fall_constraint ("constraint_2") {
          index_1 ("0.01, 0.1224745");
          values ("0.0712345, 0.0834567");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
      capacitance : 0.00185;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0018;
    }
    pin ("Q") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      max_capacitance : 0.16;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.1224745");
          index_2 ("0.0005, 0.0089443, 0.16");
          values ("0.0104115, 0.02448556667, 0.3744853333", \
            "0.0152263, 0.0304115, 0.4115223333");
        }
        rise_transition ("delay_2x3") {
          index_1 ("0.01, 0.1224745");
          index_2 ("0.0005, 0.0089443, 0.16");
          values ("0.007037033333, 0.0274074, 0.5444443333", \
            "0.01814813333, 0.0351852, 0.548148");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : positive_unate;
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.1224745");
          index_2 ("0.0005, 0.0089443, 0.16");
          values ("0.039043125, 0.091820875, 1.40432", \
            "0.057098625, 0.114043125, 1.54320875");
        }
        rise_transition ("delay_2x3") {
          index_1 ("0.01, 0.1224745");
          index_2 ("0.0005, 0.0089443, 0.16");
          values ("0.026388875, 0.10277775, 2.04166625", \
            "0.0680555, 0.1319445, 2.055555");
        }
      }
    }
  }
}
