#!/bin/sh
set -u
: "${PDK_ROOT:=/opt/pdk}"
CELLS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RTL="${RTL:-rtl/meishift_ctrl.sv}"

for file in "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v" "$RTL" tb/meishift_ctrl_tb.sv; do
  [ -f "$file" ] || { echo "run_logic: missing $file" >&2; exit 2; }
done
command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "run_logic: Icarus not found" >&2; exit 2; }

work=$(mktemp -d "${TMPDIR:-/tmp}/meishift_logic.XXXXXX")
trap 'rm -rf "$work"' EXIT

# Icarus rejects the kit's specify blocks, so the two hand-placed cells are
# taken without them and the timing-check delayed nets are wired straight through.
awk '/^module sg13g2_(and2_1|lgcp_1) /{keep=1; print "`timescale 1ns/10ps"}
     keep && /^[ \t]*specify/{skip=1}
     keep && !skip && !/wire delayed_/ {gsub(/delayed_/, ""); print}
     keep && /endspecify/{skip=0}
     keep && /^endmodule/{keep=0}' "$CELLS/sg13g2_stdcell.v" > "$work/cells.v"
[ "$(grep -c '^module' "$work/cells.v")" = 2 ] || { echo "run_logic: cell models not found" >&2; exit 2; }

iverilog -g2012 -o "$work/tb.vvp" -s meishift_ctrl_tb \
  "$CELLS/sg13g2_udp.v" "$work/cells.v" "$RTL" tb/meishift_ctrl_tb.sv || exit 2
vvp -n "$work/tb.vvp" > "$work/log" 2>&1
status=$?
grep -v -E '^(failures|reset_unknowns) = ' "$work/log"
failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/log")
unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$work/log")
if [ $status -ne 0 ] || [ -z "$failures" ] || [ -z "$unknowns" ]; then
  echo "run_logic: simulation did not finish" >&2
  exit 2
fi
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
