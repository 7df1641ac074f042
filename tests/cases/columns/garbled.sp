* Test input: parameters before the cell name.
Xlatch1 bl1 vref clk bl1 q1 vdd vss w=1 gsb_pufsa_1
