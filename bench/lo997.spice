lo997: laiquad with the mixer load, lo at 997 MHz and 0.5 GHz, then at rest
.include bench/harness.spice
.include spice/laiquad.spice
.include bench/mixer_load.spice

.param code1=54 code2=54 code3=54 code4=54
.param lo_freq=997meg lo_run=1 lo_skew=0
vdd vdd 0 {vdd}

.control
save g1 g2 g3 g4 vdd i(vdd)
set wr_singlescale
set wr_vecnames

* run lengths
* 300 ns brings each gate dc within about 30 uV of final, as the mixer gate charge still
* moves the feeds when the lo starts
let period_997 = 1/997e6
let tstop_997 = 300*period_997
let tstart_997 = 288*period_997
let period_500 = 1/0.5e9
let tstop_500 = 150*period_500
let tstart_500 = 138*period_500

* 997 MHz
tran 2p $&tstop_997 $&tstart_997 10p
linearize g1 g2 g3 g4 v(vdd) i(vdd)
let pw = 1000*mean(v(vdd))*abs(mean(i(vdd)))
echo "power_mw = $&pw"
wrdata gates.txt v(g1) v(g2) v(g3) v(g4)

* 0.5 GHz
alterparam lo_freq=0.5g
reset
tran 2p $&tstop_500 $&tstart_500 10p
linearize g1 g2 g3 g4
wrdata gates_500m.txt v(g1) v(g2) v(g3) v(g4)

* lo at rest
alterparam lo_run=0
reset
op
let index = 0
setscale index
wrdata rest.txt v(g1) v(g2) v(g3) v(g4)
.endc
.end
