#!/bin/bash
# usage: batch.sh JOBFILE ; each line: NAME CORNER LEVEL  (cell build/sim/route_j/v/NAME.spice)
cd /work/main
run_one() {
  name=$1; corner=$2; level=$3
  python3 -m design.rx_afe.route_j.probe --corner $corner --level $level --cell build/sim/route_j/v/$name.spice \
    --out build/sim/route_j/r/${name}_${corner}_$level > build/sim/route_j/r/${name}_${corner}_$level.txt 2>&1
  tail -11 build/sim/route_j/r/${name}_${corner}_$level.txt | head -1 | sed "s/^/$name /"
}
export -f run_one
mkdir -p build/sim/route_j/r
xargs -P 3 -L 1 bash -c 'run_one "$@"' _ < "$1"
