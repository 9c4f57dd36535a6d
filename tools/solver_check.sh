#!/usr/bin/env bash
# Reruns the whole-modulator decks with one solver setting changed, from copies of the decks that
# the sign-off command writes, and compares the figures of the two (dsm_measure.tolerance).
#   reltol  dc at tt and ss_cold on -0.5 and +0.5 FS, the deck as written against reltol 1e-4
#           and trtol 1 throughout
#   klu     dc at every corner on -0.5 and +0.5 FS, psrr sample 1 at tt and ss_cold and wakeup at
#           every corner, each deck as written against a copy on the other solver (KLU or
#           Sparse 1.3), both run side by side under /usr/bin/time so that their CPU seconds compare
set -euo pipefail
mode=${1:-reltol}
slots=4

case $mode in
reltol)
    out=build/run/reltol ;;
klu)
    out=build/run/klu ;;
*)
    echo "usage: $0 [reltol|klu]" >&2
    exit 2 ;;
esac
rm -rf "$out"

# keep at most this many simulations running
throttle() {
    while [ "$(jobs -rp | wc -l)" -ge "$1" ]; do sleep 2; done
}

# the bench through the sign-off command, which writes its deck into FOLDER/signoff
write_deck() {
    local bench=$1 corner=$2 folder=$3 point=${4:-}
    local options=(--corner "$corner" --out "$folder/signoff" -j 1)
    case $bench in
    dc) options+=(--at "vin_fs=$point") ;;
    psrr) options+=(--samples 2) ;;
    esac
    signoff sim signoff/dsm.toml "$bench" "${options[@]}" > "$folder/signoff.log" 2>&1
}

deck_of() {
    local bench=$1 folder=$2 pattern='*/run.sp'
    [ "$bench" = psrr ] && pattern='*sample_1/run.sp'
    local deck
    deck=$(find "$folder/signoff/spec/$bench" -path "$folder/signoff/spec/$bench/$pattern" | head -n 1)
    [ -n "$deck" ] || { echo "$folder: no $bench deck" >&2; return 1; }
    dirname "$deck"
}

# a copy of the deck, without its results
copy_deck() {
    local deck=$1 copy=$2
    cp -r "$deck" "$copy"
    rm -f "$copy"/*.txt "$copy"/run.log "$copy"/post.log*
}

# names of the written deck and of its changed copy
variants_of() {
    if [ "$mode" = reltol ]; then
        echo loose tight
    elif grep -q '^\.options klu$' "$1/run.sp"; then
        echo klu sparse
    else
        echo sparse klu
    fi
}

change_deck() {
    local run=$1/run.sp
    case $mode in
    reltol)
        # every tolerance of the deck, the wake-up's and those its control block sets after READY,
        # and ngspice's trtol of 1 for a deck with XSPICE devices where the control block loosens it
        sed -i -e 's/^\.options reltol=[0-9.e-]*$/.options reltol=1e-4/' \
            -e 's/^\( *\)option reltol=[0-9.e-]*$/\1option reltol=1e-4/' \
            -e 's/^\( *\)set xtrtol=[0-9]*$/\1set xtrtol=1/' "$run"
        grep -q '^\.options reltol=1e-4$' "$run"
        ! grep -q '^ *\.*options* reltol=[0-9.]*e-3$' "$run"
        ! grep -q '^ *set xtrtol=[02-9]' "$run" ;;
    klu)
        if grep -q '^\.options klu$' "$run"; then
            sed -i '/^\.options klu$/d' "$run"
        else
            sed -i 's/^\.options reltol=3e-3$/&\n.options klu/' "$run"
            grep -q '^\.options klu$' "$run"
        fi ;;
    esac
}

simulate() {
    local copy=$1 spice=$2 result=$3
    (cd "$copy" && SPICE_USERINIT_DIR="$spice" /usr/bin/time -f "user %U system %S elapsed %e" -o time.txt \
        ngspice -b run.sp > run.log 2>&1)
    [ -f "$copy/$result" ] || { echo "$copy: no $result" >&2; return 1; }
}

solver_is() {
    local name=$2
    [ "$name" = sparse ] && name="SPARSE 1.3"
    [ "$name" = klu ] && name=KLU
    grep -q "^Using $name as Direct Linear Solver" "$1/run.log" || { echo "$1: not run on $name" >&2; return 1; }
}

# the written deck and its changed copy; in klu mode both are rerun together
compare_pair() {
    local bench=$1 folder=$2
    local deck spice written changed
    deck=$(deck_of "$bench" "$folder")
    read -r written changed <<< "$(variants_of "$deck")"
    spice=$(realpath "$folder/signoff/spice")
    [ -f "$deck/$bench.txt" ] || { echo "$deck: no $bench.txt" >&2; return 1; }
    copy_deck "$deck" "$folder/$changed"
    change_deck "$folder/$changed"
    if [ "$mode" = reltol ]; then
        cp -r "$deck" "$folder/$written"
        simulate "$folder/$changed" "$spice" "$bench.txt"
        return
    fi
    copy_deck "$deck" "$folder/$written"
    simulate "$folder/$written" "$spice" "$bench.txt" &
    local first=$!
    simulate "$folder/$changed" "$spice" "$bench.txt"
    wait "$first"
    solver_is "$folder/$written" "$written"
    solver_is "$folder/$changed" "$changed"
    # the written copy must repeat the sign-off run, or the comparison is not of the deck it runs
    cmp -s "$deck/$bench.txt" "$folder/$written/$bench.txt" ||
        { echo "$folder/$written: $bench.txt differs from the sign-off run's" >&2; return 1; }
}

points=()
if [ "$mode" = reltol ]; then
    for corner in tt ss_cold; do
        for vin in -0.5 0.5; do points+=("dc $corner $out/$corner/$vin $vin"); done
    done
else
    for corner in tt ss_cold ff_hot; do
        for vin in -0.5 0.5; do points+=("dc $corner $out/dc/$corner/$vin $vin"); done
    done
    for corner in tt ss_cold; do points+=("psrr $corner $out/psrr/$corner"); done
    for corner in tt ss_cold ff_hot; do points+=("wakeup $corner $out/wakeup/$corner"); done
fi

pids=()
for point in "${points[@]}"; do
    read -r bench corner folder vin <<< "$point"
    mkdir -p "$folder"
    throttle "$slots"
    write_deck "$bench" "$corner" "$folder" "$vin" &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
[ "$status" -eq 0 ] || { echo "solver check: a sign-off run failed, see $out" >&2; exit 1; }

# each pair takes two slots in klu mode
pairs=$slots
[ "$mode" = klu ] && pairs=$((slots / 2))
pids=()
for point in "${points[@]}"; do
    read -r bench corner folder vin <<< "$point"
    deck=$(deck_of "$bench" "$folder")
    corner_folder=$folder
    [ "$bench" = dc ] && corner_folder=$(dirname "$folder")
    sed -n "s/^\.param vdd=\(.*\)$/\1/p" "$deck/run.sp" | head -n 1 > "$corner_folder/vdd"
    variants_of "$deck" > "$out/$bench.variants"
    throttle "$pairs"
    compare_pair "$bench" "$folder" &
    pids+=($!)
done
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
[ "$status" -eq 0 ] || { echo "solver check: a run failed, see $out" >&2; exit 1; }

if [ "$mode" = reltol ]; then
    build/venv/bin/python -m dsm_measure.tolerance "$out"
else
    for bench in dc psrr wakeup; do
        read -r written changed < "$out/$bench.variants"
        build/venv/bin/python -m dsm_measure.tolerance --bench "$bench" --variants "$written" "$changed" --timed "$out/$bench"
    done
fi
