#!/usr/bin/env bash
# run from the project root; a miss is written down like any other result
set -u

config=bench/crossings.toml
benches="powerup trimsweep lo2g7 ripple"
out=build/crossings
doc=doc/crossings.md

rm -rf "$out"
mkdir -p "$out"
for bench in $benches; do
    signoff sim "$config" "$bench" -j 4 --out "$out/$bench" > "$out/$bench.log" 2>&1
    echo "exit status $?" >> "$out/$bench.log"
done

{
    cat <<'TEXT'
# Crossings

The shortest bench of each block runs once at the crossings of process, passives, supply and
temperature that the locked corners leave out: powerup for the bias, trimsweep for the trim
array and lo2g7 for the LO buffer and gate drive. The ripple bench runs there as well, because
supply rejection rests on the generator sinks, whose headroom the passives move. Each is held
to the same rows and limits as in the sign-off configuration. Every figure is from transistors
with the trim array extracted and the rest of the driver schematic, as in sign-off, with the
nominal models and no mismatch samples, so duty_error here is the nominal pair duty error that
sign-off reads over eight samples. CI does not run these benches.

| Corner | Process | Passives | VDD | Temperature |
|---|---|---|---|---|
| ss_hot_bcs | ss | bcs | 1.08 V | 85 C |
| ss_cold_bcs | ss | bcs | 1.08 V | -20 C |
| ff_cold_wcs | ff | wcs | 1.32 V | -20 C |
| ff_hot_low | ff | bcs | 1.08 V | 85 C |

TEXT
    echo "The results below were written by \`make crossings\` on commit $(git rev-parse --short HEAD),"
    echo "which runs \`signoff sim $config BENCH -j 4\` for each bench and keeps what it printed."
    for bench in $benches; do
        echo
        echo "## $bench"
        echo
        if [ -f "$out/$bench/spec/table.md" ]; then
            cat "$out/$bench/spec/table.md"
            echo
        fi
        echo '```'
        cat "$out/$bench.log"
        echo '```'
    done
} > "$out/crossings.md"
mv "$out/crossings.md" "$doc"
