* case: no device
* two independent inverters, A to Y in the lower half and B to Z in the upper
.SUBCKT qugdi_case_inv2 A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
.ENDS
