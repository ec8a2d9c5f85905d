#!/usr/bin/env bash
# Usage: decks/study/ideal_settling.sh
set -euo pipefail

source "$(dirname "$0")/common.sh"
deck=$root/build/pa2g45/ideal.spice
network=$root/build/pa2g45/network.tcl
out=$root/build/study/ideal_settling
windows=8
window_periods=10

for file in "$deck" "$network"; do
    need_file "$file" "run make netlist first"
done

rm -rf "$out"
printf '%-8s %-14s %-12s %s\n' window pout_w err_pct vds_turnon_v
for ((window = 0; window < windows; window++)); do
    dir=$out/$window
    mkdir -p "$dir"
    sed "s|^\.param settle_periods=.*|.param settle_periods=$((window * window_periods)) measure_periods=$window_periods|" \
        "$deck" > "$dir/ideal.spice"
    (cd "$dir" && ngspice -b ideal.spice > ideal.log 2>&1) || { cat "$dir/ideal.log" >&2; exit 1; }

    # the first windows may miss the limits, so the figures are kept whatever the status
    python3 "$root/benches/ideal_check.py" "$dir/ideal.raw" "$network" > "$dir/check.log" 2>&1 || true
    figure() { sed -n "s/^$1 = //p" "$dir/check.log"; }
    [[ -n $(figure ideal_pout_w) ]] || { cat "$dir/check.log" >&2; exit 1; }
    printf '%-8s %-14s %-12s %s\n' "$window" "$(figure ideal_pout_w)" "$(figure ideal_pout_err_pct)" "$(figure ideal_vds_turnon_v)"
done
