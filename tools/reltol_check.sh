#!/usr/bin/env bash
# The whole-modulator decks run at reltol 3e-3. This repeats the dc bench at 1e-4 at tt and
# ss_cold on -0.5 and +0.5 FS, from copies of the decks that the sign-off command writes, and
# compares the two bit by bit and by the first integrator's fitted gain and offset.
set -euo pipefail
out=build/run/reltol
rm -rf "$out"

run_pair() {
    local corner=$1 vin=$2
    local folder=$out/$corner/$vin
    signoff sim signoff/dsm.toml dc --corner "$corner" --at "vin_fs=$vin" --out "$folder/signoff" -j 1 > "$folder.log" 2>&1
    local deck
    deck=$(dirname "$(find "$folder/signoff/spec/dc" -name run.sp | head -n 1)")
    [ -f "$deck/dc.txt" ]
    cp -r "$deck" "$folder/loose"
    cp -r "$deck" "$folder/tight"
    rm -f "$folder/tight/dc.txt" "$folder/tight/run.log"
    sed -i 's/^\.options reltol=3e-3$/.options reltol=1e-4/' "$folder/tight/run.sp"
    grep -q '^\.options reltol=1e-4$' "$folder/tight/run.sp"
    sed -n "s/^\.param vdd=\(.*\)$/\1/p" "$deck/run.sp" | head -n 1 > "$out/$corner/vdd"
    (cd "$folder/tight" && SPICE_USERINIT_DIR="$(realpath "../signoff/spice")" ngspice -b run.sp > run.log 2>&1)
    [ -f "$folder/tight/dc.txt" ]
}

pids=()
for corner in tt ss_cold; do
    for vin in -0.5 0.5; do
        mkdir -p "$out/$corner/$vin"
        run_pair "$corner" "$vin" &
        pids+=($!)
    done
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
[ "$status" -eq 0 ] || { echo "reltol check: a run failed, see $out" >&2; exit 1; }

build/venv/bin/python -m dsm_measure.tolerance "$out"
