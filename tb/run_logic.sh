#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

run_dir=${SIGNOFF_DIR:-build/logic}
fit_json=${LOGIC_FIT:-tests/cases/logic_fit_tt.json}

for tool in verilator python3; do
  command -v $tool > /dev/null || { echo "run_logic: $tool is not installed" >&2; exit 1; }
done
[ -f "$fit_json" ] || { echo "run_logic: no fit file $fit_json" >&2; exit 1; }
mkdir -p "$run_dir"

# PFD INTERFACE
# The lock watch counts on the PFD's late flag, so the cell under test must still carry it.
netlist=${SIGNOFF_NETLIST:-build/xschem/pfd.spice}
[ -f "$netlist" ] || { echo "run_logic: no netlist $netlist" >&2; exit 1; }
grep -Eq '^\.subckt pfd( [a-z_0-9]+)* late( |$)' "$netlist" \
  || { echo "run_logic: $netlist has no pfd cell with a late port" >&2; exit 1; }

# BUILD
python3 -m wicktail.fitfile "$fit_json" "$run_dir/fit.svh"
rm -rf "$run_dir/logic_obj"
verilator --binary --timing -j 2 -I"$run_dir" -Itb --top-module logic_bench \
  -Mdir "$run_dir/logic_obj" -o logic_bench \
  model/*.sv rtl/*.sv tb/pll_model_top.sv tb/logic_bench.sv > "$run_dir/logic_build.log" 2>&1 \
  || { tail -20 "$run_dir/logic_build.log" >&2; echo "run_logic: compilation failed" >&2; exit 1; }

# RUN
# The unreachable target rails vi past the fitted table, which the VCO model reports as an
# error, so the error limit is raised and the bench's own checks decide.
"$run_dir/logic_obj/logic_bench" +verilator+error+limit+100000 > "$run_dir/logic.log" 2>&1 \
  || { tail -20 "$run_dir/logic.log" >&2; echo "run_logic: simulation failed" >&2; exit 1; }
grep -q '^failures = [0-9]' "$run_dir/logic.log" && grep -q '^cases = [0-9]' "$run_dir/logic.log" \
  || { tail -20 "$run_dir/logic.log" >&2; echo "run_logic: the bench printed no result" >&2; exit 1; }
cat "$run_dir/logic.log"
