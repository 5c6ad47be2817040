#!/bin/sh
set -e
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

mkdir -p build
yosys -q -l build/meishift_ctrl.yosys.log syn/map.ys
python3 syn/json2spice.py build/meishift_ctrl.json \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
  meishift_ctrl build/meishift_ctrl.sp
grep -c '^X' build/meishift_ctrl.sp | sed 's/^/cells = /'
grep -c 'sg13g2_dfrbp' build/meishift_ctrl.sp | sed 's/^/flops = /'
