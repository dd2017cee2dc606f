#!/usr/bin/env bash
# ------------------------------------------------------------
# run.sh: compile and run the models testbenches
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
    verilog/RBA_X1.v   \
    tests/models/models_tb.v

iverilog -g2012 -Wall -o build/models/rb_row_tb.vvp \
    verilog/RBA_X1.v   \
    tests/models/rb_row_tb.v

# ------------------------------------------------------------
# Run
# ------------------------------------------------------------
# Some vvp releases exit 0 after $fatal, so the last line is read as well
# as the exit status.
simulate() {
    local name=$1 passed=$2
    local status=0 output

    output=$(vvp -n "build/models/${name}_tb.vvp" 2>&1) || status=$?
    echo "$output"

    if [ "$status" -ne 0 ]; then
        echo "$name: vvp exited with status $status" >&2
        exit 1
    fi
    if [ "$(tail -n 1 <<< "$output")" != "$passed" ]; then
        echo "$name: the testbench did not end with its pass line" >&2
        exit 1
    fi
}

simulate models "models: all vectors match"
simulate rb_row "rb_row: all sums match"
