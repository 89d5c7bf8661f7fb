#!/usr/bin/env bash
# Controller tests in Icarus
set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${CTRL_RTL:-$root/rtl/melora_ctrl.sv}
out=$root/build/ctrl
mkdir -p "$out"
status=0

for bench in ctrl_tb ctrl_reset_tb; do
    echo "== $bench"

    # compile
    if ! iverilog -g2012 -Wall -I "$root/tests/ctrl" -o "$out/$bench.vvp" "$rtl" "$root/tests/ctrl/$bench.sv"; then
        echo "$bench: compile failed"
        status=1
        continue
    fi

    # Require a zero exit and a clean summary line, so that a bench that
    # stops early cannot pass.
    if ! vvp -N "$out/$bench.vvp" | tee "$out/$bench.log"; then
        echo "$bench: simulation exited with an error"
        status=1
    elif ! tail -n 1 "$out/$bench.log" | grep -Eq '^[1-9][0-9]* passed, 0 failed$'; then
        echo "$bench: no clean summary line"
        status=1
    fi
done

if [ "$status" -eq 0 ]; then
    echo "controller tests passed"
else
    echo "controller tests failed"
fi
exit "$status"
