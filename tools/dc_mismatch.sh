#!/usr/bin/env bash
# The dc bench with four mismatch samples at -0.5, 0 and +0.5 FS (outside CI), then
# doc/dc_mismatch.md from what the sign-off command wrote.
set -euo pipefail
out=build/run/dc_mismatch

status=0
signoff sim mismatch/dc_mismatch.toml dc --corner tt,ff_hot --samples 4 --out "$out" -j "${JOBS:-4}" \
    > "$out.log" 2>&1 || status=$?
python3 tools/dc_mismatch_report.py "$out/spec" "$out.log" "$status" > doc/dc_mismatch.md
echo "doc/dc_mismatch.md written (signoff sim exit status $status)"
