* Test input: a latch whose LOAD is left on a node of its own, so the bit line has no load.
Xlatch1 bl1 vref clk spare q1 vdd vss gsb_pufsa_1
