#!/usr/bin/env bash
# flow/run.sh: yamaq_div3 (rtl/yamaq_div3.sv) through the kit's stock
# OpenROAD-flow-scripts ($FLOW_HOME, platform sky130hd) with flow/config.mk
# and flow/constraint.sdc, into an out-of-tree folder OUT: $SIGNOFF_DIR when
# set (the bench divider_flow), else build/flow. The flow's work, logs,
# reports and results go under OUT/orfs, its log to OUT/flow.log; nothing is
# written under $FLOW_HOME and nothing of it is copied into the project.
#
# Prints as "name = number", from the flow's own reports of the routed design:
#   violations      routing DRC (the detailed router's 5_route_drc.rpt, shorts
#                   included) + antenna nets (check_antennas after routing)
#                   + supply nets not in one piece (the final report's IR
#                   check). A signal net left open stops the flow itself
#                   (detail_route.tcl: "Design has unrouted nets").
#   setup_slack_ns  worst setup slack (recovery included) over the slow and
#   hold_slack_ns   fast corners, and the worst hold (removal included): each
#                   corner timed alone (flow/corners.tcl on the final
#                   database, OpenRCX parasitics, the committed SDC with its
#                   5% derates) at the shortest EVT period of that corner
#                   (flow/constraint.sdc: 1.8 ns fast, 3.4 ns slow),
# then each corner's own figures, and the flow's own final metrics, which time
# both corners at 1.8 ns (for information). It exits non-zero, with no figure, if the
# flow fails or a report it reads is missing or unparsed.
set -u -o pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${SIGNOFF_DIR:-$ROOT/build/flow}
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
WORK=$OUT/orfs
die() { echo "flow/run.sh: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] || die "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"

# a fresh run every time: the flow's make would keep stale steps
rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)
# two threads at most (the machine is shared); make runs in the work folder,
# so that a file a tool drops in its current folder lands there too
( cd "$WORK" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2 finish ) \
  > "$OUT/flow.log" 2>&1 \
  || { tail -n 30 "$OUT/flow.log" >&2; die "the flow failed (log: $OUT/flow.log)"; }
flow_s=$(( $(date +%s) - start ))

D=sky130hd/yamaq_div3/base
REP=$WORK/reports/$D
RES=$WORK/results/$D
LOGS=$WORK/logs/$D
for f in "$REP/5_route_drc.rpt" "$REP/drt_antennas.log" "$LOGS/5_2_route.log" \
         "$LOGS/6_report.log" "$LOGS/6_report.json" "$RES/6_final.v" \
         "$RES/6_final.odb" "$RES/6_final.spef" "$RES/6_final.sdc"; do
  [ -f "$f" ] || die "missing $f"
done

# the final timing has the SDC's derates only if the flow's write_sdc kept
# them, and the SDC's waveform only if flow/grt_clock.tcl restored it
for e in early late; do
  grep -q "^set_timing_derate.*-$e" "$RES/6_final.sdc" || die "no -$e derate in $RES/6_final.sdc"
done
grep -q '^create_clock -name evt .*-waveform {0.0000 1.2000}' "$RES/6_final.sdc" \
  || die "the final SDC lost EVT's waveform: $RES/6_final.sdc"

# routing DRC: each violation in the detailed router's report starts with
# "violation type:"; the router's own last count must agree
drc=$(grep -c '^ *violation type:' "$REP/5_route_drc.rpt")
drt=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$LOGS/5_2_route.log" | tail -n 1)
[ -n "$drt" ] || die "no DRT-0199 violation count in $LOGS/5_2_route.log"
[ "$drc" -eq "$drt" ] || die "5_route_drc.rpt lists $drc violations, the router counted $drt"

# antennas: the last check_antennas of the routing step (the one that writes
# drt_antennas.log), "Found N net violations."
ant=$(sed -n 's/^\[INFO ANT-0002\] Found \([0-9]*\) net violations\.$/\1/p' "$LOGS/5_2_route.log" | tail -n 1)
[ -n "$ant" ] || die "no ANT-0002 net-violation count in $LOGS/5_2_route.log"

# supply nets in one piece: the final report's "All shapes on net X are
# connected" for VDD and VSS
opens=0
for n in VDD VSS; do
  grep -q "PSM-0040\] All shapes on net $n are connected" "$LOGS/6_report.log" || opens=$((opens + 1))
done
grep -q 'IR report' "$LOGS/6_report.log" || die "no IR check in $LOGS/6_report.log"

# the flow's own final metrics (both corners at once, at the 1.8 ns that the
# flow works at): printed for information, not the figures
slacks=$(python3 - "$LOGS/6_report.json" <<'EOF'
import json, sys
m = json.load(open(sys.argv[1]))
print(float(m["finish__timing__setup__ws"]), float(m["finish__timing__hold__ws"]))
EOF
) || die "unparsed $LOGS/6_report.json"
read -r flow_setup flow_hold <<< "$slacks"

# the figures: each corner alone (flow/corners.tcl), with the Liberty file
# that the final report read for it and the committed SDC at that corner's
# shortest EVT (flow/constraint.sdc says why)
libs=$(sed -n 's/^read_liberty -corner \([a-z]*\) \(.*\)$/\1 \2/p' "$LOGS/6_report.log")
[ "$(echo "$libs" | awk '{print $1}' | sort -u | tr '\n' ' ')" = "fast slow " ] \
  || die "the final report did not read the slow and fast Liberty files"
corners=""
for c in slow fast; do
  lib=$(echo "$libs" | awk -v c=$c '$1 == c {print $2}')
  [ "$(echo "$lib" | wc -w)" -eq 1 ] || die "not one Liberty file for the $c corner: $lib"
  out=$(YAMAQ_RES=$RES YAMAQ_CORNER=$c YAMAQ_LIB=$lib YAMAQ_EVT_CORNER=$c \
        YAMAQ_SDC="$ROOT/flow/constraint.sdc" \
        openroad -no_init -no_splash -exit "$ROOT/flow/corners.tcl" 2>&1) \
    || { echo "$out" >&2; die "flow/corners.tcl failed at the $c corner"; }
  out=$(echo "$out" | grep -E '^[a-z_]+ = -?[0-9.]+$')
  [ "$(echo "$out" | wc -l)" -eq 6 ] || die "flow/corners.tcl printed at the $c corner: $out"
  corners="$corners$out"$'\n'
done
slacks=$(python3 - <<EOF
f = dict(l.split(" = ") for l in """$corners""".strip().splitlines())
print(min(float(f["setup_slack_slow_ns"]), float(f["setup_slack_fast_ns"])),
      min(float(f["hold_slack_slow_ns"]), float(f["hold_slack_fast_ns"])))
EOF
) || die "unparsed corner figures: $corners"
read -r setup hold <<< "$slacks"

echo "violations = $(( drc + ant + opens ))"
echo "drc_violations = $drc"
echo "antenna_violations = $ant"
echo "supply_opens = $opens"
printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
printf '%s' "$corners"
printf 'flow_setup_slack_1p8ns_ns = %.4f\n' "$flow_setup"
printf 'flow_hold_slack_ns = %.4f\n' "$flow_hold"
echo "flow_s = $flow_s"
