#!/usr/bin/env bash
# Sequencer through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
platform=${FLOW_HOME:-}/platforms/ihp-sg13g2
cores=2

# Check the tools and the kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow"; exit 1; }
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing"; exit 1; }
done
kit_drc=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$kit_drc" ] || { echo "flow: the kit's DRC deck $kit_drc is missing"; exit 1; }

# Run synthesis to the final GDS
rm -rf "$work"
mkdir -p "$work"
flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/sequencer.mk" WORK_HOME="$work" \
        RANCAP_ROOT="$root" NUM_CORES=$cores "$@"
}
echo "flow: synthesis, floorplan, placement, clock tree, routing and finish (log in build/flow/flow.log)"
if ! flow_make finish > "$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log"
    echo "flow: the OpenROAD flow stopped"
    exit 1
fi
for file in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || { echo "flow: $file was not written"; exit 1; }
done
grep -o 'sg13g2_[a-z0-9_]*' "$results/6_final.v" | sort | uniq -c | awk '{printf "flow: %4d %s\n", $1, $2}'

# Count the router's own DRC markers
[ -f "$reports/5_route_drc.rpt" ] || { echo "flow: the router wrote no DRC report"; exit 1; }
route_drc=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
route_lines=$(grep -c . "$reports/5_route_drc.rpt" || true)
[ "$route_lines" = $((3 * route_drc)) ] \
    || { echo "flow: 5_route_drc.rpt has $route_lines lines for $route_drc markers, so it was not read"; exit 1; }
echo "flow: $route_drc detailed-routing markers in $reports/5_route_drc.rpt"

# Run the kit's DRC and antenna decks on the final GDS
# Density is left out, as for a block inside the macro: the global density
# rules apply to the whole die and are met by the chip's fill.
echo "flow: the kit's KLayout DRC and antenna rules, density left out"
mkdir -p "$work/kit_drc"
# The kit's runner exits with 1 when it finds markers, so only its own
# closing line tells a finished run from a stopped one.
status=0
python3 "$kit_drc" --path="$results/6_final.gds" --topcell=sequencer --run_dir="$work/kit_drc" \
    --no_density --antenna --mp=1 > "$work/kit_drc.log" 2>&1 || status=$?
if [ $status -gt 1 ] || ! grep -q 'Total DRC Run time' "$work/kit_drc.log"; then
    echo "flow: the kit's DRC run stopped with exit code $status; see build/flow/kit_drc.log"
    exit 1
fi
lyrdb=$work/kit_drc/6_final_sequencer_full.lyrdb
[ -f "$lyrdb" ] || { echo "flow: the kit's DRC wrote no $lyrdb"; exit 1; }
rules=$(grep -c '<category>' "$lyrdb" || true)
antenna_rules=$(grep -c '<name>Ant\.' "$lyrdb" || true)
[ "$rules" -gt 100 ] && [ "$antenna_rules" -gt 0 ] \
    || { echo "flow: $lyrdb holds $rules rules and $antenna_rules antenna rules"; exit 1; }
kit_drc_markers=$(grep -c '<item>' "$lyrdb" || true)
echo "flow: $kit_drc_markers markers from $rules kit rules in $lyrdb"

# Time the routed block at each corner alone
sta_figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^FIGURE $name \([-0-9.e+]*\)$/\1/p" "$log")
    [ -n "$value" ] || { echo "flow: no $name in $log" >&2; return 1; }
    echo "$value"
}
for corner in slow fast; do
    case $corner in
        slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at the $corner corner with a 5% derate"
    if ! STA_CORNER=$corner STA_LIBS="$libs" FLOW_RESULTS="$results" FLOW_REPORTS="$reports" \
            SEQUENCER_SDC="$root/flow/sequencer.sdc" \
            openroad -no_init -no_splash -threads $cores -exit "$root/flow/sequencer_sta.tcl" \
            > "$work/sta_$corner.log" 2>&1; then
        tail -20 "$work/sta_$corner.log"
        echo "flow: timing at the $corner corner stopped"
        exit 1
    fi
done
setup_slow=$(sta_figure setup_slack_slow_ns "$work/sta_slow.log")
hold_slow=$(sta_figure hold_slack_slow_ns "$work/sta_slow.log")
setup_fast=$(sta_figure setup_slack_fast_ns "$work/sta_fast.log")
hold_fast=$(sta_figure hold_slack_fast_ns "$work/sta_fast.log")
antenna_nets=$(sta_figure antenna_nets "$work/sta_slow.log")
unrouted_nets=$(sta_figure unrouted_nets "$work/sta_slow.log")
echo "flow: slack from build/flow/sta_slow.log and build/flow/sta_fast.log"

# Print the figures
echo "route_drc = $route_drc"
echo "kit_drc_markers = $kit_drc_markers"
echo "antenna_nets = $antenna_nets"
echo "unrouted_nets = $unrouted_nets"
echo "violations = $((route_drc + kit_drc_markers + antenna_nets + unrouted_nets))"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
python3 -c "import sys; print(f'setup_slack_ns = {min(map(float, sys.argv[1:3])):.4f}'); print(f'hold_slack_ns = {min(map(float, sys.argv[3:5])):.4f}')" \
    "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast"
