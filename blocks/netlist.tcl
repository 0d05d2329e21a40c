# every instance of a routed block with its supply pins, fillers and decaps included, which ORFS
# leaves out of 6_final.v; run by make with QUGDI_ODB and QUGDI_NETLIST
read_db $::env(QUGDI_ODB)
write_verilog -include_pwr_gnd $::env(QUGDI_NETLIST)
