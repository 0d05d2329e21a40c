* one inverter, a cell with one input and so no side state
.SUBCKT qugdi_case_inv1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
