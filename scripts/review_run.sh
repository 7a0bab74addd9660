#!/bin/bash
# Review run through signoff sim, recorded under doc/review-runs
set -u
bench=$1
corner=${2:-typ}
record=doc/review-runs/$bench.txt
[ "$corner" = typ ] || record=doc/review-runs/${bench}_$corner.txt
out=${REVIEW_OUT:-/tmp/modrail-review}/$bench/$corner
folder=$out/spec/$bench/$corner
mkdir -p doc/review-runs

echo "review_run: $bench at $corner, recording in $record"
commit="$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- spice benches scripts || echo ' with local changes')"
log=$(mktemp)
start=$(date +%s)
signoff sim benches/review/review.toml "$bench" --corner "$corner" --samples 0 --out "$out" -j 1 > "$log" 2>&1
status=$?
elapsed=$(( $(date +%s) - start ))

# Write the record, failures too
{
    echo "$bench, $corner corner, extracted erramp, commit $commit"
    echo "command: signoff sim benches/review/review.toml $bench --corner $corner --samples 0 -j 1"
    echo "exit status: $status, wall time: $elapsed s"
    echo
    cat "$log"
    # Copy the figures that the deck prints itself
    if [ -f "$folder/run.log" ]; then
        echo
        echo "deck figures:"
        grep -E '^[a-z][a-z0-9_]* += ' "$folder/run.log" || echo "none"
    else
        echo
        echo "deck figures: none, $folder/run.log is missing"
    fi
    if grep -A3 "^name = \"$bench\"" benches/review/review.toml | grep -q '^post'; then
        echo
        if [ -f "$folder/post.log" ]; then
            echo "measurements:"
            grep -v '_measure: reading' "$folder/post.log"
        else
            echo "measurements: none, $folder/post.log is missing"
        fi
    fi
} > "$record"
rm -f "$log"
echo "review_run: $bench exit status $status"
exit 0
