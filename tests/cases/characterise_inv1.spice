* the case inverter's schematic, standing in for an extracted netlist
.subckt qugdi_case_inv1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=1.43u as=0.25p ps=1.43u w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.39p pd=1.85u as=0.39p ps=1.85u w=1.16u l=0.13u
.ends qugdi_case_inv1
