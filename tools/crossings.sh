#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the specification's ranges (outside CI),
# then doc/crossings.md from what the sign-off command wrote.
set -euo pipefail
out=build/run/crossings
corners=ss_cold_nominal_rc,ff_hot_low_supply,ss_hot_low_supply,ff_cold_high_supply,ss_low_rc,ff_high_rc
benches="ota1_loop ota2_loop ota_headroom ota1_noise switch clkgen comparator summer_kick sequencer_cosim"

status=0
signoff sim crossings/crossings.toml $benches --corner "$corners" --samples 0 --out "$out" -j "${JOBS:-4}" \
    > "$out.log" 2>&1 || status=$?
python3 tools/crossings_report.py "$out/spec" "$out.log" "$status" > doc/crossings.md
echo "doc/crossings.md written (signoff sim exit status $status)"
