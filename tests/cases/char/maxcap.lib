/* -----------------------------------------------------------------------------
   maxcap.lib           Hand case for the load limit check
   ----------------------------------------------------------------------------- */

/* The largest input capacitance is irv_ebufn_2's A, 0.0052 pF. Z's own
   capacitance is larger and must not count. The limits are 4 n times 0.0052 pF
   rounded up to a whole fF, 0.021 pF for drive 1 and 0.042 pF for drive 2. */

library (irv_maxcap) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;

  cell (irv_inv_1) {
    pg_pin (VDDH) {
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0031 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.021 ;
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.021") ;
          values ("0.11, 0.12", "0.13, 0.14") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.021") ;
          values ("0.21, 0.22", "0.23, 0.24") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (power_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.021") ;
          values ("1.1, 1.2", "1.3, 1.4") ;
        }
      }
    }
  }

  cell (irv_ebufn_2) {
    pg_pin (VDDH) {
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0052 ;
    }
    pin (TE_B) {
      direction : input ;
      capacitance : 0.0043 ;
    }
    pin (Z) {
      direction : output ;
      function : "A" ;
      three_state : "TE_B" ;
      capacitance : 0.009 ;
      max_capacitance : 0.042 ;
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.042") ;
          values ("0.31, 0.32", "0.33, 0.34") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.042") ;
          values ("0.41, 0.42", "0.43, 0.44") ;
        }
      }
      timing () {
        related_pin : "TE_B" ;
        timing_type : three_state_enable ;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.042") ;
          values ("0.51, 0.52", "0.53, 0.54") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.042") ;
          values ("0.61, 0.62", "0.63, 0.64") ;
        }
      }
      timing () {
        related_pin : "TE_B" ;
        timing_type : three_state_disable ;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.042") ;
          values ("0.71, 0.72", "0.73, 0.74") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.042") ;
          values ("0.81, 0.82", "0.83, 0.84") ;
        }
      }
    }
  }

  cell (irv_tiehi) {
    pg_pin (VDDH) {
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
    }
    pin (L_HI) {
      direction : output ;
      function : "1" ;
    }
  }

  cell (irv_tap) {
    pg_pin (VDDH) {
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
    }
  }
}
