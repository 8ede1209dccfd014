# Laiquad

Laiquad is the LO gate driver for the PMOS switching quad of a double-balanced
Gilbert-cell mixer on IHP SG13G2. It buffers a CML LO of 0.5 to 2.7 GHz, squares it in
one inverter chain per LO phase and AC-couples it onto the four switch gates. Each gate
gets its own DC bias from a generator trimmed by a 7-bit code, so the offsets of both
switching pairs can be cancelled together, which sets the mixer's IIP2 (total Voff
cancellation, as in the doctoral thesis on multi-band multi-standard receiver front-ends
for fourth-generation mobile communications, Section 6.4.2). Every bias is referred to
VDD and filtered against it, because the driver shares its supply with baseband logic.

```
 lo_p ─►┌────────────┐ outp ┌──────────────────────────────┐ g1 ─► M1 ┐ pair A
 lo_n ─►│ lo_buffer  │─────►│ gate_drive                   │ g2 ─► M2 ┘
        │ CML, rppd  │ outn │ C_in, replica-biased chain   │ g3 ─► M3 ┐ pair B
        └─────▲──────┘─────►│ per phase, C_c per gate,     │ g4 ─► M4 ┘
              │ nbias       │ R_iso, C_dec, R_feed         │
        ┌─────┴──────┐      └───▲──────▲──────▲──────▲─────┘
        │ bias       │          vb1    vb2    vb3    vb4
        │ PMOS β-mult├─isink─►┌──────────────────────────┐
        │ + start-up │        │ trim_array (4 generators)│◄─ code1..code4, 7 bits each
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
| spice/laiquad_bias.spice | constant-gm PMOS beta multiplier, start-up, filtered generator sinks with their gate-bias level shift, CML tail reference |
| spice/laiquad_lo_buffer.spice | CML buffer with rppd loads |
| spice/laiquad_gate_drive.spice | self-biased inverter chains, coupling capacitors and gate feeds |
| spice/laiquad_trim_array.spice | four trimmable gate-bias generators |
| layout/trim_array.py | common-centroid layout of the four generators (gdstk with the kit's PCells), written to build/gds by `make layout` |
| bench/ | ngspice testbenches, the mixer load, the shared harness and the crossing runs |
| laiquad/ | sizing tables, measurements, generator model and code search, the trim bench, the finger merge of the extracted array |
| signoff/ | sign-off configurations of the driver and of the drawn array, the locked specification rows and the open items |
| doc/ | design review table, design failures, crossing results and the array layout picture |

## Results

The figures below come from one whole run of `bash .ci/run` on commit 12066a2, in a fresh
clone (`signoff run signoff/laiquad.toml`, 2026-12-22). Every figure is from transistors on
the schematic. No block is drawn yet, so no figure is from an extracted layout, and the rows
that name the extracted array are held on the schematic until then. Mismatch rows use
eight fixed-seed samples.

| Row | Limit | Worst | Where | Range over corners or samples |
|---|---|---|---|---|
| Residual Voff after trim, worst pair, typical | ≤ 1 mV | 0.050 mV | tt sample 3 | 0.006 to 0.050 mV |
| Residual Voff after trim, every sample and corner | ≤ 1 mV | 0.132 mV | ss_hot sample 2 | 0.004 to 0.132 mV |
| Voff before trim, worst pair (reported) | none | 12.3 mV | ff_hot | 0.02 to 12.3 mV |
| Trim range each way from code 54, least gate | ≥ 20 mV | 24.3 mV | ss_cold | 24.3 to 38.6 mV |
| Largest trim step | ≤ 1.0 mV | 0.82 mV | ff_hot | 0.52 to 0.82 mV |
| Smallest trim step (monotonic) | ≥ 0 | 0.29 mV | ss_cold | 0.29 to 0.45 mV |
| Differential LO at the gates, 2.7 GHz | ≥ 0.4 V | 0.73 V | ss_cold | 0.73 to 0.90 V |
| Gate bias moved by 10 mV, 10 MHz VDD ripple | ≤ 0.1 mV | 2.58 mV | ss_cold | 0.031 to 2.58 mV, missed at ss_cold and ss_hot |
| Power, LO at 2.7 GHz, typical | ≤ 7.2 mW | 5.48 mW | tt | |
| Power, LO at 997 MHz, typical | ≤ 7.2 mW | 3.82 mW | tt | |
| Power, LO at rest, typical | ≤ 7.2 mW | 4.32 mW | tt | |
| Bias settling after VDD reaches 1.08 V | ≤ 2 µs | 0.97 µs | ss_cold | 0.53 to 0.97 µs |
| Bias core current after power-up | ≥ 1 µA | 13.8 µA | ss_hot | 13.8 to 31.0 µA |
| Generator model against transistors, 128 codes | ≤ 0.2 mV | 0.0026 mV | ff_cold | 0.0010 to 0.0026 mV |
| Pair duty error at 2.7 GHz over mismatch, typical | ≤ 1.5 % | 0.39 % | tt sample 6 | 0.03 to 0.39 % |
| IIP2 after trim over untrimmed (stretch, model) | ≥ 20 dB | not built | | |

The ripple row is missed at the slow corners, where the chains turn VDD ripple into a change
of drive duty (design review case 12), and stands in signoff/pending with its figures. The
duty error row is the project's own and holds the skewed-LO case of the ripple bench.

The same run also printed these figures, which no row bounds. With the LO at 997 MHz at tt,
the swing is 0.93 V at 997 MHz and 1.07 V at 0.5 GHz, and the gate bias moves by at most
0.049 mV (997 MHz) and 0.064 mV (0.5 GHz) against the LO at rest. After trim, each pair's
offset with the LO running at 1 GHz, taken as its period-averaged differential drain current
over its sensitivity to one code step, reads 1.1 to 5.9 mV at tt and up to 7.8 mV at ff_hot.
It has opposite signs in the two pairs, because the timing errors are common to an LO phase
and cancel at the double-balanced output. The rest power at ff_hot is above 7.2 mW (9.3 mW in an
operating-point simulation at ff_hot made while the changed drive was reviewed), where no row
bounds it.

The trim of a sample characterises the four generators (code 0, every single bit and six
mixed codes), measures both pairs' balance points and their cross-sensitivity at code 54,
fits the generator law, searches the four codes that balance both pairs together, applies
them on transistors and searches again from the measured currents, at most twice. Every
ngspice run of a sample reads back the mismatch draw of the switching quad and the operating
point at code 54, and the trim fails unless they agree between runs.

## Use

The trim of one mismatch sample at the typical corner, on transistors:

    make trim

The measurement and model tests:

    make test

The whole check that CI runs (tables, tests, then the sign-off of every configuration, then the open items):

    bash .ci/run

The run quoted above took 1785 s on 8 cores, most of it in the ripple bench at ff_cold.

The sizing tables (gm/ID, ID/W, fT and gds of sg13_lv_nmos and sg13_lv_pmos, and an
inverter's delay against its load) are written to build/tables/ by `make tables`.

## Tools

The project needs ngspice (45, with OSDI), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with numpy and pytest (installed into build/venv by `.ci/run` and the Makefile), and
`signoff`, the sign-off tool that holds every figure to the specification. Only a last
line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending with its reason, and CI prints that list.
