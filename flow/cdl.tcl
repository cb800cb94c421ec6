read_db $::env(RESULTS)/6_final.odb
write_cdl -masters $::env(CELLS_CDL) $::env(NETLIST)
