#!/bin/sh
# The tile's control logic (ttd_tile_ctrl) through the stock ORFS flow on sky130hd, then its sign-off timing.
#   flow/run.sh [OUT]     OUT: $SIGNOFF_DIR under signoff (command bench `flow`), else build/flow
# Every output of the flow lands in OUT (WORK_HOME), none in the repository or in $FLOW_HOME.
# Prints setup_slack_ns, hold_slack_ns (worst over the slow and fast corners, 5 % derate, routed
# with its extracted parasitics), violations (detailed-route DRC + antenna), cells, area_um2 and
# flow_minutes; exits non-zero if the flow fails or a report is missing.
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-${SIGNOFF_DIR:-$ROOT/build/flow}}
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
export TMPDIR=/tmp          # Yosys's abc hangs on a long TMPDIR
export TERM=${TERM:-xterm}  # ... and where TERM is unset or dumb
[ "$TERM" = dumb ] && export TERM=xterm
export NUM_CORES=2          # the machine is shared

# a fresh run every time: no stale stage is taken for up to date
rm -rf "$OUT/results" "$OUT/logs" "$OUT/reports" "$OUT/objects"
start=$(date +%s)
make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT" NUM_CORES=2 \
    finish > "$OUT/flow.log" 2>&1 || { tail -30 "$OUT/flow.log"; echo "flow failed (log $OUT/flow.log)"; exit 1; }
end=$(date +%s)

DESIGN=ttd_tile_ctrl         # flow/config.mk's DESIGN_NICKNAME
RES=$OUT/results/sky130hd/$DESIGN/base
REP=$OUT/reports/sky130hd/$DESIGN/base
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$RES/6_final.sdc" "$REP/5_route_drc.rpt"; do
    [ -f "$f" ] || { echo "missing: $f"; exit 1; }
done

# Detailed-route DRC: the router's final report, one 'violation type:' line a marker.
drc=$(grep -c 'violation type' "$REP/5_route_drc.rpt" || true)
echo "drc_markers = $drc"

LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for c in slow fast; do
    case $c in
        slow) lib=$LIBS/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$LIBS/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    RESULTS_DIR=$RES LIB=$lib CORNER=$c openroad -exit -no_init "$ROOT/flow/sta.tcl" \
        > "$OUT/sta_$c.log" 2>&1 || { tail -30 "$OUT/sta_$c.log"; echo "timing at $c failed"; exit 1; }
    for k in ${c}_setup_slack_ns ${c}_hold_slack_ns antenna_violations cells area_um2; do
        grep -q "^$k = " "$OUT/sta_$c.log" || { echo "missing $k (log $OUT/sta_$c.log)"; exit 1; }
    done
    grep -E "^${c}_(setup|hold)_slack_ns = " "$OUT/sta_$c.log"
done
val() { grep "^$1 = " "$2" | tail -1 | awk '{ print $3 }'; }
ant=$(val antenna_violations "$OUT/sta_slow.log")
awk -v a="$(val slow_setup_slack_ns "$OUT/sta_slow.log")" -v b="$(val fast_setup_slack_ns "$OUT/sta_fast.log")" \
    'BEGIN { print "setup_slack_ns = " (a < b ? a : b) }'
awk -v a="$(val slow_hold_slack_ns "$OUT/sta_slow.log")" -v b="$(val fast_hold_slack_ns "$OUT/sta_fast.log")" \
    'BEGIN { print "hold_slack_ns = " (a < b ? a : b) }'
echo "antenna_violations = $ant"
echo "violations = $((drc + ant))"
echo "cells = $(val cells "$OUT/sta_slow.log")"
echo "area_um2 = $(val area_um2 "$OUT/sta_slow.log")"
echo "flow_minutes = $(awk "BEGIN { printf \"%.1f\", ($end - $start) / 60 }")"
