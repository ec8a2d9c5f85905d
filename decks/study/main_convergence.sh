#!/usr/bin/env bash
# Usage: decks/study/main_convergence.sh NETLIST [jobs]
set -euo pipefail

source "$(dirname "$0")/common.sh"
deck=$root/benches/main.sp
netlist=$(realpath "${1:?usage: main_convergence.sh NETLIST [jobs]}")
jobs=${2:-4}
out=$root/build/study/convergence

for file in "$spiceinit" "$deck" "$netlist" "$root/build/pa2g45/pa2g45_parts.spice"; do
    need_file "$file"
done

# name, solver, step, settling periods
variants="klu_1p_15 klu 1p 15
klu_1p_25 klu 1p 25
klu_0p5_15 klu 0.5p 15
klu_0p25_15 klu 0.25p 15
sparse_1p_15 sparse 1p 15"

rm -rf "$out"
mkdir -p "$out"

run_variant() {
    local name=$1 solver=$2 step=$3 settle=$4
    local dir=$out/$name
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    sed -e "s|^\.include build/pa2g45/pa2g45_main.spice|.include $netlist|" \
        -e "s|^\.include \([a-z]\)|.include $root/\1|" \
        -e "s|^\.param settle_periods=.*|.param settle_periods=$settle measure_periods=10 tstep=$step|" \
        "$deck" > "$dir/main.sp"
    [[ $solver == klu ]] || sed -i 's|^\.options klu|* default solver|' "$dir/main.sp"
    local start=$SECONDS
    (cd "$dir" && ngspice -b main.sp > run.log 2>&1) || { echo "main_convergence: $dir failed" >&2; return 1; }
    local pout pae
    pout=$(awk '$1 == "main_pout_dbm" {value = $3} END {print value}' "$dir/run.log")
    pae=$(awk '$1 == "main_pae_pct" {value = $3} END {print value}' "$dir/run.log")
    [[ -n $pout && -n $pae ]] || { echo "main_convergence: figures missing in $dir/run.log" >&2; return 1; }
    echo "$name $solver $step $settle $pout $pae $((SECONDS - start))" > "$dir/result.txt"
}
export -f run_variant
export out spiceinit root deck netlist

echo "$variants" | xargs -P "$jobs" -L 1 bash -c 'run_variant "$@"' _
{
    printf "%-14s %-7s %6s %7s %10s %9s %9s\n" variant solver step settle pout_dbm pae_pct seconds
    cat "$out"/*/result.txt | awk '{printf "%-14s %-7s %6s %7s %10.4f %9.3f %9s\n", $1, $2, $3, $4, $5, $6, $7}'
} | tee "$out/convergence.txt"
