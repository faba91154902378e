/* The pin capacitance case with a garbled number. Values are made up, with
   rise and fall apart, and describe no real cell. */
library (dapath_emulate_typ) {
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
  operating_conditions (emulate_typ) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : emulate_typ ;
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input ;
      rise_capacitance : 0.0037x ;
      fall_capacitance : 0.0031 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input ;
      rise_capacitance : 0.0042 ;
      fall_capacitance : 0.0036 ;
    }
    pin (B) {
      direction : input ;
      rise_capacitance : 0.0040 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A&B)" ;
    }
  }
  cell (sg13g2_buf_8) {
    pin (A) {
      direction : input ;
      rise_capacitance : 0.0099 ;
      fall_capacitance : 0.0094 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
    }
  }
}
