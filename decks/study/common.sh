# sourced by the study scripts, after their set -euo pipefail
# only shell builtins are used here, so that the ngspice check runs on any PATH
study=${0##*/}
study=${study%.sh}
study_dir=${BASH_SOURCE[0]%/*}
[[ $study_dir == "${BASH_SOURCE[0]}" ]] && study_dir=.
root=$(cd "$study_dir/../.." && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit

fail() {
    echo "$study: $*" >&2
    exit 1
}

# need_file FILE [HINT]
need_file() {
    [[ -f $1 ]] || fail "missing $1${2:+, $2}"
}

# bash's command -v also returns a file without the execute bit
[[ -x $(command -v ngspice) ]] || fail "ngspice not found"
