#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# crossings.sh  block benches at the crossings of the ranges
# ---------------------------------------------------------------------------
set -uo pipefail

config=crossings/milbridge.toml
out=build/crossings
jobs=${CROSSING_JOBS:-8}

all_benches="startup follower exc_switch gain loop headroom system sequencer_cells tsense"
# CROSSING_BENCHES runs some benches again and keeps the others' last runs
benches=${CROSSING_BENCHES:-$all_benches}

# name, corner and the supply or temperature moved off it
crossings=(
    "slow_hv   slow     vdd=1.26"
    "slow_hot  slow     temp=85"
    "fast_lv   fast     vdd=1.14"
    "fast_cold fast     temp=-20"
    "slow_bcs  slow_bcs -"
    "fast_wcs  fast_wcs -"
)

mkdir -p "$out"
for bench in $benches; do
    rm -rf "$out/${bench}"_*
done

# ---------------------------------------------------------------- runs

for bench in $benches; do
    for crossing in "${crossings[@]}"; do
        read -r name corner at <<<"$crossing"
        echo "$bench $name $corner $at"
    done
done | xargs -P "$jobs" -L 1 bash -c '
    bench=$0 name=$1 corner=$2 at=$3 out='"$out"' config='"$config"'
    extra=()
    [ "$at" = "-" ] || extra=(--at "$at")
    signoff sim "$config" "$bench" --corner "$corner" "${extra[@]}" \
        --out "$out/${bench}_$name" -j 1 >"$out/${bench}_$name.log" 2>&1
    echo $? >"$out/${bench}_$name.rc"
'

# ---------------------------------------------------------------- table

failed=0
for bench in $all_benches; do
    for crossing in "${crossings[@]}"; do
        read -r name corner at <<<"$crossing"
        log="$out/${bench}_$name.log"
        echo "== $bench at $name ($corner$([ "$at" = "-" ] || echo " $at"))"
        if [ "$(cat "$out/${bench}_$name.rc" 2>/dev/null)" != 0 ] \
            || ! grep -q "^$bench " "$log"; then
            echo "run failed, see $log"
            failed=1
            continue
        fi
        grep -E "^($bench |row )" "$log"
    done
done
exit $failed
