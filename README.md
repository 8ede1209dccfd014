# Laiquad

Laiquad is the LO gate driver for the PMOS switching quad of a double-balanced
Gilbert-cell mixer on IHP SG13G2. It buffers a CML LO of 0.5 to 2.7 GHz in two CML stages,
drives it from one symmetric CML stage onto the four switch gates through coupling capacitors. Each gate
gets its own DC bias from a generator trimmed by a 7-bit code, so the offsets of both
switching pairs can be cancelled together, which sets the mixer's IIP2 (total Voff
cancellation, as in the doctoral thesis on multi-band multi-standard receiver front-ends
for fourth-generation mobile communications, Section 6.4.2). Every bias is referred to
VDD and filtered against it, because the driver shares its supply with baseband logic.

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

g1 and g4 follow LO+, g2 and g3 follow LO−. M1 and M3 drain to out+, M2 and M4 to out−.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, shared with baseband logic |
| lo_p, lo_n | input | CML LO, 0.3 V peak differential, 0.5 to 2.7 GHz, AC-coupled inside through 1 pF (the benches drive it from 50 ohm at a common mode of VDD − 0.15 V) |
| g1, g2, g3, g4 | output | switch gates, about 100 fF each, DC level vb_k with the LO riding on it |
| code1_0 … code4_6 | input | static CMOS trim words, bit 0 the LSB, a higher code raises gate k's bias |

The untrimmed code is 54 on every gate, the middle of the trim span.

## Files

| Path | Contents |
|---|---|
| spice/laiquad.spice | top level `laiquad` |
| spice/laiquad_bias.spice | constant-gm PMOS beta multiplier, start-up, filtered generator sinks with their gate-bias level shift, the vgs/R tail reference of the CML stages, the drive's input level vcm |
| spice/laiquad_lo_buffer.spice | two-stage CML buffer with rppd loads, its input AC-coupled and biased from vcm |
| spice/laiquad_gate_drive.spice | symmetric CML stage with AC-coupled inputs, coupling capacitors and gate feeds |
| spice/laiquad_trim_array.spice | four trimmable gate-bias generators |
| layout/trim_array.py | common-centroid layout of the four generators (gdstk with the kit's PCells), written to build/gds by `make layout` |
| bench/ | ngspice testbenches, the mixer load, the shared harness and the crossing runs |
| laiquad/ | sizing tables, measurements, the model of errors and noise with its code search and IIP2, the trim and model benches, the IIP2 run, plots, the datasheet tables, the finger merge of the extracted array |
| signoff/ | sign-off configurations of the driver and of the drawn array, the locked specification rows and the open items |
| doc/ | datasheet and its plots, design review table, design failures, crossing results, the offset in operation, the sample record and the IIP2 run |

## Results

The trim array is drawn (layout/trim_array.py) and every bench of signoff/laiquad.toml
simulates it extracted inside the otherwise schematic driver, from Magic's netlist with its
1,904 unit fingers merged into 177 devices (`make extracted`). signoff/trim_array.toml signs
off the array alone: zero DRC errors, an LVS match, the planted layout fault caught, and
array_trim_step 0.59 to 0.77 mV over the five corners (SIGNOFF PASS, `signoff run
signoff/trim_array.toml` in the CI run of commit 6fe627c). The array is 40,405 um2.

Each gate bias is taken below its generator diode through a level shift of rsil and rhigh
in series that carries the 48 uA sink current, so the quad's folding sources stay saturated
over the whole trim. The rhigh part falls further than rsil with bcs passives, which keeps the
trim range at ss with bcs passives at 85 C (doc/crossings.md).

The last stage is a symmetric CML stage. Its inputs are AC-coupled from the buffer and biased
from vcm, a level that the bias block holds against vss, so the stage switches on the zero
crossing of the differential LO. The buffer's own input is AC-coupled through 1 pF and biased
from vcm too, so every stage rests balanced with the LO held or absent. The rppd loads and the
tails share one vgs/R reference with a third of its current taken from a filtered supply share,
so R*I of every CML stage follows the loads' rppd. A 24 pF MOS capacitor holds the tails' bias
against vss at the ripple's frequencies. The buffer's outputs follow VDD in common mode, and the drive's
inputs are biased through 5.2 kOhm, so only about a fifth of that ripple reaches them at 10 MHz. The reference is a loop of its own with a
leak start-up, held by the row tail_reference_startup.

The figures below come from the clean-clone CI run of commit 97237e8 (`bash .ci/run` in
1735 s). Its spec check passed 20 of 20 rows. Its fault check stopped on a planted patch that no
longer applied, which was then remade. Its benches simulate transistors with the trim array
extracted and the rest of the driver schematic, with nominal devices unless samples are named.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Differential LO at the gates, 2.7 GHz | >= 0.4 V | 0.419 to 0.525 V | every corner, least at ss_hot |
| Stage R*I while running (printed) | none | 0.820 to 0.892 V | every corner |
| Pair duty error at 2.7 GHz over mismatch | <= 1.5 % | at most 0.613 % | 8 samples at every corner |
| Power, LO at 2.7 GHz | <= 7.2 mW | 6.57 mW | tt |
| Power, LO at 997 MHz | <= 7.2 mW | 6.68 mW | tt |
| Power, LO at rest | <= 7.2 mW | 6.43 mW | tt |
| Pair at the end of a 0.5 GHz half period | >= 0.25 V | 0.360 V | ff_hot, the least |
| Tail reference after power-up | >= 20 uA | 34.9 uA | ss_hot, the least |
| Residual offset in operation after trim | <= 1 mV | 0.0033 to 0.251 mV | 8 samples at every corner |
| Gate bias moved by 10 mV, 10 MHz VDD ripple, worst of the three runs | <= 0.1 mV | 0.0425 to 0.0869 mV | every corner, most at ss_cold |
| Duty error that the skewed run puts at the gates | >= 1.5 % | 1.86 to 3.67 % | every corner |
| Drift of a ripple record | <= 0.1 mV | 0.0107 to 0.0468 mV | every corner |

Supply rejection is met at the five sign-off corners in all three runs of the ripple bench: the LO at 1 GHz,
the LO at 2.7 GHz skewed 22 % of a period, and the LO at rest. It fails at ss with bcs passives
and 1.08 V, where code 0 leaves the generator sinks below saturation: 0.546 mV at 85 C and
0.493 mV at -20 C against 0.1 mV, with the records drifting 0.47 and 0.44 mV (doc/crossings.md,
`make crossings` on commit 3b77c1d, transistors with the array extracted). lo_swing misses 0.4 V
at the ff_hot_low crossing (0.356 V, the same run). Those misses,
the drive tail's saturation (design review S2), two measurement doubts (duty_error_record,
trim_settling), the trim on the IM2 that reaches 15.2 dB on transistors against the aim of
20 dB (`make iip2` on commit e2d6ae8, tt sample 1, the trim array extracted and the rest
schematic; iip2_trim_transistors) and the IM2 terms the model lacks (iip2_model_terms) stand in
signoff/pending with their figures. `make running` on commit 52409e2 (doc/running.md,
transistors with the array extracted) shows that at ss_cold the trim's four-period records
agree within 0.013 mV with a record five R_iso C_dec long. `make samples` on the same commit
(doc/samples.md) trims 100 tt samples to at most 0.229 mV of offset in operation.

The trim of a sample nulls each pair's offset in operation, with the LO running at 1 GHz,
because that is the offset that sets the mixer's IIP2. It characterises the four generators
with the LO at rest (code 0, every single bit and six mixed codes), settles the running state
at code 54 in four short runs that each start from the state the one before ended in, and
measures both pairs' LO-period-averaged drain currents and their 2 x 2 sensitivity to one code
step. The model then searches the four codes that null both pairs together, keeping each
pair's common mode within 2 mV of code 54, and the codes are applied on transistors, measured
and searched again, at most three times. The static offsets are printed beside the running
ones. Every ngspice run of a sample reads back the mismatch draw of the switching quad, and
the trim fails unless it agrees between runs (doc/running.md).

The model (laiquad/model.py) holds the generator law with its designed binary units, each
pair's offset sigma from the kit's four mismatch terms, the supply coupling against ripple
frequency from a transient with the LO running, the gate-bias noise from .noise (and an
estimate of the drive's noise, as ngspice has no periodic noise analysis), and the IIP2 of the
mixer with tones at 1.01 and 1.0103 GHz and the LO at 1 GHz: the IM2 that each pair's offset in
operation leaves, with the pairs' common sources following the offsets, and the IM2 of the IF
loads' mismatch. The model bench takes mismatch sample 1 at its corner, reads the sample's own
draw on the IF loads, trims it twice on transistors (on the offsets in operation, and on the IM2,
where the search aims the offsets at the point at which the model's IM2 of that sample vanishes),
and prints IIP2 untrimmed and after each trim. iip2_gain is the gain of the trim on the IM2.

Two circuit slips are planted by signoff's faults check on copies of the project: bits 2 and 3
of every generator built from each other's unit count (drawn to match, so LVS passes), which
model_agreement catches, and both drive inputs coupled from the same buffer output, which
lo_swing catches. A layout slip in the array is caught by LVS (signoff/trim_array.toml).

## Use

The trim of one mismatch sample at the typical corner, on transistors:

    make trim

The trim's short running records against one of five R_iso C_dec at ss_cold (samples 1 and
2), written to doc/running.md (too long for CI):

    make running

The trim over 100 fixed-seed samples at tt, written to doc/samples.md, the plots in doc/, and
the datasheet's result tables from a signoff run folder:

    make samples
    make plots
    make datasheet RUN=build/signoff COMMIT=hash

Two-tone IIP2 of one mismatch sample on transistors untrimmed and after both trims, beside the
model, written to doc/iip2.md, and the controlled two-tone runs that hold the model's mechanisms
one at a time (nominal devices, a known code step on pair A, the sample's mismatch on the load
alone and on the quad alone), written to doc/iip2_controlled.md (an hour or more each, with
IIP2_JOBS=6 and IIP2_JOBS=8 ngspice runs side by side):

    make iip2
    make iip2_controlled

The shortest bench of each block and the ripple bench at the crossings of the locked corners, written to
doc/crossings.md:

    make crossings

The measurement and model tests:

    make test

The whole check that CI runs (tables, tests, then the sign-off of every configuration, then the open items):

    bash .ci/run

The sizing tables (gm/ID, ID/W, fT and gds of sg13_lv_nmos and sg13_lv_pmos, and an
inverter's delay against its load) are written to build/tables/ by `make tables`.

## Tools

The project needs ngspice (45, with OSDI), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with numpy, pytest, gdstk and matplotlib (installed into build/venv by `.ci/run` and the Makefile), and
`signoff`, the sign-off tool that holds every figure to the specification. Only a last
line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending with its reason, and CI prints that list.
