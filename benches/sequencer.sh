#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus
set -euo pipefail

work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work"

# one testbench: compile, run, and print its figure line; a figure missing after $finish means
# the testbench stopped early, which is a failed run and never a zero
run_tb() {
    local top=$1 figure=$2 log="$work/$1.log"
    iverilog -g2012 -o "$work/$top.vvp" "rtl/tb/$top.sv" rtl/wake_seq.sv
    vvp -n "$work/$top.vvp" > "$log" || { tail -5 "$log" >&2; exit 1; }
    grep -E '^(FAIL|UNKNOWN)' "$log" | head -20 >&2 || true
    if ! grep -q '\$finish called' "$log" || [ "$(grep -cE "^$figure = [0-9]+$" "$log")" != 1 ]; then
        echo "$top: no '$figure' line after \$finish, see $log" >&2
        exit 1
    fi
    grep -E "^(sequencer bench|reset test):" "$log"
    grep -E "^$figure = [0-9]+$" "$log"
}

run_tb wake_seq_tb failures
run_tb wake_seq_reset_tb unknowns
