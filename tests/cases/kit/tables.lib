/* ==========================================================================
   tables.lib   Delay tables for the bilinear interpolation tests
   ========================================================================== */
library (tables) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (slew_by_slew) {
    variable_1 : input_net_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  /* Rows by slew 0.05, 0.2, 0.5 ns; columns by load 0.004, 0.016, 0.05 pF */
  cell (rows_by_slew) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_by_load) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.004, 0.016, 0.05");
          values ("1, 2, 30", "4, 8, 90", "50, 70, 100");
        }
        cell_fall (slew_by_load) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.004, 0.016, 0.05");
          values ("10, 20, 300", "40, 80, 900", "500, 700, 1000");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  /* The same tables transposed: rows by load, columns by slew */
  cell (rows_by_load) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (load_by_slew) {
          index_1 ("0.004, 0.016, 0.05");
          index_2 ("0.05, 0.2, 0.5");
          values ("1, 4, 50", "2, 8, 70", "30, 90, 100");
        }
        cell_fall (load_by_slew) {
          index_1 ("0.004, 0.016, 0.05");
          index_2 ("0.05, 0.2, 0.5");
          values ("10, 40, 500", "20, 80, 700", "300, 900, 1000");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  /* A timing check, no delay arc */
  cell (setup_check) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
  }
  /* A table whose template has no load axis */
  cell (no_load_axis) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_by_slew) {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.004, 0.016, 0.05");
          values ("1, 2, 30", "4, 8, 90", "50, 70, 100");
        }
      }
    }
  }
}
