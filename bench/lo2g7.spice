lo2g7: laiquad with the mixer load, lo at 2.7 GHz
.include bench/harness.spice
.include spice/laiquad.spice
.include bench/mixer_load.spice

.param code1=54 code2=54 code3=54 code4=54
.param lo_freq=2.7g lo_run=1 lo_skew=0
vdd vdd 0 {vdd}

.include bench/running_start.spice

.control
save g1 g2 g3 g4 vdd i(vdd)

* 80 periods, the last 12 kept
let period = 1/2.7e9
let tstop = 80*period
let tstart = 68*period
tran 2p $&tstop $&tstart 5p

* supply power and gate waveforms
* averages are taken on the linearized samples, since meas would print extra figures
linearize g1 g2 g3 g4 v(vdd) i(vdd)
let pw = 1000*mean(v(vdd))*abs(mean(i(vdd)))
echo "power_mw = $&pw"
set wr_singlescale
set wr_vecnames
wrdata gates.txt v(g1) v(g2) v(g3) v(g4)
.endc
.end
