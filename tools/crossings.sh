#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh : tune and startup benches at the corner crossings
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
runs=$root/build/runs/crossings
jobs=${JOBS:-4}
cd "$root"

corners=$(python3 -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("benches/crossings.toml", "rb"))["corner"]))')

# one run a bench and crossing, each in its own folder
run() {
    local bench=$1 corner=$2
    local folder=$runs/${bench}_$corner
    local vdd
    vdd=$(python3 tools/spice_run.py --show-vdd --corner "$corner")
    python3 tools/spice_run.py "benches/$bench.sp" --quiet --corner "$corner" --dir "$folder" \
        --extracted "$root/build/signoff/core/netlists"
    SIGNOFF_DIR=$folder python3 -m measure.post "$bench" --vdd "$vdd" > "$folder/figures.txt"
}
export -f run
export runs root

mkdir -p "$runs"
for corner in $corners; do
    for bench in tune startup; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -n 2 bash -c 'run "$0" "$1"'

# table
for corner in $corners; do
    for bench in tune startup; do
        echo "$corner $bench: $(tr '\n' ' ' < "$runs/${bench}_$corner/figures.txt")"
    done
done
