laiquad gate bias over all trim codes

.param code1=0 code2=0 code3=0 code4=0
.param lo_run=0 lo_freq=1g lo_skew=0
.include bench/harness.spice
.include spice/laiquad.spice
.include bench/mixer_load.spice

vdd vdd 0 {vdd}

.control
* the load's folding nodes defeat a direct newton start at most corners, and each op after
* an alter starts afresh, so go straight to gmin stepping
option noopiter
op
set start = $curplot
let vsupply = v(vdd)

* results plot with code as its scale
setplot new
set sweep = $curplot
let code = vector(128)
let high = {$start}.vsupply
let g1 = vector(128)
let g2 = vector(128)
let g3 = vector(128)
let g4 = vector(128)
let headroom_a = vector(128)
let headroom_b = vector(128)
let quad_current = vector(128)

let code_now = 0
while code_now < 128
  foreach bit 0 1 2 3 4 5 6
    let level = high*(floor(code_now/2^$bit) - 2*floor(code_now/2^($bit + 1)))
    foreach gate 1 2 3 4
      alter vc{$gate}_{$bit} dc = $&level
    end
  end
  op
  set point = $curplot
  let vsd_a = v(vddm) - v(xload.a) - @n.xload.xsa.nsg13_lv_pmos[vdss]
  let vsd_b = v(vddm) - v(xload.b) - @n.xload.xsb.nsg13_lv_pmos[vdss]
  let quad = i(v.xload.vd1) + i(v.xload.vd2) + i(v.xload.vd3) + i(v.xload.vd4)
  setplot $sweep
  let g1[code_now] = {$point}.g1
  let g2[code_now] = {$point}.g2
  let g3[code_now] = {$point}.g3
  let g4[code_now] = {$point}.g4
  let headroom_a[code_now] = {$point}.vsd_a
  let headroom_b[code_now] = {$point}.vsd_b
  let quad_current[code_now] = {$point}.quad
  destroy $point
  let code_now = code_now + 1
end

* wrdata names each column after its expression
* headroom is each folding source's vsd less its saturation voltage
set wr_singlescale
set wr_vecnames
wrdata trimsweep.txt v(g1) v(g2) v(g3) v(g4) headroom_a headroom_b quad_current
.endc

.end
