#!/bin/sh
# Self-checking bench and reset test of the control logic in Icarus
set -eu
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# The bench runs the d_cosim wrapper beside the controller and compares their outputs.
iverilog -g2012 -o "$out/autsac_ctrl_tb.vvp" \
    rtl/autsac_ctrl.sv benches/logic/autsac_ctrl_cosim.sv benches/logic/autsac_ctrl_tb.sv
vvp -n "$out/autsac_ctrl_tb.vvp"

iverilog -g2012 -o "$out/autsac_ctrl_reset_tb.vvp" rtl/autsac_ctrl.sv benches/logic/autsac_ctrl_reset_tb.sv
vvp -n "$out/autsac_ctrl_reset_tb.vvp"
