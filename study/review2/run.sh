#!/usr/bin/env bash
# Runs every case of the second review and prints its figures.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${REVIEW2_WORK:-/tmp/review2}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

declare -A lib=([tt]=mos_tt [ss]=mos_ss [ff]=mos_ff)
declare -A vdd=([tt]=1.2 [ss]=1.08 [ff]=1.32)
declare -A temp=([tt]=25 [ss]=125 [ff]=-40)

# One run folder a deck and corner; ngspice runs one at a time.
simulate() {
    local deck=$1 corner=$2
    local dir=$work/${deck%.sp}_$corner
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$here/$deck" "$dir/"
    printf '.lib cornerMOSlv.lib %s\n.param vdd=%s\n.temp %s\n' \
        "${lib[$corner]}" "${vdd[$corner]}" "${temp[$corner]}" > "$dir/corner.inc"
    (cd "$dir" && timeout 300 ngspice -b "$deck" > log.txt 2>&1)
    # A figure with no value means a failed measurement, so stop.
    if grep -q '^Error' "$dir/log.txt" || grep -Eq '^[a-z0-9_]+ = *$' "$dir/log.txt"; then
        echo "$deck $corner: ngspice reported an error, see $dir/log.txt" >&2
        exit 1
    fi
    grep -E '^[a-z0-9_]+ = ' "$dir/log.txt" | sed "s/^/${deck%.sp} $corner /"
    rm -rf "$dir"
}

for corner in tt ss ff; do simulate case1_column_loads.sp "$corner"; done
python3 "$here/case2_false_trips.py" | sed 's/^/case2_false_trips - /'
simulate case5_trim_unit.sp tt
for corner in tt ss ff; do simulate case6_tamper_replica.sp "$corner"; done
