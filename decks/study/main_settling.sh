#!/usr/bin/env bash
# Usage: decks/study/main_settling.sh [jobs]
set -euo pipefail

source "$(dirname "$0")/common.sh"
deck=$root/benches/main.sp
out=$root/build/study/settling
jobs=${1:-4}
windows=10
window_periods=10

for file in "$spiceinit" "$deck" "$root/build/pa2g45/pa2g45_main.spice" "$root/build/pa2g45/pa2g45_parts.spice"; do
    need_file "$file" "run make first"
done

# corner, mos section, cap section, temperature
corners="tt mos_tt cap_typ 27
slow_hot mos_ss cap_wcs 85
fast_cold mos_ff cap_bcs -40"
supplies="1.1 1.0 0.562 0.316 0.178"

rm -rf "$out"
mkdir -p "$out"

run_window() {
    local corner=$1 mos=$2 cap=$3 temp=$4 vdd=$5 window=$6
    local dir=$out/${corner}_${vdd}_$window
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    sed -e "s|^\.lib cornerMOShv.lib .*|.lib cornerMOShv.lib $mos\n.temp $temp|" \
        -e "s|^\.lib cornerCAP.lib .*|.lib cornerCAP.lib $cap|" \
        -e "s|^\.include \([a-z]\)|.include $root/\1|" \
        -e "s|^\.param vdd=.*|.param vdd=$vdd|" \
        -e "s|^\.param settle_periods=.*|.param settle_periods=$((window * window_periods)) measure_periods=$window_periods tstep=4p|" \
        "$deck" > "$dir/main.sp"
    (cd "$dir" && ngspice -b main.sp > run.log 2>&1) || { echo "main_settling: $dir failed" >&2; return 1; }
    local pout
    pout=$(awk '$1 == "main_pout_dbm" && $2 == "=" {value = $3} END {print value}' "$dir/run.log")
    [[ -n $pout ]] || { echo "main_settling: no main_pout_dbm in $dir/run.log" >&2; return 1; }
    echo "$corner $vdd $window $pout" > "$dir/pout.txt"
}
export -f run_window
export out spiceinit root deck window_periods

while read -r corner mos cap temp; do
    for vdd in $supplies; do
        for ((window = 0; window < windows; window++)); do
            echo "$corner $mos $cap $temp $vdd $window"
        done
    done
done <<< "$corners" | xargs -P "$jobs" -L 1 bash -c 'run_window "$@"' _

# change of pout between consecutive 10-period windows
cat "$out"/*/pout.txt | sort -k1,1 -k2,2 -k3,3n > "$out/pout.txt"
awk -v periods=$window_periods '
    {
        key = $1 " " $2
        if (key == last) {
            change = $4 - previous
            if (change < 0) change = -change
            if (change >= 0.02) settled[key] = ($3 + 1) * periods
        } else {
            settled[key] = periods
        }
        previous = $4; last = key; final[key] = $4
    }
    END {
        printf "%-10s %6s %12s %16s\n", "corner", "vdd", "pout_dbm", "settled_periods"
        for (key in settled) {
            split(key, part, " ")
            printf "%-10s %6s %12.3f %16d\n", part[1], part[2], final[key], settled[key]
        }
    }' "$out/pout.txt" | sort > "$out/settling.txt"
cat "$out/settling.txt"
