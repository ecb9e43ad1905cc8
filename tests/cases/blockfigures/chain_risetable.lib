/* written by chain.py from chain.lib, CI -> CO of tiny_fx_1: risetable */
/* Two adder cells for the carry-chain cases of the block figures check, at a slow corner.
 * tiny_fa_1 is complete. tiny_fx_1 is the same adder 1.5 times slower, and chain.py
 * writes the variants of its CI -> CO arc that lack an edge.
 * Each table reads slew (ns) down and load (pF) across. */

library (tiny_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  default_max_transition : 2;
  lu_table_template (SLEW_BY_LOAD) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.4");
    index_2 ("0.002, 0.02");
  }
  cell (tiny_fa_1) {
    area : 10;
    pin (CO) {
      direction : "output";
      function : "(A&B)|(CI&(A|B))";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (SLEW_BY_LOAD) {
          values ("0.200, 0.340", "0.260, 0.420");
        }
        rise_transition (SLEW_BY_LOAD) {
          values ("0.060, 0.300", "0.100, 0.340");
        }
        cell_fall (SLEW_BY_LOAD) {
          values ("0.220, 0.360", "0.290, 0.450");
        }
        fall_transition (SLEW_BY_LOAD) {
          values ("0.050, 0.260", "0.090, 0.300");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (SLEW_BY_LOAD) {
          values ("0.210, 0.350", "0.270, 0.430");
        }
        rise_transition (SLEW_BY_LOAD) {
          values ("0.060, 0.300", "0.100, 0.340");
        }
        cell_fall (SLEW_BY_LOAD) {
          values ("0.230, 0.370", "0.300, 0.460");
        }
        fall_transition (SLEW_BY_LOAD) {
          values ("0.050, 0.260", "0.090, 0.300");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (SLEW_BY_LOAD) {
          values ("0.180, 0.320", "0.240, 0.400");
        }
        rise_transition (SLEW_BY_LOAD) {
          values ("0.060, 0.300", "0.100, 0.340");
        }
        cell_fall (SLEW_BY_LOAD) {
          values ("0.200, 0.330", "0.260, 0.410");
        }
        fall_transition (SLEW_BY_LOAD) {
          values ("0.050, 0.260", "0.090, 0.300");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (tiny_fx_1) {
    area : 10;
    pin (CO) {
      direction : "output";
      function : "(A&B)|(CI&(A|B))";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (SLEW_BY_LOAD) {
          values ("0.300, 0.510", "0.390, 0.630");
        }
        rise_transition (SLEW_BY_LOAD) {
          values ("0.060, 0.300", "0.100, 0.340");
        }
        cell_fall (SLEW_BY_LOAD) {
          values ("0.330, 0.540", "0.435, 0.675");
        }
        fall_transition (SLEW_BY_LOAD) {
          values ("0.050, 0.260", "0.090, 0.300");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (SLEW_BY_LOAD) {
          values ("0.315, 0.525", "0.405, 0.645");
        }
        rise_transition (SLEW_BY_LOAD) {
          values ("0.060, 0.300", "0.100, 0.340");
        }
        cell_fall (SLEW_BY_LOAD) {
          values ("0.345, 0.555", "0.450, 0.690");
        }
        fall_transition (SLEW_BY_LOAD) {
          values ("0.050, 0.260", "0.090, 0.300");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (SLEW_BY_LOAD) {
          values ("0.270, 0.480", "0.360, 0.600");
        }
        rise_transition (SLEW_BY_LOAD) {
          values ("0.060, 0.300", "0.100, 0.340");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
