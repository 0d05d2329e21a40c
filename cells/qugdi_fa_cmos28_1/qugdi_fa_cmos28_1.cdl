* mirror static CMOS full adder: inverting carry and sum stages, two output inverters
.SUBCKT qugdi_fa_cmos28_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B

* carry stage, CON = !(A B + CI (A + B))
MNC1 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNC2 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNC3 CON CI n1 VSS sg13_lv_nmos m=1 w=545.00n l=130.00n ng=1
MNC4 n2 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNC5 CON B n2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPC1 p1 A VDD VDD sg13_lv_pmos m=1 w=1160.00n l=130.00n ng=1
MPC2 p1 B VDD VDD sg13_lv_pmos m=1 w=1160.00n l=130.00n ng=1
MPC3 CON CI p1 VDD sg13_lv_pmos m=1 w=1160.00n l=130.00n ng=1
MPC4 p2 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPC5 CON B p2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1

* sum stage, SN = !(A B CI + CON (A + B + CI))
MNS1 n3 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNS2 n3 B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNS3 n3 CI VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNS4 SN CON n3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNS5 n4 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNS6 n5 B n4 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNS7 SN CI n5 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPS1 p3 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPS2 p3 B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPS3 p3 CI VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MPS4 SN CON p3 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPS5 p4 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPS6 p5 B p4 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPS7 SN CI p5 VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1

* output inverters
MNCO CO CON VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPCO CO CON VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNSO S SN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPSO S SN VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
