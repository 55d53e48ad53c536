#!/usr/bin/env bash
# Sequencer bench and reset test

set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/logic}
RTL=$ROOT/rtl/vref_seq.sv
MODEL=$ROOT/model/vref_model.sv
BENCH=$ROOT/benches/vref_seq_tb.sv
RESET=$ROOT/benches/vref_seq_reset_tb.sv

fail() { echo "logic_bench: $*" >&2; exit 1; }

# Read the count a bench prints last
count() {
  local name=$1 log=$2 found
  found=$(sed -n "s/^$name: .* \([0-9][0-9]*\) failures$/\1/p" "$log")
  [ "$(printf '%s\n' "$found" | grep -c .)" = 1 ] || fail "$name printed no single failure count"
  echo "$found"
}

# Check tools and sources
for tool in verilator iverilog vvp; do
  command -v $tool >/dev/null || fail "$tool is not on PATH"
done
for file in "$RTL" "$BENCH" "$RESET"; do
  [ -f "$file" ] || fail "missing $file"
done
mkdir -p "$WORK"
echo "$(verilator --version | head -n 1), $(iverilog -V 2>&1 | head -n 1)"

# Run the reset test in Icarus
echo "== reset test"
iverilog -g2012 -o "$WORK/reset.vvp" "$RESET" "$RTL" > "$WORK/iverilog.log" 2>&1 \
  || { cat "$WORK/iverilog.log" >&2; fail "iverilog failed"; }
vvp -n "$WORK/reset.vvp" > "$WORK/reset.log" 2>&1 \
  || { cat "$WORK/reset.log" >&2; fail "the reset test stopped"; }
grep -v '\$finish called' "$WORK/reset.log"
reset_failures=$(count vref_seq_reset_tb "$WORK/reset.log") || exit 1

# Build the bench with the model in Verilator
# A missing model fails the bench, since the VREF check cannot run without it.
echo "== bench"
[ -f "$MODEL" ] || fail "missing $MODEL, so VREF at ready_raw cannot be checked"
verilator --binary --timing --no-sched-zero-delay -j 2 --top-module vref_seq_tb \
  -Mdir "$WORK/verilator" -o vref_seq_tb "$BENCH" "$RTL" "$MODEL" > "$WORK/verilator.log" 2>&1 \
  || { tail -n 40 "$WORK/verilator.log" >&2; fail "verilator failed"; }
"$WORK/verilator/vref_seq_tb" +verilator+quiet > "$WORK/bench.log" 2>&1 \
  || { cat "$WORK/bench.log" >&2; fail "the bench stopped"; }
grep -v 'Verilog \$finish' "$WORK/bench.log"
bench_failures=$(count vref_seq_tb "$WORK/bench.log") || exit 1

echo "failures = $((reset_failures + bench_failures))"
