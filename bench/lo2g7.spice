lo2g7: laiquad with the mixer load, lo at 2.7 GHz
.include bench/harness.spice
.include spice/laiquad.spice
.include bench/mixer_load.spice

.param code1=54 code2=54 code3=54 code4=54
.param lo_freq=2.7g lo_run=1 lo_skew=0
vdd vdd 0 {vdd}

.include bench/lo_state.spice

.control
set wr_singlescale
set wr_vecnames
set inputs = ( lo_p lo_n )
set buffer = ( gp gn mn mp tail1 tail2 )
set buffer_outputs = ( outp outn )
set drive = ( inp inn drvp drvn cs )
set load = ( a b outp outn )
save g1 g2 g3 g4 v(vdd) i(vdd) xdut.vb1 xdut.vb2 xdut.vb3 xdut.vb4
save lo_p lo_n xdut.xbuf.gp xdut.xbuf.gn xdut.xbuf.mn xdut.xbuf.mp xdut.xbuf.tail1 xdut.xbuf.tail2 xdut.outp xdut.outn
save xdut.xdrive.inp xdut.xdrive.inn xdut.xdrive.drvp xdut.xdrive.drvn xdut.xdrive.cs xdut.vcm
save xdut.xdrive.f1 xdut.xdrive.f2 xdut.xdrive.f3 xdut.xdrive.f4
save xload.a xload.b xload.outp xload.outn

* run lengths
* The record starts from the state the preset run ended in.
let period = 1/2.7e9
let steps = 74
let step = period/steps
let preset_stop = 30*period
let record_stop = 20*period
let record_start = 8*period

* tail of the drive at the dc state, where the stage rests balanced
op
let tail_vds = @n.xdut.xdrive.xmtail.nsg13_lv_nmos[vds]
let tail_margin = tail_vds - @n.xdut.xdrive.xmtail.nsg13_lv_nmos[vdss]
let tail_go = @n.xdut.xdrive.xmtail.nsg13_lv_nmos[gds]/@n.xdut.xdrive.xmtail.nsg13_lv_nmos[ids]
echo "tail_margin_rest_v = $&tail_margin"
echo "tail_go_per_v = $&tail_go"
destroy

* dc state
* With no mean current through R_iso the feeds settle to the generator outputs, so their dc
* levels are the feed levels with the lo running.
op
set dc = $curplot
let input_level = v(xdut.vcm)
foreach node $inputs
  let value = v({$node})
  alterparam ic_{$node} = $&value
end
foreach node $buffer
  let value = v(xdut.xbuf.{$node})
  alterparam ic_{$node} = $&value
end

* the lo source starts half way up its edge, at its running mean, and the buffer's input is
* AC-coupled, so the whole path rests balanced in the op and every coupling capacitor holds its
* running charge; the outputs are held at their common level
let value = (v(xdut.outp) + v(xdut.outn))/2
alterparam ic_outp = $&value
alterparam ic_outn = $&value
foreach node $drive
  let value = v(xdut.xdrive.{$node})
  alterparam ic_{$node} = $&value
end
foreach node $load
  let value = v(xload.{$node})
  alterparam ic_load_{$node} = $&value
end
foreach k 1 2 3 4
  let level{$k} = v(xdut.vb{$k})
  let value = level{$k}
  alterparam ic_g{$k} = $&value
  alterparam ic_f{$k} = $&value
end
setplot const

* preset run, and its state at the end with the feeds moved to the level they settle to
reset
let keep_from = preset_stop - period
tran $&step $&preset_stop $&keep_from $&step
linearize
let last = length(time) - 1
foreach node $inputs
  let value = v({$node})[last]
  alterparam ic_{$node} = $&value
end
foreach node $buffer
  let value = v(xdut.xbuf.{$node})[last]
  alterparam ic_{$node} = $&value
end
foreach node $buffer_outputs
  let value = v(xdut.{$node})[last]
  alterparam ic_{$node} = $&value
end
foreach node $drive
  let value = v(xdut.xdrive.{$node})[last]
  alterparam ic_{$node} = $&value
end
* no mean current flows through R_b, so each input settles to vcm
foreach side p n
  let input = v(xdut.xdrive.in{$side})
  let input_mean = (mean(input)*(steps + 1) - (input[0] + input[steps])/2)/steps
  let value = input[last] + {$dc}.input_level - input_mean
  alterparam ic_in{$side} = $&value
end
* nor through the buffer's input resistors, so its gates settle to vcm too
foreach side p n
  let input = v(xdut.xbuf.g{$side})
  let input_mean = (mean(input)*(steps + 1) - (input[0] + input[steps])/2)/steps
  let value = input[last] + {$dc}.input_level - input_mean
  alterparam ic_g{$side} = $&value
end
foreach node $load
  let value = v(xload.{$node})[last]
  alterparam ic_load_{$node} = $&value
end
foreach k 1 2 3 4
  let feed = v(xdut.xdrive.f{$k})
  let feed_mean = (mean(feed)*(steps + 1) - (feed[0] + feed[steps])/2)/steps
  let shift = {$dc}.level{$k} - feed_mean
  let value = v(xdut.xdrive.f{$k})[last] + shift
  alterparam ic_f{$k} = $&value
  let value = v(g{$k})[last] + shift
  alterparam ic_g{$k} = $&value
end
setplot const

* record, the last 12 periods
reset
tran $&step $&record_stop $&record_start $&step

* supply power and gate waveforms
* averages are taken on the linearized samples, since meas would print extra figures
linearize g1 g2 g3 g4 v(vdd) i(vdd) xdut.xdrive.drvp xdut.xdrive.drvn xdut.xdrive.cs
let pw = 1000*mean(v(vdd))*abs(mean(i(vdd)))
echo "power_mw = $&pw"

* the stage's R*I is the sum of its two load drops, and the tail's least vds while running
let stage_ri = mean(2*v(vdd) - v(xdut.xdrive.drvp) - v(xdut.xdrive.drvn))
echo "stage_ri_v = $&stage_ri"
let tail_least = vecmin(v(xdut.xdrive.cs))
echo "tail_vds_min_v = $&tail_least"
wrdata gates.txt v(g1) v(g2) v(g3) v(g4)
.endc
.end
