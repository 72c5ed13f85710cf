#!/bin/bash
set -euo pipefail

rtl=${1:-rtl/wake_sequencer.sv}
bench=tests/sequencer/wake_sequencer_tb.sv
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# COMPILE
iverilog -g2012 -Wall -o "$work/bench.vvp" "$rtl" "$bench"

# RUN
vvp -n "$work/bench.vvp" > "$work/bench.log"
grep -v -E '^(failures|unknown_outputs) = ' "$work/bench.log" || true

# FIGURES
# A bench that stopped before its end prints neither line, and that must fail.
status=0
for name in failures unknown_outputs; do
    if ! grep -E "^$name = [0-9]+$" "$work/bench.log"; then
        echo "sequencer bench printed no $name" >&2
        status=1
    fi
done
exit $status
