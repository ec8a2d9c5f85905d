#!/usr/bin/env bash
# switch cell at other sizings
# drc and lvs per sizing
set -uo pipefail

repo=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIZINGS_DIR:-/tmp/sizings}
parallel=3

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export OMP_NUM_THREADS=1

# groups group_fingers finger_w length mim_units mim_side
sizings=(
    "2 4 5.0 0.45 2 10.0"
    "3 5 1.2 0.45 7 4.0"
    "4 16 5.0 0.45 3 10.0"
    "10 14 5.0 0.6 3 10.0"
    "5 7 3.33 0.5 5 7.5"
    "30 16 8.0 0.45 14 20.0"
    "6 1 10.0 10.0 2 28.8"
    "4 48 5.0 0.45 3 10.0"
)

for tool in git make tclsh magic signoff python3; do
    command -v "$tool" >/dev/null || { echo "other_sizings: $tool not found" >&2; exit 1; }
done

commit=$(git -C "$repo" rev-parse HEAD) || exit 1
mkdir -p "$out"
echo "other_sizings: copies of $repo at $commit, folders under $out"
if [[ -n $(git -C "$repo" status --porcelain --untracked-files=no) ]]; then
    echo "other_sizings: note that uncommitted changes in $repo are not in the copies"
fi

# tcl helpers, run from a copy's root
cat >"$out/check.tcl" <<'EOF'
lappend auto_path lib/talload
package require talload::core
package require talload::device

lassign $argv finger_w length group_fingers mim_side
set design [talload::core::read designs/pa2g45.tcl]
foreach key {finger_w length group_fingers mim_side} {
    dict set design $key [set $key]
}
if {[catch {talload::device::check $design} message]} {
    puts $message
    exit 3
}
EOF

cat >"$out/resize.tcl" <<'EOF'
lappend auto_path lib/talload
package require talload::core
package require talload::finger

lassign $argv groups group_fingers finger_w length mim_units mim_side
set path build/pa2g45/device.tcl
set device [talload::core::read $path]
set fingers [expr {$groups * $group_fingers}]
foreach key {groups group_fingers fingers finger_w length mim_side mim_units} {
    dict set device $key [set $key]
}
dict set device width [expr {$fingers * $finger_w}]
dict for {key value} [talload::finger::diffusion $finger_w $group_fingers] {
    dict set device finger_$key [format %.6g $value]
}
talload::core::write $path $device
EOF

name_of() {
    echo "$1x$2-w$3-l$4-mim$5x$6"
}

# message of a failed step from its log
reason() {
    local log=$1 line
    line=$(grep -m1 -B1 'while executing' "$log" | head -n 1)
    [[ -n $line ]] || line=$(grep -v '^[[:space:]]*$' "$log" | tail -n 1)
    echo "${line:-no message}"
}

# status drc lvs area note, one tab-separated line
record() {
    local file=$1
    shift
    (IFS=$'\t'; echo "$*") >"$file"
}

run_sizing() {
    local groups=$1 group_fingers=$2 finger_w=$3 length=$4 mim_units=$5 mim_side=$6
    local name dir copy result message
    name=$(name_of "$@")
    dir=$out/$name
    copy=$dir/copy
    result=$dir/result
    rm -rf "$dir"
    mkdir -p "$copy"

    if ! git -C "$repo" archive "$commit" | tar -x -C "$copy"; then
        record "$result" failed - - - "copy of $commit failed"
        return
    fi
    cd "$copy" || return

    # range check before any run
    message=$(tclsh "$out/check.tcl" "$finger_w" "$length" "$group_fingers" "$mim_side" 2>&1)
    case $? in
        0) ;;
        3) record "$result" refused - - - "$message"; return ;;
        *) record "$result" failed - - - "range check: ${message//$'\n'/ }"; return ;;
    esac

    if ! make device >"$dir/make.log" 2>&1; then
        record "$result" failed - - - "make device: $(reason "$dir/make.log")"
        return
    fi
    if ! tclsh "$out/resize.tcl" "$@" >"$dir/resize.log" 2>&1; then
        record "$result" failed - - - "device.tcl rewrite: $(reason "$dir/resize.log")"
        return
    fi
    if ! tclsh bin/talload netlist designs/pa2g45.tcl >"$dir/netlist.log" 2>&1; then
        record "$result" failed - - - "netlist: $(reason "$dir/netlist.log")"
        return
    fi

    # -o keeps make from running the device step over the rewritten sizing
    rm -f build/pa2g45/gds/pa2g45_switch.gds
    if ! make -o build/pa2g45/device.tcl layout >"$dir/layout.log" 2>&1; then
        local log=build/pa2g45/switch.magic.log
        [[ -f $log ]] || log=$dir/layout.log
        record "$result" failed - - - "make layout: $(reason "$log")"
        return
    fi
    if [[ ! -s build/pa2g45/gds/pa2g45_switch.gds ]]; then
        record "$result" failed - - - "make layout wrote no gds"
        return
    fi

    signoff run signoff/pa2g45.toml --only drc,lvs >"$dir/signoff.log" 2>&1
    local drc lvs area verdict status=pass
    drc=$(awk '$2 == "drc" { print $1; exit }' "$dir/signoff.log")
    lvs=$(awk '$2 == "lvs" { print $1; exit }' "$dir/signoff.log")
    verdict=$(grep -v '^[[:space:]]*$' "$dir/signoff.log" | tail -n 1)
    area=$(python3 -c '
import json, sys
figures = json.load(open(sys.argv[1])).get("figures", {})
value = figures.get("pa2g45_switch.area_um2")
print("-" if value is None else "%.1f" % value)
' build/signoff/pa2g45/report.json 2>/dev/null) || area=-
    [[ ${drc:-} == PASS && ${lvs:-} == PASS ]] || status=fail
    [[ $status == fail ]] || verdict=""
    record "$result" "$status" "${drc:-none}" "${lvs:-none}" "${area:--}" "$verdict"
}

# at most three sizings at once
for sizing in "${sizings[@]}"; do
    while (( $(jobs -rp | wc -l) >= parallel )); do
        wait -n
    done
    run_sizing $sizing &
done
wait

table=$out/results.tsv
printf 'sizing\tstatus\tdrc\tlvs\tarea_um2\tnote\n' >"$table"
printf '%-30s %-8s %-5s %-5s %9s  %s\n' sizing status drc lvs area_um2 note
failures=0
for sizing in "${sizings[@]}"; do
    name=$(name_of $sizing)
    if [[ -f $out/$name/result ]]; then
        IFS=$'\t' read -r status drc lvs area note <"$out/$name/result"
    else
        status=failed drc=- lvs=- area=- note="no result"
    fi
    [[ $status == pass || $status == refused ]] || failures=$((failures + 1))
    [[ $status == fail ]] && note="$note (logs in $out/$name/copy/build/signoff/pa2g45)"
    printf '%-30s %-8s %-5s %-5s %9s  %s\n' "$name" "$status" "$drc" "$lvs" "$area" "$note"
    printf '%s\t%s\t%s\t%s\t%s\t%s\n' "$name" "$status" "$drc" "$lvs" "$area" "$note" >>"$table"
done

echo "other_sizings: $failures sizing(s) failed, table in $table"
[[ $failures -eq 0 ]]
