#!/bin/sh
set -u
: "${PDK_ROOT:=/opt/pdk}"
CELLS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RTL="${RTL:-rtl/meishift_ctrl.sv}"
NETLIST="${NETLIST:-build/flow/results/ihp-sg13g2/meishift_ctrl/base/6_final.v}"

for file in "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v" "$RTL" tb/meishift_ctrl_tb.sv; do
  [ -f "$file" ] || { echo "run_logic: missing $file" >&2; exit 2; }
done
[ -f "$NETLIST" ] || { echo "run_logic: no flow netlist at $NETLIST, which 'make flow' writes" >&2; exit 2; }
command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "run_logic: Icarus not found" >&2; exit 2; }

work=$(mktemp -d "${TMPDIR:-/tmp}/meishift_logic.XXXXXX")
trap 'rm -rf "$work"' EXIT

# CELL MODELS
# Icarus rejects the kit's specify blocks, so they are dropped. Their timing
# checks drove the delayed_ nets, which now follow their pins through a buffer
# of their own, so the bench can force one flop's inputs without its neighbours.
awk '/^[ \t]*specify/ {skip = 1}
     !skip {print}
     !skip && /^[ \t]*wire delayed_/ {
       line = $0
       sub(/^[ \t]*wire/, "", line)
       gsub(/[ \t;]/, "", line)
       count = split(line, nets, ",")
       for (i = 1; i <= count; i++) printf "\tbuf (%s, %s);\n", nets[i], substr(nets[i], 9)
     }
     /endspecify/ {skip = 0}' "$CELLS/sg13g2_stdcell.v" > "$work/cells.v"

for cell in sg13g2_and2_1 sg13g2_lgcp_1 $(awk '$1 ~ /^sg13g2_/ {print $1}' "$NETLIST" | sort -u); do
  grep -q "^module $cell " "$work/cells.v" || { echo "run_logic: no model of $cell" >&2; exit 2; }
done

# REGISTER ACCESS ON THE NETLIST
# The flow keeps each register bit's name on its flop (\count[0]$_DFF_PN0_).
awk -v out="$work/netlist_state.svh" '
  # A task that sets the listed registers: D forced, a clock edge, then both released
  function deposit(task, list,    names, count, n, bit, step, path, arguments) {
    count = split(list, names, " ")
    for (n = 1; n <= count; n++)
      arguments = arguments (n > 1 ? ", " : "") sprintf("logic [%d:0] %s", width[names[n]] - 1, names[n])
    printf "\ntask automatic %s(%s);\n", task, arguments > out
    for (step = 1; step <= 4; step++) {
      if (step == 2 || step == 3) print "  #0.01;" > out
      for (n = 1; n <= count; n++)
        for (bit = 0; bit < width[names[n]]; bit++) {
          path = flop[names[n], bit]
          if (step == 1) printf "  if (%s[%d]) force %s.delayed_D = 1\047b1; else force %s.delayed_D = 1\047b0;\n", names[n], bit, path, path > out
          if (step == 2) printf "  force %s.delayed_CLK = 1\047b1;\n", path > out
          if (step == 3) printf "  release %s.delayed_CLK;\n", path > out
          if (step == 4) printf "  release %s.delayed_D;\n", path > out
        }
    }
    print "endtask" > out
  }

  $1 ~ /^sg13g2_/ && $2 ~ /^\\(count|kick|ready_q|code_q|code_q_prev)(\[[0-9]+\])?\$_DFF_[A-Z0-9]+_$/ {
    name = substr($2, 2)
    sub(/\$_DFF.*/, "", name)
    bit = 0
    if (match(name, /\[[0-9]+\]/)) {
      bit = substr(name, RSTART + 1, RLENGTH - 2)
      name = substr(name, 1, RSTART - 1)
    }
    if ($1 !~ /^sg13g2_dfrbpq?_[12]$/) {
      printf "run_logic: %s is a %s, not a kit D flop\n", $2, $1 > "/dev/stderr"
      bad = 1
    }
    flop[name, bit] = "dut." $2 " "
    found[name]++
  }
  END {
    width["count"] = 4; width["kick"] = 3; width["ready_q"] = 1; width["code_q"] = 4; width["code_q_prev"] = 4
    for (name in width)
      if (found[name] != width[name]) {
        printf "run_logic: %d flops of %s in the netlist, expected %d\n", found[name], name, width[name] > "/dev/stderr"
        bad = 1
      }
    if (bad) exit 1

    print "function automatic logic [3:0] code_q_now();" > out
    printf "  return {%s.Q, %s.Q, %s.Q, %s.Q};\n", flop["code_q", 3], flop["code_q", 2], flop["code_q", 1], flop["code_q", 0] > out
    print "endfunction" > out
    deposit("set_state", "count kick ready_q code_q_prev")
    deposit("set_code", "code_q code_q_prev")
  }' "$NETLIST" || exit 2

# RUNS
# name, then iverilog's sources and options
simulate() {
  name=$1
  shift
  iverilog -g2012 -o "$work/$name.vvp" -s meishift_ctrl_tb "$@" || exit 2
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
  status=$?
  grep -v -E '^(failures|reset_unknowns) = ' "$work/$name.log" | sed "s/^/# $name: /"
  run_failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/$name.log")
  run_unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$work/$name.log")
  if [ $status -ne 0 ] || [ -z "$run_failures" ] || [ -z "$run_unknowns" ]; then
    echo "run_logic: $name simulation did not finish" >&2
    exit 2
  fi
  echo "# $name: $run_failures failures, $run_unknowns unknown outputs after reset"
  failures=$((failures + run_failures))
  unknowns=$((unknowns + run_unknowns))
}

failures=0
unknowns=0
simulate rtl "$CELLS/sg13g2_udp.v" "$work/cells.v" "$RTL" tb/meishift_ctrl_tb.sv

# Counts past the 4-bit and 3-bit registers of the shipped parameters, so
# that a register width that does not follow its parameter wraps and fails.
simulate rtl_wide -Pmeishift_ctrl_tb.N_BOOST=16 -Pmeishift_ctrl_tb.N_READY=18 -Pmeishift_ctrl_tb.N_KICK=8 \
  "$CELLS/sg13g2_udp.v" "$work/cells.v" "$RTL" tb/meishift_ctrl_tb.sv
simulate netlist -DNETLIST -I "$work" "$CELLS/sg13g2_udp.v" "$work/cells.v" "$NETLIST" tb/meishift_ctrl_tb.sv

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
