/* table_moves cases, changed method side */
library (moves_new) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (constraint_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 1.0");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 1.0");
    index_2 ("0.02, 1.0");
  }
  power_lut_template (power_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.5");
  }

  cell (share_in) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.20099, 0.3101", "0.4502, 0.5803");
        }
        cell_fall (delay_2x2) {
          values ("0.15, 0.27", "0.39, 0.52");
        }
      }
    }
  }

  cell (share_out) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.20101, 0.3101", "0.4502, 0.5803");
        }
        cell_fall (delay_2x2) {
          values ("0.15, 0.27", "0.39, 0.52");
        }
      }
    }
  }

  cell (floor_in) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.01019, 0.12", "0.23, 0.34");
        }
        rise_transition (delay_2x2) {
          values ("0.01305, 0.16", "0.09, 0.2101");
        }
      }
    }
  }

  cell (floor_out) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.01021, 0.12", "0.23, 0.34");
        }
        rise_transition (delay_2x2) {
          values ("0.01305, 0.16", "0.09, 0.2101");
        }
      }
    }
  }

  cell (flop_in) {
    cell_leakage_power : 510.0;
    leakage_power () {
      value : 450.0;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 588.0;
      when : "CLK&D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.1802, 0.29", "0.33, 0.4705");
        }
        cell_fall (delay_2x2) {
          values ("0.21, 0.32", "0.36, 0.49");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.24, 0.35", "0.38, 0.5112");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2) {
          values ("0.0255, 0.0322");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00374;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_2) {
          values ("0.111, 0.5395");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00123;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.12, 0.15", "0.3119, 0.36");
        }
        fall_constraint (constraint_2x2) {
          values ("0.1405, 0.17", "0.33, 0.39");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.0405, -0.01", "0.02, 0.0712");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0041;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ("0.13, 0.1612", "0.29, 0.37");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.1, -0.07", "0.0515, 0.12");
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }

  cell (flop_out) {
    cell_leakage_power : 500.0;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.18, 0.29", "0.33, 0.47");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0037;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.12, 0.15", "0.31, 0.36");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.04, -0.01", "0.0179, 0.07");
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }

  cell (refined) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.2, 0.5000000001");
          index_2 ("0.001, 0.1");
          values ("0.2001, 0.31", "9.9, 9.9", "0.45, 0.58");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.05, 0.1");
          values ("0.15, 9.9, 0.27", "0.39, 9.9, 0.52");
        }
      }
    }
  }

  cell (no_shared) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.0011, 0.11");
          values ("0.2, 0.31", "0.45, 0.58");
        }
      }
    }
  }

  cell (missing_table) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.2, 0.31", "0.45, 0.58");
        }
      }
    }
  }

  cell (short_values) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.2, 0.31", "0.45");
        }
      }
    }
  }

  cell (pick_first) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.01015, 0.4", "0.6, 1.003");
        }
      }
    }
  }

  cell (pick_last) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("1.003, 0.6", "0.4, 0.01015");
        }
      }
    }
  }

  cell (power_only) {
    cell_leakage_power : 21.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
