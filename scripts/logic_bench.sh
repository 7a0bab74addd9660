#!/usr/bin/env bash
# Sequencer logic bench and reset test
set -uo pipefail

rtl=rtl/slot_sequencer.sv
netlist=build/rtl/slot_sequencer.v
while [ $# -gt 0 ]; do
  case "$1" in
    --rtl) rtl=${2:-}; shift 2 || exit 2 ;;
    --netlist) netlist=${2:-}; shift 2 || exit 2 ;;
    *) echo "usage: bash scripts/logic_bench.sh [--rtl FILE] [--netlist FILE]" >&2; exit 2 ;;
  esac
done

spice=${SIGNOFF_NETLIST:-build/rtl/slot_sequencer.spice}
model=rtl/model/modrail_model.sv
benches=benches/logic
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=${SIGNOFF_DIR:-build/logic}
time_limit=300

say() { echo "logic_bench: $*" >&2; }
die() { say "$*"; exit 1; }

# Check the tools and inputs
for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null || die "$tool not found"
done
for file in "$rtl" "$netlist" "$spice" "$model" "$benches/logic_tb.sv" "$benches/reset_tb.sv" \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
  [ -f "$file" ] || die "missing $file"
done
mkdir -p "$out" || die "cannot make $out"

# Check that the Verilog netlist holds the cells of the transistor netlist
# Both come from one synthesis run, so a difference means a stale build.
spice_cells=$(awk 'tolower($1) == ".subckt" && $2 == "slot_sequencer" { inside = 1; next }
  inside && tolower($1) == ".ends" { inside = 0 }
  inside && tolower($1) ~ /^x/ && $NF ~ /^sg13g2_/ { print $NF }' "$spice" | sort | uniq -c)
verilog_cells=$(grep -oE '^[[:space:]]*sg13g2_[A-Za-z0-9_]+[[:space:]]' "$netlist" | awk '{ print $1 }' | sort | uniq -c)
[ -n "$spice_cells" ] || die "no slot_sequencer cells in $spice"
[ "$spice_cells" = "$verilog_cells" ] || die "$netlist does not hold the cells of $spice: rebuild with make rtl"
say "$netlist matches $spice, $(echo "$verilog_cells" | awk '{ total += $1 } END { print total }') cells"

# Compile one bench into $out/NAME.vvp
compile() {
  local name=$1 top=$2
  shift 2
  say "compiling $name"
  if ! iverilog -g2012 -o "$out/$name.vvp" -s "$top" "$@" >"$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    die "$name did not compile"
  fi
}

# Run one bench, echo its log on stderr and keep it in $out/NAME.log
# The bench's own figure line stays out of the echo, so that only the totals reach the sign-off log.
run() {
  local name=$1
  say "running $name"
  timeout "$time_limit" vvp -n "$out/$name.vvp" 2>&1 | tee "$out/$name.log" | grep -v '^logic\.' >&2
  local status=${PIPESTATUS[0]}
  [ "$status" -eq 0 ] || die "$name stopped with status $status"
}

# Read the one line that a bench prints at its end, and its whole number
figure() {
  local name=$1 key=$2 pattern=$3 lines value
  lines=$(grep -cE "$key" "$out/$name.log")
  [ "$lines" -eq 1 ] || die "$name printed $lines lines matching '$key', not one: did it stop early?"
  value=$(sed -nE "s/$pattern/\\1/p" "$out/$name.log")
  [[ "$value" =~ ^[0-9]+$ ]] || die "$name printed a garbled line: $(grep -E "$key" "$out/$name.log")"
  echo "$value"
}

# Logic bench around the model, on the RTL and on the synthesised netlist
# The netlist run upsets the slot flops by their instance names.
compile logic_rtl logic_tb "$rtl" "$model" "$benches/logic_tb.sv"
run logic_rtl
rtl_failures=$(figure logic_rtl '^logic\.failures' '^logic\.failures = ([0-9]+)$') || exit 1
checks=$(figure logic_rtl '^logic_tb: .* checks of the outputs' '^logic_tb: ([0-9]+) checks of the outputs, .*$') || exit 1
[ "$checks" -gt 0 ] || die "logic_rtl made no check"
say "logic bench on the RTL: $checks checks, $rtl_failures failures"

compile logic_netlist logic_tb -DFUNCTIONAL -DGATE_NETLIST "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
  "$model" "$benches/logic_tb.sv"
run logic_netlist
netlist_failures=$(figure logic_netlist '^logic\.failures' '^logic\.failures = ([0-9]+)$') || exit 1
checks=$(figure logic_netlist '^logic_tb: .* checks of the outputs' \
  '^logic_tb: ([0-9]+) checks of the outputs, .*$') || exit 1
[ "$checks" -gt 0 ] || die "logic_netlist made no check"
say "logic bench on the netlist: $checks checks, $netlist_failures failures"
failures=$((rtl_failures + netlist_failures))

# Reset test on the RTL and on the synthesised netlist
compile reset_rtl reset_tb "$rtl" "$benches/reset_tb.sv"
run reset_rtl
rtl_unknowns=$(figure reset_rtl 'unknown outputs after reset' '^reset_tb: ([0-9]+) unknown outputs after reset$') || exit 1

compile reset_netlist reset_tb -DFUNCTIONAL "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
  "$benches/reset_tb.sv"
run reset_netlist
netlist_unknowns=$(figure reset_netlist 'unknown outputs after reset' \
  '^reset_tb: ([0-9]+) unknown outputs after reset$') || exit 1
say "reset test: $rtl_unknowns unknown outputs on the RTL, $netlist_unknowns on the netlist"

# Print the figures, which signoff reads as logic.failures and logic.reset_unknowns
echo "failures = $failures"
echo "reset_unknowns = $((rtl_unknowns + netlist_unknowns))"
