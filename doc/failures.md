# Design failures

Each entry is a failure met while building the driver, with its cause and the fix. The figures are from schematic simulations: `signoff sim` runs of the project's benches and scratch decks of single blocks made while each block was designed, at the corner named, except the two ripple-fit entries, whose 0.75 mV and 80 µV come from the whole CI runs on commits 859c643 and 12066a2.

## LO skew that cancelled itself

The first bench harness widened lo_p's high pulse and narrowed lo_n's low pulse by the same skew, meaning to move the duty of the differential LO. The falling zero crossing lies halfway between the two legs' edges, so the two shifts cancelled and the duty stayed at 50 %. The fix widens lo_p's pulse alone by twice the skew, which delays the falling crossing by the skew (duty 0.5 + lo_skew/period).

## Gate swing of an inverter chain biased at its trip point

The first chain drove 0.12 V of differential swing at tt, because an inverter held at its trip point has little small-signal gain left at 2.7 GHz. The stages were enlarged with a fan-out of one at the front, so that the chain works on large-signal gain.

## Buffer swing at ss_cold

At 1.08 V and −20 °C one CML pair with its input at vdd − 0.15 V swung about 0.48 V a side, which did not switch an inverter whose unity-gain frequency there is near 2.7 GHz. A second CML pair was added (1.2 mA, 630 Ω loads), raising the swing to about 0.75 V a side.

## DC-coupled chain stuck at a rail

With the real bias at ss_cold the swing fell to between 0.03 and 0.21 V. The first stage sat at a replica's trip point, but its mean output lay 50 to 100 mV off the next stage's trip point, and the later stages amplified that until the last stage stuck at a rail. The first stage is now biased at its own trip point through a 150 kΩ rhigh from its output, and the replica is gone. Moving the AC coupling to the second stage was tried and lost too much swing.

## Feed node not an AC ground at 10 MHz

The ripple of the pair bias at 2.7 GHz with a skewed duty read 144 µV. The feed node's 1.5 to 2 pF C_dec is 8 to 10 kΩ at 10 MHz, not the AC ground the feed budget assumed, so the drive's ripple times its duty error reached the gate. C_c went from 300 to 200 fF, R_feed from 4.6 to 4 kΩ, C_dec from 1.5 to 4 pF and R_iso from 40 to 15 kΩ.

## Ripple figure read the LO's amplitude drift

The first ripple figure averaged each pair's gate differential over single LO periods. The differential is a square wave of about 0.9 V whose amplitude follows the supply, and a one-period window leaves the drift rate times a quarter period in its average, with a sign set by where the window starts. That read 0.189 mV at tt where the 10 MHz content of the bias was 77 µV. The figure now averages two windows half a period apart, which cancels that term (balanced_period_average, tested on a modulated square wave with and without a bias tone).

## Running offset read the LO start-up

The trim bench's offset with the LO running read 8 to 51 mV at tt. Its transient started from the LO-at-rest state, so the coupling capacitors dumped their charge into the 4 pF feed nodes when the LO started, and the feeds were still recovering with R_iso C_dec (60 ns) during the 20 to 30 ns record. The transient now starts from the chains' running levels (bench/running_start.spice) and records from 50 to 56 ns, which reads 1.1 to 5.9 mV on the same eight samples.

## Slow bias settling through the sink filter

With the sink gate filter hung on the core's own gate node, the filter sat inside the beta-multiplier loop and left a 0.2 µs tail, so settling at ss_cold took 1.67 µs against 2 µs. The sinks now have their own reference branch feeding the filter, and ss_cold settles in 0.96 µs.

## Trim step that moved with the corner

With wide diode fingers and narrow unit fingers, the narrow-width effect made the effective ratio x differ by 1.14 to 1.59 times between corners. The diode is now built from the same 0.15 µm fingers as the trim bits, so x is 1/250 at every corner.

## Mixer load current sources in triode

The first bench load fed its folding nodes from PMOS sources with 0.17 V across them against a saturation voltage of 0.39 V, and its fixed bias voltages let the switch current run from 0.06 mA at ss_cold to 1.3 mA at ff_hot. The sources were made wider and shorter and both bias voltages now come from ideal currents through mirrors.

## Switch gate capacitance read with the outputs swinging

Driving only g1 and g2 read 192 fF a gate, because the load's output swing multiplied the gate-drain capacitance. The gate capacitance is now read with all four gates in LO phase, which keeps the outputs quiet, and the switches were cut from 100 to 88 µm for 100 fF.

## Ripple tone read the settling

At ss_cold the two-period ripple record still holds the gates' start-up settling (about 120 ns), and the tone fit of sine, cosine and offset read 110 µV where a fit that allows for the drift reads 9 to 28 µV. The fit now carries the tone's second and third harmonics and a cubic in time.

## Drift fit over a single ripple period

The first version of that fit kept only whole ripple periods of the record. The balanced averages of a two-period record span a little less than two periods, so one period was left, over which a cubic and the tone are hard to tell apart, and the whole run read 0.75 mV at tt where the ripple was 80 µV. The fit now spans the whole record and refuses one shorter than 1.5 periods of the tone.

## Folding sources in triode under the gate bias

At code 54 the gates sat at 0.56 V at tt, so the quad's folding sources had 0.12 V across them against a saturation voltage of 0.165 V, and the quad current fell 15 % from code 0 to 127. A resistor-free fix was not found, because a higher diode overdrive also raises 2I/gm and with it the first trim step. The gate bias is now taken below each diode through an rsil level shift that carries the sink current (scratch operating-point decks of the whole driver and load at the five corners, then `signoff sim signoff/laiquad.toml trimsweep` at each corner).

## Level shift that tracked the wrong way

The first level shift (3.5 kΩ rsil) dropped the gates 0.14 V at tt but only 0.10 V at ss_cold and 0.17 V at ff_cold, because the sink current falls with the wcs rsil that the slow corners carry. The slow corners need the most shift, so the resistor was sized for ss_cold (6.9 kΩ) and the fast corners keep the excess as headroom.

## Sinks without saturation voltage

With the gates moved down, the 8 µm by 4 µm sinks had 0.19 to 0.23 V across them at the slow corners against a saturation voltage of 0.26 to 0.30 V, and their output conductance compressed the trim span. The sinks are now 64 µm by 4 µm (0.13 to 0.18 V saturation voltage). Their conductance at 0.2 V is still about 0.5 of their current per volt, so with the 6.9 kΩ shift the span at ss_cold is 42 mV and the trim range 20.9 mV, near its 20 mV limit (trimsweep at ss_cold).

## Settling slowed by the sink gates

The wider sinks put about 11 pF on the filtered sink gate line, and behind the 15 kΩ filter resistor settling at ss_cold grew from 0.97 to 1.43 µs. The filter capacitor was removed and the resistor cut to about 6.5 kΩ, which gives 1.08 µs (powerup at ss_cold).

## Trim that stopped at the top code

After the level shift, the code search put gate 1 of tt sample 8 at code 127, and the trim bench, which steps each pair's first gate one code up to read its sensitivity, stopped without a figure. A code at the top of the range is a legal trim. The bench now steps down from code 127 (`signoff sim signoff/laiquad.toml trim --corner tt`, eight samples).

## Diode centroid pulled by bit 1

Bit 1 has one drain-sharing finger pair in each generator and the diode has 125, so the first placement gave each generator one diode pair in one centre row and its bit-1 pair at the mirrored place in the other. Neither device was then centred, and the placement test put each diode's centroid 0.008 rows and 0.008 fingers off the array centre. Bit 1 now shares both of its pairs with a diode finger, and the two pairs mirror each other, so every device but bit 0 has its centroid on the centre. The figure comes from tests/test_trim_array_layout.py run on the first placement.

## First cut of the array layout against DRC

The first GDS had two kinds of error in the kit's deck: the metal-1 pads on the switch cells' poly contacts were 0.29 by 0.31 µm, just under the 0.09 µm² minimum area (M1.d, 56 places), and the two via-1 cuts on each vdd strap were 0.21 µm apart against 0.22 µm (V1.b, 98 places). The pads were widened to 0.30 by 0.32 µm and the cuts moved 0.5 µm apart. The figures come from `signoff run signoff/trim_array.toml --only drc,lvs -j 2` on the first GDS.

## Merge that read back its own netlist

With the merged netlist named in the array's `extracted` key, `signoff extract` writes that netlist to build/extracted rather than Magic's, so the merge step read its own output ("merged 177 fingers into 177 devices") and would not have followed a change of the layout. The extraction step of `make extracted` now clears the key (`-D merged=`), which gives Magic's netlist of 1,904 fingers.

## Trim range lost at the slow crossing with bcs passives

At ss with bcs passives at 85 °C the trim range fell to 16.3 mV against 20 mV (`make crossings`), while the folding sources kept 117 mV of headroom. The core current goes as 1/(βp R²), so with bcs rsil the sink current and the level shift both grow, the gates drop to where the sinks leave saturation, and the sinks' output conductance compresses the trim. The shift is sized for ss_cold with wcs passives, the corner that needs the most. The fix, part rhigh in the shift with wider sinks at 48 µA, is in the note "rhigh in the shift with the first sinks" below.

## Ripple record that had not settled

The ripple transient started from guessed levels of the chains, so the coupling capacitors
moved their charge into the feed nodes as the LO started, and the feeds gave it back through
R_iso C_dec (60 ns, 91 ns at ss_cold). The first stage's self-bias also took about 18 ns at
1 GHz. At ss_cold and 1 GHz the pair bias still moved by 1.0 mV over the 200 ns window, and
the 10 MHz figure rested on a cubic drift fit. The deck now starts each run from the state
that the run before it ended in, with every node that holds charge in the LO path preset and
the feeds set to the generator outputs, which is where they settle with no mean current
through R_iso. The drift over the window is a figure of its own (ripple_drift), and the tone
is taken over whole ripple periods with no fit. The 1.0 mV is from a scratch copy of the
ripple deck at ss_cold that preset only the chain. The new deck reads 0.001 to 0.003 mV at
tt and 0.03 mV at ss_cold (`signoff sim signoff/laiquad.toml ripple --corner tt -j 2`, and
`--corner ss_cold`).

## Partial preset that failed the operating point

Holding only the chains' inputs and outputs (inp, inn, drvp, drvn) at their running levels
left the stages between them to find a dc solution against the held nodes. At ss_cold and
codes 0 and 127, gmin and source stepping both failed, ngspice fell back to its transient
operating point, and that one ignores every .ic. The chains then started from their trip
points and took about 25 ns to toggle at 2.7 GHz. Holding every node of the LO path (buffer,
chain, gates, feeds and the load's outputs) lets the operating point converge at once. The
figures are from scratch operating-point decks at ss_cold.

## Numerical noise on the LO-period averages

With reltol 1e-4 the LO-period averages of a pair at 2.7 GHz wander by 60 uV rms with a
steady supply (tt), which is the beat that the first release saw in its ripple record. With
reltol 3e-5 they wander by 10 uV for 1.3 times the run time, and with 1e-5 by 9 uV for twice
the run time. The measured runs of the ripple bench take 3e-5 and the preset runs 1e-4. The
figures are from 80 ns scratch runs at tt.

## LO skew that stopped at a tenth of the period

The harness widened lo_p's pulse by twice the skew and left lo_n alone. Once the skew passed
half an edge (0.1 of the period), lo_n had risen before lo_p began to fall, the differential
LO sat at zero in between, and a larger skew moved no crossing. At tt the skew search reached
1.46 % at the gates with 52 ps. The harness now moves lo_p's fall and lo_n's rise together,
which keeps the edges aligned up to 0.3 of the period, and tt reaches 1.58 % with 42 ps. The
figures are from scratch copies of the ripple deck at tt.

## Pair duty read through the codes' offset

Codes 0 and 127 hold each pair 49 to 61 mV off balance, so the zero crossings of the pair's
differential moved by about 2 % of a period with no skew at all (47.9 % at ss_cold, 2.7 GHz).
The gates are ac-coupled, so a duty error of the drive cannot move the pair's mean, and the
duty is taken about that mean. The 47.9 % is from a scratch skew deck at ss_cold.

## Skew search read before the chain settled

After a change of skew the first stage's self-bias settles in about 4 ns at ss_cold and
8 ns at tt. A 24 ns preset run read half of the change at tt, and the secant step overshot.
Each run now reads the duty in three windows of five periods and extrapolates the value they
approach, and a run that lands in the band before it has settled to within 0.02 % is
repeated at the same skew. Letting 0.04 % through at ss_cold raised the drift of the skewed
record from 0.03 to 0.12 mV, because the chains were still moving the drive's mean when the
measured run began. The figures are from scratch copies of the ripple deck at tt and from
`signoff sim` runs of the ripple bench at ss_cold.

## Source skew that the fast corners undo

At ff_cold and ff_hot the self-biased first stage restores the duty of the LO. With 93 ps of
skew (an LO duty of 75 %) the gates' pair duty is off by 0.33 % (ff_cold) and 0.20 %
(ff_hot), and with 12 ps by 0.17 % and 0.12 % the other way. The skewed run of the ripple
bench cannot reach the 1.5 % that duty_error allows there, so ripple_duty is missed at those
corners and stands in signoff/pending. The figures are from scratch copies of the ripple deck
that stop after the skew search.

## Drive bench read during start-up

lo2g7 recorded periods 68 to 80 of a run that started from guessed chain levels, which lie
about 0.3 V off the first stage's self-bias at ss_cold. There the chains were still settling
and the feeds were still taking back the coupling capacitors' start-up charge, so the duty
error read 0.26 % where the settled drive gives 0.03 %. On mismatch sample 1 at ss_cold the
operating point fell back to ngspice's transient one, which drops every .ic, and the record
caught the chains starting: 7.0 % of duty error and 0.46 V of swing. The bench now takes the
dc state with every node of the LO path held, runs 50 ns, and records from the state that run
ended in with the feeds at the generator outputs. The eight ss_cold samples then read 0.05 to
1.12 % (`signoff sim signoff/laiquad.toml lo2g7 --corner ss_cold -j 2`, before and after).

## Ripple onset in the feeds

The ripple starts with the measured run, and the feed nodes answer its first periods with a
transient of their own that R_iso C_dec takes out. Its size follows the tone at the gates,
so at ss_hot, where the skewed 2.7 GHz run moves the pair bias by 2.32 mV, the record drifts
by 0.22 mV and ripple_drift is missed (`signoff sim signoff/laiquad.toml ripple --corner
ss_hot -j 2`). The tone taken over whole periods is off by at most the drift over 2 pi, 35 uV
there. No fix in the bench. The transient shrinks with the tone once the drive stops turning
ripple into duty.

## Drive reworks that did not close supply rejection

The second attempt at ripple_bias reworked the gate drive in scratch decks at ss_cold with the skewed 2.7 GHz LO. Weak cross-coupled inverters between the two chains' later stages made it worse (4.5 mV against 2.6 mV), because the chains were then neither free nor truly complementary. Cross-coupling all three stages latched the chains, and the swing fell to 0.15 V. A mirror-loaded differential converter for each phase, followed by inverters and a cross-coupled output latch, switched near the zero crossing of the differential LO and read 0.078 mV. However, it took 8.1 mW at tt with 58 % duty, and later variants that brought the power to 7.0 mW moved the ripple back up to 0.7 mV. None of these drives is in the product. The first-release chains remain, and ripple_bias stands in signoff/pending.

## Generator model near its limit at ss_hot

In the whole run of commit ce0c7e4, model_agreement read 0.092 mV at ss_hot against 0.2 mV, where the first release read 2.6 µV. Below the level shift the sinks run at about 0.17 V there. Their output conductance then makes the generator current follow the code, and the EKV law of a fixed current does not describe that. The row is met. With the wider sinks and the part-rhigh shift of the note "rhigh in the shift with the first sinks" it reads 0.032 mV there.

## Shorter rsil shift against the slow crossing

Shortening the 6.9 kΩ rsil shift raises every gate, and the slow corners then pull in opposite
directions. At 450 µm of rsil the folding sources at ss_hot keep 53.5 mV of headroom, but the
trim range at ss with bcs passives at 85 °C is still 19.4 mV. At 400 µm that range is 23.1 mV,
while the headroom at ss_hot falls to 37.1 mV. An rsil shift drops about the same voltage at both
resistor corners, because the core runs near weak inversion and its current times R is nearly
fixed. With bcs passives the extra current raises the diode's vsg by about 50 mV, and the
shift does not follow it. The figures are from scratch operating-point sweeps of codes 0 to 127
with the driver and the load.

## Output conductance of the sinks, not their saturation voltage

With their drains held at 0.6 V, the sinks give a trim range of 26 to 41 mV over the corners
and crossings, and 37.4 mV at ss_hot_bcs where the real ones gave 16.3 mV. A 64 µm by 4 µm sink
at 30 µA loses 9 to 11 % of its current from 0.6 V down to 0.3 V, and the other sizes tried
lose 7 to 18 %. Below about 0.17 V the loss steepens, and there a wider sink
of the same area holds its current better. The gate compresses its trim by about 1/(1 + go/I x
(I R + I/gm)), where I R is the shift, so go/I near 0.5 per volt costs about a sixth of the span
even with the sinks above their saturation voltage. Sinks of 128 µm by 8 µm gained 0.5 mV at
ss_cold and lost 0.6 mV at ss_hot_bcs, where the gates sat lower. The figures are from scratch
sweeps of one sink's current against its drain voltage, and from the sweeps above.

## rhigh in the shift with the first sinks

Putting 45 % of the shift in rhigh, which falls to 0.60 of its wcs value at bcs against 0.76
for rsil, raised the gates by 22 mV at ss with bcs passives, and the trim range there rose from
16.3 to 21.0 mV. The rhigh part also falls with temperature where rsil rises, so the cold gates
sat lower and the trim range at ss_cold fell from 20.9 to 20.2 mV. The sinks were then made
wider (128 µm by 4 µm, with the filter resistor halved to keep its time constant) and the sink
current raised by a fifth (48 µA), which gives 21.9 mV at ss_cold, 23.9 mV at ss_hot_bcs and
58.2 mV of headroom at ss_hot (`signoff sim signoff/laiquad.toml trimsweep -j 2` and
`signoff sim bench/crossings.toml trimsweep -j 2`). The generator model's error at ss_hot fell
from 0.092 to 0.032 mV (`signoff sim signoff/laiquad.toml model --corner ss_hot -j 2`).

## Differential converters that the slow corners could not carry

The third attempt at ripple_bias fed a mirror-loaded differential converter for each phase
(0.8 mA tails from nbias) from a single CML pair (1.0 mA, 350 Ω loads), followed by three
inverters. Scratch decks with the skewed 2.7 GHz LO (5.5 ps) and the ripple at both signs,
so that the drift cancels, read 33 µV at tt, 51 µV at ff_cold and 49 µV at ff_hot, and
`signoff sim signoff/laiquad.toml lo2g7 --corner tt --samples 0` read 6.14 mW and 0.82 V of
swing. At ss_cold the same decks read 0.95 mV, and at ss_hot 9.3 mV with 0.61 V of swing.
The cause, from a 10 mV step of vdd at ss_cold: the converter outputs moved 0.36 % of duty,
alike in both phases, but each inverter added 0.4 to 1.5 %. The skew gives the two phases
different pulse widths on 40 to 70 ps edges, so the drive means differed by 11 mV per 10 mV
where 0.1 mV at the gates allows 1.4 mV. An output latch, latches on two stages, more
converter current, a 2:1 PMOS ratio and a two-inverter chain read 10 to 73 mV. No fix was
found, and the drive was not landed.

## Level converters that did not toggle

A cross-coupled DCVS stage fed by the buffer could not pull its nodes up against an NMOS held
at the CML low level of 0.47 V at ss_cold. A differential pair with a cross-coupled PMOS load
settled with both outputs low, because its tail current exceeded what the two PMOS could
supply. Scratch decks at ss_cold and tt. Neither was pursued.

## CML last stage short of swing

A CML last stage rejects the supply by construction, because its tail and loads do not
follow vdd. At 2.6 mA into 250 Ω it swung 0.48 V peak to peak at the drive at ss_cold and
0.39 V at ss_hot, which leaves 0.33 V of differential swing at the gates against the 0.4 V of
lo_swing. Its tail sat in triode at ss_cold (0.15 to 0.27 V), and more current or a larger
buffer swing was not tried. Scratch decks at
ss_cold, ss_hot and tt. With this and the two notes above, ripple_bias stands in
signoff/pending as out of reach after three attempts, and the first-release chains remain.

## Restart that left the load to the operating point

The first running state of the trim held the LO path, the gates, the feeds and the generator
nodes. At an LO period boundary the gates still droop through R_feed, so current flows in the
switches' source nodes and the load's mirror gates, and the operating point of the restart set
those nodes as if no capacitor current flowed. Node a left its running path by 10 mV within
0.1 ns and gate 1 by 2.6 mV, pair A read 51.1 µA in the first period against 53.9 µA in the run
that was not interrupted, and the feeds were still 0.15 mV apart 12 ns later. The state now holds
the load's nodes and the bias references as well, and a restarted run follows the uninterrupted
one within 0.02 µA (0.015 mV) after 12 periods. The figures are from scratch runs at tt sample 1,
24 periods in one run against 12 and 12 with a restart between.

## Feeds set against a diode node that had not settled

The second running state put each feed's mean on its bias node's running mean, less the pull of
the R_iso current on that node by a factor taken from the first correction. The generator diode
nodes settle in 30 ns or more, and the chains' settling had pulled them by millivolts, so the
feeds were set against levels that then moved. From that state pair A's averaged current fell
from 4.62 to 3.94 µA over a 100 ns record (about 0.5 mV of offset) and was still falling. At
every restart the diode nodes and level shifts now go to their static levels and the feed means
to the static vb_k, and the same 100 ns record moves by 0.011 µA (0.009 mV). The figures are
from scratch runs at tt sample 1.

## Code search that moved a pair's common mode

search_codes takes each pair's candidates by their difference alone and uses the common mode
only to break ties. On the offset in operation the first search at tt sample 1 took pair A to
codes 22 and 13, 20 mV of common mode below code 54. The offset in operation moves with the
common mode and the sensitivity was taken at code 54, so the next searches went to 52 and 41,
then 62 and 51, and the large code change left a restart transient that drifted 0.37 mV over the
record. The trim now searches with search_codes_near, which keeps each pair's common mode within
2 mV of code 54, and its first search at the same sample leaves 0.1 mV. The figures are from
scratch runs of trim_sample at tt sample 1.

## Held nodes that stalled the operating point

At ff_hot sample 1 the operating point of a restarted run took 27,000 iterations of gmin and
source stepping (76 s) while the beta multiplier's own nodes pg, ng and ps were held, and 450
(1.7 s) with them left out, so the whole trim took 284 s against 93 s for sample 2. A held node
inside the core's loop leaves the rest of the loop to find a dc solution against it, and the core
is now left to the operating point. At sample 5 dynamic gmin stepping still took 18,000
iterations (51 s), because the switches' sources and drains were both held, and neither alone
was. Leaving the load's outputs to the operating point instead left pair B 0.06 µA off the
uninterrupted run at tt after 12 periods. With 200 iterations a gmin step (itl1) both samples
converged in about 800 iterations, but sample 3 still took 13,800 in one run. The trim's decks now
allow 400, and the three runs converge in 1,050 to 1,500 iterations. The figures are from
`signoff sim signoff/laiquad.toml trim --corner ff_hot -j 2` and scratch reruns of its decks.

## Reference point apart by a nanovolt

Every run of a sample prints its operating point at code 54, and the trim compared those points
to 1e-9. Runs that carry `.ic` lines converge about 1 nV apart (0.27793719173 against
0.27793719070 V at tt sample 1), and the trim stopped. The point is now compared to 1 ppm, which
still catches another draw by millivolts, and the draw terms themselves to 1e-9.

## Extrapolated first-stage inputs at ss_cold

The settled state first moved each first stage's input to the level that three windows of its
period means head for (Aitken's extrapolation). At ss_cold the self-bias settles with about
33 ns, the windows fell by a ratio of 0.89 and the extrapolation missed: in the last settling run
inp fell and inn rose by 0.02 to 0.05 mV a period. At sample 1 the record read 0.017 and 0.002 mV
where the same codes read −0.22 and 0.27 mV at the end of 455 periods. The input is now set where
no mean current flows through R_b, from the gap between its mean and the stage output's mean and
the gain between them that the run shows. Two settling runs of that sample then give targets
0.03 mV apart, and the long record reads within 0.05 mV of the short ones. The figures are from
`bash bench/running.sh` (bench/running.toml at ss_cold, samples 1 and 2), before and after.

## Gate noise read through the resting chains

The first gate-noise run took .noise with the LO at rest and nothing else held. Every chain
then idles in class A at its trip point and amplifies the noise of the buffer and of the bias
core (through nbias) onto the gates through C_c, which read 7.2 mV rms at g1 over 10 kHz to
20 MHz. Summing only the contributions of the generators, sinks, level shifts and feeds did not
separate the paths either, because the sink reference xp4 shares the core's gate node and
reached the gates through the chains above a few MHz (0.79 mV rms at g1). ngspice's integrated
per-device totals (the noise2 plot) were no help, as single contributions there exceeded the
total. The run now holds each chain's last stage at vdd with a 1 V threshold shift on its NMOS,
as a running drive sits at a rail, and integrates the total density of the noise1 plot. That
reads 165 µV rms at a gate and 80 µV on a pair at tt. The figures are from scratch runs of the
model bench's noise deck at tt.

## Drive noise referred through the input coupling

The first estimate of the drive's noise referred the chain's output noise to the LO source.
The gain from the source to the drive includes the C_in high-pass, so the input-referred noise
read 3.4 mV/√Hz at 10 kHz, which no crossing sees. The estimate now refers the chain's output
noise by its gain from inp at the LO frequency and converts it to a crossing shift against the
slope of inp in the running record (scratch run of the noise deck at tt).

## Supply step record that had not settled

The drive's LO-period means answer a VDD step in two parts: about 0.29 of the step at once,
then a rise towards 0.5 with the first stage's self-bias (R_b C_in, about 20 ns at tt). A
record of 40 ns after the step ended 3 % short of that and read 0.021 mV at 10 MHz and
0.011 mV at 30 MHz for pair A. With 60 ns it reads 0.025 and 0.022 mV, and the last ten LO
periods still move by 1.2 % (supply_drive_settle_p_pct). The figures are from scratch runs of
the model bench's supply decks at tt.

## Supply step taken while the chains settled

The first supply runs started from bench/running_start.spice, whose fixed chain levels left
the drives' LO-period means 8 % of duty apart at ss_cold, settling over about 60 ns. The step
at 20 ns then met that state: drvp's mean jumped +0.16 and drvn's -0.11 of the step, and the
pair shift read 0.126 mV at 10 MHz and 1.1 mV at 100 MHz, where the ripple bench's 1 GHz run
reads 0.018 mV. Both runs now start from the state a 60 ns preset run ends in, with every node
of the LO path held (bench/lo_state.spice), as in the ripple bench. The two drives then answer
alike and ss_cold reads 0.033 mV at 10 MHz. The figures are from `signoff sim` of a scratch
copy of the model bench at ss_cold.

## IIP2 record one step short

The first two-tone run saved from 1 ns before its settle time, and the LO-period average
takes one period, so the averaged record was 3 ps shorter than the 3.33 us period of the IM2 and
the run stopped on its window check after four hours of simulation. The record now starts 2 ns
early, and the check accepts a record a fraction of a sample short. The spectra of that run were
read again from its saved records (doc/iip2.md).

## Model IIP2 against the transistors

For sample 1 at tt the model reads 51.6 dBm at code 54 and 64.2 dBm at the statically trimmed
codes, where the two-tone run on transistors reads 62.7 and 67.1 dBm. The model scales with the
sum of both pairs' offsets in operation (-13.3 and -3.3 mV), which falls 12.2 dB, while the
transistors' IM2 falls 4.4 dB. The model overstates the offset-proportional IM2 and lacks a
residue of about 4 uV (near +70 dBm) that the transistors keep. Neither cause was found. The
conversion gain agrees within 0.4 dB, and the model's low-frequency leak of the tail current,
0.68 per volt of offset, is near the 0.97 per volt that the trim's running sensitivity gives for
the same sample. The figures are from the run recorded in doc/iip2.md.

## Tail reference loop that did not fit 1.08 V

The first vgs/R tail reference stacked the vgs of xm_vt (4u/1u) and of its follower xm_fb (4u/1u,
then 16u/0.5u) under a 10u/1u PMOS mirror. At ss_cold the follower's gate ra sat at 1.04 V of
1.08 V, xp_m was in triode, and the two branches carried 10 and 31 µA where the mirror should have
made them equal, so R*I fell to 0.50 V. The follower is now 160u/0.5u near weak inversion, the
mirror 40u/1u, and xm_vt 8u/1u, which leaves ra at 0.79 V and both branches at 37 µA at ss_cold.
Operating points of scratch decks at the five corners.

## Tail current of vgs/R alone low at ff_hot

With the tails taking vgs/R alone, R*I at rest read 0.80 V at ss_cold and 0.64 V at ff_hot,
because the threshold falls at the fast and hot corner while the supply rises there, and the gates
got 0.36 V at ff_hot at 2.7 GHz. A third of the tail diode's current now comes from vdd through two
rppd halves with 2 pF at their midpoint, which lifts the fast corners and lowers ss_cold, so R*I
spans 0.62 to 0.69 V over the corners before the tails were scaled up 15 %. Scratch decks at the
five corners, 90 ns at 2.7 GHz.

## Drive inputs that took the switched state

The LO source starts at its low level, so in the operating point the buffer rests switched and the
drive's input capacitors charge to that state. Once the LO runs the inputs leave it with R_b*C_in
(15 ns), and a 30 ns record read the pair inputs 50 mV apart in their mean, which skewed the drive
(0.66 V against -0.47 V at its peaks at tt). The benches now hold both buffer outputs at their
running mean for the operating point, so the capacitors start at their running charge.

## Drive input swing with a 150 fF coupling capacitor

With the inputs coupled through 150 fF, the pair's 40 µm gates took 0.6 of the buffer's swing,
and the stage saw 0.35 V peak differential at ss_hot, too little to steer 3 mA fully, so the drive
reached only 0.72 of its R*I. C_in is now 300 fF, and the stage sees 0.39 to 0.47 V over the
corners. Scratch decks at the five corners.

## Buffer that rests switched under supply ripple

With the LO held, the symmetric drive rests balanced but the buffer before it does not. The on
device of the buffer's second pair has its gate at vdd and its drain R*I lower, so it sits in
triode and its output follows the supply, and the balanced drive passes that to the gates. The
ripple bench's new run with the LO at rest read 0.515 mV at tt and 1.12 mV at ss_cold
(`signoff sim ... ripple` on commit bb5566d), where the 1 GHz run read 0.024 and 0.008 mV. A
cascode under the second tail (120u/0.3u, gate on the reference's ra) left 0.90 mV at ss_cold in a
scratch deck, because the tail is not the path. The buffer's input is now AC-coupled through
1 pF and biased from vcm through about 5 kohm, so it rests balanced with the LO held, and the rest
run reads 0.018 mV at tt and 0.009 mV at ss_cold (the clean-clone CI run of commit b2fefc6,
transistors with the trim array extracted).

## Skew that the drive did not pass to the gates

The ripple bench's fixed skew of 1.8 % of a period, chosen on the assumption that a CML chain
passes the LO's duty unchanged, put only 0.64 % (tt) and 0.52 % (ss_cold) of pair duty error at
the gates, because the LO trapezoid's slow edges and the stages' RC edges move the crossings
back toward the middle. Scratch decks with 6 % read 1.50 to 1.98 % over the corners, and the
bench now uses 7 %.

## Trim records on the symmetric drive not yet settled

Ported to the new drive, the trim read voff_before_mv 3.250, 3.305 and 3.184 mV and residual_mv
0.142, 0.109 and 0.140 mV for tt sample 1 with settling runs of 4, 12, 12 and 8 periods, of 3, 6
and 6, and of 3, 12, 12 and 12, so none of them had settled. In the last settling run vcm crept
up 6 to 7 uV a period and inn stayed 0.5 to 0.6 mV above it. The bench keeps the 4, 12, 12, 8
schedule, and the vcm and input correction is still to be mended.

On the AC-coupled buffer the same check agrees within 2 uV for tt sample 1 between the 4, 12, 12,
8 schedule and one of 4, 24, 24, 24, 16 periods (residual 0.066 against 0.068 mV), and vcm now
creeps 0.5 uV a period. tt sample 2 still moves 14 uV (0.111 against 0.125 mV) and changes its
codes, because its cross sensitivity moves 5 % on an 8 nA difference of one record against its
12 mV pair-a offset.

## Coupling capacitor charge lost in the held operating point

With the buffer AC-coupled, the skewed 2.7 GHz record started 3 to 4 mV off its settled pair
bias and took R_iso C_dec (about 100 ns) to return, so ripple_drift read 2.25 mV at tt and the
tone read 0.42 mV (`signoff sim` ripple at tt on the uncommitted tree before commit 64b4b06,
transistors with the trim array extracted). Half way up an LO edge the 1 pF input capacitors draw about 4 mA through the
source's 50 ohm, so lo_p and lo_n lag the source by some 0.2 V. The held operating point that
starts each run left lo_p and lo_n free, put them on the source and with it 0.2 V of wrong
charge on the capacitors. bench/lo_state.spice now holds both LO inputs as well, and the 1 GHz
record at ss_cold no longer moves in its first 20 ns.

## One correction after a short skewed preset

Even with every input held, one 15 ns preset and one correction of the slow nodes left the
skewed 2.7 GHz record starting 3.5 mV off (-61.3 against -57.8 mV at tt). The skewed LO moves
the drive inputs' means 15 mV off vcm during the preset, and moving them back in one step
changes the drive's duty for the next few nanoseconds, which pushes the gates again. The
ripple bench now repeats the 15 ns preset and its correction three times for the skewed run,
and a scratch copy of the bench with that schedule drifts about 35 uV over 60 ns at tt. In the
clean-clone CI run of commit b2fefc6 the skewed record drifts 0.028 to 0.073 mV.

## Skew taken out by the buffer's input coupling

The buffer's input capacitors remove the mean of the skewed LO, which moves its crossings
back toward the middle, so a 14 % skew gave only 1.77 % (tt) and 1.41 % (ss_cold) of pair duty
error at the gates, and 16 % with the 288 ohm loads 1.41 % (ss_cold) and 1.45 % (ss_hot), in
`signoff sim` ripple runs on the uncommitted tree before commit 64b4b06. The ripple bench now
skews the LO by 22 %, which gives 1.70 to 3.34 % in the clean-clone CI run of commit b2fefc6.

## Trim runs that lost their held state at ss_cold

On the AC-coupled buffer, three of eight trim samples at ss_cold (runs running_a, running_0
and settle_2) and the model bench's held runs fell back to a transient operating point, which
drops every .ic. Gmin and source stepping gave up at the default itl2 of 50 iterations a step.
The trim deck and the held decks of the model bench now set itl1 and itl2 to 400, and all eight
samples end with figures (residual 0.014 to 0.104 mV, `signoff sim` trim on the uncommitted tree
before commit 64b4b06). The model bench now fails a held run that
falls back, as the trim does.

## lo2g7 records that lost their held state at ss_cold

The clean-clone CI of commit 167fba4 passed, but signoff noted that lo2g7 had converged an
operating point only by ngspice's transient fallback. At ss_cold the held operating point of the
record run gave up its gmin and source stepping nominally and on samples 3, 4, 7 and 8, so those
records started from an unheld state, and sample 3 read 1.29 % of duty error. bench/lo_state.spice
now sets itl1 and itl2 to 400 for every deck that includes it, as the trim does. The same eight
samples then converge with their held state and read 0.09 to 0.40 %.

## A second preset round at 1 GHz

The 1 GHz ripple record drifts 0.12 mV at ff_cold and 0.34 mV at ff_hot, so its preset was given a
second corrected round, as the skewed run has. The drift grew instead (0.11 against 0.06 mV at tt,
0.17 against 0.12 mV at ff_cold, in `signoff sim` ripple runs on the tree of commit 64b4b06), and
the round was taken out. A scratch record at ff_hot shows the generator outputs vb_k and the
drive's tail gate, whose filter takes several hundred ns with the tail's gate capacitance,
returning slowly to their static levels, which the correction does not move. ripple_drift stays
open.


## The skewed ripple term, traced

The skewed 2.7 GHz ripple run read 0.224 mV at ss_cold. Cause: the 22 % skew leaves each drive
output with a duty error, so anything that makes the supply move the stages' swing or edges
moves the LO-period mean of the drive's differential output. At ss_cold that mean moved 1.6 mV
at 10 MHz. C_c passes about a seventh of it into the feed, which gives the gates' 0.24 mV. The
record's own crossings show the duty at the gates moving by 0.026 % (0.1 ps) at 10 MHz.

Scratch copies of that run were made from the run.sp and cells.spice of the clean-clone CI run
of commit 835dbea, each with one group of parts moved onto a second, clean copy of the supply:

| Moved to a clean supply | Skewed run |
|---|---|
| nothing | 0.224 mV |
| the LO buffer | 0.136 mV |
| the drive's loads | 0.192 mV |
| the tail reference's PMOS mirror and supply share | 0.122 mV |
| the buffer and the drive's loads | 0.101 mV |

The tail reference let 0.25 mV of ripple onto nbias, so every tail's current moved by about
0.25 %. The mirror carried the larger share of it (0.167 mV with the mirror alone clean) and
the supply share the smaller (0.216 mV with the share alone clean). The buffer's output common
mode follows VDD. About 70 % of it reaches the drive's inputs through C_in and R_b (15 ns). The
common source follows those inputs by 4.6 mV, and the drive's tail, which is close to or below
its saturation voltage (design review S2), changes its current with it.

Fix: a 24 pF MOS capacitor (xcnb) now holds nbias against vss. In the scratch copy it cut the
nbias ripple to 0.097 mV and the skewed run to 0.153 mV. `signoff sim signoff/laiquad.toml
ripple` on the circuit of commit 0d89d7e, with nominal devices and the array extracted, reads
0.103 mV at tt, 0.153 mV at ss_cold, 0.114 mV at ss_hot, 0.091 mV at ff_cold and 0.060 mV at
ff_hot. Powerup's settle reads 1.53 us at ss_cold.

C_dec of 16 pF in place of 4 pF gave 0.189 mV alone and 0.126 mV with the capacitor. That is
too little for its area, so it was not taken.

The drive's R_b then went from about 50 kohm to 5.2 kohm (commit 52409e2). With C_in, R_b had
passed 70 % of the buffer's common-mode ripple to the drive's pair at 10 MHz. With 5.2 kohm it
passes about a fifth. In scratch copies at ss_cold, 17 kohm gave 0.116 mV, 8.5 kohm 0.094 mV and
5.2 kohm 0.086 mV. The ripple bench on that circuit, with the drift fix below, reads 0.054 mV at
tt, 0.087 mV at ss_cold, 0.064 mV at ss_hot, 0.066 mV at ff_cold and 0.042 mV at ff_hot (`signoff
sim signoff/laiquad.toml ripple`, nominal devices, array extracted). The drive's input now droops
40 % in a 0.5 GHz half period and still switches the pair. In `signoff sim` runs on the same
circuit, lo_end_500m reads 0.360 V at ff_hot against 0.422 V before, and lo_swing 0.419 V at
ss_hot against 0.424 V.

## A ripple record that drifted at the fast corners

The 1 GHz ripple record drifted 0.337 mV at ff_hot and 0.118 mV at ff_cold, and 0.368 mV at
ff_hot once the drive's R_b was 5.2 kohm. Cause: each run starts from an operating point taken at
one instant of the LO period. That charges the tails' gate-drain capacitances and the feed
resistors R_iso at the instant's voltages, not at their means. The drive's tail gate (ntf,
several hundred ns behind its filter), nbias (about 40 ns at tt on its 24 pF) and the generator outputs vb_k
then returned to their dc levels inside the 200 ns record. A scratch copy of the ff_hot record
showed vb2 falling 0.185 mV and ntf 0.187 mV from its first 100 ns to its second. Fix: the
ripple bench holds these nodes too. Each preset run ends with every one of them set to its dc
level plus its own ripple at the last instant, as the feeds already were, because none of them
carries a mean current with the LO running. `signoff sim signoff/laiquad.toml ripple` on the
circuit of commit 52409e2 with this bench reads a drift of 0.0011 mV at tt and 0.029 mV at
ff_hot for the 1 GHz record, against 0.099 and 0.368 mV without it.

## Plots that could not read the model's supply sweep

`make plots` stopped at the supply-coupling figure: "cannot read 'supply_3.16mhz_a_mv =
0.051419'". Cause: the model bench labels its sweep's points with three significant digits, so
two of its five names carry a decimal point. The figure reader took only word characters, and
its list of frequencies (1, 3, 10, 30, 100 MHz) did not match the labels either. Fix: the reader
accepts a decimal point in a name, the list holds the labels the model bench prints, and a test
reads them.

## A planted fault that stopped applying

The clean-clone CI run of commit 97237e8 passed its spec check, 20 of 20 rows, but its fault
check stopped: the patch of the drive-input wiring slip failed to apply. Cause: the patch carried
the R_b lines as context, and commit 52409e2 had changed them. Fix: the patch is remade against
the present drive, with the same one-line slip and the same header.

## An IIP2 model whose offset term read ten times high, of the wrong sign

The controlled two-tone runs (`make iip2_controlled` on commit 8c6631e, doc/iip2_controlled.md)
read an IF IM2 of -0.271 uV per mV of pair A's offset in operation on transistors (the trim
array extracted, the rest schematic), where the model read +2.65 uV per mV. Cause: the model moved g1 by the offset and held node A, the pair's
common source, at its balanced waveform. That turned the offset into a change of the on switch's
gate-source voltage over its whole half period, which the circuit does not have. With the pair's
current fixed, node A follows g1 by 0.73 V/V in g1's on half, and node B follows pair A's offset
by up to 0.055 V/V through the shared loads. Scratch two-tone runs of the load alone with its
gates driven in the model's own balanced waveform (scratch decks, not kept in the project)
read -0.464 uV per mV, so the rest of the gap lies outside the load. Fix: the model bench takes the
nodes' response to an offset on g1 from two 10 ns runs of the load alone, the node capacitance
with the drains at ac ground (499 fF, where 675 fF held 175 fF of IF capacitor seen through the
on switch), and the transconductor's gm and g2 against its drain voltage, which is node A. The
model on commit e2d6ae8 then reads -0.361 uV per mV at tt, 2.5 dB above the transistors.

## A record run that stopped on its own reuse check

The first run of `make iip2_controlled` with the quad case (commit 30df25b) was to copy the
floor, step and load records of commit 8c6631e and run only the quad's two decks. It stopped
after 148 s: "quad_plus does not hold a finished run of the deck quad_plus". Cause: the reuse
check treated a deck missing from the earlier run as an error, where it should run it. Fix: a
deck is copied only where the earlier run finished the same deck with the same included files,
and every other deck runs (commit 1d2a982).

## Two layouts at once

Two record runs started side by side in separate clones each rebuilt the trim array's layout,
and one stopped in the kit's pcell library: "No such file or directory:
'/tmp/via_stack_code_pre.py'". Cause: the library writes and removes that file under a fixed
name, so two KLayout runs at once race on it. Fix: runs that build the layout start one after
the other, a minute apart.

## A code-change time constant of R_iso C_dec alone

The datasheet gave the time a new code takes to reach its gate as the time constant of R_iso
and C_dec. Cause: that leaves out the level shift and the generator diode, which sit in the same
path, and a step of one code carries the gate past its new level before it settles. Fix: the
figures are withdrawn, and the datasheet asks that codes change only while the mixer's output
is not in use.

## Supply rejection lost to the sinks at the slow crossing with bcs passives

With ss transistors, bcs passives and 1.08 V, 10 mV of 10 MHz ripple moves a pair at codes 0
and 127 by 0.546 mV at 85 °C and 0.493 mV at −20 °C (the ripple bench at the crossings
ss_hot_bcs and ss_cold_bcs, transistors with the trim array extracted), against 0.1 mV. The ripple
bench had run only at the five sign-off corners. Cause: at code 0 the gate bias sits at 0.126 V
(85 °C) and 0.104 V (−20 °C), below the sinks' saturation voltage of 0.165 and 0.125 V, so the
sinks' output conductance rises from about 20 µS to 90 and 103 µS (operating points of the
schematic). The ripple current that the sink then draws flows through the diode and the level
shift, whose impedance differs between codes 0 and 127, so the two gates of a pair part. The
bcs passives raise the core current by about 36 % against wcs, and the diode's vsg with it by
about 55 mV, which the shift does not take back. The same records drift by 0.47 and 0.44 mV,
because the tone's onset settles slowly there. A 4 µs run at rest reads a steady tone of
0.487 mV at ss_hot_bcs and a mean moved by only 0.031 mV, so the miss is the tone and not a
rectified shift. The ripple bench and its rows now run at the crossings (`make crossings`).

## Attempts at the sinks' headroom at the slow crossing with bcs passives

The small-signal figure falls below 0.07 mV at ss_hot_bcs only once code 0 sits near 0.195 V
there. Halving the whole shift does that, and puts code 127 at ss_hot 87 mV higher, where the
folding sources' 58 mV of headroom is gone. At 85 °C the gate bias must fit between about
0.19 V (the sinks at bcs) and 0.237 V (the folding sources at wcs), which is less than the
trim span of 55 mV alone. Four attempts were run on scratch copies of the tree of commit
76b58bc, each read by the ripple bench at ss_hot_bcs and ss_cold_bcs with the array extracted:

1. More rhigh and less rsil in the shift (1.61 kΩ of rsil and 3.35 kΩ of rhigh at tt), keeping
   52.6 mV of headroom at ss_hot: 0.440 and 0.534 mV. rhigh falls further at bcs, but rises
   with cold, so what 85 °C gains −20 °C loses.
2. Sinks four times as wide (512 µm by 4 µm, their mirror alike, the filter resistor a
   quarter) with the shift at 1.87 kΩ of rsil and 2.68 kΩ of rhigh: 0.234 and 0.128 mV. The
   wider sinks leave saturation lower, but their higher output conductance in saturation
   compresses the trim, and the range at ss_cold falls from 21.9 to 21.0 mV.
3. Attempt 2 with the shift at 2.68 kΩ of rsil and 1.56 kΩ of rhigh and a 20 pF PMOS
   capacitor from each gate bias to VDD, which carries the sinks' ripple current: 0.087 and
   0.057 mV, and settling at ss_cold 1.78 µs. The record at ss_hot_bcs drifts 0.198 mV,
   because the sink still rectifies the whole ripple on its drain, and a 4 µs run at rest
   moves the pair's mean by 0.148 mV, which is itself a move of the bias past the limit.
4. Attempt 2 with a 10 pF cap_cmim from each gate bias to vss, which holds the node still so
   that the sink sees no ripple: 0.101 and 0.105 mV, drift 0.135 mV, a mean moved by 0.009 mV
   at rest, and 27,000 µm² of MIM for the four.

None is in the product. Each pays with area, a trim margin or a settling margin and still
misses a ripple row at the crossing, so the circuit is unchanged and the row stands in
signoff/pending. A real fix needs the sinks off the gate-bias node, which this generator and
shift do not allow. The small-signal figures are from scratch ac runs of the driver with its
load, and the settling from the powerup bench on the same copies.
