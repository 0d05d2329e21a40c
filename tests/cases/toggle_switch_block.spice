* a routed block as the toggle bench sees it: 16 switch_adder of toggle_switch_adder.spice,
* CO of bit i on CI of bit i + 1, its ports in another order than the bench's nets
.subckt switch_block VSS s[0] s[1] s[2] s[3] s[4] s[5] s[6] s[7] s[8] s[9] s[10] s[11] s[12] s[13] s[14] s[15] co
+ b[15] b[14] b[13] b[12] b[11] b[10] b[9] b[8] b[7] b[6] b[5] b[4] b[3] b[2] b[1] b[0] ci
+ a[0] a[1] a[2] a[3] a[4] a[5] a[6] a[7] a[8] a[9] a[10] a[11] a[12] a[13] a[14] a[15] VDD
xbit0 a[0] b[0] ci c1 s[0] VDD VSS switch_adder
xbit1 a[1] b[1] c1 c2 s[1] VDD VSS switch_adder
xbit2 a[2] b[2] c2 c3 s[2] VDD VSS switch_adder
xbit3 a[3] b[3] c3 c4 s[3] VDD VSS switch_adder
xbit4 a[4] b[4] c4 c5 s[4] VDD VSS switch_adder
xbit5 a[5] b[5] c5 c6 s[5] VDD VSS switch_adder
xbit6 a[6] b[6] c6 c7 s[6] VDD VSS switch_adder
xbit7 a[7] b[7] c7 c8 s[7] VDD VSS switch_adder
xbit8 a[8] b[8] c8 c9 s[8] VDD VSS switch_adder
xbit9 a[9] b[9] c9 c10 s[9] VDD VSS switch_adder
xbit10 a[10] b[10] c10 c11 s[10] VDD VSS switch_adder
xbit11 a[11] b[11] c11 c12 s[11] VDD VSS switch_adder
xbit12 a[12] b[12] c12 c13 s[12] VDD VSS switch_adder
xbit13 a[13] b[13] c13 c14 s[13] VDD VSS switch_adder
xbit14 a[14] b[14] c14 c15 s[14] VDD VSS switch_adder
xbit15 a[15] b[15] c15 co s[15] VDD VSS switch_adder
.ends
