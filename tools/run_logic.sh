#!/usr/bin/env bash
# Test controller logic bench
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# Compile the controller and its testbench
echo "compiling rtl/tm_testctl.sv and rtl/tb_tm_testctl.sv"
if ! iverilog -g2012 -o "$work/tb_tm_testctl.vvp" \
        "$root/rtl/tm_testctl.sv" "$root/rtl/tb_tm_testctl.sv"; then
    echo "error: iverilog failed" >&2
    exit 1
fi

# Run the simulation
echo "running vvp"
vvp -n "$work/tb_tm_testctl.vvp" > "$work/tb_tm_testctl.log" 2>&1
status=$?
grep -v -E '^(failures|unknown_outputs) = ' "$work/tb_tm_testctl.log"
if [ $status -ne 0 ]; then
    echo "error: vvp exited with status $status" >&2
    exit 1
fi

# Report the two figures
failures=$(grep -E '^failures = [0-9]+$' "$work/tb_tm_testctl.log" | tail -n 1)
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$work/tb_tm_testctl.log" | tail -n 1)
if [ -z "$failures" ] || [ -z "$unknown" ]; then
    echo "error: the testbench did not finish" >&2
    exit 1
fi
echo "$failures"
echo "$unknown"
