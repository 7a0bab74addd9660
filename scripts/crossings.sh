#!/usr/bin/env bash
# Crossing runs of the block benches
set -u
cd "$(dirname "$0")/.."
config=benches/crossings/crossings.toml
out=build/crossings
mkdir -p "$out"
summary="$out/summary.txt"
: > "$summary"

listing() {
  python3 -c 'import sys, tomllib; print(" ".join(item["name"] for item in tomllib.load(open(sys.argv[1], "rb"))[sys.argv[2]]))' "$1" "$2"
}
benches=$(listing benches/blocks/blocks.toml bench) || exit 1
corners=$(listing "$config" corner) || exit 1
failed=0

# Run every block bench at every crossing, one at a time
for bench in $benches; do
  for corner in $corners; do
    echo "crossings: $bench at $corner"
    if signoff sim "$config" "$bench" --corner "$corner" --samples 0 > "$out/$bench.$corner.log" 2>&1; then
      status=ran
    else
      status=FAILED
      failed=$((failed + 1))
    fi
    printf '%s %s %s: %s\n' "$status" "$bench" "$corner" "$(grep -m1 "^$bench $corner" "$out/$bench.$corner.log" || echo 'no figures printed')" >> "$summary"
  done
done

# Level shifter with VDDD absent, with mismatch, where its detector is weakest
echo "crossings: levelshift_absent at ss_3v6_cold with five mismatch samples"
if signoff sim "$config" levelshift_absent --corner ss_3v6_cold --samples 5 > "$out/levelshift_absent.mismatch.log" 2>&1; then
  status=ran
else
  status=FAILED
  failed=$((failed + 1))
fi
grep "^levelshift_absent" "$out/levelshift_absent.mismatch.log" | sed "s/^/$status /" >> "$summary"

cat "$summary"
echo "crossings: $failed runs failed; read each figure against its block's aim in doc/crossings.md"
[ "$failed" -eq 0 ]
