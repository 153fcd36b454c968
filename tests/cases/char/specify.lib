/* -----------------------------------------------------------------------------
   specify.lib          Hand case for the Verilog generator
   ----------------------------------------------------------------------------- */

/* Entry [i][j] of every table is its own offset plus 0.01 i plus 0.001 j, so
   the middle entry of the table with offset 0.2 reads 0.222. */

library (irv_specify) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 3.3 ;
  voltage_map (VDDH, 3.3) ;
  voltage_map (VDDL, 1.2) ;
  voltage_map (VSS, 0.0) ;

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
    index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
  }
  power_lut_template (power_5) {
    variable_1 : input_transition_time ;
    index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
  }

  /* Inverter: transitions ahead of the delays, rise slower than fall */
  cell (irv_inv_1) {
    area : 2.4192 ;
    pg_pin (VDDH) {
      pg_type : primary_power ;
      voltage_name : VDDH ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      capacitance : 0.0031 ;
      internal_power () {
        rise_power (power_5) {
          values ("0.900, 0.901, 0.902, 0.903, 0.904") ;
        }
      }
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      max_capacitance : 0.02 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("0.300, 0.301, 0.302, 0.303, 0.304", \
                  "0.310, 0.311, 0.312, 0.313, 0.314", \
                  "0.320, 0.321, 0.322, 0.323, 0.324", \
                  "0.330, 0.331, 0.332, 0.333, 0.334", \
                  "0.340, 0.341, 0.342, 0.343, 0.344") ;
        }
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("0.200, 0.201, 0.202, 0.203, 0.204", \
                  "0.210, 0.211, 0.212, 0.213, 0.214", \
                  "0.220, 0.221, 0.222, 0.223, 0.224", \
                  "0.230, 0.231, 0.232, 0.233, 0.234", \
                  "0.240, 0.241, 0.242, 0.243, 0.244") ;
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("0.400, 0.401, 0.402, 0.403, 0.404", \
                  "0.410, 0.411, 0.412, 0.413, 0.414", \
                  "0.420, 0.421, 0.422, 0.423, 0.424", \
                  "0.430, 0.431, 0.432, 0.433, 0.434", \
                  "0.440, 0.441, 0.442, 0.443, 0.444") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("0.100, 0.101, 0.102, 0.103, 0.104", \
                  "0.110, 0.111, 0.112, 0.113, 0.114", \
                  "0.120, 0.121, 0.122, 0.123, 0.124", \
                  "0.130, 0.131, 0.132, 0.133, 0.134", \
                  "0.140, 0.141, 0.142, 0.143, 0.144") ;
        }
      }
    }
  }

  /* Up-converter: fall ahead of rise, rise faster than fall */
  cell (irv_lsup_1) {
    area : 12.9024 ;
    is_level_shifter : true ;
    level_shifter_type : LH ;
    pg_pin (VDDH) {
      pg_type : primary_power ;
      voltage_name : VDDH ;
    }
    pg_pin (VDDL) {
      pg_type : primary_power ;
      voltage_name : VDDL ;
      std_cell_main_rail : true ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      input_signal_level : VDDL ;
      capacitance : 0.0024 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      max_capacitance : 0.02 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("0.600, 0.601, 0.602, 0.603, 0.604", \
                  "0.610, 0.611, 0.612, 0.613, 0.614", \
                  "0.620, 0.621, 0.622, 0.623, 0.624", \
                  "0.630, 0.631, 0.632, 0.633, 0.634", \
                  "0.640, 0.641, 0.642, 0.643, 0.644") ;
        }
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("0.500, 0.501, 0.502, 0.503, 0.504", \
                  "0.510, 0.511, 0.512, 0.513, 0.514", \
                  "0.520, 0.521, 0.522, 0.523, 0.524", \
                  "0.530, 0.531, 0.532, 0.533, 0.534", \
                  "0.540, 0.541, 0.542, 0.543, 0.544") ;
        }
      }
    }
  }

  /* Tri-state buffer: output first, disable arc ahead of the enable arc */
  cell (irv_ebufn_2) {
    area : 7.2576 ;
    pg_pin (VDDH) {
      pg_type : primary_power ;
      voltage_name : VDDH ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (Z) {
      direction : output ;
      function : "A" ;
      three_state : "TE_B" ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      capacitance : 0.009 ;
      max_capacitance : 0.04 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("1.100, 1.101, 1.102, 1.103, 1.104", \
                  "1.110, 1.111, 1.112, 1.113, 1.114", \
                  "1.120, 1.121, 1.122, 1.123, 1.124", \
                  "1.130, 1.131, 1.132, 1.133, 1.134", \
                  "1.140, 1.141, 1.142, 1.143, 1.144") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("1.200, 1.201, 1.202, 1.203, 1.204", \
                  "1.210, 1.211, 1.212, 1.213, 1.214", \
                  "1.220, 1.221, 1.222, 1.223, 1.224", \
                  "1.230, 1.231, 1.232, 1.233, 1.234", \
                  "1.240, 1.241, 1.242, 1.243, 1.244") ;
        }
      }
      timing () {
        related_pin : "TE_B" ;
        timing_sense : positive_unate ;
        timing_type : three_state_disable ;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("1.700, 1.701, 1.702, 1.703, 1.704", \
                  "1.710, 1.711, 1.712, 1.713, 1.714", \
                  "1.720, 1.721, 1.722, 1.723, 1.724", \
                  "1.730, 1.731, 1.732, 1.733, 1.734", \
                  "1.740, 1.741, 1.742, 1.743, 1.744") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("1.800, 1.801, 1.802, 1.803, 1.804", \
                  "1.810, 1.811, 1.812, 1.813, 1.814", \
                  "1.820, 1.821, 1.822, 1.823, 1.824", \
                  "1.830, 1.831, 1.832, 1.833, 1.834", \
                  "1.840, 1.841, 1.842, 1.843, 1.844") ;
        }
      }
      timing () {
        related_pin : "TE_B" ;
        timing_sense : negative_unate ;
        timing_type : three_state_enable ;
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("1.300, 1.301, 1.302, 1.303, 1.304", \
                  "1.310, 1.311, 1.312, 1.313, 1.314", \
                  "1.320, 1.321, 1.322, 1.323, 1.324", \
                  "1.330, 1.331, 1.332, 1.333, 1.334", \
                  "1.340, 1.341, 1.342, 1.343, 1.344") ;
        }
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("1.500, 1.501, 1.502, 1.503, 1.504", \
                  "1.510, 1.511, 1.512, 1.513, 1.514", \
                  "1.520, 1.521, 1.522, 1.523, 1.524", \
                  "1.530, 1.531, 1.532, 1.533, 1.534", \
                  "1.540, 1.541, 1.542, 1.543, 1.544") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1.0") ;
          index_2 ("0.001, 0.004, 0.008, 0.014, 0.02") ;
          values ("1.600, 1.601, 1.602, 1.603, 1.604", \
                  "1.610, 1.611, 1.612, 1.613, 1.614", \
                  "1.620, 1.621, 1.622, 1.623, 1.624", \
                  "1.630, 1.631, 1.632, 1.633, 1.634", \
                  "1.640, 1.641, 1.642, 1.643, 1.644") ;
        }
      }
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      capacitance : 0.0052 ;
    }
    pin (TE_B) {
      direction : input ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      capacitance : 0.0043 ;
    }
  }

  cell (irv_tap) {
    area : 1.6128 ;
    pg_pin (VDDH) {
      pg_type : primary_power ;
      voltage_name : VDDH ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
  }
}
