#!/bin/sh
# Builds pl_counter's self-checking bench with Verilator and runs it once.
# Usage: tb/run_counter.sh OUTDIR [SEED]
# Prints the bench's lines, ending in `checks = N` and `failures = M`. Exits non-zero
# only when the bench cannot be built or run, or stops before printing both figures;
# failed checks are figures for the caller to judge (`make counter` fails on them).
set -eu
out=${1:?usage: tb/run_counter.sh OUTDIR [SEED]}
seed=${2:-1}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
verilator --binary --timing -j 2 -Wno-fatal -Wno-ZERODLY --top-module pl_counter_tb \
  -Mdir "$out/obj" "$root/tb/pl_counter_tb.sv" "$root/rtl/pl_counter.sv" > "$out/build.log" 2>&1 \
  || { cat "$out/build.log" >&2; echo "counter: the bench did not build" >&2; exit 1; }
"$out/obj/Vpl_counter_tb" +seed="$seed" +verilator+seed+"$seed" > "$out/run.log" 2>&1 \
  || { cat "$out/run.log" >&2; echo "counter: the bench did not run to its end" >&2; exit 1; }
grep -v '^- ' "$out/run.log"
grep -q '^checks = [0-9]' "$out/run.log" && grep -q '^failures = [0-9]' "$out/run.log" \
  || { echo "counter: the bench printed no checks/failures figures" >&2; exit 1; }
