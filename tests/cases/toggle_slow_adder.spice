* chain cell like switch_adder with 20 kohm switches both ways, so that each bit takes 0.78 RC
* (RC = 2 ns) from CI to CO at the switches' thresholds and the chain is slower than the first half pulse
.subckt slow_adder A B CI CO S VDD VSS
sup VDD CO CI VSS pullup
sdown CO VSS VDD CI pulldown
cco CO VSS 100f
rleak VDD VSS 10meg
rs S VSS 1meg
.model pullup sw vt=0.6 vh=0.05 ron=20k roff=1e12
.model pulldown sw vt=0.6 vh=0.05 ron=20k roff=1e12
.ends
