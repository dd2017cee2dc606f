#!/usr/bin/env bash
# ------------------------------------------------------------
# run.sh: compile and run the models testbench
# ------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "models: $tool is not on PATH" >&2
        exit 1
    fi
done

# ------------------------------------------------------------
# Compile
# ------------------------------------------------------------
mkdir -p build/models
iverilog -g2012 -Wall -o build/models/models_tb.vvp \
    verilog/FA_X1.v    \
    verilog/CMP42_X1.v \
    verilog/SRBA_X1P.v \
    tests/models/models_tb.v

# ------------------------------------------------------------
# Run
# ------------------------------------------------------------
# Some vvp releases exit 0 after $fatal, so the last line is read as well
# as the exit status.
status=0
output=$(vvp -n build/models/models_tb.vvp 2>&1) || status=$?
echo "$output"

if [ "$status" -ne 0 ]; then
    echo "models: vvp exited with status $status" >&2
    exit 1
fi
if [ "$(tail -n 1 <<< "$output")" != "models: all vectors match" ]; then
    echo "models: the testbench did not end with its pass line" >&2
    exit 1
fi
