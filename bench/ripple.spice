ripple: laiquad with the mixer load, 10 mV 10 MHz on vdd, pairs at codes 0 and 127
.include bench/harness.spice
.include spice/laiquad.spice
.include bench/mixer_load.spice

.param code1=0 code2=127 code3=127 code4=0
.param lo_freq=1g lo_run=1 lo_skew=0 ripple=0
vdd vdd 0 sin({vdd} {ripple} 10meg)

.include bench/lo_state.spice

* slow nodes that carry no mean current with the lo running, so their running mean is their
* dc level: the drive's tail gate behind its filter, nbias on its 24 pF (40 ns at tt), and the
* generator outputs.
* An operating point taken mid-period charges the gate-drain capacitances of the tails and the
* feed resistors R_iso at the instant's voltages, not at their means, and these nodes then return
* to their dc levels over 40 to several hundred ns, inside the record. So the preset runs end with
* each of them set to its dc level plus its own ripple at that instant, like the feeds.
.param ic_ntf=0 ic_nbias=0 ic_vb1=0 ic_vb2=0 ic_vb3=0 ic_vb4=0
.ic v(xdut.xdrive.ntf)={ic_ntf} v(xdut.nbias)={ic_nbias}
.ic v(xdut.vb1)={ic_vb1} v(xdut.vb2)={ic_vb2} v(xdut.vb3)={ic_vb3} v(xdut.vb4)={ic_vb4}

.control
set wr_singlescale
set wr_vecnames
set inputs = ( lo_p lo_n )
set buffer = ( gp gn mn mp tail1 tail2 )
set drive = ( inp inn drvp drvn cs )
set load = ( a b outp outn )
save g1 g2 g3 g4 v(vdd) i(vdd) xdut.vb1 xdut.vb2 xdut.vb3 xdut.vb4
save lo_p lo_n xdut.xbuf.gp xdut.xbuf.gn xdut.xbuf.mn xdut.xbuf.mp xdut.xbuf.tail1 xdut.xbuf.tail2 xdut.outp xdut.outn
save xdut.xdrive.inp xdut.xdrive.inn xdut.xdrive.drvp xdut.xdrive.drvn xdut.xdrive.cs xdut.vcm
save xdut.xdrive.f1 xdut.xdrive.f2 xdut.xdrive.f3 xdut.xdrive.f4 xdut.xdrive.ntf xdut.nbias
save xload.a xload.b xload.outp xload.outn

* The numbers that steer the runs live in the const plot, which every plot can read. Each
* analysis makes a plot of its own, so results are copied back after setplot const.

* record
* the window holds whole ripple periods and starts after the preset state has settled
let ripple_period = 100n
let window = 2*ripple_period
let lead = 10n

* runs
* 1: 1 GHz, preset from the dc state, then measured
* 2: 2.7 GHz with the lo's falling crossing late by 22 % of a period, preset from the state
*    run 1 ended in, then measured. The buffer's input coupling takes the lo's mean out, and its
*    pairs and the drive's rc edges move the crossings back toward the middle, so only about a
*    tenth of the lo's duty error reaches the pair (16 % gave 1.41 % at ss_cold and 1.45 % at
*    ss_hot), and 22 % puts at least the 1.5 % that duty_error allows over mismatch at the gates.
* 3: lo at rest, measured from its own operating point
let preset_length = vector(3)
let preset_length[1] = 30n
let preset_length[2] = 15n
let preset_rounds = vector(3)
let preset_rounds[1] = 1
let preset_rounds[2] = 3
let skew_share = 0.22

* dc state
* With no mean current through R_iso the feeds settle to the generator outputs, so their dc
* levels are the feed levels with the lo running. The lo source starts half way up its edge, at
* its running mean, and the buffer's input is AC-coupled, so the path rests balanced here and every
* coupling capacitor holds its running charge.
op
set dc = $curplot
let input_level = v(xdut.vcm)
let ntf_level = v(xdut.xdrive.ntf)
let nbias_level = v(xdut.nbias)
alterparam ic_ntf = $&ntf_level
alterparam ic_nbias = $&nbias_level
foreach node $inputs
  let value = v({$node})
  alterparam ic_{$node} = $&value
end
foreach node $buffer
  let value = v(xdut.xbuf.{$node})
  alterparam ic_{$node} = $&value
end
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
  alterparam ic_vb{$k} = $&value
end
setplot const

foreach stage 1 2
  let frequency = 1e9
  let skew = 0
  if $stage eq 2
    let frequency = 2.7e9
    let skew = skew_share/frequency
  end
  let period = 1/frequency
  let steps = floor(period/5p + 0.5)
  let step = period/steps
  let max_step = 10p
  if frequency gt 2e9
    let max_step = step
  end
  alterparam lo_freq = $&frequency
  alterparam lo_skew = $&skew

  * preset runs, each ending with the slow nodes moved to the level they settle to
  * The skewed lo moves the drive inputs' and the feeds' means by some 15 and 4 mV, and a single
  * correction leaves the gates kicked by about 3 mV, which R_iso C_dec takes 100 ns to remove. Each
  * further short run and correction shrinks the kick, so the skewed run repeats them. At 1 GHz a
  * second round left the record drifting more, not less (0.11 against 0.06 mV at tt).
  let round = 0
  while round < preset_rounds[$stage]
    alterparam ripple = 0
    reset
    option reltol=1e-4
    let preset = preset_length[$stage]
    let preset_stop = period*floor(preset/period + 0.5)
    let keep_from = preset_stop - period
    tran $&step $&preset_stop $&keep_from $&max_step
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
    let value = v(xdut.outp)[last]
    alterparam ic_outp = $&value
    let value = v(xdut.outn)[last]
    alterparam ic_outn = $&value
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
      let slow = v(xdut.vb{$k})
      let slow_mean = (mean(slow)*(steps + 1) - (slow[0] + slow[steps])/2)/steps
      let value = slow[last] + {$dc}.level{$k} - slow_mean
      alterparam ic_vb{$k} = $&value
    end
    let slow = v(xdut.xdrive.ntf)
    let slow_mean = (mean(slow)*(steps + 1) - (slow[0] + slow[steps])/2)/steps
    let value = slow[last] + {$dc}.ntf_level - slow_mean
    alterparam ic_ntf = $&value
    let slow = v(xdut.nbias)
    let slow_mean = (mean(slow)*(steps + 1) - (slow[0] + slow[steps])/2)/steps
    let value = slow[last] + {$dc}.nbias_level - slow_mean
    alterparam ic_nbias = $&value
    setplot const
    let round = round + 1
  end

  * measured run from the preset state, with the ripple on
  * reltol 1e-4 leaves 30 to 60 uV rms of numerical noise on the lo-period averages, so the
  * measured runs take 3e-5, which leaves about 10 uV for 1.3 times the run time
  alterparam ripple = 10m
  reset
  option reltol=3e-5
  let stop = period*floor((lead + window)/period + 0.5)
  let keep_from = stop - window - period
  tran $&step $&stop $&keep_from $&max_step
  linearize g1 g2 g3 g4 v(vdd) i(vdd)
  if $stage eq 2
    wrdata ripple_2g7.txt v(g1) v(g2) v(g3) v(g4)
    let skew_ps = const.skew*1e12
    echo "skew_ps = $&skew_ps"
  else
    wrdata ripple.txt v(g1) v(g2) v(g3) v(g4)
    let power = 1000*abs(mean(v(vdd)*i(vdd)))
    echo "power_mw = $&power"
  end
  setplot const
end

* lo at rest
* The stage rests balanced with both inputs at vcm, so the ripple reaches both drives alike. The
* held nodes are set to this state's own operating point, because the .ic lines still hold them.
alterparam lo_run = 0
alterparam lo_freq = 1g
alterparam lo_skew = 0
alterparam ripple = 0
reset
op
foreach node $inputs
  let value = v({$node})
  alterparam ic_{$node} = $&value
end
foreach node $buffer
  let value = v(xdut.xbuf.{$node})
  alterparam ic_{$node} = $&value
end
let value = v(xdut.outp)
alterparam ic_outp = $&value
let value = v(xdut.outn)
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
  let value = v(g{$k})
  alterparam ic_g{$k} = $&value
  let value = v(xdut.xdrive.f{$k})
  alterparam ic_f{$k} = $&value
  let value = v(xdut.vb{$k})
  alterparam ic_vb{$k} = $&value
end
let value = v(xdut.xdrive.ntf)
alterparam ic_ntf = $&value
let value = v(xdut.nbias)
alterparam ic_nbias = $&value
setplot const
alterparam ripple = 10m
reset
option reltol=3e-5
let stop = lead + window
let keep_from = stop - window - 1n
tran 5p $&stop $&keep_from 50p
linearize g1 g2 g3 g4
wrdata ripple_rest.txt v(g1) v(g2) v(g3) v(g4)
.endc
.end
