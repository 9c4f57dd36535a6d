#!/usr/bin/env bash
# Wake-up runs for two cases of the design review, each on a copy of the wakeup deck:
#   together  the sequencer releases PRE on the same clock as RST (PRE_CLOCKS = 24)
#   vref10    the first integrator's CMFB reference sits 10 mV above the bias block's
# The product is not changed; each case edits only its own deck.
set -euo pipefail
corner=${1:-ss_cold}
root=$PWD
out=build/run/review/$corner
export SIGNOFF_VDD=$(python3 tools/spice_header.py --vdd "$corner")

for case in plain together vref10; do
    make -s deck BENCH=wakeup CORNER="$corner" RUNDIR="$out/$case"
done

iverilog -g2012 -Pwake_seq.PRE_CLOCKS=24 -o "$out/together/wake_seq.vvp" rtl/wake_seq.sv
sed -i "s|$root/build/wake_seq/wake_seq.vvp|$root/$out/together/wake_seq.vvp|" "$out/together/wakeup.sp"
grep -q "$out/together/wake_seq.vvp" "$out/together/wakeup.sp"

sed -i -e 's/^\(+ DP DPB DN DNB RST RSTB PRE PREB VBP1 VBPC1 VBNC1\) VREF1 X1P X1N integ1$/\1 VREF1_SHIFTED X1P X1N integ1\nvshift VREF1_SHIFTED VREF1 10m/' \
    "$out/vref10/wakeup.sp"
grep -q "^vshift VREF1_SHIFTED VREF1 10m" "$out/vref10/wakeup.sp"

for case in plain together vref10; do
    (cd "$out/$case" && SPICE_USERINIT_DIR="$root/build/spiceinit" ngspice -b wakeup.sp > wakeup.log 2>&1) &
done
wait

for case in plain together vref10; do
    echo "== $case at $corner"
    SIGNOFF_DIR="$out/$case" build/venv/bin/python -m dsm_measure.wakeup
done
