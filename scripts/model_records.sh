#!/bin/bash
# Model records at each sign-off corner, recorded under doc/model-records
set -u
out=${MODEL_RECORDS_OUT:-/tmp/modrail-model-records}
mkdir -p doc/model-records
commit="$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- spice benches scripts rtl || echo ' with local changes')"

for corner in typ slow_cold fast_hot; do
    record=doc/model-records/$corner.txt
    echo "model_records: $corner, recording in $record"
    log=$(mktemp)
    start=$(date +%s)
    signoff sim benches/model/records.toml model_records --corner "$corner" --samples 0 --out "$out/$corner" -j 1 > "$log" 2>&1
    status=$?
    elapsed=$(( $(date +%s) - start ))

    # Write the record, failures too
    {
        echo "model_records, $corner corner, extracted erramp, commit $commit"
        echo "command: signoff sim benches/model/records.toml model_records --corner $corner --samples 0 -j 1"
        echo "exit status: $status, wall time: $elapsed s"
        echo "every figure below comes from the model, fitted to block runs at this corner"
        echo
        cat "$log"
        folder=$out/$corner/spec/model_records/$corner
        if [ -f "$folder/command.log" ]; then
            echo
            echo "figures:"
            grep -E '^[a-z][a-z0-9_]* = ' "$folder/command.log" | grep -v '^fit_' || echo "none"
        else
            echo
            echo "figures: none, $folder/command.log is missing"
        fi
    } > "$record"
    rm -f "$log"
    echo "model_records: $corner exit status $status"
done
exit 0
