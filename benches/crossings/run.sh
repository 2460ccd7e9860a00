#!/bin/bash
set -u

config=${CROSSINGS_CONFIG:-signoff/crossings.toml}
out=${CROSSINGS_OUT:-build/crossings}
corners=${CROSSINGS_CORNERS:-"ss_cold ff_hot ss_bcs ff_wcs"}
mkdir -p "$out"

run() {
    local bench=$1 corner=$2
    local log="$out/$bench.$corner.log"
    local started=$(date +%s)
    signoff sim "$config" "$bench" --corner "$corner" --out "$out/$bench.$corner" > "$log" 2>&1
    local status=$?
    echo "exit = $status" >> "$log"
    echo "wall_s = $(( $(date +%s) - started ))" >> "$log"
    echo "$bench $corner exit $status"
}

lane() {
    local bench corner
    for bench in "$@"; do
        for corner in $corners; do
            run "$bench" "$corner"
        done
    done
}

# one ngspice run in each lane; the divider bench runs two of its own, so it goes alone
lane dco bias ref_buf cml2cmos outbuf > "$out/lane1.txt" &
first=$!
lane settle bbpd > "$out/lane2.txt" &
second=$!
wait $first $second
lane divider > "$out/lane3.txt"

cat "$out"/lane[123].txt
! grep -q "exit [1-9]" "$out"/lane[123].txt
