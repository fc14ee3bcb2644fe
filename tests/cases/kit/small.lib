/* A made-up library of one three-state buffer with 2 x 3 tables, written for
 * tests/test_kit_compare.py. Every value is chosen so that the bilinear
 * interpolation at a point between the indices can be worked out by hand. */
library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.5, 1.0, 2.0");
  }
  cell (BUFZ_X1) {
    area : 10.0;
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1.0, 2.0");
          values ("1.0, 2.0, 4.0", "3.0, 5.0, 9.0");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1.0, 2.0");
          values ("0.5, 1.0, 2.0", "1.5, 2.5, 4.5");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1.0, 2.0");
          values ("1.0, 1.0, 1.0", "1.0, 1.0, 1.0");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1.0, 2.0");
          values ("2.0, 2.0, 2.0", "2.0, 2.0, 2.0");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_enable;
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1.0, 2.0");
          values ("9.0, 9.0, 9.0", "9.0, 9.0, 9.0");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1.0, 2.0");
          values ("0.1, 0.1, 0.1", "0.3, 0.3, 0.3");
        }
        fall_power (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1.0, 2.0");
          values ("0.2, 0.2, 0.2", "0.2, 0.2, 0.2");
        }
      }
    }
  }
}
