/* ==========================================================================
   small.lib   One-cell Liberty for the reader tests
   ========================================================================== */
library (small) {
  delay_model : table_lookup;
  leakage_power_unit : "1nW";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (inv_1) {
    area : 7.2576;
    cell_leakage_power : 0.058;
    leakage_power () {
      value : 0.0375;
      when : "!A";
    }
    leakage_power () {
      value : 0.0785;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00315;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.0155, 0.0242, 0.0411", \
            "0.0296, 0.0410, 0.0579" \
          );
        }
      }
    }
  }
}
