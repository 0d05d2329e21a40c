pass levels of gdi pass devices
* make pass-levels runs this deck at 0.8 V and 1.2 V in build/pass_levels

.param vdd=0.8
.lib cornerMOSlv.lib mos_tt
.temp 25

vdd vdd 0 {vdd}

* nmos passing a one
vin_one in_one 0 pulse(0 {vdd} 0 1p 1p 10n 20n)
XMN one vdd in_one 0 sg13_lv_nmos w=0.5u l=0.13u
cone one 0 2f

* pmos passing a zero
vin_zero in_zero 0 pulse({vdd} 0 0 1p 1p 10n 20n)
XMP zero 0 in_zero vdd sg13_lv_pmos w=0.5u l=0.13u
czero zero 0 2f

.ic v(one)=0 v(zero)={vdd}
.tran 0.1p 1.1n

.meas tran one_100ps find v(one) at=100p
.meas tran one_1ns find v(one) at=1n
.meas tran zero_100ps find v(zero) at=100p
.meas tran zero_1ns find v(zero) at=1n

.end
