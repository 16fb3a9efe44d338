# the routed qualifier as a CDL netlist of the kit's cells, fillers and taps included
read_db $::env(QUALIFIER_ODB)
write_cdl -masters $::env(QUALIFIER_MASTERS) -include_fillers $::env(QUALIFIER_CDL)
exit
