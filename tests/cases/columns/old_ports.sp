* Test input: a latch instance written for the six ports before LOAD.
Xlatch1 bl1 vref clk q1 vdd vss gsb_pufsa_1
