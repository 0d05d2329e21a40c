* case: MNB has ng=2
* two independent inverters, A to Y in the lower half and B to Z in the upper
.SUBCKT qugdi_case_inv2 A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MNA Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPA Y A VDD VDD sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MNB Z B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MPB Z B VDD VDD sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
