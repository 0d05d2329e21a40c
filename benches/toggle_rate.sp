toggle rate of a 16-bit chain of qugdi_fa_cmos28_1 in one propagate state
* tests/test_toggle_rate.py runs this deck on build/extracted/qugdi_fa_cmos28_1.spice, typical, 1.2 V,
* 25 C, at 0.95 and 1.05 times the toggle bench's rate, with no wire load and with 2.2 fF, and sets
* the rate in MHz, L in ns, the state's A and B and the wire load in farads below. The values as
* written are the bench's rate and L of the lower state, a0b1, with no wire load, as that test
* printed them for issue 34.
* Outside that test it needs a run folder two levels under build/, as the includes say.

.param vdd=1.2
.param rate=2502.37
.param latency=2.07303
.param a=0
.param b=1
.param wire=0

.lib cornerMOSlv.lib mos_tt
.include ../../extracted/qugdi_fa_cmos28_1.spice
.include ../../extracted/sg13g2_inv_1.spice
.temp 25

* square wave on CI of bit 0, times in ns
.param start=0.1
.param edge=0.02
.param period={1000/rate}

* cycles before L plus one period are left out, and three whole cycles end the window of L plus four periods
.param skipped={ceil(latency/period)}
.param stop={start + (skipped + 4)*period}
.param begin1={(start + (skipped + 1)*period)*1e-9}
.param begin2={(start + (skipped + 2)*period)*1e-9}
.param begin3={(start + (skipped + 3)*period)*1e-9}
.param end3={stop*1e-9}

vchain vchain 0 {vdd}
vload vload 0 {vdd}
vvss vss 0 0
va a 0 {a*vdd}
vb b 0 {b*vdd}
vci c0 0 pulse(0 {vdd} {start*1e-9} {edge*1e-9} {edge*1e-9} {(period/2 - edge)*1e-9} {period*1e-9})

x0 a b c0 c1 s0 vchain vss qugdi_fa_cmos28_1
x1 a b c1 c2 s1 vchain vss qugdi_fa_cmos28_1
x2 a b c2 c3 s2 vchain vss qugdi_fa_cmos28_1
x3 a b c3 c4 s3 vchain vss qugdi_fa_cmos28_1
x4 a b c4 c5 s4 vchain vss qugdi_fa_cmos28_1
x5 a b c5 c6 s5 vchain vss qugdi_fa_cmos28_1
x6 a b c6 c7 s6 vchain vss qugdi_fa_cmos28_1
x7 a b c7 c8 s7 vchain vss qugdi_fa_cmos28_1
x8 a b c8 c9 s8 vchain vss qugdi_fa_cmos28_1
x9 a b c9 c10 s9 vchain vss qugdi_fa_cmos28_1
x10 a b c10 c11 s10 vchain vss qugdi_fa_cmos28_1
x11 a b c11 c12 s11 vchain vss qugdi_fa_cmos28_1
x12 a b c12 c13 s12 vchain vss qugdi_fa_cmos28_1
x13 a b c13 c14 s13 vchain vss qugdi_fa_cmos28_1
x14 a b c14 c15 s14 vchain vss qugdi_fa_cmos28_1
x15 a b c15 c16 s15 vchain vss qugdi_fa_cmos28_1

* wire load on each carry net between two cells, as toggle bench --wire puts it. The capacitors stay
* in at wire=0; a run of this deck with them and one without them took the same time points and
* gave CO of bit 15 within 1 pV.
cwire1 c1 vss {wire}
cwire2 c2 vss {wire}
cwire3 c3 vss {wire}
cwire4 c4 vss {wire}
cwire5 c5 vss {wire}
cwire6 c6 vss {wire}
cwire7 c7 vss {wire}
cwire8 c8 vss {wire}
cwire9 c9 vss {wire}
cwire10 c10 vss {wire}
cwire11 c11 vss {wire}
cwire12 c12 vss {wire}
cwire13 c13 vss {wire}
cwire14 c14 vss {wire}
cwire15 c15 vss {wire}

* CO of bit 15 drives one kit inverter on a supply of its own
xload load c16 vload vss sg13g2_inv_1

* Hold the step to 1 ps, a twentieth of the CI edge, so that no extreme rests on step control.
* A run at 0.25 ps moved no extreme of the judged cycles by more than 0.1 mV at 0.95 and at
* 1.05 times the toggle bench's rate of this chain.
.tran 1e-12 {end3} 0 1e-12

.meas tran high1 max v(c16) from={begin1} to={begin2}
.meas tran low1 min v(c16) from={begin1} to={begin2}
.meas tran high2 max v(c16) from={begin2} to={begin3}
.meas tran low2 min v(c16) from={begin2} to={begin3}
.meas tran high3 max v(c16) from={begin3} to={end3}
.meas tran low3 min v(c16) from={begin3} to={end3}

* L of the first rising and the first falling edge, from CI of bit 0 to CO of bit 15 at half the
* supply. At a rate where CO of bit 15 misses the first pulse, ngspice reports both as failed.
.meas tran ripple_rise trig v(c0) val={vdd/2} rise=1 targ v(c16) val={vdd/2} rise=1
.meas tran ripple_fall trig v(c0) val={vdd/2} fall=1 targ v(c16) val={vdd/2} fall=1

* the window as the deck took it, and the time the run reached
.meas tran window_begin param='begin1'
.meas tran window_end param='end3'
.meas tran finish max time

* 1 when CO of bit 15 comes within 10 % of VDD of each rail in every judged cycle
.meas tran verdict param='min(min(high1, high2), high3) >= 0.9*vdd && max(max(low1, low2), low3) <= 0.1*vdd'

.end
