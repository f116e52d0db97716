#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

run_dir=${SIGNOFF_DIR:-build/logic}

for tool in iverilog vvp; do
  command -v $tool > /dev/null || { echo "run_reset: $tool is not installed" >&2; exit 1; }
done
mkdir -p "$run_dir"

# PFD INTERFACE
# The lock watch counts on the PFD's late flag, so the cell under test must still carry it.
netlist=${SIGNOFF_NETLIST:-build/xschem/pfd.spice}
[ -f "$netlist" ] || { echo "run_reset: no netlist $netlist" >&2; exit 1; }
grep -Eq '^\.subckt pfd( [a-z_0-9]+)* late( |$)' "$netlist" \
  || { echo "run_reset: $netlist has no pfd cell with a late port" >&2; exit 1; }

# BUILD AND RUN
iverilog -g2012 -o "$run_dir/reset_test.vvp" rtl/*.sv tb/reset_test.sv > "$run_dir/reset_build.log" 2>&1 \
  || { cat "$run_dir/reset_build.log" >&2; echo "run_reset: compilation failed" >&2; exit 1; }
vvp -n "$run_dir/reset_test.vvp" > "$run_dir/reset.log" 2>&1 \
  || { cat "$run_dir/reset.log" >&2; echo "run_reset: simulation failed" >&2; exit 1; }
grep -q '^unknown_outputs = [0-9]' "$run_dir/reset.log" \
  || { cat "$run_dir/reset.log" >&2; echo "run_reset: the test printed no result" >&2; exit 1; }
cat "$run_dir/reset.log"
