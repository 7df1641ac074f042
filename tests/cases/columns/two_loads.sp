* Test input: two latches on one bit line, so that line carries two loads.
Xlatch1 bl1 vref clk bl1 q1 vdd vss gsb_pufsa_1
Xlatch2 bl1 vref clk bl1 q2 vdd vss gsb_pufsa_1
