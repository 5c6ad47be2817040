#!/bin/sh
set -u
[ $# -eq 1 ] || { echo "usage: sh flow/run.sh OUTPUT_FOLDER" >&2; exit 2; }
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1" && out=$(cd "$1" && pwd) || exit 2
platform=$FLOW_HOME/platforms/ihp-sg13g2
stage=ihp-sg13g2/meishift_ctrl/base

# STOCK FLOW
# Every run starts again from synthesis, so no stage is left from older settings.
for part in logs objects reports results; do
  rm -rf "$out/$part/ihp-sg13g2/meishift_ctrl"
done
# ORFS's stages are not safe under a parallel make, so a caller's job server is dropped
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$out" NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  echo "flow: the ORFS flow failed, see $out/flow.log" >&2
  exit 1
fi

# TIMING, AREA AND POWER OF 6_final
mkdir -p "$out/sta"
if ! FLOW_RESULTS="$out/results/$stage" FLOW_REPORTS="$out/sta" FLOW_SDC="$root/flow/constraint.sdc" \
    SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
    FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    TYP_LIB="$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
    openroad -no_init -threads 2 -exit "$root/flow/final_sta.tcl" > "$out/sta/sta.log" 2>&1; then
  tail -n 20 "$out/sta/sta.log" >&2
  echo "flow: timing of 6_final failed, see $out/sta/sta.log" >&2
  exit 1
fi

python3 "$root/flow/figures.py" "$out/sta/sta.log" "$out/logs/$stage/5_2_route.log"
