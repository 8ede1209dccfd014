#!/usr/bin/env bash
# run from the project root; a miss is written down like any other result
set -u

config=bench/running.toml
out=build/running
doc=doc/running.md

rm -rf "$out"
mkdir -p "$out"
signoff sim "$config" trim_long -j 2 --out "$out/trim_long" > "$out/trim_long.log" 2>&1
echo "exit status $?" >> "$out/trim_long.log"

{
    cat <<'TEXT'
# Offset in operation

The offset that sets the mixer's IIP2 is each switching pair's offset with the LO running. It
adds the dynamic mismatch of each gate's feed, coupling capacitor and switch to the static
offset, and a trim that nulls the static offset leaves 1 to 6 mV of it per pair at tt. The trim
bench (`trim` in signoff/laiquad.toml, laiquad/trim.py) therefore nulls the offset in operation
with the LO at 1 GHz, and prints the static offsets beside it. Other code calls the same
procedure as `trim_sample(env, prelude)`, whose prelude lines open every ngspice run's control
block (an offset imposed on the quad, for example).

## Trim of one sample

Every ngspice run of a sample includes the same netlist, reads back the mismatch draw of the
switching quad and the operating point at code 54, and the trim fails unless they agree between
runs (draw_runs counts them).

1. The generators are characterised with the LO at rest: code 0, every single bit and six mixed
   codes on all four gates for the generator law, and both pairs' static balance at code 54.
2. The running state at code 54 is settled (see below).
3. From that state, three runs with the harness's LO source running (0.3 V peak differential
   through 50 Ω) measure each pair's LO-period-averaged differential drain current at code 54,
   with gate 1 one code up and with gate 3 one code up. The changes over the static change of each
   pair's gate difference give the 2 × 2 sensitivity with the cross-sensitivity of the pairs.
4. The offset in operation is the averaged current over that sensitivity, as a gate voltage. The
   model searches the four codes that null both pairs together, by least squares through the
   sensitivity on the generator law's predicted gate biases (search_codes_near). Each pair's common
   mode is held within 2 mV of its value at code 54, because the offset in operation also moves
   with it and the sensitivity was measured there.
5. The codes are applied and measured from the same state, and the search is repeated from the
   measured currents with the same sensitivity, at most three applications in all. It stops when a
   search returns codes already measured. The measured codes nearest balance are the result.

## Figures

| Figure | Meaning |
|---|---|
| residual_mv | worse pair's offset in operation on the trimmed codes |
| residual_a_mv, residual_b_mv | each pair's offset in operation on the trimmed codes, signed |
| voff_before_mv, voff_before_a_mv, voff_before_b_mv | the same at code 54 |
| residual_static_mv, voff_before_static_mv (and _a, _b) | the static offsets, LO at rest, on the trimmed codes and at code 54 |
| code1 … code4 | trimmed codes |
| sensitivity_aa_ma_per_v … sensitivity_bb_ma_per_v | running sensitivity, row the pair's current, column the pair moved |
| record_drift_mv | largest change of a pair's offset from the first to the last period of a record |
| model_gate_error_mv | largest gate bias error of the generator law on the trimmed codes |
| draw_runs | ngspice runs that saw the same mismatch draw |
| residual_long_mv (and _a, _b) | with `--long` only: the trimmed codes recorded at the end of 455 LO periods |

## Running state

Every record starts from a running state at an LO period boundary, where the LO source restarts
in phase. The state holds every node that stores charge in the LO path and behind the feeds: the
LO inputs, the buffer with its input gates, the drive with its inputs and tail filter, the gates,
the feeds, the load's nodes, the generator diodes and their level shifts, the CML tail reference,
vcm and the sink filter. It is passed to the next run as `.ic` lines.
A node left out is taken from the dc solution with the others held, which is wrong wherever
current flows at the boundary, as the switches' sources and drains and the load's mirror gates
showed. The beta multiplier's own nodes are left out, because the operating point stalls with
them held, and the decks allow 400 iterations a gmin or source step (see the design failures).

| Slow node | Time constant at tt | Set to |
|---|---|---|
| buffer gates gp, gn (5 kΩ with 1 pF) and drive inputs inp, inn (5.2 kΩ R_b with 300 fF) | 5 ns and 2 ns | their mean over the last period on the static vcm, because no mean current flows through their bias resistors |
| vcm, the drive's tail gate ntf and nbias | 65 ns, several hundred ns with the tail's gate capacitance, 40 ns on its 24 pF | their mean over the last period on their static levels |
| generator diodes vd_k and level shifts vm_k, vb_k | 30 ns and more | their static levels |
| feeds f_k (R_iso C_dec, 60 ns, 91 ns at ss_cold with wcs parts) | about 94 ns with the bias node's own resistance | moved with their gates, so that the mean over the last period sits on the static vb_k, because no mean current flows through R_iso in the steady state |

The state is settled in four runs at code 54 of 4, 12, 12 and 8 LO periods. The first starts from
the dc state, and each later one from the state the one before ended in, moved as in the table. Every later run at other codes starts from the
settled state with the diode nodes, level shifts, feeds and gates moved by their static change
between the codes. Each record is 3 LO periods of lead and 4 periods averaged, so a sample runs
57 to 71 LO periods in all.

The rectification of the LO ripple at the bias nodes moves vb_k by about 0.1 mV in the steady
state, nearly alike on all four gates, and the settled state leaves it out. The long record below
holds that part.

## Step limit

The transients run with a step limit of 5 ps. At tt sample 1 the offsets in operation at code 54
moved by 0.02 and 0.03 mV from 5 to 2.5 ps, and by 0.08 and 0.09 mV from 5 to 10 ps, which saved
a tenth of the time. Over a 300 ns record from the dc state the LO-period averages scattered
from period to period by 0.03 µA rms at 20 ps, and by less than 0.0001 µA at 5 ps.

## Long record

One record is checked against a record five R_iso C_dec long at ss_cold, where the feeds are
slowest. `make running` runs `signoff sim bench/running.toml trim_long -j 2` on two mismatch
samples: the trim as in CI, then its trimmed codes once more from the same settled state for 455 LO
periods, of which the last 4 are averaged (residual_long_mv). CI does not run it.

TEXT
    echo "The results below were written by \`make running\` on commit $(git rev-parse --short HEAD)."
    echo
    if [ -f "$out/trim_long/spec/table.md" ]; then
        cat "$out/trim_long/spec/table.md"
        echo
    fi
    echo '```'
    cat "$out/trim_long.log"
    echo '```'
} > "$out/running.md"
mv "$out/running.md" "$doc"
