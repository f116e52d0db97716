#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

if [ $# -lt 2 ]; then
  echo "usage: tb/run_cold_start.sh FIT_FOLDER BUILD_FOLDER [+n=N] [+band=B]" >&2
  exit 2
fi
fit_folder=$1
build_folder=$2
shift 2

if [ ! -f "$fit_folder/fit.svh" ]; then
  echo "run_cold_start: no fit.svh in $fit_folder" >&2
  exit 1
fi
command -v verilator > /dev/null || { echo "run_cold_start: verilator is not installed" >&2; exit 1; }

# BUILD
# The model bench calls this once for each N and band, so the binary is rebuilt only when the
# fit or a source is newer than it, and parallel calls wait on one lock.
binary=$build_folder/cold_start_obj/cold_start
sources=(model/*.sv rtl/*.sv tb/pll_model_top.sv tb/pll_bench.svh tb/cold_start.sv)
mkdir -p "$build_folder"
exec 9> "$build_folder/cold_start.lock"
flock 9
if [ ! -x "$binary" ] || [ -n "$(find "$fit_folder/fit.svh" "${sources[@]}" -newer "$binary" 2> /dev/null)" ]; then
  rm -rf "$build_folder/cold_start_obj"
  verilator --binary --timing -j 2 -I"$fit_folder" -Itb --top-module cold_start \
    -Mdir "$build_folder/cold_start_obj" -o cold_start \
    model/*.sv rtl/*.sv tb/pll_model_top.sv tb/cold_start.sv > "$build_folder/cold_start_build.log" 2>&1 \
    || { tail -20 "$build_folder/cold_start_build.log" >&2; echo "run_cold_start: compilation failed" >&2; exit 1; }
fi
flock -u 9

# RUN
"$binary" "$@"
