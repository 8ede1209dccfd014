ripple: laiquad with the mixer load, 10 mV 10 MHz on vdd, pairs at codes 0 and 127
.include bench/harness.spice
.include spice/laiquad.spice
.include bench/mixer_load.spice

.param code1=0 code2=127 code3=127 code4=0
.param lo_freq=1g lo_run=1 lo_skew=0 ripple=0
vdd vdd 0 sin({vdd} {ripple} 10meg)

.include bench/lo_state.spice

.control
set wr_singlescale
set wr_vecnames
set buffer = ( mn mp tail1 tail2 )
set buffer_outputs = ( outp outn )
set chain = ( inp inn a1p a1n a2p a2n drvp drvn )
set load = ( a b outp outn )
save g1 g2 g3 g4 v(vdd) i(vdd) xdut.vb1 xdut.vb2 xdut.vb3 xdut.vb4
save xdut.xbuf.mn xdut.xbuf.mp xdut.xbuf.tail1 xdut.xbuf.tail2 xdut.outp xdut.outn
save xdut.xdrive.inp xdut.xdrive.inn xdut.xdrive.a1p xdut.xdrive.a1n
save xdut.xdrive.a2p xdut.xdrive.a2n xdut.xdrive.drvp xdut.xdrive.drvn
save xdut.xdrive.f1 xdut.xdrive.f2 xdut.xdrive.f3 xdut.xdrive.f4
save xload.a xload.b xload.outp xload.outn

* The numbers that steer the runs live in the const plot, which every plot can read. Each
* analysis makes a plot of its own, so results are copied back after setplot const.

* record
* the window holds whole ripple periods and starts after the preset state has settled
let ripple_period = 100n
let window = 2*ripple_period
let lead = 10n

* stages
* 1: 2.7 GHz unskewed from the dc state. The first stage's self-bias settles there in 4 to
*    8 ns, against about 18 ns at 1 GHz (ss_cold), and both chains are left alike.
* 2: 1 GHz, preset from stage 1, then measured.
* 3: 2.7 GHz, skew searched from the state of stage 2, then measured.
let preset_length = vector(4)
let preset_length[1] = 45n
let preset_length[2] = 60n
let preset_length[3] = 24n
let new_skew = 24n
let window_periods = 5

* skew search, pair duty error at the gates in percent
let aim = 1.65
let accept_low = 1.58
let accept_high = 1.8
let settled_within = 0.02
let first_skew = 12p
let attempts = 5

* dc state
* With no mean current through R_iso the feeds settle to the generator outputs, so their dc
* levels are the feed levels with the lo running.
op
set dc = $curplot
foreach node $buffer
  let value = v(xdut.xbuf.{$node})
  alterparam ic_{$node} = $&value
end
foreach node $buffer_outputs
  let value = v(xdut.{$node})
  alterparam ic_{$node} = $&value
end
foreach node $chain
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

let skew = 0
let last_skew = 0
let last_error = 0
foreach stage 1 2 3
  let frequency = 2.7e9
  if $stage eq 2
    let frequency = 1e9
  end
  let skewed = $stage eq 3
  let measured = $stage gt 1
  let period = 1/frequency
  let steps = floor(period/5p + 0.5)
  let step = period/steps
  let max_step = 10p
  if frequency gt 2e9
    let max_step = step
  end
  alterparam lo_freq = $&frequency

  * the harness keeps the edges of a skewed lo aligned up to 0.3 of a period
  let most_skew = 0.25*period

  let skew = first_skew*skewed
  let preset = preset_length[$stage]
  let pass = 0
  let searching = 1
  while searching
    alterparam lo_skew = $&skew
    alterparam ripple = 0
    reset
    option reltol=1e-4

    * preset run, kept for its last three windows
    let preset_stop = period*floor(preset/period + 0.5)
    let keep_from = preset_stop - 3*window_periods*period
    tran $&step $&preset_stop $&keep_from $&max_step
    linearize
    set lin = $curplot
    let last = length(time) - 1
    let first = last - steps

    * state at the end of the run, the feeds moved to the level they settle to
    foreach node $buffer
      let value = v(xdut.xbuf.{$node})[last]
      alterparam ic_{$node} = $&value
    end
    foreach node $buffer_outputs
      let value = v(xdut.{$node})[last]
      alterparam ic_{$node} = $&value
    end
    foreach node $chain
      let value = v(xdut.xdrive.{$node})[last]
      alterparam ic_{$node} = $&value
    end
    foreach node $load
      let value = v(xload.{$node})[last]
      alterparam ic_load_{$node} = $&value
    end
    foreach k 1 2 3 4
      let feed = v(xdut.xdrive.f{$k})[first, last]
      let feed_mean = (mean(feed)*(steps + 1) - (feed[0] + feed[steps])/2)/steps
      let shift = {$dc}.level{$k} - feed_mean
      let value = v(xdut.xdrive.f{$k})[last] + shift
      alterparam ic_f{$k} = $&value
      let value = v(g{$k})[last] + shift
      alterparam ic_g{$k} = $&value
    end

    * pair duty error about the pair's mean in three windows of five periods
    * codes 0 and 127 hold each pair about 50 mV off balance, which alone would move the
    * zero crossings by about 2 % of a period
    let count = window_periods*steps
    let pair_a = v(g1) - v(g2)
    let pair_b = v(g4) - v(g3)
    foreach pair a b
      foreach w 0 1 2
        let end_index = last - (2 - $w)*count
        let begin_index = end_index - count
        let x = pair_{$pair}[begin_index, end_index]
        let x = x - (mean(x)*(count + 1) - (x[0] + x[count])/2)/count
        let x0 = x[0, count - 1]
        let x1 = x[1, count]
        let high_0 = x0 gt 0
        let high_1 = x1 gt 0
        let crossing = high_0 ne high_1
        let share = high_0*high_1 + crossing*(x0*high_0 + x1*high_1)/(abs(x1 - x0) + 1 - crossing)
        let duty_{$w} = 100*mean(share) - 50
      end

      * the value it settles to, where the three windows show an exponential approach
      let rise_1 = duty_1 - duty_0
      let rise_2 = duty_2 - duty_1
      let settled_{$pair} = duty_2
      if (rise_1*rise_2 gt 0) and (abs(rise_2) lt 0.9*abs(rise_1))
        let settled_{$pair} = duty_2 + rise_2*rise_2/(rise_1 - rise_2)
      end
      let left_{$pair} = abs(settled_{$pair} - duty_2)
    end
    let error = settled_a
    let left = left_a
    if abs(settled_b) lt abs(settled_a)
      let error = settled_b
      let left = left_b
    end

    setplot const
    let error = {$lin}.error
    let left = {$lin}.left
    let pass = pass + 1
    let skew_ps = skew*1e12
    echo "stage $stage, preset run $&pass: skew $&skew_ps ps, pair duty error $&error %, $&left % from settled"
    let preset = new_skew

    * secant step towards the aimed duty error, on the side the skew moves it, from the
    * unskewed error of stage 1
    * A run that lands in the band before it has settled is repeated at the same skew, so the
    * measured run starts from a settled state.
    let searching = skewed
    let in_band = 0
    if skewed
      let reached = abs(error)
      let in_band = (reached ge accept_low) and (reached le accept_high)
      if in_band and (left lt settled_within)
        let searching = 0
      end

      * the skew is at the end of its range and the error has settled short of the band
      if (skew ge most_skew) and (left lt settled_within) and (reached lt accept_low)
        let searching = 0
      end
      if pass ge attempts
        let searching = 0
      end
    end
    if searching and (not in_band)
      let slope = 0
      if abs(skew - last_skew) gt 0.01p
        let slope = (error - last_error)/(skew - last_skew)
      end
      let last_skew = skew
      let last_error = error
      if abs(slope) gt 1e9
        let skew = skew + (aim*slope/abs(slope) - error)/slope
      else
        let skew = 2*skew
      end
      if skew gt most_skew
        let skew = most_skew
      end
      if skew lt 0
        let skew = last_skew/2
      end
    end
    if $stage eq 1
      let last_error = error
    end
  end

  * measured run from the preset state, with the ripple on
  * reltol 1e-4 leaves 30 to 60 uV rms of numerical noise on the lo-period averages, so the
  * measured runs take 3e-5, which leaves about 10 uV for 1.3 times the run time
  if measured
    alterparam ripple = 10m
    reset
    option reltol=3e-5
    let stop = period*floor((lead + window)/period + 0.5)
    let keep_from = stop - window - period
    tran $&step $&stop $&keep_from $&max_step
    linearize g1 g2 g3 g4 v(vdd) i(vdd)
    if const.skewed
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
end
.endc
.end
