#!/usr/bin/env bash
# Sequencer logic current

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/logic-power}
record=${2:-$root/doc/logic-power.txt}
flow=${FLOW_DIR:-$root/build/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
kit=$pdk_root/ihp-sg13g2
results=$flow/orfs/results/ihp-sg13g2/slot_sequencer/base
models=$kit/libs.ref/sg13g2_stdcell/verilog
lef=$kit/libs.ref/sg13g2_stdcell/lef
liberty=$kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
synthesised=$root/build/rtl/slot_sequencer.v
start=$SECONDS

step() { echo "logic-power: $*" >&2; }
fail() { echo "logic-power: error: $*" >&2; exit 1; }

for tool in iverilog vvp openroad ngspice python3 git; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef"; do
    [ -f "$file" ] || fail "no $file (make flow writes it)"
done
[ -f "$synthesised" ] || fail "no $synthesised (make rtl writes it)"
[ "$results/6_final.v" -nt "$root/rtl/slot_sequencer.sv" ] || fail "the routed block is older than the RTL (make flow)"
for file in "$liberty" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
    [ -f "$file" ] || fail "no $file in the kit"
done

# Clear the last run's files from the work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -f "$work"/*.vcd "$work"/*.vvp "$work"/*.log "$work"/*.json "$work"/*.txt "$work"/*.v "$work"/.spiceinit
commands=$work/commands.txt
: >"$commands"

# Log each command for the record, then run it
run() {
    printf '%q ' "$@" | sed "s|$root/||g; s/ $//" >>"$commands"
    echo >>"$commands"
    "$@"
}

# Name the cells that the routed netlist uses without a model
# Fill and tap cells have no logic, so an empty module stands in for each.
step "checking the cell models"
stubs=$work/empty_cells.v
: >"$stubs"
for cell in $(grep -ho '^ *sg13g2_[a-z0-9_]*' "$results/6_final.v" "$synthesised" | awk '{print $1}' | sort -u); do
    if ! grep -q "^module $cell *(" "$models/sg13g2_stdcell.v"; then
        case $cell in
            sg13g2_fill_* | sg13g2_decap_* | sg13g2_tap*) echo "module $cell; endmodule" >>"$stubs" ;;
            *) fail "no Verilog model for $cell" ;;
        esac
    fi
done
if [ -s "$stubs" ]; then
    step "empty modules for $(awk '{print $2}' "$stubs" | tr '\n' ' ')"
else
    step "every cell has a model"
fi

# Simulate both netlists over their windows
simulate() {
    local name=$1 netlist=$2 window=$3
    if [ ! -f "$work/$name.vvp" ]; then
        run iverilog -g2012 -DFUNCTIONAL -o "$work/$name.vvp" -s power_tb "$netlist" \
            "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" "$stubs" "$root/flow/power_tb.sv" \
            2>"$work/$name.iverilog.log" || { tail -n 20 "$work/$name.iverilog.log" >&2; fail "$name does not compile"; }
    fi
    step "simulating the $name netlist, window $window"
    run vvp -n "$work/$name.vvp" +window="$window" +vcd="$work/${name}_$window.vcd" \
        >"$work/${name}_$window.sim.log" 2>&1 || { tail -n 20 "$work/${name}_$window.sim.log" >&2; fail "$name $window run failed"; }
    grep -qx 'power_tb.failures = 0' "$work/${name}_$window.sim.log" || {
        grep 'power_tb' "$work/${name}_$window.sim.log" >&2
        fail "$name $window run failed its checks"
    }
}

simulate routed "$results/6_final.v" hold
simulate routed "$results/6_final.v" frames
simulate unrouted "$synthesised" hold

# Analyse the power of each window
analyse() {
    local label=$1 vcd=$2
    shift 2
    step "power of $label"
    if ! run env POWER_LIB="$liberty" POWER_SDC="$root/flow/constraint.sdc" POWER_VCD="$vcd" \
        POWER_SCOPE=power_tb/sequencer POWER_JSON="$work/$label.json" "$@" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/power.tcl" \
        >"$work/$label.log" 2>&1; then
        tail -n 20 "$work/$label.log" >&2
        fail "power of $label failed (log in $work/$label.log)"
    fi
}

analyse hold "$work/routed_hold.vcd" POWER_ODB="$results/6_final.odb" POWER_SPEF="$results/6_final.spef"
analyse frames "$work/routed_frames.vcd" POWER_ODB="$results/6_final.odb" POWER_SPEF="$results/6_final.spef"
analyse hold_unrouted "$work/unrouted_hold.vcd" POWER_NETLIST="$synthesised" POWER_LEF="$lef/sg13g2_tech.lef $lef/sg13g2_stdcell.lef"

# Measure the charge of one level shifter input
step "charge of one level shifter input"
cat >"$work/.spiceinit" <<EOF
setcs sourcepath = ( \$sourcepath $kit/libs.tech/ngspice/models )
osdi '$kit/libs.tech/ngspice/osdi/psp103.osdi'
set num_threads=1
EOF
if ! run env -C "$work" ngspice -b "$root/flow/level_shift_load.sp" >"$work/level_shift_load.log" 2>&1; then
    tail -n 20 "$work/level_shift_load.log" >&2
    fail "the level shifter input run failed"
fi

# Convert to current and keep the record
step "reading the reports"
header=$work/header.txt
{
    echo "Sequencer logic current at typ, 1.2 V, from the routed block's power analysis"
    echo
    echo "Commit $(git -C "$root" rev-parse HEAD)$(git -C "$root" diff --quiet HEAD -- rtl flow scripts || echo ', with changes')"
    echo "Liberty ${liberty#"$pdk_root"/}"
    echo
    echo "Commands"
    sed 's/^/  /' "$commands"
} >"$header"
python3 "$root/scripts/logic_power.py" --record "$record" --header "$header" \
    --load "$work/level_shift_load.log" --load-window hold --load-window frames \
    --window hold "$work/hold.log" "$work/hold.json" "$work/routed_hold.vcd" \
    --window frames "$work/frames.log" "$work/frames.json" "$work/routed_frames.vcd" \
    --window hold_unrouted "$work/hold_unrouted.log" "$work/hold_unrouted.json" "$work/unrouted_hold.vcd"

step "record in ${record#"$root"/}, done in $((SECONDS - start)) s"
