#!/usr/bin/env bash
# Wake-up runs for two cases of the design review, each on a copy of the wakeup deck that the
# sign-off command writes for the corner:
#   together  the sequencer releases PRE on the same clock as RST (PRE_CLOCKS = 24)
#   vref10    the first integrator's CMFB reference sits 10 mV above the bias block's
# The product is not changed; each case edits only its own copy of the deck.
set -euo pipefail
corner=${1:-ss_cold}
out=build/run/review/$corner

# plain run, which also writes the deck
signoff sim signoff/dsm.toml wakeup --corner "$corner" --out "$out/plain" -j 1
plain=$out/plain/spec/wakeup/$corner
init=$(realpath "$out/plain/spice")

for case in together vref10; do
    rm -rf "$out/$case"
    cp -r "$plain" "$out/$case"
    rm -f "$out/$case"/*.txt "$out/$case"/run.log
done

cosim=$(sed -n 's/.*sim_args=\["\.\/\([^"]*\)"\].*/\1/p' "$plain/run.sp")
[ -n "$cosim" ]
iverilog -g2012 -Pwake_seq.PRE_CLOCKS=24 -o "$out/together/$cosim" rtl/wake_seq.sv

sed -i -e 's/^\(xint1 .*\) VREF1 X1P X1N integ1$/\1 VREF1_SHIFTED X1P X1N integ1\nvshift VREF1_SHIFTED VREF1 10m/' \
    "$out/vref10/run.sp"
grep -q "^vshift VREF1_SHIFTED VREF1 10m" "$out/vref10/run.sp"

for case in together vref10; do
    (cd "$out/$case" && SPICE_USERINIT_DIR="$init" ngspice -b run.sp > run.log 2>&1) &
done
wait

vdd=$(sed -n 's/^\.param vdd=\(.*\)$/\1/p' "$plain/run.sp")
for case in plain together vref10; do
    echo "== $case at $corner"
    folder=$out/$case
    [ "$case" = plain ] && folder=$plain
    SIGNOFF_DIR="$folder" SIGNOFF_VDD="$vdd" build/venv/bin/python -m dsm_measure.wakeup
done
