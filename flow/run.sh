#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

run_dir=${SIGNOFF_DIR:-build/flow}
cores=${NUM_CORES:-2}

for tool in make yosys openroad python3; do
  command -v $tool > /dev/null || { echo "run_flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "run_flow: no stock flow at FLOW_HOME" >&2; exit 1; }

# PFD INTERFACE
# The controller's late input is the PFD's late flag, so the cell beside it must still carry it.
netlist=${SIGNOFF_NETLIST:-build/xschem/pfd.spice}
[ -f "$netlist" ] || { echo "run_flow: no netlist $netlist" >&2; exit 1; }
grep -Eq '^\.subckt pfd( [a-z_0-9]+)* late( |$)' "$netlist" \
  || { echo "run_flow: $netlist has no pfd cell with a late port" >&2; exit 1; }

# RUN FOLDER
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
design_dir=$run_dir/design
rm -rf "$design_dir" "$run_dir/logs" "$run_dir/objects" "$run_dir/reports" "$run_dir/results"
mkdir -p "$design_dir/rtl"
cp rtl/*.sv "$design_dir/rtl/"
cp flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl "$design_dir/"

# FLOW
# Yosys's abc can hang under a long TMPDIR, so the flow runs with /tmp.
(cd "$run_dir" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design_dir/config.mk" \
  NUM_CORES="$cores" > flow.log 2>&1) \
  || { tail -30 "$run_dir/flow.log" >&2; echo "run_flow: the flow failed" >&2; exit 1; }

# SLACK, AREA AND POWER
step=ihp-sg13g2/pll_control/base
FLOW_RESULTS=$run_dir/results/$step FLOW_SDC=$design_dir/constraint.sdc \
  openroad -exit -no_init -no_splash -threads "$cores" flow/report.tcl > "$run_dir/report.log" 2>&1 \
  || { tail -30 "$run_dir/report.log" >&2; echo "run_flow: the timing report failed" >&2; exit 1; }

# FIGURES
python3 -m wicktail.flow_report --drc "$run_dir/reports/$step/5_route_drc.rpt" \
  --route-log "$run_dir/logs/$step/5_2_route.log" --report "$run_dir/report.log"
