# CDL netlist of the routed gsb_pufblock, for the project's column check. Run from the project's root.
read_db build/block/6_final.odb
set masters [list $::env(FLOW_HOME)/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl]
foreach cdl [lsort [glob cells/*/*.cdl]] { lappend masters $cdl }
write_cdl -masters $masters build/block/6_final.cdl
