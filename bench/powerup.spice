laiquad power-up from zero supply with the lo at rest

* the lo is held, so lo_freq only places breakpoints; a low value keeps the time step long
.param code1=54 code2=54 code3=54 code4=54
.param lo_run=0 lo_freq=1k lo_skew=0
.include bench/harness.spice
.include spice/laiquad.spice
.include bench/mixer_load.spice

vdd vdd 0 pwl(0 0 1u {vdd})

.save v(vdd) v(g1) v(g2) v(g3) v(g4) i(vdd) @n.xdut.xbias.xp1.nsg13_lv_pmos[ids] @n.xdut.xbias.xm_vt.nsg13_lv_nmos[ids]

.control
tran 2n 6u

set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vdd) v(g1) v(g2) v(g3) v(g4)

* driver supply alone, the mixer load has its own
let supply_mw = -v(vdd)*i(vdd)*1e3
meas tran power_mw avg supply_mw from=5.5u to=6u

* core branch current at the end of the run
let core_current = @n.xdut.xbias.xp1.nsg13_lv_pmos[ids]
let core_ua = core_current[length(core_current) - 1]*1e6

print core_ua

* tail reference current at the end of the run, which has its own loop and start-up
let reference_current = @n.xdut.xbias.xm_vt.nsg13_lv_nmos[ids]
let reference_ua = reference_current[length(reference_current) - 1]*1e6
print reference_ua
.endc

.end
