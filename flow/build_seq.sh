#!/usr/bin/env bash
# Sequencer build

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=$ROOT/build/seq
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
LIBERTY=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PORTS="clk_g rst_n ph1 ph2 ph3 boost ready_raw"
export ROOT SEQ_OUT=$OUT SEQ_LIBERTY=$LIBERTY TMPDIR=/tmp

fail() { echo "build_seq: $*" >&2; exit 1; }
trap 'fail "failed at line $LINENO"' ERR

for tool in ngspice verilator yosys openroad g++ python3; do
  command -v $tool >/dev/null || fail "$tool is not on PATH"
done
for file in "$LIBERTY" "$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef" \
            "$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef" \
            "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"; do
  [ -f "$file" ] || fail "missing $file"
done

rm -rf "$OUT"
mkdir -p "$OUT/cosim"

# Lint the RTL
echo "== lint"
verilator --lint-only -Wall --top-module vref_seq_cosim \
  "$ROOT/rtl/vref_seq_cosim.sv" "$ROOT/rtl/vref_seq.sv"

# Build the d_cosim library
# vlnggen names its library after the first .v source and writes a bare
# .so for .sv files, so the result is renamed here.
echo "== vlnggen"
(
  cd "$OUT/cosim"
  ngspice -n vlnggen -- --top-module vref_seq_cosim -Wno-fatal \
    "$ROOT/rtl/vref_seq_cosim.sv" "$ROOT/rtl/vref_seq.sv" > vlnggen.log 2>&1 || true
)
[ -s "$OUT/cosim/.so" ] || { tail -n 30 "$OUT/cosim/vlnggen.log" >&2; fail "vlnggen built no library"; }
mv "$OUT/cosim/.so" "$OUT/vref_seq_cosim.so"
echo "wrote build/seq/vref_seq_cosim.so"

# Synthesise to sg13g2_stdcell
echo "== yosys"
yosys -q -l "$OUT/yosys.log" -c "$ROOT/flow/synth_seq.tcl"
grep -q "^module vref_seq" "$OUT/vref_seq_gl.v" || fail "yosys wrote no netlist"
grep -E "cells$|sg13g2_|Chip area" "$OUT/vref_seq_stat.txt"

# Write CDL with OpenROAD
echo "== openroad"
openroad -no_init -no_splash -exit "$ROOT/flow/cdl_seq.tcl" > "$OUT/openroad.log" 2>&1 \
  || { tail -n 30 "$OUT/openroad.log" >&2; fail "openroad failed"; }
grep -q "^\[ERROR" "$OUT/openroad.log" && { grep "^\[ERROR" "$OUT/openroad.log" >&2; fail "openroad reported errors"; }
[ -s "$OUT/vref_seq.cdl" ] || fail "openroad wrote no CDL"

# Write the gate-level subcircuit
echo "== netlist"
python3 "$ROOT/flow/cdl_spice.py" "$OUT/vref_seq.cdl" "$OUT/vref_seq_gl.spice" \
  --title "vref_seq gate level in sg13g2_stdcell" --ports $PORTS --supplies VDDD VSS

echo "== done"
