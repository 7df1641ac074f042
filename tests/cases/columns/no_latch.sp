* Test input: a netlist with no sense latch.
Xbit bl1 sel vdd vss gsb_pufcell_1
