#!/usr/bin/env bash
# run from the project root as `bash bench/iip2.sh sample` or `bash bench/iip2.sh controlled`;
# a miss is written down like any other result
set -u

mode=${1:-}
case "$mode" in
    sample) config=bench/iip2.toml; out=build/iip2; doc=doc/iip2.md ;;
    controlled) config=bench/iip2_controlled.toml; out=build/iip2_controlled; doc=doc/iip2_controlled.md ;;
    *) echo "usage: bash bench/iip2.sh sample|controlled" >&2; exit 2 ;;
esac
jobs=${IIP2_JOBS:-2}
if [ -n "${IIP2_REUSE:-}" ] && [ -z "${IIP2_REUSE_RUN:-}" ]; then
    echo "IIP2_REUSE needs IIP2_REUSE_RUN, the run that made the records, for the written results" >&2
    exit 2
fi

rm -rf "$out"
mkdir -p "$out"
start=$(date +%s)
IIP2_JOBS=$jobs signoff sim "$config" iip2 -j 2 --out "$out/iip2" > "$out/iip2.log" 2>&1
echo "exit status $?" >> "$out/iip2.log"
echo "wall time $(( $(date +%s) - start )) s with IIP2_JOBS=$jobs" >> "$out/iip2.log"

{
    echo "# Two-tone IIP2 on transistors: $mode"
    echo
    cat <<'TEXT'
The mixer load's transconductor takes two tones at 1.01 and 1.0103 GHz, each from a differential
source of 50 ohm with -10 dBm available, while the whole driver runs the LO at 1 GHz. The load is
the variant bench/mixer_load_rf.spice, which adds only the rf input and probes, so a mismatch
draw is the one the trim bench sees. Each state runs twice, with both tones in one sign and then
in the other, 0.5 us to settle and then one whole period of the 300 kHz IM2. Half the sum of the
two IF outputs (out+ minus out-) holds the even-order products alone and half the difference the
odd ones, so the 10 MHz tone and IM3 cannot leak into the IM2 reading. Both are averaged over each
LO period before their spectra are read. IIP2 is the available power of each tone plus the ratio
of the 10 MHz tone to the 300 kHz IM2; the IM2 phasor (re, im) counts its phase from the tones'
start. The offsets in operation of each state come from the trim bench's running measurement,
and the model's figure comes from them, with its parameters taken from block runs of the same
corner.

TEXT
    if [ "$mode" = sample ]; then
        cat <<'TEXT'
Mismatch sample 1 (seed 1) runs whole: at code 54 on every gate (before), at the codes of its trim
on the offsets in operation (after), and at the codes of its trim on the IM2 (after_im2). The trim
on the IM2 aims both pairs' offsets in operation at the point where the model's IM2 of this sample
vanishes (im2_target), which the model takes from the offsets' IM2 and from the sample's own IF load
mismatch, read from its draw (load_mismatch). Its search starts from the same characterisation and
running state as the trim on the offsets.

TEXT
    else
        cat <<'TEXT'
Nominal devices run at code 54 on every gate (floor), and with g1 moved seven codes up and down
(step_up, step_down), which moves pair A's offset in operation by about 3 mV each way while pair B
stays at balance. The load case puts the draw of mismatch sample 1 (seed 1) on the mixer load's
transconductor, its bias, its folding sources and the IF loads and capacitors, and leaves the quad
and the driver nominal: the run reads the drawn terms from an operating point of sample 1 and sets
them with alter, and each two-tone run of that case reads them back and must find them equal. The
quad case does the same with sample 1's draw on the four switches alone, and runs at the codes of
its own trim on the offsets in operation.

TEXT
    fi
    echo "The results below were written by \`make iip2$( [ "$mode" = controlled ] && echo _controlled)\` on commit $(git rev-parse --short HEAD),"
    echo "which runs \`signoff sim $config iip2 -j 2\` with IIP2_JOBS=$jobs and keeps what it printed."
    if [ -n "${IIP2_REUSE:-}" ]; then
        echo "The two-tone records named in the lines reused_... below were not run again: each was copied"
        echo "from the run of $IIP2_REUSE_RUN, after this run checked that the deck there and every file it"
        echo "includes are the same as its own. Every other deck ran here."
    fi
    echo
    if [ -f "$out/iip2/spec/table.md" ]; then
        cat "$out/iip2/spec/table.md"
        echo
    fi
    echo '```'
    cat "$out/iip2.log"
    echo '```'
    echo
    echo "Every figure the run printed (its command.log):"
    echo
    echo '```'
    cat "$out/iip2/spec/iip2/tt/command.log" 2>/dev/null || echo "no command.log was written"
    echo '```'
} > "$out/iip2.md"
mv "$out/iip2.md" "$doc"
