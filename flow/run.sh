#!/bin/sh
set -eu

if [ $# -ne 1 ] || [ -z "$1" ]; then
  echo "usage: sh flow/run.sh OUTDIR" >&2
  exit 2
fi
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
# make splits paths at spaces and reads colons, so the flow's paths keep to plain characters
case "$out$root" in
  *[!A-Za-z0-9_./+-]*) echo "run.sh: $out or $root has a character that make can't take" >&2; exit 2 ;;
esac
base=sky130hd/trsw_seq/base
config=$root/flow/config.mk

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# every run starts clean, so that no file of an earlier one is read
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects" "$out/sta"
mkdir -p "$out/sta"

# the flow works in OUTDIR, on two cores at most
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$out" \
    NUM_CORES=2) > "$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  fail "flow failed, see $out/flow.log"
fi
results=$out/results/$base
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "flow left no $results/$file"
done

# each corner in a session of its own, with the liberty the flow repaired against
set --
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$(cd "$out" && make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$out" \
    "print-$key" | sed -n "s/^$key: //p")
  [ -n "$lib" ] && [ -s "$lib" ] || fail "no liberty for corner $corner: '$lib'"
  log=$out/sta/$corner.log
  if ! FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
      openroad -exit -no_init -threads 1 -log "$log" "$root/flow/sta.tcl" > "$out/sta/$corner.out" 2>&1; then
    tail -n 20 "$out/sta/$corner.out" >&2
    fail "timing at corner $corner failed, see $log"
  fi
  set -- "$@" --sta "$corner=$log"
done

# the macro places the gds of the build's own flow run, so the netlist timed here must equal it
exec python3 "$root/flow/figures.py" "$@" \
  --drc-report "$out/reports/$base/5_route_drc.rpt" --route-log "$out/logs/$base/5_2_route.log" \
  --placed "$results/6_final.v" "$root/build/flow/results/$base/6_final.v"
