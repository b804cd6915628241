#!/bin/sh
# Usage: flow/run.sh TOP [WORK_FOLDER [TARGET [VARIABLE=VALUE ...]]]
set -e
here=$(cd "$(dirname "$0")" && pwd)
top=$1
shift
[ -f "$here/$top/config.mk" ] || { echo "no flow for $top" >&2; exit 1; }
work=${1:-$here/../build/flow/$top}
[ $# -gt 0 ] && shift
[ $# -gt 0 ] || set -- finish
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/$top/config.mk" WORK_HOME="$(pwd)" "$@"
