* Test input: two columns, each latch with LOAD on its own bit line, the second on two lines.
Xlatch1 bl1 vref clk bl1 q1 vdd vss gsb_pufsa_1
Xlatch2 bl2 vref clk
+ bl2 q2 vdd vss gsb_pufsa_1
