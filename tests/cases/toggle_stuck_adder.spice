* chain cell whose CO never leaves VSS
.subckt stuck_adder A B CI CO S VDD VSS
rco CO VSS 1k
rci CI VSS 1meg
rs S VSS 1meg
.ends
