#!/bin/bash
set -euo pipefail

root=$PWD
work=$root/build/flow
figures=$work/figures.txt
orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2)

# OpenRCX leaves a scratch file in the working directory, so the flow runs inside build/flow and never in $FLOW_HOME.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# FLOW
TIMEFORMAT='flow time: %R s elapsed, %U s user, %S s system'
time {
    if ! "${orfs[@]}" all > flow.log 2>&1; then
        tail -n 40 flow.log >&2
        echo "the flow failed, see build/flow/flow.log" >&2
        exit 1
    fi
}

# REPORTS
# make run pipes OpenROAD through tee, which hides its exit code, so only a complete figures file is trusted.
FIGURES_FILE=$figures "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" \
    RUN_LOG_NAME_STEM=7_final_timing > report.log 2>&1 || true

# FIGURES
status=0
for name in violations slack_slow_ns slack_fast_ns; do
    if ! grep -q -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$figures" 2>/dev/null; then
        echo "the final report gave no $name, see build/flow/report.log" >&2
        status=1
    fi
done
if [ $status -ne 0 ]; then
    tail -n 20 report.log >&2
    exit 1
fi
cat "$figures"
