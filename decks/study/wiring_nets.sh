#!/usr/bin/env bash
# Usage: decks/study/wiring_nets.sh NETLIST [jobs]
# main bench at tt on an rc netlist with the wire resistance of one net at a time
# scaled by 0.01, to find the nets whose wiring costs the stage its power
set -euo pipefail

source "$(dirname "$0")/common.sh"
netlist=$(realpath "${1:?usage: wiring_nets.sh NETLIST [jobs]}")
jobs=${2:-3}
out=$root/build/study/wiring

for file in "$spiceinit" "$netlist" "$root/benches/main.sp" "$root/build/pa2g45/pa2g45_parts.spice"; do
    need_file "$file"
done
grep -q '^\.subckt pa2g45_main ' "$netlist" || fail "$netlist holds no pa2g45_main"

rm -rf "$out"
mkdir -p "$out"

run_net() {
    local net=$1
    local dir=$out/$net
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    # pieces of a net are NET and NET__*, so both ends of a wire must be on it
    awk -v net="$net" '/^R/ {
        split($2, a, "__"); split($3, b, "__")
        if (net == "all" || (a[1] == net && b[1] == net)) $4 = $4 * 0.01
    } {print}' "$netlist" > "$dir/cell.spice"
    sed -e "s|^\.include build/pa2g45/pa2g45_main.spice|.include $dir/cell.spice|" \
        -e "s|^\.include \([a-z]\)|.include $root/\1|" \
        "$root/benches/main.sp" > "$dir/main.sp"
    (cd "$dir" && ngspice -b main.sp > run.log 2>&1) || { echo "wiring_nets: $dir failed" >&2; return 1; }
    local pout pae
    pout=$(awk '$1 == "main_pout_dbm" && $2 == "=" {value = $3} END {print value}' "$dir/run.log")
    pae=$(awk '$1 == "main_pae_pct" && $2 == "=" {value = $3} END {print value}' "$dir/run.log")
    [[ -n $pout && -n $pae ]] || { echo "wiring_nets: figures missing in $dir/run.log" >&2; return 1; }
    echo "$net $pout $pae" > "$dir/result.txt"
}
export -f run_net
export out netlist root spiceinit

nets="none all vss mid main_drain cg_gate main_gate"
printf '%s\n' $nets | xargs -P "$jobs" -I{} bash -c 'run_net {}'
echo "net pout_dbm pae_pct"
for net in $nets; do
    [[ -s $out/$net/result.txt ]] || fail "no result for $net"
    cat "$out/$net/result.txt"
done
