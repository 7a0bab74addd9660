#!/bin/bash
# Review run through signoff sim at typ, recorded under doc/review-runs
set -u
bench=$1
record=doc/review-runs/$bench.txt
out=${REVIEW_OUT:-/tmp/modrail-review}/$bench
folder=$out/spec/$bench/typ
mkdir -p doc/review-runs

echo "review_run: $bench at typ, recording in $record"
log=$(mktemp)
start=$(date +%s)
signoff sim benches/review/review.toml "$bench" --corner typ --samples 0 --out "$out" -j 1 > "$log" 2>&1
status=$?
elapsed=$(( $(date +%s) - start ))

# Write the record, failures too
{
    echo "$bench, typ corner, extracted erramp, commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- spice benches scripts || echo ' with local changes')"
    echo "command: signoff sim benches/review/review.toml $bench --corner typ --samples 0 -j 1"
    echo "exit status: $status, wall time: $elapsed s"
    echo
    cat "$log"
    if [ -f "$folder/post.log" ]; then
        echo
        echo "measurements:"
        grep -v '^frame_measure: reading' "$folder/post.log"
    else
        echo
        echo "measurements: none, $folder/post.log is missing"
    fi
} > "$record"
rm -f "$log"
echo "review_run: $bench exit status $status"
exit 0
