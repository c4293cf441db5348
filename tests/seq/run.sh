#!/bin/sh
# Sequencer testbench
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq_bench}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd)

# check the tools
echo "checking iverilog and cocotb"
if ! command -v iverilog >/dev/null 2>&1; then
    echo "error: iverilog is not on PATH" >&2
    exit 1
fi
if ! python3 -c "import cocotb, cocotb_tools.runner" >/dev/null 2>&1; then
    echo "error: cocotb is not installed for python3 (python3 -m pip install cocotb)" >&2
    exit 1
fi

# run, with no bytecode left beside the sources
export PYTHONDONTWRITEBYTECODE=1
cd "$root" && exec python3 tests/seq/run.py "$out"
