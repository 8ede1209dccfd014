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
 lo_p ─►┌────────────┐ outp ┌──────────────────────────────┐ g1 ─► M1 ┐ pair A
 lo_n ─►│ lo_buffer  │─────►│ gate_drive                   │ g2 ─► M2 ┘
        │ CML, rppd  │ outn │ C_in, CML pair at vcm, rppd  │ g3 ─► M3 ┐ pair B
        └─────▲──────┘─────►│ loads, C_c per gate,         │ g4 ─► M4 ┘
              │ nbias       │ R_iso, C_dec, R_feed         │◄─ nbias, vcm
        ┌─────┴──────┐      └───▲──────▲──────▲──────▲─────┘
        │ bias       │          vb1    vb2    vb3    vb4
        │ β-mult,    ├─isink─►┌──────────────────────────┐
        │ vgs/R, vcm │        │ trim_array (4 generators)│◄─ code1..code4, 7 bits each
        └────────────┘        └──────────────────────────┘
```

g1 and g4 follow LO+, g2 and g3 follow LO−. M1 and M3 drain to out+, M2 and M4 to out−.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, shared with baseband logic |
| lo_p, lo_n | input | CML LO, 0.3 V peak differential, common mode VDD − 0.15 V, 0.5 to 2.7 GHz |
| g1, g2, g3, g4 | output | switch gates, about 100 fF each, DC level vb_k with the LO riding on it |
| code1_0 … code4_6 | input | static CMOS trim words, bit 0 the LSB, a higher code raises gate k's bias |

The untrimmed code is 54 on every gate, the middle of the trim span.

## Files

| Path | Contents |
|---|---|
| spice/laiquad.spice | top level `laiquad` |
| spice/laiquad_bias.spice | constant-gm PMOS beta multiplier, start-up, filtered generator sinks with their gate-bias level shift, the vgs/R tail reference of the CML stages, the drive's input level vcm |
| spice/laiquad_lo_buffer.spice | CML buffer with rppd loads |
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

The rows of the trim and model benches below come from the whole `signoff run
signoff/laiquad.toml` of `bash .ci/run` in a fresh clone of commit 4087070, read from its run
folders before that run had ended. The other rows come from the whole run of commit 6fe627c
(SIGNOFF OPEN, CI wall time 1096 s on 8 cores), whose circuits are the same. The trim array
is extracted and the rest of the driver is schematic. Mismatch rows use eight fixed-seed
samples.

| Row | Limit | Worst | Where | Over corners or samples |
|---|---|---|---|---|
| Residual Voff after trim, typical, in operation | <= 1 mV | 0.155 mV | tt | 0.014 to 0.155 mV |
| Residual Voff after trim, every sample and corner, in operation | <= 1 mV | 0.278 mV | ff_hot | 0.005 to 0.278 mV |
| Voff before trim, in operation (reported) | none | 17.0 mV | ff_cold | 1.6 to 17.0 mV |
| Trim range each way from code 54, least gate | >= 20 mV | 21.9 mV | ss_cold | 21.9 to 38.1 mV |
| Largest trim step | <= 1.0 mV | 0.81 mV | ff_hot | 0.46 to 0.81 mV |
| Smallest trim step (monotonic) | >= 0 | 0.26 mV | ss_cold | 0.26 to 0.45 mV |
| Folding-source headroom over the codes (own row) | >= 50 mV | 58.2 mV | ss_hot | 58.2 to 231 mV |
| Quad current change over the codes (own row) | <= 5 % | 3.4 % | ss_cold | 2.8 to 3.4 % |
| Differential LO at the gates, 2.7 GHz | >= 0.4 V | 0.73 V | ss_cold | 0.73 to 0.89 V |
| Pair duty error at 2.7 GHz over mismatch (own row) | <= 1.5 % | 1.22 % | ss_cold sample 8 | 0.03 to 1.22 % |
| Gate bias moved by 10 mV, 10 MHz VDD ripple | <= 0.1 mV | 5.67 mV | ss_cold | 0.203 to 5.67 mV, missed at every corner |
| Duty error the skewed ripple run reaches (own row) | >= 1.5 % | 0.20 % | ff_hot | missed at ff_cold and ff_hot |
| Drift of the ripple record (own row) | <= 0.1 mV | 0.26 mV | ss_hot | missed at ss_hot and ff_hot |
| Power, LO at 2.7 GHz, typical | <= 7.2 mW | 5.54 mW | tt | |
| Power, LO at 997 MHz, typical | <= 7.2 mW | 3.88 mW | tt | |
| Power, LO at rest, typical | <= 7.2 mW | 4.37 mW | tt | |
| Bias settling after VDD reaches 1.08 V | <= 2 us | 1.08 us | ss_cold | 0.65 to 1.08 us |
| Bias core current after power-up | >= 1 uA | 13.8 uA | ss_hot | 13.8 to 31.0 uA |
| Generator model (designed binary units) against transistors, 128 codes | <= 0.2 mV | 0.020 mV | ss_hot | 0.0003 to 0.020 mV |
| IIP2 after trim over untrimmed (stretch, model) | >= 20 dB | 27.8 dB | ss_hot | 27.8 to 58.5 dB |

Supply rejection is not met, and it stands in signoff/pending as out of reach after three
attempts. With the ripple bench's 2.7 GHz skew searched until the gates carry 1.5 % or more
of pair duty error, the first-release drive moves a pair's bias 0.30 mV at tt and 5.67 mV at
ss_cold for 10 mV of ripple, and 0.013 to 0.045 mV with the LO at 1 GHz. Drives that switch
on the zero crossing of the differential LO met the row at tt and the ff corners in scratch
runs, but at ss and 1.08 V their inverters turn supply ripple into duty again (design
failures, "Differential converters that the slow corners could not carry"). The other open
items stand in signoff/pending with their figures. doc/crossings.md holds the crossing runs
(every row met) and doc/running.md the offset in operation on the trimmed codes.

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
switching-pair mechanisms with tones at 1.01 and 1.0103 GHz and the LO at 1 GHz. The model
bench imposes its own one-sigma offset on one switch of each pair, of the same sign at the IF
output, runs the trim on the offset in operation, and prints IIP2 before and after.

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

Two-tone IIP2 of one mismatch sample on transistors before and after trim, beside the model,
written to doc/iip2.md (hours):

    make iip2

The shortest bench of each block at the crossings of the locked corners, written to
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
