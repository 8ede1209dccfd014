# Laiquad datasheet

Laiquad is the LO gate driver for the PMOS switching quad of a double-balanced Gilbert-cell
mixer on IHP SG13G2. It takes a differential CML LO of 0.5 to 2.7 GHz, amplifies it in two
CML stages and drives it from one symmetric CML stage onto the four switch gates through
coupling capacitors. Each gate gets its
own DC bias from a generator trimmed by a 7-bit code, so the offsets of both switching pairs
can be cancelled together, which sets the mixer's IIP2 (total Voff cancellation, as in the
doctoral thesis on multi-band multi-standard receiver front-ends for fourth-generation mobile
communications, Section 6.4.2). Every bias is referred to VDD and filtered against it,
because the driver shares its supply with baseband logic.

```
 lo_p ─►┌─────────────┐ outp ┌──────────────────────────────┐ g1 ─► M1 ┐ pair A
 lo_n ─►│ lo_buffer   │─────►│ gate_drive                   │ g2 ─► M2 ┘
        │ C_in at vcm,│ outn │ C_in, CML pair at vcm, rppd  │ g3 ─► M3 ┐ pair B
        │ CML, rppd   │─────►│ loads, C_c per gate,         │ g4 ─► M4 ┘
        └─────▲───────┘      │ R_iso, C_dec, R_feed         │◄─ nbias, vcm
              │ nbias, vcm   └───▲──────▲──────▲──────▲─────┘
        ┌─────┴──────┐           vb1    vb2    vb3    vb4
        │ bias       │
        │ β-mult,    ├─isink─►┌──────────────────────────┐
        │ vgs/R, vcm │        │ trim_array (4 generators)│◄─ code1..code4, 7 bits each
        └────────────┘        └──────────────────────────┘
```

g1 and g4 follow LO+, g2 and g3 follow LO−. M1 and M3 drain to out+, M2 and M4 to out−, so
the IF output carries i1 − i2 + i3 − i4.

## Circuit

The bias block is a constant-gm PMOS beta multiplier with an rsil source resistor and a
start-up branch that injects current only while the core is off. It feeds four NMOS sinks of
48 uA, one for each generator, whose gates are filtered against VDD. The tails of the CML
stages take their current (nbias) from a separate vgs/R reference on an rppd resistor with a
leak start-up, so R*I of every rppd-loaded stage follows the resistor corner, and a third of
that current comes from a filtered share of VDD. A 24 pF MOS capacitor holds nbias against
vss, so that the supply ripple reaching the tails stays small. A replica of one drive device on an rppd drop
sets vcm, the input level of the CML pairs, which does not follow VDD.

The LO buffer takes the LO through 1 pF capacitors onto gates biased from vcm through 5 kOhm,
so it rests balanced with the LO held or absent. It is two NMOS differential pairs in cascade
(0.8 and 1.2 mA) with rppd loads. The gate drive takes each buffer output through a 300 fF
input capacitor to one NMOS differential pair biased from vcm through 5.2 kOhm of rhigh, with
288 Ohm rppd loads and a 3 mA tail behind a 33 kOhm filter. Each drive output drives its two
gates through 300 fF coupling capacitors (cap_cmim). Each gate is fed from its generator through R_iso (15 kOhm), a feed
node decoupled to VDD by C_dec (4 pF) and R_feed (4 kOhm), so the LO kickback and the feed
current return through C_dec rather than through the generator.

Each gate-bias generator is a diode-connected PMOS with seven binary-weighted PMOS of the
same length beside it. A set bit connects its device's gate to the diode node, which widens
the diode, lowers its VSG and raises the gate bias. A cleared bit parks the device's gate
at VDD, so no switch carries DC current. The gate bias is taken below the diode through a
level shift of rsil and rhigh in series that carries the sink current, which keeps the
quad's folding sources in saturation over the whole trim. The four generators are drawn as
one common-centroid array (Figure 6).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | driver supply, shared with baseband logic |
| lo_p, lo_n | input | CML LO |
| g1, g2, g3, g4 | output | switch gates, wired straight to the quad, DC level vb_k with the LO riding on it |
| code1_0 … code1_6 | input | trim word of g1, bit 0 the LSB |
| code2_0 … code2_6 | input | trim word of g2 |
| code3_0 … code3_6 | input | trim word of g3 |
| code4_0 … code4_6 | input | trim word of g4 |

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply (vdd) | 1.08 to 1.32 V |
| Temperature | −20 to 85 °C |
| LO level | 0.3 V peak differential (0.15 V a leg) from 50 Ω a leg, AC-coupled inside through 1 pF, so any common mode serves (VDD − 0.15 V in the benches) |
| LO edges | rise and fall of one fifth of the period in the testbenches |
| LO frequency | 0.5 to 2.7 GHz |
| Load | PMOS switching quad of about 100 fF a gate (sg13_lv_pmos, 88 µm by 0.13 µm) with its folding sources and degenerated transconductor |
| Code pins | static CMOS levels, 0 V or vdd, a higher code raises the gate bias |
| Untrimmed code | 54 on every gate, the middle of the trim span |

The code pins are static. A new code reaches its gate through the level shift, R_iso and
C_dec, and the gate first moves past its new level, so codes should change only while the
mixer's output is not in use. With the LO at rest every CML stage rests balanced and draws
its full tail current, which the power-at-rest row bounds at tt.

## Trimming

A gate bias moves with its code along a compressive law: the steps shrink as the code rises,
and the span and every step scale with the diode's 2I/gm over the corners (Figure 1). The
trim leaves each gate's common mode near its untrimmed level and moves the two gates of a
pair apart.

The trim of one driver and mixer proceeds in four steps:

1. The four generators are characterised at code 0, every single bit and six mixed codes
   (127, 63, 54, 96, 31 and 110), and the generator law is fitted for each gate.
2. At code 54 on every gate, each pair's offset and the cross-sensitivity of the two pairs
   are measured by stepping gate 1 and gate 3 four codes either way. The pairs share their
   loads, so the balance of one moves with the other's imbalance.
3. The four codes are searched together by least squares on both pairs' currents, with a
   weak pull of each pair's common mode to its untrimmed level that only breaks ties.
4. The codes are applied, the pairs' currents are measured, and the search is repeated from
   the measured currents at most twice.

The residual holds for codes searched at the temperature and supply of use. Each generator's
mismatch drifts with temperature on its own, so codes held while the temperature or the supply
moves can miss the 1 mV residual, and the search must be run again when either changes.

The offset that sets IIP2 is the one in operation, with the LO running, which adds each
gate's dynamic mismatch (switch capacitances, C_c, feeds) to the static one. The trim
therefore measures each pair's offset with the LO running at 1 GHz, as its LO-period-averaged
differential drain current divided by its sensitivity to one code step, and the static
offset with the LO at rest is reported beside it. The results below say which of the two
offsets their trim runs nulled.

Nulling the offsets does not null the IM2. The common-mode IM2 current of the transconductor
flows through both IF loads, so any mismatch of the loads turns it into differential IM2 that
no offset removes (5.64 µV at tt for mismatch sample 1, whose loads differ by 0.39 %, in the
load case of `make iip2_controlled`, records of commit 8c6631e, transistors with the trim array
extracted).
The trim on the IM2 therefore aims both pairs' offsets in operation at the point where the
model's IM2 of the sample vanishes, so that the IM2 of a deliberate offset cancels the IM2 of
the loads. It runs steps 3 and 4 again from the same characterisation, with the target in
place of zero. The target takes the model's IM2 per volt of each pair's offset and the
sample's own load mismatch. For sample 1 at tt it is -5.79 mV on each pair (`make iip2` on commit
e2d6ae8, model).

The on-chip calibration will run the same search with a measured IM2 detector in place of
the pairs' drain currents. It uses the fitted generator law of each gate, the 2 × 2
cross-sensitivity of the pairs measured at code 54 and the joint code search of steps 1 to
3, and only the measured quantity changes.

## Results

The rows below are the specification's rows and the project's own, each at every corner it
bounds. The corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −20 °C), ss_hot (1.08 V, 85 °C),
ff_cold (1.32 V, −20 °C) and ff_hot (1.32 V, 85 °C), with resistors, capacitors and bipolars
at wcs with ss and at bcs with ff. Every transistor figure of signoff/laiquad.toml comes from
a simulation of the driver with the mixer load, with the trim array extracted from its drawn
layout inside the otherwise schematic driver. signoff/trim_array.toml holds the extracted
array alone, each generator on a bench sink of its nominal current. doc/crossings.md holds
the shortest benches and the ripple bench at the crossings of process, passives, supply and
temperature, and doc/samples.md the trim over 100 mismatch samples at tt.

Supply rejection fails at ss with bcs passives and 1.08 V. There code 0 puts the gate bias at
0.126 V (85 °C) and 0.104 V (−20 °C) in scratch operating points of the schematic, below the
generator sinks' saturation, and 10 mV of
ripple moves a pair at codes 0 and 127 by 0.546 mV and 0.493 mV, where the limit is 0.1 mV.
The ripple records there drift by 0.47 and 0.44 mV, so ripple_drift misses too. At the ff
crossings it reads 0.070 and 0.060 mV (`make crossings` on commit 3b77c1d, transistors
with the trim array extracted). lo_swing misses 0.4 V at ff_hot_low in the same run (0.356 V),
and every other row of the crossings is met.

<!-- generated results: begin -->

The tables below are generated by `make datasheet RUN="build/ci_c1cf532" COMMIT=c1cf532 ABOUT="clean-clone CI run, nominal devices and mismatch samples, transistors with the array extracted"` (laiquad/datasheet.py) from the spec/values.csv files under `build/ci_c1cf532` (clean-clone CI run, nominal devices and mismatch samples, transistors with the array extracted, commit c1cf532). Each cell is the value at that corner, the worst sample where the row has mismatch samples. A value in parentheses lies at a corner that its row does not bound, "not run" marks a corner that the row bounds and the run left out, and the status is signoff's own verdict on the row in that run. "open item" marks a row that stands in signoff/pending. The trim rows of these runs are offsets in operation, with the LO at 1 GHz, and the static offsets are printed beside them in each sample's log.

### signoff/laiquad.toml

| Row | Description | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status | View |
|---|---|---|---|---|---|---|---|---|---|
| `residual_voff_typical` | Residual Voff after trim, worst pair, typical, worst of 8 samples | ≤ 1.00 mV | 0.174 |  |  |  |  | met | laiquad_trim_array extracted, rest schematic |
| `residual_voff` | Residual Voff after trim, worst pair, every sample and corner, worst of 8 samples | ≤ 1.00 mV | 0.174 | 0.143 | 0.163 | 0.191 | 0.251 | met | laiquad_trim_array extracted, rest schematic |
| `voff_untrimmed` | Voff before trim, worst pair, reported, worst of 8 samples | none | 12.6 | 8.29 | 9.22 | 13.6 | 18.1 | reported, stretch | laiquad_trim_array extracted, rest schematic |
| `trim_range` | Gate bias trim range each way from the untrimmed code, least gate | ≥ 20.0 mV | 28.7 | 21.9 | 27.0 | 32.3 | 38.1 | met | laiquad_trim_array extracted, rest schematic |
| `trim_step` | Largest gate bias step between adjacent codes, any gate | ≤ 1.00 mV | 0.608 | 0.465 | 0.564 | 0.686 | 0.808 | met | laiquad_trim_array extracted, rest schematic |
| `trim_monotonic` | Smallest gate bias step between adjacent codes, any gate | ≥ 0 mV | 0.344 | 0.264 | 0.330 | 0.384 | 0.454 | met | laiquad_trim_array extracted, rest schematic |
| `lo_swing` | Differential LO at the switch gates at 2.7 GHz, least pair | ≥ 0.400 V | 0.482 | 0.467 | 0.419 | 0.525 | 0.441 | met | laiquad_trim_array extracted, rest schematic |
| `ripple_bias` | Differential gate bias moved by 10 mV 10 MHz VDD ripple, codes 0 and 127 | ≤ 0.100 mV | 0.0539 | 0.0869 | 0.0636 | 0.0655 | 0.0425 | met | laiquad_trim_array extracted, rest schematic |
| `power` | Driver power with the LO at 2.7 GHz, typical | ≤ 7.20 mW | 6.57 |  |  |  |  | met | laiquad_trim_array extracted, rest schematic |
| `power_997` | Driver power with the LO at 997 MHz, typical | ≤ 7.20 mW | 6.68 |  |  |  |  | met | laiquad_trim_array extracted, rest schematic |
| `power_at_rest` | Driver power with the LO at rest, typical | ≤ 7.20 mW | 6.43 |  |  |  |  | met | laiquad_trim_array extracted, rest schematic |
| `settle` | Gate biases within 0.5 mV of final, from VDD crossing 1.08 V on a 1 us ramp | ≤ 2.00 us | 0.682 | 1.51 | 0.904 | 0.572 | 0.650 | met | laiquad_trim_array extracted, rest schematic |
| `startup` | Bias core current at the end of power-up, showing start-up from the zero-current state | ≥ 1.00 uA | 20.0 | 16.3 | 13.8 | 31.0 | 24.5 | met | laiquad_trim_array extracted, rest schematic |
| `model_agreement` | Model against transistors, gate bias over all 128 codes, worst gate | ≤ 0.200 mV | 0.00133 | 0.000349 | 0.0197 | 0.00190 | 0.00184 | met | model against laiquad_trim_array extracted, rest schematic |
| `iip2_gain` | IIP2 after trim over untrimmed, tones 1.01 and 1.0103 GHz, LO 1 GHz | ≥ 20.0 dB | 33.3 | 37.0 | 34.6 | 43.5 | 36.1 | met, stretch | model |
| `duty_error` | Largest pair duty error at 2.7 GHz over mismatch samples, worst of 8 samples | ≤ 1.50 % | 0.567 | 0.593 | 0.523 | 0.613 | 0.524 | met | laiquad_trim_array extracted, rest schematic |
| `quad_headroom` | Least folding-source vsd above its saturation voltage over codes 0 to 127, LO at rest | ≥ 50.0 mV | 143 | 79.4 | 58.2 | 231 | 201 | met | laiquad_trim_array extracted, rest schematic |
| `quad_current_trim` | Change of the quad current over codes 0 to 127, against the untrimmed code | ≤ 5.00 % | 2.89 | 3.41 | 3.31 | 2.96 | 2.75 | met | laiquad_trim_array extracted, rest schematic |
| `tail_reference_startup` | Tail reference current at the end of power-up, showing start-up from the zero-current state | ≥ 20.0 uA | 37.3 | 37.2 | 34.9 | 39.8 | 35.6 | met | laiquad_trim_array extracted, rest schematic |
| `lo_end_500m` | Least differential gate voltage of a pair at the end of a 0.5 GHz half period | ≥ 0.250 V | 0.507 | 0.541 | 0.484 | 0.484 | 0.360 | met | laiquad_trim_array extracted, rest schematic |
| `ripple_duty` | Pair duty error that the skewed 2.7 GHz run of the ripple bench puts at the gates, least pair | ≥ 1.50 % | 2.50 | 1.86 | 2.00 | 3.15 | 3.67 | met | laiquad_trim_array extracted, rest schematic |
| `ripple_drift` | Drift of the differential gate bias over the ripple bench's record, worst pair and run | ≤ 0.100 mV | 0.0175 | 0.0107 | 0.0468 | 0.0295 | 0.0294 | met | laiquad_trim_array extracted, rest schematic |

### signoff/trim_array.toml

| Row | Description | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status | View |
|---|---|---|---|---|---|---|---|---|---|
| `array_trim_step` | Largest gate bias step between adjacent codes, any gate | ≤ 1.00 mV | 0.665 | 0.595 | 0.768 | 0.593 | 0.771 | met | laiquad_trim_array extracted |

### Open items other than rows

| Item | Reason |
|---|---|
| `crossings_lo_swing` | make crossings on commit 3b77c1d (doc/crossings.md): lo_swing reads 0.356 V at ff_hot_low (ff, bcs, 1.08 V, 85 C) against 0.4 V, because the vgs/R tail and its supply share are both lowest there (stage R*I 0.724 V against 0.854 V at ss_hot_bcs); every other row of trimsweep, powerup and lo2g7 is met at the four crossings; the best figure so far is 0.367 V (make crossings on commit bed227c, before the drive's R_b went to 5.2 kohm) |
| `crossings_ripple_bias` | make crossings on commit 3b77c1d (doc/crossings.md): with ss devices and bcs passives at 1.08 V the ripple bench reads 0.546 mV at 85 C (ss_hot_bcs) and 0.493 mV at -20 C (ss_cold_bcs) against 0.1 mV, and its records drift 0.473 and 0.441 mV against 0.1 mV (a 4 us run at rest in a scratch deck reads a steady 0.487 mV at ss_hot_bcs); code 0 puts the gate bias at 0.126 and 0.104 V (scratch operating points of the schematic), below the sinks' saturation, and the bias window at 85 C between the sinks and the quad's headroom at ss_hot is narrower than the trim span; four recorded attempts (design failures, "Attempts at the sinks' headroom at the slow crossing with bcs passives") missed, the best 0.087 mV at ss_hot_bcs with wider sinks and 20 pF from each gate bias to VDD, whose record drifts 0.198 mV from a 0.148 mV rectified shift; the ff crossings read 0.070 and 0.060 mV |
| `review_s2_tail_saturation` | design review S2: the drive's tail sits below its saturation voltage at rest except at ss_cold, VDS - VDSAT -30 mV at tt, -44 mV at ss_hot, -26 mV at ff_cold and -82 mV at ff_hot (+12 mV at ss_cold) in signoff sim lo2g7 --samples 0 on the circuit of commit 52409e2, and -21 to -79 mV at the crossings (make crossings on commit 52409e2); the ripple rows no longer hang on it since the drive's R_b keeps the buffer's supply-following common mode off the common source (ripple_bias 0.054 to 0.087 mV), but the tail's current still follows its drain |
| `duty_error_record` | lo2g7's pair duty error over mismatch still moves with the preset length, though far inside 1.5 % (at most 0.613 %, ff_cold sample 6, in the clean-clone CI run of commit 97237e8, whose nbias capacitor changed every sample's draw): at ss_cold the worst of 8 samples reads 0.396 % after the 30-period preset (clean-clone CI run of commit b2fefc6) and 0.363 % after 135 periods (signoff sim lo2g7 on the tree of commit b2fefc6 with only the preset changed, in a scratch run), and single samples move by up to 0.06 points (sample 7: 0.087 against 0.146 %); the slow change was not traced |
| `trim_settling` | two settling schedules (4, 12, 12, 8 against 4, 24, 24, 24, 16 periods) agree within 2 uV for tt sample 1 on the AC-coupled buffer, but tt sample 2 moves 14 uV in residual_mv (0.111 against 0.125 mV, 11 %) and its codes change, because its cross sensitivity moves 5 % on an 8 nA difference against its 12 mV pair-a offset (runs of the trim bench in scratch folders on the tree of commit 64b4b06) |
| `iip2_trim_transistors` | make iip2 on commit e2d6ae8 (doc/iip2.md), tt mismatch sample 1: the trim on the IM2 (codes 51, 56, 43, 70, offsets in operation -5.63 and -5.74 mV) raises the two-tone IIP2 on transistors from 68.0 dBm untrimmed to 83.2 dBm, 15.2 dB against the aim of 20 dB (the trim on the offsets gives 71.2 dBm, 3.2 dB); the IM2 left is 0.42 + 0.67j uV because both pairs' offsets move the IM2 in one phase, 8 degrees from that of the IF loads' mismatch (make iip2_controlled: -0.271 - 0.038j uV per mV of offset against -5.64 uV from the loads), so no pair of offsets cancels more than the in-phase part and about 0.6 uV (17.6 dB of gain) stays; the quadrature's source was not traced; one recorded attempt |
| `iip2_model_terms` | the IIP2 model has no term for the quad's own mismatch beyond its offset (-0.51 uV in the quad case of make iip2_controlled on commit 1d2a982, model 0.06 uV), for the +3.0 uV that sample 1 trimmed on its offsets keeps above the sum of its load and quad cases (the driver's mismatch, by elimination), or for the 8-degree phase of the offsets' IM2; so at the trim on the IM2 it reads 96.8 dBm where the transistors read 83.2 dBm (make iip2 on commit e2d6ae8), though it is within 2.5 dB of every controlled case with an IM2 above the floor and of sample 1 untrimmed and trimmed on its offsets |

<!-- generated results: end -->

The specification bounds power at tt alone. The driver draws, in the clean-clone CI run of
commit 97237e8 (lo2g7 and powerup with nominal devices, transistors with the trim array
extracted):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Power, LO at 2.7 GHz | 6.57 mW | 5.24 mW | 5.04 mW | 8.52 mW | 7.83 mW |
| Power, LO at rest | 6.43 mW | 5.16 mW | 4.94 mW | 8.34 mW | 7.56 mW |
| Stage R*I while running | 0.860 V | 0.849 V | 0.822 V | 0.892 V | 0.820 V |
| Drive tail VDS - VDSAT at rest | -30 mV | +12 mV | -44 mV | -26 mV | -82 mV |

### IIP2

The IIP2 that the trim buys was measured on transistors (the trim array extracted, the rest
schematic) in two-tone runs of the whole driver with the mixer load at tt: tones at 1.01 and 1.0103 GHz with -10 dBm available each, LO at
1 GHz, the IM2 read at 300 kHz as a phasor. The controlled cases come from `make
iip2_controlled` (doc/iip2_controlled.md; the quad case's records were made on commit 1d2a982,
the rest on commit 8c6631e) and mismatch sample 1 from `make iip2` (doc/iip2.md; records made on
commit e2d6ae8). Both documents were written on commit eea849e, whose runs checked and copied
those records. The model's figures beside them come from the same runs, with the model of
commit e2d6ae8, its parameters taken at tt and the offsets in operation that each run measured.

| Case | Offsets in operation A, B | IM2, transistors | IIP2, transistors | IIP2, model |
|---|---|---|---|---|
| Nominal devices, code 54 (floor) | -0.009, +0.009 mV | 0.005 µV | 127.7 dBm | 166.3 dBm |
| Nominal, g1 seven codes up | +3.19, +0.01 mV | -0.83 - 0.12j µV | 82.7 dBm | 80.2 dBm |
| Nominal, g1 seven codes down | -3.31, +0.01 mV | +0.93 + 0.13j µV | 81.7 dBm | 79.7 dBm |
| Sample 1's draw on the load alone | +0.10, +0.12 mV | -5.64 µV | 66.1 dBm | 68.6 dBm |
| Sample 1's draw on the quad alone, trimmed on its offsets | +0.02, +0.13 mV | -0.51 + 0.08j µV | 86.8 dBm | 106.2 dBm |
| Sample 1 whole, code 54 | -3.22, +7.14 mV | -4.53 µV | 68.0 dBm | 66.3 dBm |
| Sample 1, trim on the offsets (57, 50, 46, 61) | +0.01, -0.00 mV | -3.14 + 0.12j µV | 71.2 dBm | 68.7 dBm |
| Sample 1, trim on the IM2 (51, 56, 43, 70) | -5.63, -5.74 mV | +0.42 + 0.67j µV | 83.2 dBm | 96.8 dBm |

The IM2 per mV of a pair's offset in operation reads -0.271 - 0.038j µV on transistors and
-0.353 µV in the model (2.2 dB high). The IF loads' mismatch (0.39 % for sample 1) leaves
-5.64 µV that no offset removes, and the model reads 4.25 µV for it (2.5 dB low). On these
runs and on sample 1 untrimmed and trimmed on its offsets the model is within 2.5 dB of the
transistors, and the floor lies far below every other figure in both views. The model has no
term for the quad's own mismatch beyond its offset (-0.51 µV in the quad case, whose switch
lengths differ by 1.5 and 2.4 %), and sample 1 trimmed on its offsets reads +3.0 µV above the
sum of its load and quad cases, which by elimination the driver's mismatch leaves; its path
was not traced. The trim on the offsets therefore buys 3.2 dB on the mixer. The trim on
the IM2 buys 15.2 dB, against the aim of 20 dB: both pairs' offsets move the IM2 in one phase,
8° from the load's, so they cancel the in-phase part and leave about 0.6 µV in quadrature
(open item iip2_trim_transistors). At that null the model, which has neither the quadrature
nor the quad's and driver's terms, reads 96.8 dBm against 83.2 dBm.

The stretch row iip2_gain is the model's IIP2 after the trim on the IM2 over untrimmed, for
mismatch sample 1 at each corner from its own draw, with both trims run on transistors by the
model bench. The model bench prints the gain of the trim on the offsets beside it.

## Figures

![Trim law](trim_law.png)

Figure 1. Gate bias of g1 against code at the five corners with the LO at rest, and the step
to the next code. Run: trimsweep at every corner, nominal models. View: transistors, trim
array extracted.

![Voff over samples](voff_samples.png)

Figure 2. Worse pair's offset before and after trim on each mismatch sample at tt. Run: the
trim bench over the samples of doc/samples.md. View: transistors, trim array extracted.

![Gate waveforms at ss_cold](gates_ss_cold.png)

Figure 3. Switch gate waveforms at ss_cold with every code at 54 and the mixer load, the LO
at 2.7 GHz (left) and at 0.5 GHz (right). Runs: lo2g7 and lo997 at ss_cold, nominal models.
View: transistors, trim array extracted.

![Supply coupling](supply_coupling.png)

Figure 4. Differential gate bias moved by 10 mV of VDD ripple against its frequency at tt,
pairs at codes 0 and 127. Runs: the model bench at tt (lines) and the ripple bench at tt
(points at 10 MHz). View: model fitted at tt, and transistors with the trim array extracted.

![Power-up](powerup.png)

Figure 5. Power-up at ss_cold with VDD ramped from 0 to 1.08 V in 1 µs and the LO at rest.
Run: powerup at ss_cold, nominal models. View: transistors, trim array extracted. The gates
follow the ramping VDD through C_dec until the generators start, and stay below it.

![Trim array layout](trim_array.png)

Figure 6. The drawn trim array, four generators in common centroid with dummies. Made from
the GDS of `make layout` by layout/plot_trim_array.py.

Every figure is generated by `make plots` (laiquad/plots.py), which makes the short runs it
needs with `signoff sim signoff/laiquad.toml BENCH --corner CORNER --samples 0 -j 2` or
reads a named run folder, and names its run and commit in the corner of each picture.
