#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow, from scratch
# yosys-abc hangs where TMPDIR is long
export TMPDIR=/tmp
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
(cd "$work/orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs") \
  >"$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the stock flow failed, see $work/flow.log"; }

design=ihp-sg13g2/babad_ctrl/base
results=$work/orfs/results/$design
for file in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "no $file in $results"
done

# routed design, one corner per session
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
rm -rf "$work/timing"
mkdir -p "$work/timing"
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/timing/sta_$corner.log
  STA_LIBERTY=$lib STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
  STA_SDC=$root/flow/constraint.sdc STA_CORNER=$corner STA_REPORTS=$work/timing \
    sta -no_init -exit "$root/flow/sta.tcl" >"$log" 2>&1 || { cat "$log" >&2; fail "timing at the $corner corner failed"; }
  # a constraint that names nothing is only a warning in OpenSTA
  ! grep -E '^(Warning|Error)' "$log" >&2 || fail "timing at the $corner corner warned, see $log"
done

# violations: detailed-route DRC entries (5_route_drc.rpt) plus antenna nets of the check after
# antenna repair (5_2_route.log, listed in drt_antennas.log)
python3 "$root/flow/figures.py" "$work/orfs/reports/$design" "$work/orfs/logs/$design" "$work/timing"
