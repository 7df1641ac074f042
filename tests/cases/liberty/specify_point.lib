/* Test input: one clocked cell whose tables differ at every entry, so that the entry a
   specify line takes shows in its value. */
library (specify_point) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (gsb_pufsa_1) {
    area : 1;
    pin (BL) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar_3x3) {
          index_1 ("0.01, 0.5, 2.5");
          index_2 ("0.01, 0.5, 2.5");
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
        }
        fall_constraint (scalar_3x3) {
          index_1 ("0.01, 0.5, 2.5");
          index_2 ("0.01, 0.5, 2.5");
          values ("-0.11, -0.12, -0.13", "-0.21, -0.22, -0.23", "-0.31, -0.32, -0.33");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar_3x3) {
          index_1 ("0.01, 0.5, 2.5");
          index_2 ("0.01, 0.5, 2.5");
          values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
        }
        fall_constraint (scalar_3x3) {
          index_1 ("0.01, 0.5, 2.5");
          index_2 ("0.01, 0.5, 2.5");
          values ("0.71, 0.72, 0.73", "0.81, 0.82, 0.83", "0.91, 0.92, 0.93");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "BL&!BLB";
        sdf_cond : "BL==1'b1 && BLB==1'b0";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.02, 0.3");
          values ("1.11, 1.12, 1.13", "1.21, 1.22, 1.23", "1.31, 1.32, 1.33");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "!BL&BLB";
        sdf_cond : "BL==1'b0 && BLB==1'b1";
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.02, 0.3");
          values ("2.11, 2.12, 2.13", "2.21, 2.22, 2.23", "2.31, 2.32, 2.33");
        }
      }
    }
  }
}
