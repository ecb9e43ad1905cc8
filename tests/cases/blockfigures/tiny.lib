/* One cell with 2 x 2 delay tables for the block figures check.
 * A -> Y: one arc. B -> Y: two data arcs (when E the faster, when !E the slower) and a
 * three-state arc far slower than both. E -> Y: a three-state arc only.
 * Each table reads slew (ns) down and load (pF) across; the E data arc of B is stored
 * through the template with its variables swapped, so its table reads load down. */

library (tiny_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (SLEW_BY_LOAD) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (LOAD_BY_SLEW) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.03");
    index_2 ("0.1, 0.3");
  }
  cell (tiny_sel2_1) {
    area : 5;
    pin (Y) {
      direction : "output";
      function : "(A&E)|(B&!E)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (SLEW_BY_LOAD) {
          values ("0.10, 0.20", "0.14, 0.26");
        }
        cell_fall (SLEW_BY_LOAD) {
          values ("0.08, 0.16", "0.11, 0.21");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "E";
        cell_rise (LOAD_BY_SLEW) {
          values ("0.10, 0.13", "0.18, 0.25");
        }
        cell_fall (LOAD_BY_SLEW) {
          values ("0.09, 0.11", "0.15, 0.20");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!E";
        cell_rise (SLEW_BY_LOAD) {
          values ("0.12, 0.22", "0.16, 0.30");
        }
        cell_fall (SLEW_BY_LOAD) {
          values ("0.10, 0.18", "0.13, 0.24");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (SLEW_BY_LOAD) {
          values ("0.90, 0.95", "0.97, 0.99");
        }
        cell_fall (SLEW_BY_LOAD) {
          values ("0.90, 0.95", "0.97, 0.99");
        }
      }
      timing () {
        related_pin : "E";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (SLEW_BY_LOAD) {
          values ("0.20, 0.30", "0.25, 0.35");
        }
        cell_fall (SLEW_BY_LOAD) {
          values ("0.20, 0.30", "0.25, 0.35");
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
    pin (E) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
