ripple delay of qugdi_fa_cmos28_1 in both propagate states
* make carry-balance runs this deck on build/extracted/qugdi_fa_cmos28_1.spice, typical, 1.2 V, 25 C

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../../extracted/qugdi_fa_cmos28_1.spice
.temp 25

vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* three adders with A=1, B=0, measured on the middle one
va ci_a1 0 pwl(0 0 100p 0 183.333p {vdd} 1100p {vdd} 1183.333p 0)
xa1 high low ci_a1 ci_a2 s_a1 vdd vss qugdi_fa_cmos28_1
xa2 high low ci_a2 ci_a3 s_a2 vdd vss qugdi_fa_cmos28_1
xa3 high low ci_a3 co_a3 s_a3 vdd vss qugdi_fa_cmos28_1

* three adders with A=0, B=1
vb ci_b1 0 pwl(0 0 100p 0 183.333p {vdd} 1100p {vdd} 1183.333p 0)
xb1 low high ci_b1 ci_b2 s_b1 vdd vss qugdi_fa_cmos28_1
xb2 low high ci_b2 ci_b3 s_b2 vdd vss qugdi_fa_cmos28_1
xb3 low high ci_b3 co_b3 s_b3 vdd vss qugdi_fa_cmos28_1

* each sum output carries 4 fF
cs_a1 s_a1 0 4f
cs_a2 s_a2 0 4f
cs_a3 s_a3 0 4f
cs_b1 s_b1 0 4f
cs_b2 s_b2 0 4f
cs_b3 s_b3 0 4f

.tran 0.25p 2.1n

.meas tran a10_co_rise trig v(ci_a2) val={vdd/2} rise=1 targ v(ci_a3) val={vdd/2} rise=1
.meas tran a10_co_fall trig v(ci_a2) val={vdd/2} fall=1 targ v(ci_a3) val={vdd/2} fall=1
.meas tran a01_co_rise trig v(ci_b2) val={vdd/2} rise=1 targ v(ci_b3) val={vdd/2} rise=1
.meas tran a01_co_fall trig v(ci_b2) val={vdd/2} fall=1 targ v(ci_b3) val={vdd/2} fall=1

.end
