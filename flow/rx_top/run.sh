#!/bin/sh
# Usage: flow/rx_top/run.sh [WORK_FOLDER [TARGET [VARIABLE=VALUE ...]]]
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../../build/flow/rx_top}
[ $# -gt 0 ] && shift
[ $# -gt 0 ] || set -- finish
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$(pwd)" "$@"
