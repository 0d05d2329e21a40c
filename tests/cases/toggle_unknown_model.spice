* chain cell with a device of a model that no kit has
.subckt unknown_adder A B CI CO S VDD VSS
m1 CO CI VSS VSS nokit_nmos w=1u l=0.13u
rs S VSS 1meg
.ends
