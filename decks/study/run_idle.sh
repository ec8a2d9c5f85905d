#!/usr/bin/env bash
# Usage: decks/study/run_idle.sh [corners|damping|all]
set -euo pipefail

selection=${1:-all}
case $selection in
    corners|damping|all) ;;
    *) echo "run_idle: unknown selection '$selection'" >&2; exit 2 ;;
esac

source "$(dirname "$0")/common.sh"
deck=$root/decks/study/idle_stability.sp
out=$root/build/study/idle
need_file "$spiceinit"
need_file "$deck"

keys=(cgg_f l4_h r4_ohm damp_f0_w l4_loss_f0_w rg_loss_f0_w id_a gm_s rg_ohm
      vdrain_v zgate_re_min_ohm zgate_re_min_hz zgate_xings zgate_xing_re_ohm
      zgate_xing_hz gate_pp_base_v gate_pp_early_v gate_pp_mid_v gate_pp_late_v
      drain_pp_base_v drain_pp_early_v drain_pp_late_v drain_max_v gate_ratio
      gate_ratio_mid drain_ratio idle_done)
columns=(rg_ohm id_a gm_s zgate_xing_hz zgate_xing_re_ohm zgate_re_min_ohm
         gate_pp_base_v gate_pp_early_v gate_ratio drain_pp_early_v drain_ratio
         drain_max_v damp_f0_w rg_loss_f0_w)

# gate resistance offset per variant, zero keeps the kit card
# the kit card adds rgo = 35 ohm once per instance whatever the finger count,
# so group16 and finger scale it to 19 groups of 16 fingers and to 304 fingers
declare -A rgo=([kit]=0 [group16]=1.8421 [finger]=0.11513)

mkdir -p "$out"
table=$out/results.tsv
failures=0
gate_l=0

classify() {
    awk -v r="$1" 'BEGIN {
        if (r < 0.1) print "decays"; else if (r < 0.9) print "slow";
        else if (r < 1.1) print "sustained"; else print "grows" }'
}

run_point() {
    local name=$1 variant=$2 corner=$3 temp=$4 vdd1=$5 vb1=$6 rseries=$7 rshunt=$8
    local dir=$out/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    cp "$deck" "$dir/idle_stability.sp"
    cat >"$dir/point.sp" <<EOF
.lib cornerMOShv.lib mos_$corner
.temp $temp
.param vdd1=$vdd1 vb1=$vb1 gate_l=$gate_l rseries=$rseries rshunt=$rshunt rgo=${rgo[$variant]}
EOF

    local start end rc=0
    start=$(date +%s.%N)
    (cd "$dir" && ngspice -b idle_stability.sp >ngspice.log 2>&1) || rc=$?
    end=$(date +%s.%N)
    local seconds
    seconds=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.2f", b - a }')

    # every key must be present once as a number, any error line fails the point
    local problem=""
    [[ $rc -eq 0 ]] || problem="ngspice exit $rc"
    if grep -qiE '^ *error|failed' "$dir/ngspice.log"; then
        problem="${problem:+$problem, }error in log"
    fi
    declare -A value=()
    local key number
    for key in "${keys[@]}"; do
        number=$(awk -v k="$key" '$1 == k && $2 == "=" { print $3; exit }' "$dir/ngspice.log")
        if [[ ! $number =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
            problem="${problem:+$problem, }no $key"
        fi
        value[$key]=$number
    done

    if [[ -n $problem ]]; then
        failures=$((failures + 1))
        printf '%s\tFAIL\t%s\n' "$name" "$problem" | tee -a "$table"
        return 1
    fi

    local row=("$name" "$variant" "$corner" "$temp" "$vdd1" "$vb1" "$rseries" "$rshunt")
    for key in "${columns[@]}"; do
        row+=("${value[$key]}")
    done
    row+=("$(classify "${value[gate_ratio]}")" "$seconds")
    (IFS=$'\t'; echo "${row[*]}") | tee -a "$table"
    last_l4=${value[l4_h]}
}

points() {
    local variant=$1 rseries=$2 rshunt=$3 suffix=$4
    local vdd1 vb1
    for vb1 in 1.27 1.1 1.4; do
        for vdd1 in 0.178 0.5 1.0 1.1; do
            run_point "$variant-tt27-vdd$vdd1-vb$vb1$suffix" "$variant" tt 27 "$vdd1" "$vb1" "$rseries" "$rshunt" || true
        done
    done
    for vdd1 in 0.178 0.5 1.0 1.1; do
        run_point "$variant-ss85-vdd$vdd1-vb1.27$suffix" "$variant" ss 85 "$vdd1" 1.27 "$rseries" "$rshunt" || true
        run_point "$variant-ffm40-vdd$vdd1-vb1.27$suffix" "$variant" ff -40 "$vdd1" 1.27 "$rseries" "$rshunt" || true
    done
}

header=(point variant corner temp vdd1 vb1 rseries rshunt "${columns[@]}" verdict seconds)
(IFS=$'\t'; echo "${header[*]}") | tee "$table"

# l4 is sized once at the nominal point with the kit card and then held
last_l4=""
run_point l4-sizing kit tt 27 1.0 1.27 0 1e12 || { echo "run_idle: l4 sizing failed" >&2; exit 1; }
gate_l=$last_l4
echo "l4_h = $gate_l"

if [[ $selection == corners || $selection == all ]]; then
    for variant in kit group16 finger; do
        points "$variant" 0 1e12 ""
    done
fi

if [[ $selection == damping || $selection == all ]]; then
    for variant in group16 finger; do
        for rseries in 0.5 1 2 3 4 5; do
            points "$variant" "$rseries" 1e12 "-rs$rseries"
        done
        for rshunt in 400 200 100 50 20; do
            points "$variant" 0 "$rshunt" "-rsh$rshunt"
        done
    done
fi

echo "run_idle: $failures failed point(s), table in $table"
[[ $failures -eq 0 ]]
