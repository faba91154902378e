/* ---------------------------------------------------------------------------
   cells.lib  made-up arcs for the sensitiser tests
   --------------------------------------------------------------------------- */
library (dapath_sensitise_cells) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  leakage_power_unit : "1pW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.2 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  operating_conditions (sensitise_typ) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : sensitise_typ ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.3, 0.9") ;
    index_2 ("0.01, 0.05, 0.2") ;
  }
  lu_table_template (load_by_slew_3x3) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.01, 0.05, 0.2") ;
    index_2 ("0.1, 0.3, 0.9") ;
  }
  cell (case_inv) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.016, 0.036, 0.104", \
            "0.025, 0.046, 0.121", \
            "0.048, 0.075, 0.164") ;
        }
      }
    }
  }
  cell (case_inv_no_fall) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
    }
  }
  cell (case_inv_swapped_axes) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (load_by_slew_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (load_by_slew_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
    }
  }
  cell (case_nand2_when) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A*B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "!B" ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
    }
  }
  cell (case_nand2_flipped) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A*B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
    }
  }
  cell (case_mux2_stray_when) {
    area : 1 ;
    pin (A0) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (A1) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (S) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (X) {
      direction : output ;
      function : "(!S*A0)+(S*A1)" ;
      timing () {
        related_pin : "A1" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "(!A0 * S)" ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "(A0 * !S)" ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
    }
  }
  cell (case_a221oi) {
    area : 1 ;
    pin (A1) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (A2) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (B1) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (B2) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (C1) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!((A1*A2)+(B1*B2)+C1)" ;
      timing () {
        related_pin : "A1" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.022, 0.050, 0.143", \
            "0.034, 0.064, 0.166", \
            "0.066, 0.103, 0.226") ;
        }
      }
      /* B1 high equals the unconditional arc, B1 low and B2 low is unnamed */
      timing () {
        related_pin : "A2" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "(A1 * !B1 * B2 * !C1)" ;
        cell_rise (delay_3x3) {
          values ("0.018, 0.041, 0.117", \
            "0.028, 0.052, 0.136", \
            "0.054, 0.085, 0.184") ;
        }
        cell_fall (delay_3x3) {
          values ("0.018, 0.041, 0.117", \
            "0.028, 0.052, 0.136", \
            "0.054, 0.085, 0.184") ;
        }
      }
      timing () {
        related_pin : "A2" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "(A1 * B1 * !B2 * !C1)" ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
      timing () {
        related_pin : "A2" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
      timing () {
        related_pin : "C1" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "(!A1 * !A2 * !B1 * !B2)" ;
        cell_rise (delay_3x3) {
          values ("0.014, 0.032, 0.091", \
            "0.022, 0.041, 0.106", \
            "0.042, 0.066, 0.143") ;
        }
        cell_fall (delay_3x3) {
          values ("0.018, 0.041, 0.117", \
            "0.028, 0.052, 0.136", \
            "0.054, 0.085, 0.184") ;
        }
      }
      timing () {
        related_pin : "C1" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
    }
  }
  cell (case_no_function) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
      }
    }
  }
}
