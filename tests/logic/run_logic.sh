#!/usr/bin/env bash
# Sequencer logic bench and reset test
set -euo pipefail
cd "$(dirname "$0")/../.."

work="${SIGNOFF_DIR:-build/logic}"
gates=build/rtl/sequencer_gates.v
cell_models="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic: $tool is missing"; exit 1; }
done
for file in "$gates" "$cell_models/sg13g2_stdcell.v" "$cell_models/sg13g2_udp.v"; do
    [ -f "$file" ] || { echo "logic: $file is missing (run 'make rtl' first)"; exit 1; }
done

# Copy the kit's cell models without their specify blocks
# Icarus can't parse their edge paths with ifnone. The delayed_ nets are
# driven only from $setuphold, so they are tied to the pins instead.
awk '/^[ \t]*specify/ {skip = 1} !skip {print} /^[ \t]*endspecify/ {skip = 0}' \
    "$cell_models/sg13g2_stdcell.v" \
    | sed -e '/^[ \t]*wire delayed_/d' -e 's/\bdelayed_//g' > "$work/sg13g2_stdcell_functional.v"
gate_sources=("$work/sg13g2_stdcell_functional.v" "$cell_models/sg13g2_udp.v" "$gates")

# Run one bench, print its progress and return its figure
# The bench's own figure line is kept out of stdout, so that only the totals are judged.
run_bench() {
    local name=$1 figure=$2
    shift 2
    echo "logic: compiling $name" >&2
    iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1 \
        || { cat "$work/$name.compile.log" >&2; echo "logic: $name did not compile" >&2; return 1; }
    echo "logic: running $name" >&2
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || { echo "logic: $name stopped with an error" >&2; return 1; }
    grep -v "^$figure = " "$work/$name.log" >&2 || true
    grep -q '\$finish called' "$work/$name.log" || { echo "logic: $name did not reach its end" >&2; return 1; }
    local lines
    lines=$(grep -c "^$figure = [0-9]\+$" "$work/$name.log" || true)
    [ "$lines" = 1 ] || { echo "logic: $name printed $lines lines '$figure = N'" >&2; return 1; }
    sed -n "s/^$figure = \([0-9]\+\)$/\1/p" "$work/$name.log"
}

# Check the RTL and the gate netlist against the model
rtl_failures=$(run_bench rtl_bench failures rtl/sequencer.sv tests/logic/sequencer_model.sv tests/logic/sequencer_tb.sv)
gate_failures=$(run_bench gate_bench failures "${gate_sources[@]}" tests/logic/sequencer_model.sv tests/logic/sequencer_tb.sv)
echo "logic: $rtl_failures mismatches on the RTL, $gate_failures on the gate netlist"

# Reset the RTL and the gate netlist from unknown states
rtl_unknown=$(run_bench rtl_reset unknown_outputs rtl/sequencer.sv tests/logic/sequencer_reset_tb.sv)
gate_unknown=$(run_bench gate_reset unknown_outputs "${gate_sources[@]}" tests/logic/sequencer_reset_tb.sv)
echo "logic: $rtl_unknown unknown outputs on the RTL, $gate_unknown on the gate netlist"

echo "failures = $((rtl_failures + gate_failures))"
echo "unknown_outputs = $((rtl_unknown + gate_unknown))"
