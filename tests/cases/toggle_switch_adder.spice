* chain cell that charges 100 fF on CO from VDD through a 1 kohm switch and empties it through a
* 2 kohm switch, with 10 Mohm from VDD to VSS; its switches are set for a 1.2 V supply
.subckt switch_adder A B CI CO S VDD VSS
sup VDD CO CI VSS pullup
sdown CO VSS VDD CI pulldown
cco CO VSS 100f
rleak VDD VSS 10meg
rs S VSS 1meg
.model pullup sw vt=0.6 vh=0.05 ron=1k roff=1e12
.model pulldown sw vt=0.6 vh=0.05 ron=2k roff=1e12
.ends
