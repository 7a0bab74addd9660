#!/usr/bin/env bash
# Sequencer flow and routed timing

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
config=$root/flow/config.mk
netlist=${SIGNOFF_NETLIST:-$root/build/rtl/slot_sequencer.spice}
start=$SECONDS

step() { echo "flow: $*" >&2; }
fail() { echo "flow: error: $*" >&2; exit 1; }

[ -f "$flow_home/Makefile" ] || fail "no stock flow in $flow_home"
[ -f "$netlist" ] || fail "no netlist $netlist to compare the routed block with (make rtl writes it)"
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# Start from empty flow and timing folders
mkdir -p "$work"
work=$(cd "$work" && pwd)
case $work/ in
    "$flow_home"/*) fail "the work folder $work lies inside the stock flow" ;;
esac
orfs=$work/orfs
timing=$work/timing
rm -rf "$orfs" "$timing"
mkdir -p "$orfs" "$timing"

orfs_make() {
    make --no-print-directory -C "$orfs" -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$config" FLOW_HOME="$flow_home" WORK_HOME="$orfs" NUM_CORES=1 "$@"
}

# Run the stock flow through routing and the final report
for stage in synth floorplan place cts route finish; do
    step "$stage"
    if ! orfs_make "$stage" >"$orfs/$stage.log" 2>&1; then
        tail -n 20 "$orfs/$stage.log" >&2
        fail "$stage failed (log in $orfs/$stage.log)"
    fi
done

results=$orfs/results/ihp-sg13g2/slot_sequencer/base
reports=$orfs/reports/ihp-sg13g2/slot_sequencer/base
logs=$orfs/logs/ihp-sg13g2/slot_sequencer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" \
    "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
    [ -f "$file" ] || fail "the flow wrote no $file"
done

# Take the corner libraries from the flow configuration
corner_libs() {
    local name=$1 line
    line=$(orfs_make "print-$name" | sed -n "s/^$name: *//p")
    [ -n "$line" ] || fail "the flow configuration sets no $name"
    for lib in $line; do
        [ -f "$lib" ] || fail "$name names $lib, which does not exist"
    done
    echo "$line"
}

# Time the routed block, one corner in each session
for corner in slow fast; do
    step "timing at the $corner corner"
    libs=$(corner_libs "${corner^^}_LIB_FILES")
    if ! FLOW_CORNER=$corner FLOW_LIBS=$libs FLOW_ODB=$results/6_final.odb \
        FLOW_SDC=$root/flow/constraint.sdc FLOW_SPEF=$results/6_final.spef \
        FLOW_PATHS=$timing/${corner}_paths.rpt \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
        >"$timing/$corner.log" 2>&1; then
        tail -n 20 "$timing/$corner.log" >&2
        fail "timing at the $corner corner failed (log in $timing/$corner.log)"
    fi
done

# Check antennas on the routed block
step "antenna check"
if ! FLOW_ODB=$results/6_final.odb FLOW_ANTENNA_REPORT=$timing/antennas.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/antennas.tcl" \
    >"$timing/antennas.log" 2>&1; then
    tail -n 20 "$timing/antennas.log" >&2
    fail "the antenna check failed (log in $timing/antennas.log)"
fi

# Read the figures, once the routed block is known to be the signed-off circuit
step "reading reports"
python3 "$root/scripts/flow_report.py" \
    --netlist "$netlist" --routed "$results/6_final.v" \
    --drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json" \
    --antennas "$timing/antennas.log" "$timing/slow.log" "$timing/fast.log"

step "done in $((SECONDS - start)) s"
