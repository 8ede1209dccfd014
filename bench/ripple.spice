ripple: laiquad with the mixer load, 10 mV 10 MHz on vdd, pairs at codes 0 and 127
.include bench/harness.spice
.include spice/laiquad.spice
.include bench/mixer_load.spice

.param skew_2g7=5.5p
.param code1=0 code2=127 code3=127 code4=0
.param lo_freq=1g lo_run=1 lo_skew=0
vdd vdd 0 sin({vdd} 10m 10meg)

.include bench/running_start.spice

.control
save g1 g2 g3 g4 vdd i(vdd)
set wr_singlescale
set wr_vecnames

* settling, then two ripple periods
let tstart = 200n
let tstop = 400n

* lo at 1 GHz
tran 5p $&tstop $&tstart 10p
linearize g1 g2 g3 g4 v(vdd) i(vdd)
let pw = 1000*abs(mean(v(vdd)*i(vdd)))
echo "power_mw = $&pw"
wrdata ripple.txt v(g1) v(g2) v(g3) v(g4)

* lo at 2.7 GHz with its duty skewed
alterparam lo_freq=2.7g
alterparam lo_skew={skew_2g7}
reset
tran 5p $&tstop $&tstart 5p
linearize g1 g2 g3 g4
wrdata ripple_2g7.txt v(g1) v(g2) v(g3) v(g4)
.endc
.end
