/* Test input: a random output whose one arc without a condition lacks its falling edge. */
library (random_one_edge) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (gsb_trng_1) {
    area : 1;
    statetable ("CLK", "IQ") {
      table : "R : - : X, ~R : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.02, 0.3");
          values ("1.11, 1.12, 1.13", "1.21, 1.22, 1.23", "1.31, 1.32, 1.33");
        }
      }
    }
  }
}
