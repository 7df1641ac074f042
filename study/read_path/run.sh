#!/usr/bin/env bash
# Runs the read-path studies at the three corners and prints their figures.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${READ_PATH_WORK:-/tmp/read_path}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
root=$here/../..

declare -A lib=([tt]=mos_tt [ss]=mos_ss [ff]=mos_ff)
declare -A vdd=([tt]=1.2 [ss]=1.08 [ff]=1.32)
declare -A temp=([tt]=25 [ss]=125 [ff]=-40)

# The hand-written CDL of the latch and the reference as subcircuits sa and ref, and the bit.
cells() {
    sed -e '/^\*/d' -e 's/^M/X/' -e 's/ m=1 / /' \
        -e 's/^\.SUBCKT gsb_pufsa_1 /.subckt sa /' -e 's/^\.SUBCKT gsb_refgen_1 /.subckt ref /' \
        -e 's/^\.SUBCKT gsb_pufcell_1 /.subckt bit /' -e 's/^\.ENDS/.ends/' \
        "$root/cells/gsb_pufsa_1/gsb_pufsa_1.cdl" "$root/cells/gsb_refgen_1/gsb_refgen_1.cdl" \
        "$root/cells/gsb_pufcell_1/gsb_pufcell_1.cdl" |
        sed -e 's/^\(XC VDD VREF VDD VDD sg13_lv_pmos\) w=[0-9]*n/\1 w={reservoir_width}/'
}

# One run folder a deck and corner; ngspice runs one at a time.
simulate() {
    local deck=$1 corner=$2
    local dir=$work/${deck%.sp}_$corner
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$here/$deck" "$dir/"
    cells > "$dir/cells.inc"
    printf '.lib cornerMOSlv.lib %s\n.param vdd=%s\n.temp %s\n' \
        "${lib[$corner]}" "${vdd[$corner]}" "${temp[$corner]}" > "$dir/corner.inc"
    (cd "$dir" && timeout 600 ngspice -b "$deck" > log.txt 2>&1)
    if grep -q '^Error' "$dir/log.txt" || grep -Eq '= *$|= *(vref|vbl|clk|q[0-9])' "$dir/log.txt"; then
        echo "$deck $corner: ngspice reported an error or a missing figure, see $dir/log.txt" >&2
        exit 1
    fi
    grep -E '^(load|reservoir) ' "$dir/log.txt" | sed "s/^/${deck%.sp} $corner /"
}

for corner in tt ss ff; do
    simulate levels.sp "$corner"
done
for corner in tt ss ff; do
    simulate sense.sp "$corner"
done
