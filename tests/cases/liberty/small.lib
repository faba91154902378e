/* Reader test library. Values are made up and only exercise the syntax,
   so nothing here describes a real cell. */
library (dapath_small_typ) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  leakage_power_unit : "1pW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : -40 ;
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
  operating_conditions (small_typ) {
    process : 1 ;
    temperature : -40 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : small_typ ;
  lu_table_template (delay_4x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1, 0.5, 1.5") ;
    index_2 ("1e-3, 0.01, 0.1") ;
  }
  lu_table_template (pulse_4) {
    variable_1 : constrained_pin_transition ;
    index_1 ("0.01, 0.1, 0.5, 1.5") ;
  }
  cell (small_xor2) {
    area : 9.072 ;
    cell_leakage_power : 120.5 ;
    leakage_power () { value : 110 ; when : "!A&!B" ; }
    leakage_power () { value : 125.25 ; when : "!A&B" ; }
    leakage_power () { value : 131 ; when : "A&!B" ; }
    leakage_power () { value : 115.75 ; when : "A&B" ; }
    pin (A) {
      direction : input ;
      capacitance : 0.0021 ;
      rise_capacitance : 0.0022 ;
      fall_capacitance : 0.002 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 2.5e-3 ;
    }
    pin (Y) {
      direction : "output" ;
      function : "(A^B)" ;
      max_capacitance : 0.1 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "!B" ;
        sdf_cond : "B == 1'b0" ;
        cell_rise (delay_4x3) {
          index_1 ("0.01, 0.1, 0.5, 1.5") ;
          index_2 ("1e-3, 0.01, 0.1") ;
          values ( \
            "0.010, 0.011, 0.012", \
            "0.020, 0.021, 0.022", \
            "0.030, 0.031, 0.032", \
            "0.040, 0.041, 0.042" \
          ) ;
        }
        // index from the template
        cell_fall (delay_4x3) {
          values ("0.110, 0.111, 0.112", "0.120, 0.121, 0.122", \
                  "0.130, 0.131, 0.132", "0.140, 0.141, 0.142") ;
        }
      }
      timing () {
        related_pin : "A"
        timing_sense : negative_unate
        timing_type : combinational
        when : "B"
        cell_rise (delay_4x3) {
          index_1 ("0.01, 0.1, 0.5, 1.5") ;
          index_2 ("1e-3, 0.01, 0.1") ;
          values ( "0.2, 0.21, 0.22", "0.3, 0.31, 0.32", \
                   "0.4, 0.41, 0.42", "0.5, 0.51, 0.52" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : non_unate ;
        timing_type : combinational ;
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (scalar) {
          values ( "0.25" ) ;
        }
      }
    }
  }
  cell (small_latch) {
    area : 18.144 ;
    statetable ("D EN", "IQ") {
      table : "L H : - : L ,\
               H H : - : H ,\
               - L : - : N " ;
    }
    pin (EN) {
      direction : input ;
      timing () {
        related_pin : "EN" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_4) {
          index_1 ("0.01, 0.1, 0.5, 1.5") ;
          values ("0.5, 0.6, 0.7, 0.8") ;
        }
        fall_constraint (pulse_4) {
          index_1 ("0.01, 0.1, 0.5, 1.5") ;
          values ("0.9", "1.0", "1.1", "1.2") ;
        }
      }
    }
  }
}
