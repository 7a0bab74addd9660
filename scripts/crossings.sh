#!/usr/bin/env bash
# Crossing runs of the block benches
set -u
cd "$(dirname "$0")/.."
# With --loops, the two loop benches with the macro's own bias at typ and every crossing
config=benches/crossings/crossings.toml
out=build/crossings
loops=0
case "${1:-}" in
  "") ;;
  --loops) loops=1; out=build/crossing-loop ;;
  *) echo "usage: bash scripts/crossings.sh [--loops]" >&2; exit 2 ;;
esac
jobs=${JOBS:-1}
if [ "$jobs" -lt 1 ] || [ "$jobs" -gt 3 ]; then
  echo "crossings: JOBS must be 1 to 3, not $jobs" >&2
  exit 2
fi
rm -rf "$out"
mkdir -p "$out/runs"
summary="$out/summary.txt"

listing() {
  python3 -c 'import sys, tomllib; print(" ".join(item["name"] for item in tomllib.load(open(sys.argv[1], "rb"))[sys.argv[2]]))' "$1" "$2"
}
benches=$(listing benches/blocks/blocks.toml bench) || exit 1
corners=$(listing "$config" corner) || exit 1
if [ "$loops" -eq 1 ]; then
  benches="erramp_loop_own_bias loop_own_bias"
  corners="typ $corners"
fi

# Run one bench at one crossing on one thread, in its own run folder
# Each run has its own folder, because the default one is shared and emptied by every run.
run_one() {
  local bench=$1 corner=$2 samples=$3 name=$4
  echo "crossings: $bench at $corner, $samples mismatch samples"
  if signoff sim "$config" "$bench" --corner "$corner" --samples "$samples" -j 1 \
      --out "$out/runs/$name" > "$out/$name.log" 2>&1; then
    echo ran > "$out/$name.status"
  else
    echo FAILED > "$out/$name.status"
  fi
}
export -f run_one
export config out

# List every block bench at every crossing, then levelshift_absent with mismatch where its detector is weakest
{
  for bench in $benches; do
    for corner in $corners; do
      echo "$bench $corner 0 $bench.$corner"
    done
  done
  [ "$loops" -eq 1 ] || echo "levelshift_absent ss_3v6_cold 5 levelshift_absent.mismatch"
} > "$out/runs.txt"

# Run them, at most JOBS at once
xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' _ < "$out/runs.txt"

# Write the summary in the order of the list
: > "$summary"
failed=0
while read -r bench corner samples name; do
  status=$(cat "$out/$name.status" 2>/dev/null || echo FAILED)
  [ "$status" = ran ] || failed=$((failed + 1))
  if [ "$samples" -eq 0 ]; then
    printf '%s %s %s: %s\n' "$status" "$bench" "$corner" "$(grep -m1 "^$bench $corner" "$out/$name.log" || echo 'no figures printed')" >> "$summary"
  elif grep -q "^$bench" "$out/$name.log"; then
    grep "^$bench" "$out/$name.log" | sed "s/^/$status /" >> "$summary"
  else
    echo "$status $bench $corner with $samples samples: no figures printed" >> "$summary"
  fi
done < "$out/runs.txt"

cat "$summary"
echo "crossings: $failed runs failed; read each figure against its block's aim in doc/crossings.md"
[ "$failed" -eq 0 ]
