#!/bin/sh
# Stock OpenROAD flow for the DWA, from scratch: flow/dwa_flow.sh [WORK_HOME], default build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# run-time copies of the platform's tracks and layer adjustment
sed -E 's/^make_tracks (Metal[1-5]) .*/make_tracks \1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42/' \
  "$platform/make_tracks.tcl" > "$work/make_tracks.tcl"
sed -E 's/^(set_global_routing_layer_adjustment .*) 0\.05$/\1 0.3/' "$platform/fastroute.tcl" > "$work/fastroute.tcl"
test "$(grep -c 'x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42$' "$work/make_tracks.tcl")" -eq 5 \
  || { echo "dwa_flow: the platform's make_tracks.tcl has changed, no Metal1 to Metal5 tracks rewritten" >&2; exit 1; }
grep -q '^set_global_routing_layer_adjustment .* 0\.3$' "$work/fastroute.tcl" \
  || { echo "dwa_flow: the platform's fastroute.tcl has changed, no layer adjustment rewritten" >&2; exit 1; }

# worst setup and hold path of each corner, with the routed parasitics, after the final report
cat > "$work/corners.tcl" <<'TCL'
set corners_report $::env(REPORTS_DIR)/6_corners.rpt
file delete $corners_report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $corners_report
  }
}
TCL

# MAKEFLAGS from a calling make would reach the flow's own make.
env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish
