#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh : tune, startup and band_change benches at the corner crossings
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
runs=$root/build/runs/crossings
jobs=${JOBS:-4}
cd "$root"

corners=$(python3 -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("benches/crossings.toml", "rb"))["corner"]))')

# one run a bench, code and crossing, each in its own folder
run() {
    local bench=$1 code=$2 corner=$3
    local folder=$runs/${bench}${code:+_$code}_$corner
    local vdd
    vdd=$(python3 tools/spice_run.py --show-vdd --corner "$corner")
    if [ "$bench" = band_change ]; then
        python3 tools/spice_run.py "benches/$bench.sp" --quiet --corner "$corner" --dir "$folder" \
            --extracted "$root/build/merged" --param code="$code"
        SIGNOFF_DIR=$folder python3 -m measure.settling band_change > "$folder/figures.txt"
    else
        python3 tools/spice_run.py "benches/$bench.sp" --quiet --corner "$corner" --dir "$folder" \
            --extracted "$root/build/signoff/core/netlists"
        SIGNOFF_DIR=$folder python3 -m measure.post "$bench" --vdd "$vdd" > "$folder/figures.txt"
    fi
}
export -f run
export runs root

# The band change runs at 0x80 and 0xFF here, on the merged netlists that
# sign-off simulates, since a band change on every finger takes about half
# an hour. CI runs 0x00 at both ends of the supply.
mkdir -p "$runs"
for corner in $corners; do
    echo "tune - $corner"
    echo "startup - $corner"
    for code in 128 255; do
        echo "band_change $code $corner"
    done
done | xargs -P "$jobs" -n 3 bash -c 'run "$0" "${1#-}" "$2"'

# table
for corner in $corners; do
    for name in tune startup band_change_128 band_change_255; do
        echo "$corner $name: $(tr '\n' ' ' < "$runs/${name}_$corner/figures.txt")"
    done
done
