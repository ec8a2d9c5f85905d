#!/usr/bin/env bash
# Usage: decks/study/main_settling.sh [jobs]
#        decks/study/main_settling.sh extracted RUNS [jobs] [folders] [variants]
#        decks/study/main_settling.sh table RESULTS
# RUNS is a spec folder that signoff left, for example build/signoff/pa2g45/spec,
# folders are main bench folders in it (main/tt_vdd_1.0 unless given) and variants
# are settle periods and step, comma separated ("15 1p,5 4p"); the default list is below
set -euo pipefail

source "$(dirname "$0")/common.sh"

# the common-gate figure of each step, against the committed long form
tolerance_mv=1
reference="15 1p"
variants="15 1p,5 1p,5 4p,8 4p,10 4p,12 4p,15 4p"

# results: folder settle step cg_settle_mv pout_dbm pae_pct core_s, a line a run
tabulate() {
    local results=$1
    need_file "$results"
    awk -v tolerance="$tolerance_mv" -v reference="$reference" '
        function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ }
        function garbled(why) { printf "main_settling: %s line %d %s\n", FILENAME, FNR, why > "/dev/stderr"; bad = 1; exit 1 }
        {
            if (NF != 7) garbled("has " NF " fields, not 7")
            if ($2 !~ /^[0-9]+$/ || $3 !~ /^[0-9.]+p$/) garbled("has no settle periods and step")
            for (field = 4; field <= 7; field++) if (!number($field)) garbled("has no number in field " field)
            key = $1 " " $2 " " $3
            if (key in cg) garbled("repeats " key)
            cg[key] = $4; pout[key] = $5; pae[key] = $6; core[key] = $7
            folders[$1] = 1; steps[$1 " " $3] = 1
        }
        END {
            if (bad) exit 1
            if (NR == 0) { print "main_settling: no runs in " FILENAME > "/dev/stderr"; exit 1 }
            for (folder in folders) if (!((folder " " reference) in cg)) {
                print "main_settling: no reference run " reference " for " folder > "/dev/stderr"; exit 1
            }
            sorter = "sort -b -k1,1 -k3,3 -k2,2n"
            printf "%-22s %6s %5s %13s %13s %9s %13s %8s %11s %7s\n", "folder", "settle", "step",
                "cg_settle_mv", "cg_change_mv", "pout_dbm", "pout_change_db", "pae_pct", "pae_change", "core_s"
            fflush()
            for (key in cg) {
                split(key, part, " ")
                base = part[1] " " reference
                printf "%-22s %6d %5s %13.3f %13.3f %9.4f %13.4f %8.3f %11.3f %7.1f\n", part[1], part[2], part[3],
                    cg[key], cg[key] - cg[base], pout[key], pout[key] - pout[base],
                    pae[key], pae[key] - pae[base], core[key] | sorter
            }
            close(sorter)

            # smallest settle of each step from which every longer one is within the tolerance
            for (pair in steps) {
                split(pair, chosen, " ")
                folder = chosen[1]; step = chosen[2]
                least = ""; outside = -1
                for (key in cg) {
                    split(key, part, " ")
                    if (part[1] != folder || part[3] != step) continue
                    change = cg[key] - cg[folder " " reference]
                    if (change < 0) change = -change
                    if (change > tolerance + 1e-9) { if (part[2] + 0 > outside) outside = part[2] + 0 }
                }
                for (key in cg) {
                    split(key, part, " ")
                    if (part[1] != folder || part[3] != step || part[2] + 0 <= outside) continue
                    if (least == "" || part[2] + 0 < least) least = part[2] + 0
                }
                printf "%s within %s mV at %s from settle_periods = %s\n", folder, tolerance, step, (least == "" ? "none" : least) | "sort"
            }
            close("sort")
        }' "$results"
}

# every run folder left under build/study/settling_extracted goes into the table,
# so a later call with other variants adds to it and reruns only its own
run_extracted() {
    local runs jobs folders folder file variant
    runs=$(realpath "${1:?usage: main_settling.sh extracted RUNS [jobs] [folders] [variants]}")
    jobs=${2:-4}
    folders=${3:-main/tt_vdd_1.0}
    variants=${4:-$variants}
    out=$root/build/study/settling_extracted
    [[ -x /usr/bin/time ]] || fail "/usr/bin/time not found"
    need_file "$spiceinit"
    for folder in $folders; do
        for file in run.sp cells.spice; do
            need_file "$runs/$folder/$file"
        done
        [[ $(grep -cE '^\.param settle_periods=[0-9]+ measure_periods=10 tstep=4p$' "$runs/$folder/run.sp") -eq 1 ]] \
            || fail "$runs/$folder/run.sp has no single line .param settle_periods=N measure_periods=10 tstep=4p"
    done
    IFS=, read -ra variant_list <<< "$variants"
    for variant in "${variant_list[@]}"; do
        [[ $variant =~ ^[0-9]+\ [0-9.]+p$ ]] || fail "variant '$variant' is not settle periods and a step in ps"
    done

    mkdir -p "$out"

    run_case() {
        local folder=$1 settle=$2 step=$3
        local dir=$out/${folder//\//_}_${settle}_$step
        local line=".param settle_periods=$settle measure_periods=10 tstep=$step"
        rm -rf "$dir"
        mkdir -p "$dir"
        cp "$runs/$folder/cells.spice" "$spiceinit" "$dir/"
        sed -E "s|^\.param settle_periods=[0-9]+ measure_periods=10 tstep=4p\$|$line|" "$runs/$folder/run.sp" > "$dir/run.sp"
        [[ $(grep -cxF "$line" "$dir/run.sp") -eq 1 ]] || { echo "main_settling: $dir/run.sp lacks $line" >&2; return 1; }
        (cd "$dir" && /usr/bin/time -f %U -o core.txt ngspice -b run.sp > run.log 2>&1) \
            || { echo "main_settling: $dir failed" >&2; return 1; }
        local figures
        figures=$(awk '$2 == "=" {value[$1] = $3}
            END {print value["main_cg_settle_mv"], value["main_pout_dbm"], value["main_pae_pct"]}' "$dir/run.log")
        [[ $(wc -w <<< "$figures") -eq 3 ]] || { echo "main_settling: figures missing in $dir/run.log" >&2; return 1; }
        echo "$folder $settle $step $figures $(cat "$dir/core.txt")" > "$dir/result.txt"
    }
    export -f run_case
    export out runs spiceinit

    for folder in $folders; do
        for variant in "${variant_list[@]}"; do
            echo "$folder $variant"
        done
    done | xargs -P "$jobs" -L 1 bash -c 'run_case "$@"' _

    local dir
    : > "$out/results.txt"
    for dir in "$out"/*/; do
        [[ -s $dir/result.txt ]] || fail "no result in $dir"
        cat "$dir/result.txt" >> "$out/results.txt"
    done
    tabulate "$out/results.txt" | tee "$out/settling.txt"
}

case ${1:-} in
    extracted)
        run_extracted "${@:2}"
        exit 0 ;;
    table)
        tabulate "${2:?usage: main_settling.sh table RESULTS}"
        exit 0 ;;
esac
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
