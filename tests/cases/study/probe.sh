#!/usr/bin/env bash
# Usage: probe.sh COMMON FILE [HINT]
set -euo pipefail
source "$1"
need_file "$2" ${3:+"$3"}
echo "root = $root"
echo "spiceinit = $spiceinit"
echo "threads = $OMP_NUM_THREADS $OPENBLAS_NUM_THREADS"
echo "pdk = $PDK_ROOT $PDK"
