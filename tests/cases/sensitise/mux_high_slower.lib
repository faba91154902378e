/* ---------------------------------------------------------------------------
   mux_high_slower.lib  made-up case_mux2, A0 slower with A1 high
   --------------------------------------------------------------------------- */
library (dapath_sensitise_mux_high_slower) {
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
  cell (case_mux2) {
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
        related_pin : "A0" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "(!A1 * !S)" ;
        cell_rise (delay_3x3) {
          values ("0.020, 0.045, 0.130", \
            "0.031, 0.058, 0.151", \
            "0.060, 0.094, 0.205") ;
        }
        cell_fall (delay_3x3) {
          values ("0.030, 0.055, 0.140", \
            "0.041, 0.068, 0.161", \
            "0.070, 0.104, 0.215") ;
        }
      }
      timing () {
        related_pin : "A0" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "(A1 * !S)" ;
        cell_rise (delay_3x3) {
          values ("0.025, 0.056, 0.163", \
            "0.039, 0.073, 0.189", \
            "0.075, 0.117, 0.256") ;
        }
        cell_fall (delay_3x3) {
          values ("0.035, 0.066, 0.173", \
            "0.049, 0.083, 0.199", \
            "0.085, 0.128, 0.266") ;
        }
      }
    }
  }
}
