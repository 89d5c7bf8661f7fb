#!/bin/sh
# Controller reset test for sign-off
set -eu

# compile into the run folder
out=${SIGNOFF_DIR:-build/ctrl}
rtl=${CTRL_RTL:-rtl/melora_ctrl.sv}
mkdir -p "$out"
echo "compiling the reset test"
iverilog -g2012 -I tests/ctrl -o "$out/ctrl_reset_tb.vvp" "$rtl" tests/ctrl/ctrl_reset_tb.sv

# run it; the bench prints reset_unknowns
echo "running the reset test"
vvp -N "$out/ctrl_reset_tb.vvp"
