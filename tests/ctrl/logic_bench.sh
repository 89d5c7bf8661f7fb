#!/bin/sh
# Controller logic bench for sign-off
set -eu

out=${SIGNOFF_DIR:-build/ctrl}
rtl=${CTRL_RTL:-rtl/melora_ctrl.sv}
params=tests/cases/logic/melora_model_tt.params
mkdir -p "$out"

# run the reset test, which prints reset_unknowns
if ! sh tests/ctrl/reset_bench.sh; then
    echo "reset test failed"
    exit 1
fi

# compile the controller with the mixer model
echo "compiling the controller and model bench with $rtl"
iverilog -g2012 -I tests/ctrl -I tests/cases/logic -o "$out/ctrl_model_tb.vvp" \
    "$rtl" model/melora_model.sv tests/ctrl/ctrl_model_tb.sv

# Run it through tee for the progress lines. POSIX sh has no pipefail, so
# the exit status of vvp goes through a file.
echo "running the controller and model bench"
rm -f "$out/ctrl_model_tb.status"
{
    status=0
    vvp -N "$out/ctrl_model_tb.vvp" "+melora_params=$params" || status=$?
    echo "$status" > "$out/ctrl_model_tb.status"
} | tee "$out/ctrl_model_tb.log"
status=$(cat "$out/ctrl_model_tb.status")
if [ "$status" -ne 0 ]; then
    echo "controller and model bench: vvp exited with status $status"
    exit 1
fi

# require each figure line once, so that a bench that stops early fails
for figure in checks failures; do
    if [ "$(grep -Ec "^$figure = [0-9]+\$" "$out/ctrl_model_tb.log")" -ne 1 ]; then
        echo "controller and model bench: no single $figure line"
        exit 1
    fi
done
echo "controller and model bench finished"
