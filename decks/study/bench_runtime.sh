#!/usr/bin/env bash
# Usage: decks/study/bench_runtime.sh RUNS [jobs]
# RUNS is a spec folder that signoff left, for example build/signoff/pa2g45/spec
set -euo pipefail

source "$(dirname "$0")/common.sh"
runs=$(realpath "${1:?usage: bench_runtime.sh RUNS [jobs]}")
jobs=${2:-4}
out=$root/build/study/runtime

python=$root/build/venv/bin/python

[[ -x $python ]] || fail "$python missing, run make venv"
for folder in main/tt_vdd_1.0 main_amam/tt idle/tt_vdd_1.0; do
    for file in run.sp cells.spice; do
        need_file "$runs/$folder/$file"
    done
done

rm -rf "$out"
mkdir -p "$out"

# the benches as committed before the runtime changes: 1 ps and 15 settling periods,
# idle ramped over 20 ns with the kick at 30 ns and a 5 ps step
cat > "$out/rf.sed" <<'SED'
s|^\.param settle_periods=[0-9]* measure_periods=10 tstep=4p$|.param settle_periods=15 measure_periods=10 tstep=1p|
SED
cat > "$out/idle.sed" <<'SED'
s|^\.param tkick=4n tstop=29n$|.param tramp=20n tkick=30n tstop=55n|
s|^Vdd1 vdd1 0 dc {vdd}$|Vdd1 vdd1 0 dc {vdd} pwl(0 0 {tramp} {vdd})|
s|^Vb1 bias 0 dc {vb1}$|Vb1 bias 0 dc {vb1} pwl(0 0 {tramp} {vb1})|
s|^tran 20p \$&tstop 0 20p$|tran 5p $\&tstop 0 5p|
SED

# the committed AM-AM bench one supply step a run, so that its five steps run side by side
for level in 0 1 2 3 4; do
    { cat "$out/rf.sed"
      echo "0,/^let k = 0\$/s//let k = 0 + $level/"
      echo "0,/^while k < 5\$/s//while k < 1 + $level/"
    } > "$out/amam_$level.sed"
done

# name, bench folder, edits
variants="main_changed main/tt_vdd_1.0 none
main_committed main/tt_vdd_1.0 rf
main_amam_changed main_amam/tt none
main_amam_committed_0 main_amam/tt amam_0
main_amam_committed_1 main_amam/tt amam_1
main_amam_committed_2 main_amam/tt amam_2
main_amam_committed_3 main_amam/tt amam_3
main_amam_committed_4 main_amam/tt amam_4
idle_changed idle/tt_vdd_1.0 none
idle_committed idle/tt_vdd_1.0 idle"

run_variant() {
    local name=$1 source=$2 edits=$3
    local dir=$out/$name
    mkdir -p "$dir"
    cp "$runs/$source/cells.spice" "$spiceinit" "$dir/"
    if [[ $edits == none ]]; then
        cp "$runs/$source/run.sp" "$dir/run.sp"
    else
        sed -f "$out/$edits.sed" "$runs/$source/run.sp" > "$dir/run.sp"
        local expected
        expected=$(grep -c '^s|\|^0,' "$out/$edits.sed")
        [[ $(diff "$runs/$source/run.sp" "$dir/run.sp" | grep -c '^>') -eq $expected ]] \
            || { echo "bench_runtime: not every edit of $edits.sed applies to $source" >&2; return 1; }
    fi
    (cd "$dir" && /usr/bin/time -f %U -o core.txt ngspice -b run.sp > run.log 2>&1) \
        || { echo "bench_runtime: $dir failed" >&2; return 1; }
    if [[ $source == main/* ]]; then
        (cd "$dir" && SIGNOFF_DIR=$dir "$python" "$root/benches/main_post.py" "$dir" >> run.log 2>&1) \
            || { echo "bench_runtime: post of $dir failed" >&2; return 1; }
    fi
    { echo "$name core_s = $(cat "$dir/core.txt")"; grep -E '^(main|idle)_[a-z0-9_]+ = ' "$dir/run.log"; } \
        | tr -s ' ' > "$dir/result.txt"
}
export -f run_variant
export out runs root python spiceinit

echo "$variants" | xargs -P "$jobs" -L 1 bash -c 'run_variant "$@"' _
for name in $(echo "$variants" | cut -d' ' -f1); do
    [[ -s $out/$name/result.txt ]] || fail "no result for $name"
    tr '\n' ' ' < "$out/$name/result.txt"
    echo
done

# the committed AM-AM figure from the step of each run
steps=(full 562 316 178)
pouts=()
for level in 0 1 2 3; do
    value=$(awk -v name="main_amam_pout_${steps[$level]}_dbm" '$1 == name {print $3}' "$out/main_amam_committed_$level/result.txt")
    [[ -n $value ]] || fail "no step $level in the committed AM-AM runs"
    pouts+=("$value")
done
awk -v p0="${pouts[0]}" -v p1="${pouts[1]}" -v p2="${pouts[2]}" -v p3="${pouts[3]}" 'BEGIN {
    split("0.562 0.316 0.178", level, " "); split(p1 " " p2 " " p3, pout, " ")
    worst = 0
    for (k = 1; k <= 3; k++) {
        error = pout[k] - p0 - 20 * log(level[k]) / log(10)
        if (error < 0) error = -error
        if (error > worst) worst = error
    }
    printf "main_amam_committed main_amam_err_db = %.6g\n", worst
}'
