* the case cell's two inverters with no ports on the .SUBCKT line
.SUBCKT qugdi_case_inv2
MNA Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPA Y A VDD VDD sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MNB Z B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB Z B VDD VDD sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
