/* Test input: a Liberty file cut off inside a group. */
library (garbled) {
  cell (gsb_pufsa_1) {
    area : 1;
