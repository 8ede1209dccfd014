#!/usr/bin/env bash
# run from the project root; a miss is written down like any other result
set -u

config=bench/running.toml
out=build/running
doc=doc/running.md

rm -rf "$out"
mkdir -p "$out"
signoff sim "$config" trim_running -j 4 --out "$out/trim_running" > "$out/trim_running.log" 2>&1
echo "exit status $?" >> "$out/trim_running.log"

{
    cat <<'TEXT'
# Offset in operation

The trim nulls each pair's offset with the LO at rest. This run applies the trimmed codes of
each of the eight typical mismatch samples, starts the LO at 1 GHz and reads each pair's
LO-period-averaged differential drain current at those codes and at one code step of each
pair. voff_running is the worse pair's offset, the current divided by its sensitivity to a
code step. The trim on the offset in operation comes with the third release. CI does not run
this bench, because three LO transients a sample take most of the trim bench's time.

TEXT
    echo "The results below were written by \`make running\` on commit $(git rev-parse --short HEAD),"
    echo "which runs \`signoff sim $config trim_running -j 4\` and keeps what it printed."
    echo
    if [ -f "$out/trim_running/spec/table.md" ]; then
        cat "$out/trim_running/spec/table.md"
        echo
    fi
    echo '```'
    cat "$out/trim_running.log"
    echo '```'
} > "$out/running.md"
mv "$out/running.md" "$doc"
