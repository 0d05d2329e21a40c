* chain cell that charges 100 fF on CO from VDD through a 1 kohm switch when CI rises and has no
* switch to empty it, so the chain ripples once and CO stays high; 10 Gohm holds CO at its
* operating point and 10 Mohm runs from VDD to VSS. Its switch is set for a 1.2 V supply.
.subckt once_adder A B CI CO S VDD VSS
sup VDD CO CI VSS pullup
cco CO VSS 100f
rhold CO VSS 10g
rleak VDD VSS 10meg
rs S VSS 1meg
.model pullup sw vt=0.6 vh=0.05 ron=1k roff=1e12
.ends
