#!/bin/sh
# byte_logic through the stock OpenROAD flow: flow/run.sh [work folder [make targets and variables]]
set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow_dir/../build/flow}
: "${FLOW_HOME:?must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?must name the PDK}"
if [ $# -gt 1 ]; then shift; else set -- finish; fi

mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

# Every core by default, because nproc follows OMP_NUM_THREADS, which the sign-off sets to 1 for a bench

make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-$(getconf _NPROCESSORS_ONLN)}" "$@"
