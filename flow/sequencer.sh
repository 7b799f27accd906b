#!/usr/bin/env bash
# Sequencer through OpenROAD

set -euo pipefail

project_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$project_dir"
work_dir=$project_dir/build/flow
design=sar_sequencer
platform=ihp-sg13g2

# Keep Yosys's abc on a short temporary path, because it hangs on a long one.
export TMPDIR=/tmp
export NUM_CORES=2

log_dir=$work_dir/logs/$platform/$design/base
results_dir=$work_dir/results/$platform/$design/base
reports_dir=$work_dir/reports/$platform/$design/base

# Start from a clean build
echo "flow: cleaning $work_dir"
rm -rf "$work_dir"
mkdir -p "$work_dir"

# Run each stage
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: stage $stage"
    if ! make --no-print-directory -C "$FLOW_HOME" \
        DESIGN_CONFIG="$project_dir/flow/config.mk" \
        WORK_HOME="$work_dir" "$stage" > "$work_dir/$stage.log" 2>&1; then
        tail -n 30 "$work_dir/$stage.log" >&2
        echo "flow: stage $stage failed, see $work_dir/$stage.log" >&2
        exit 1
    fi
    echo "flow: stage $stage done after $((SECONDS - start)) s"
done

# Report the routed figures
test -s "$results_dir/6_final.odb"
python3 -m diewake.flow "$log_dir" "$reports_dir"
echo "flow: done in $((SECONDS - start)) s"
