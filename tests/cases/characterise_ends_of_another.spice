* a .ends closes another subcircuit before it, and the cell's own is never closed
.subckt qugdi_other A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.16u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt qugdi_fa_cmos28_1 A B CI CO S VDD VSS
X0 VDD A p4 VDD sg13_lv_pmos ad=0.4002p pd=1.85u as=0.4002p ps=1.85u w=1.16u l=0.13u pre_layout=0
X1 VSS A n1 VSS sg13_lv_nmos ad=0.2553p pd=1.43u as=0.2553p ps=1.43u w=0.74u l=0.13u pre_layout=0
