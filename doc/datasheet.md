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

The code pins are static. A new code reaches its gate through R_iso and C_dec, with a time
constant of about 60 ns at tt and 90 ns at ss_cold, so codes should change only while the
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

The offset that sets IIP2 is the one in operation, with the LO running, which adds each
gate's dynamic mismatch (switch capacitances, C_c, feeds) to the static one. The trim
therefore measures each pair's offset with the LO running at 1 GHz, as its LO-period-averaged
differential drain current divided by its sensitivity to one code step, and the static
offset with the LO at rest is reported beside it. The results below say which of the two
offsets their trim runs nulled.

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
the shortest benches at the crossings of process, passives, supply and temperature, and
doc/samples.md the trim over 100 mismatch samples at tt.

<!-- generated results: begin -->

The tables below are generated by `make datasheet RUN="build/runs" COMMIT=2e1bb17 ABOUT="signoff sim runs of one bench each at its rows' corners and samples"` (laiquad/datasheet.py) from the spec/values.csv files under `build/runs` (signoff sim runs of one bench each at its rows' corners and samples, commit 2e1bb17). Each cell is the value at that corner, the worst sample where the row has mismatch samples. A value in parentheses lies at a corner that its row does not bound, "not run" marks a corner that the row bounds and the run left out, and the status is signoff's own verdict on the row in that run. "open item" marks a row that stands in signoff/pending. The trim rows of these runs are static offsets, with the LO at rest.

### signoff/laiquad.toml

| Row | Description | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status | View |
|---|---|---|---|---|---|---|---|---|---|
| `residual_voff_typical` | Residual Voff after trim, worst pair, typical, worst of 8 samples | ≤ 1.00 mV | 0.100 |  |  |  |  | met | laiquad_trim_array extracted, rest schematic |
| `residual_voff` | Residual Voff after trim, worst pair, every sample and corner, worst of 8 samples | ≤ 1.00 mV | 0.100 | 0.0113 | 0.0732 | 0.0233 | 0.0162 | met | laiquad_trim_array extracted, rest schematic |
| `voff_untrimmed` | Voff before trim, worst pair, reported, worst of 8 samples | none | 9.44 | 8.92 | 6.95 | 12.1 | 9.32 | reported, stretch | laiquad_trim_array extracted, rest schematic |
| `trim_range` | Gate bias trim range each way from the untrimmed code, least gate | ≥ 20.0 mV | 28.7 | 21.9 | 27.0 | 32.3 | 38.1 | met | laiquad_trim_array extracted, rest schematic |
| `trim_step` | Largest gate bias step between adjacent codes, any gate | ≤ 1.00 mV | 0.608 | 0.465 | 0.564 | 0.686 | 0.808 | met | laiquad_trim_array extracted, rest schematic |
| `trim_monotonic` | Smallest gate bias step between adjacent codes, any gate | ≥ 0 mV | 0.344 | 0.264 | 0.330 | 0.384 | 0.454 | met | laiquad_trim_array extracted, rest schematic |
| `lo_swing` | Differential LO at the switch gates at 2.7 GHz, least pair | ≥ 0.400 V | 0.816 | 0.728 | 0.728 | 0.889 | 0.891 | met | laiquad_trim_array extracted, rest schematic |
| `ripple_bias` | Differential gate bias moved by 10 mV 10 MHz VDD ripple, codes 0 and 127 | ≤ 0.100 mV | 0.302 | 5.67 | 2.47 | 0.307 | 0.203 | missed, open item | laiquad_trim_array extracted, rest schematic |
| `power` | Driver power with the LO at 2.7 GHz, typical | ≤ 7.20 mW | 5.54 |  |  |  |  | met | laiquad_trim_array extracted, rest schematic |
| `power_997` | Driver power with the LO at 997 MHz, typical | ≤ 7.20 mW | 3.88 |  |  |  |  | met | laiquad_trim_array extracted, rest schematic |
| `power_at_rest` | Driver power with the LO at rest, typical | ≤ 7.20 mW | 4.37 |  |  |  |  | met | laiquad_trim_array extracted, rest schematic |
| `settle` | Gate biases within 0.5 mV of final, from VDD crossing 1.08 V on a 1 us ramp | ≤ 2.00 us | 0.817 | 1.08 | 1.03 | 0.654 | 0.680 | met | laiquad_trim_array extracted, rest schematic |
| `startup` | Bias core current at the end of power-up, showing start-up from the zero-current state | ≥ 1.00 uA | 20.0 | 16.3 | 13.8 | 31.0 | 24.5 | met | laiquad_trim_array extracted, rest schematic |
| `model_agreement` | Model against transistors, gate bias over all 128 codes, worst gate | ≤ 0.200 mV | 0.00198 | 0.000650 | 0.0322 | 0.00273 | 0.00260 | met | model against laiquad_trim_array extracted, rest schematic |
| `iip2_gain` | IIP2 after trim over untrimmed, tones 1.01 and 1.0103 GHz, LO 1 GHz | ≥ 20.0 dB | not run | not run | not run | not run | not run | not measured, stretch | model |
| `duty_error` | Largest pair duty error at 2.7 GHz over mismatch samples, worst of 8 samples | ≤ 1.50 % | 0.326 | 1.22 | 0.689 | 0.290 | 0.225 | met | laiquad_trim_array extracted, rest schematic |
| `quad_headroom` | Least folding-source vsd above its saturation voltage over codes 0 to 127, LO at rest | ≥ 50.0 mV | 143 | 79.4 | 58.2 | 231 | 201 | met | laiquad_trim_array extracted, rest schematic |
| `quad_current_trim` | Change of the quad current over codes 0 to 127, against the untrimmed code | ≤ 5.00 % | 2.89 | 3.41 | 3.31 | 2.96 | 2.75 | met | laiquad_trim_array extracted, rest schematic |
| `ripple_duty` | Pair duty error that the skewed 2.7 GHz run of the ripple bench puts at the gates, least pair | ≥ 1.50 % | 1.77 | 1.66 | 1.67 | 0.335 | 0.198 | missed, open item | laiquad_trim_array extracted, rest schematic |
| `ripple_drift` | Drift of the differential gate bias over the ripple bench's record, worst pair and run | ≤ 0.100 mV | 0.0241 | 0.0742 | 0.263 | 0.0684 | 0.118 | missed, open item | laiquad_trim_array extracted, rest schematic |

### signoff/trim_array.toml

| Row | Description | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status | View |
|---|---|---|---|---|---|---|---|---|---|
| `array_trim_step` | Largest gate bias step between adjacent codes, any gate | ≤ 1.00 mV | 0.665 | 0.595 | 0.768 | 0.593 | 0.771 | met | laiquad_trim_array extracted |

### Open items other than rows

| Item | Reason |
|---|---|
| `model` | the rest of the Python model of errors and noise comes with the third release: mismatch from the four kit terms, supply coupling from a running transient, LO noise estimated from .noise, and IIP2 with tones at 1.01 and 1.0103 GHz and the LO at 1 GHz, which the stretch row iip2_gain prints; the generator law and the code search are built and held by model_agreement |
| `trim_in_operation` | the trim nulls each pair's offset with the LO at rest; with the LO running at 1 GHz the trimmed codes leave 1.05 to 6.27 mV on the worse pair over the eight tt samples (make running on commit b103b88, doc/running.md), and the trim on the offset in operation comes with the third release (design review R4) |
| `datasheet` | the datasheet with its plots comes with the third release |
| `fault_circuit_model` | no planted circuit fault that moves a figure of the model yet; it comes with the model |
| `fault_circuit` | no second planted circuit fault yet |

<!-- generated results: end -->

The specification bounds power at tt alone. With the symmetric CML drive and the LO at 2.7 GHz
(lo2g7, `signoff sim` with nominal devices on the tree of commit 64b4b06, transistors with the
trim array extracted) the driver draws:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Power, LO at 2.7 GHz | 6.58 mW | 5.33 mW | 5.05 mW | 8.53 mW | 7.85 mW |
| Power, LO at rest | 6.43 mW | 5.16 mW | 4.94 mW | 8.34 mW | 7.56 mW |

The power at rest comes from powerup runs (`signoff sim`, nominal devices, transistors with the
trim array extracted) on the tree of commit 4c130f9.
The generated tables above are from the first-release drive and have not been made again on
this drive.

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
