/* -----------------------------------------------------------------------------
   no_disable_fall.lib  Tri-state driver whose disable arc lacks cell_fall
   ----------------------------------------------------------------------------- */

library (irv_no_disable_fall) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  voltage_map (VDDH, 3.3) ;
  voltage_map (VSS, 0) ;

  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.15, 0.4, 1.0, 2.5") ;
    index_2 ("0.0035, 0.00875, 0.0175, 0.035, 0.07") ;
  }

  cell (irv_ebufn_2) {
    pg_pin (VDDH) {
      voltage_name : VDDH ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0083 ;
    }
    pin (TE_B) {
      direction : input ;
      capacitance : 0.0079 ;
    }
    pin (Z) {
      direction : output ;
      function : "A" ;
      three_state : "TE_B" ;
      capacitance : 0.0024 ;
      timing () {
        related_pin : "TE_B" ;
        timing_sense : negative_unate ;
        timing_type : three_state_enable ;
        cell_rise (delay_template) {
          values ("0.14, 0.15, 0.17, 0.20, 0.27", \
                  "0.17, 0.18, 0.20, 0.23, 0.30", \
                  "0.21, 0.23, 0.25, 0.28, 0.34", \
                  "0.29, 0.30, 0.32, 0.36, 0.42", \
                  "0.42, 0.43, 0.46, 0.49, 0.56") ;
        }
        cell_fall (delay_template) {
          values ("0.08, 0.10, 0.12, 0.15, 0.22", \
                  "0.10, 0.12, 0.14, 0.18, 0.24", \
                  "0.13, 0.15, 0.18, 0.22, 0.28", \
                  "0.17, 0.20, 0.23, 0.27, 0.34", \
                  "0.20, 0.24, 0.28, 0.34, 0.43") ;
        }
      }
      timing () {
        related_pin : "TE_B" ;
        timing_sense : positive_unate ;
        timing_type : three_state_disable ;
        cell_rise (delay_template) {
          values ("0.10, 0.11, 0.12, 0.15, 0.21", \
                  "0.13, 0.14, 0.15, 0.18, 0.23", \
                  "0.17, 0.18, 0.19, 0.22, 0.26", \
                  "0.24, 0.24, 0.26, 0.28, 0.32", \
                  "0.33, 0.34, 0.36, 0.38, 0.42") ;
        }
      }
    }
  }
}
