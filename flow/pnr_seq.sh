#!/usr/bin/env bash
# Sequencer place and route

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
RESULTS=$WORK/results/ihp-sg13g2/vref_seq/base
PORTS="clk_g rst_n ph1 ph2 ph3 boost ready_raw"

fail() { echo "pnr_seq: $*" >&2; exit 1; }

for tool in make yosys openroad python3; do
  command -v $tool >/dev/null || fail "$tool is not on PATH"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow in $FLOW_HOME"

rm -rf "$WORK"
mkdir -p "$WORK"

# Run the stock flow from synthesis to the final report
# The flow runs in build/flow, so that files it writes beside itself stay there.
orfs() {
  make -C "$WORK" -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$ROOT/flow/pnr/config.mk" WORK_HOME="$WORK" PROJECT_ROOT="$ROOT" \
    NUM_CORES="${NUM_CORES:-2}" "$@"
}
echo "== flow"
orfs finish > "$WORK/flow.log" 2>&1 || { tail -n 40 "$WORK/flow.log" >&2; fail "the flow failed, see build/flow/flow.log"; }
[ -s "$RESULTS/6_final.odb" ] || fail "the flow wrote no 6_final.odb"
grep -h "Number of violations" "$WORK/logs/ihp-sg13g2/vref_seq/base/5_2_route.log" | tail -n 1

# Write the routed CDL in the kit's port order
echo "== cdl"
orfs "$RESULTS/6_final.cdl" > "$WORK/cdl.log" 2>&1 || { tail -n 20 "$WORK/cdl.log" >&2; fail "write_cdl failed"; }

# Write the routed subcircuit for the transistor-level benches
echo "== netlist"
python3 "$ROOT/flow/cdl_spice.py" "$RESULTS/6_final.cdl" "$WORK/vref_seq_routed.spice" \
  --title "vref_seq as placed and routed in sg13g2_stdcell" --ports $PORTS --supplies VDD VSS

echo "== done"
