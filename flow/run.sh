#!/bin/sh
# The control logic through the stock OpenROAD flow on sky130hd, then its timing at the slow and fast
# Liberty corners and its routing and antenna violations. Prints setup_slack_ns, hold_slack_ns and
# violations; exits non-zero if the flow or a report fails.
set -eu
root=$(pwd)
out=$(cd "${SIGNOFF_DIR:-build/flow}" 2>/dev/null && pwd || { mkdir -p build/flow && cd build/flow && pwd; })
work="$out/orfs"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rm -rf "$work"

# One thread, as it shares the machine with the simulations
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" AUTSAC_ROOT="$root" \
        NUM_CORES=1 > "$out/flow.log" 2>&1; then
    tail -30 "$out/flow.log" >&2
    echo "the OpenROAD flow failed" >&2
    exit 1
fi

results="$work/results/sky130hd/autsac_ctrl/base"
RESULTS="$results" SLOW_LIB="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
    FAST_LIB="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
    openroad -exit -no_init "$root/flow/report.tcl" > "$out/report.log" 2>&1 || {
    tail -30 "$out/report.log" >&2; echo "the timing report failed" >&2; exit 1; }
grep -E '^corner ' "$out/report.log"
python3 "$root/flow/figures.py" "$out/report.log" "$work/logs/sky130hd/autsac_ctrl/base/5_2_route.json"
