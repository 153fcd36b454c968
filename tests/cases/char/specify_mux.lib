/* -----------------------------------------------------------------------------
   specify_mux.lib      Hand case for the Verilog generator, mux2 and ties
   ----------------------------------------------------------------------------- */

/* Entry [i][j] of every table is its own offset plus 0.01 i plus 0.001 j, as in
   specify.lib, and every table has an offset of its own. */

library (irv_specify_mux) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 3.3 ;
  voltage_map (VDDH, 3.3) ;
  voltage_map (VSS, 0.0) ;

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
    index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
  }

  /* Multiplexer: S has one arc for each pair of unequal data inputs */
  cell (irv_mux2_1) {
    area : 38.7072 ;
    pg_pin (VDDH) {
      pg_type : primary_power ;
      voltage_name : VDDH ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (A0) {
      direction : input ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      capacitance : 0.0031 ;
    }
    pin (A1) {
      direction : input ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      capacitance : 0.0031 ;
    }
    pin (S) {
      direction : input ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      capacitance : 0.0031 ;
    }
    pin (X) {
      direction : output ;
      function : "(!S&A0)|(S&A1)" ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      max_capacitance : 0.02 ;
      timing () {
        related_pin : "A0" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x5) {
          values ("2.000, 2.001, 2.002, 2.003, 2.004", \
                  "2.010, 2.011, 2.012, 2.013, 2.014", \
                  "2.020, 2.021, 2.022, 2.023, 2.024", \
                  "2.030, 2.031, 2.032, 2.033, 2.034", \
                  "2.040, 2.041, 2.042, 2.043, 2.044") ;
        }
        cell_fall (delay_5x5) {
          values ("2.100, 2.101, 2.102, 2.103, 2.104", \
                  "2.110, 2.111, 2.112, 2.113, 2.114", \
                  "2.120, 2.121, 2.122, 2.123, 2.124", \
                  "2.130, 2.131, 2.132, 2.133, 2.134", \
                  "2.140, 2.141, 2.142, 2.143, 2.144") ;
        }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x5) {
          values ("2.200, 2.201, 2.202, 2.203, 2.204", \
                  "2.210, 2.211, 2.212, 2.213, 2.214", \
                  "2.220, 2.221, 2.222, 2.223, 2.224", \
                  "2.230, 2.231, 2.232, 2.233, 2.234", \
                  "2.240, 2.241, 2.242, 2.243, 2.244") ;
        }
        cell_fall (delay_5x5) {
          values ("2.300, 2.301, 2.302, 2.303, 2.304", \
                  "2.310, 2.311, 2.312, 2.313, 2.314", \
                  "2.320, 2.321, 2.322, 2.323, 2.324", \
                  "2.330, 2.331, 2.332, 2.333, 2.334", \
                  "2.340, 2.341, 2.342, 2.343, 2.344") ;
        }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "!A0&A1" ;
        cell_rise (delay_5x5) {
          values ("2.400, 2.401, 2.402, 2.403, 2.404", \
                  "2.410, 2.411, 2.412, 2.413, 2.414", \
                  "2.420, 2.421, 2.422, 2.423, 2.424", \
                  "2.430, 2.431, 2.432, 2.433, 2.434", \
                  "2.440, 2.441, 2.442, 2.443, 2.444") ;
        }
        cell_fall (delay_5x5) {
          values ("2.500, 2.501, 2.502, 2.503, 2.504", \
                  "2.510, 2.511, 2.512, 2.513, 2.514", \
                  "2.520, 2.521, 2.522, 2.523, 2.524", \
                  "2.530, 2.531, 2.532, 2.533, 2.534", \
                  "2.540, 2.541, 2.542, 2.543, 2.544") ;
        }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "A0&!A1" ;
        cell_rise (delay_5x5) {
          values ("2.600, 2.601, 2.602, 2.603, 2.604", \
                  "2.610, 2.611, 2.612, 2.613, 2.614", \
                  "2.620, 2.621, 2.622, 2.623, 2.624", \
                  "2.630, 2.631, 2.632, 2.633, 2.634", \
                  "2.640, 2.641, 2.642, 2.643, 2.644") ;
        }
        cell_fall (delay_5x5) {
          values ("2.700, 2.701, 2.702, 2.703, 2.704", \
                  "2.710, 2.711, 2.712, 2.713, 2.714", \
                  "2.720, 2.721, 2.722, 2.723, 2.724", \
                  "2.730, 2.731, 2.732, 2.733, 2.734", \
                  "2.740, 2.741, 2.742, 2.743, 2.744") ;
        }
      }
    }
  }

  cell (irv_tiehi) {
    area : 12.9024 ;
    pg_pin (VDDH) {
      pg_type : primary_power ;
      voltage_name : VDDH ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (L_HI) {
      direction : output ;
      function : "1" ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
    }
  }

  cell (irv_tielo) {
    area : 12.9024 ;
    pg_pin (VDDH) {
      pg_type : primary_power ;
      voltage_name : VDDH ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (L_LO) {
      direction : output ;
      function : "0" ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
    }
  }
}
