#!/bin/sh
# The control logic through the stock OpenROAD flow on sky130hd, then its timing at the slow and fast
# Liberty corners and its routing and antenna violations. Prints setup_slack_ns, hold_slack_ns and
# violations; exits non-zero if the flow or a report fails.
set -eu
root=$(pwd)
out="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
work="$out/orfs"
rm -rf "$work"

# One thread, as it shares the machine with the simulations
orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" AUTSAC_ROOT="$root" \
        NUM_CORES=1 "$@"
}

# The Liberty files of the two corners, as flow/config.mk gives them to the flow
liberty() { orfs -s "print-$1" | sed -n "s/^$1: //p"; }
slow=$(liberty SLOW_LIB_FILES)
fast=$(liberty FAST_LIB_FILES)
if [ -z "$slow" ] || [ -z "$fast" ]; then
    echo "flow/config.mk names no Liberty file for the slow or the fast corner" >&2
    exit 1
fi

if ! orfs > "$out/flow.log" 2>&1; then
    tail -30 "$out/flow.log" >&2
    echo "the OpenROAD flow failed" >&2
    exit 1
fi

results="$work/results/sky130hd/autsac_ctrl/base"
RESULTS="$results" SLOW_LIB="$slow" FAST_LIB="$fast" \
    openroad -exit -no_init "$root/flow/report.tcl" > "$out/report.log" 2>&1 || {
    tail -30 "$out/report.log" >&2; echo "the timing report failed" >&2; exit 1; }
grep -E '^corner ' "$out/report.log"
python3 "$root/flow/figures.py" "$out/report.log" "$work/logs/sky130hd/autsac_ctrl/base/5_2_route.json"
