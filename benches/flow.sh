#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh : flow bench, tm_counter through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:?flow.sh runs as a signoff command bench}

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

# ---------------------------------------------------------------- tools
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow at $flow_home (set FLOW_HOME)"
for tool in make openroad yosys sta klayout signoff; do
    command -v "$tool" >/dev/null || fail "$tool not found on PATH"
done

# The constraints take their port budgets from signoff's helper.
signoff_home=$(cd "$(dirname "$(readlink -f "$(command -v signoff)")")/.." && pwd)
export CLOCK_ARRIVAL_TCL=$signoff_home/sdc.tcl
[ -f "$CLOCK_ARRIVAL_TCL" ] || fail "signoff's sdc.tcl is not at $CLOCK_ARRIVAL_TCL"

# ---------------------------------------------------------------- flow
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
work=$folder/orfs
rm -rf "$work"
mkdir -p "$work"

orfs() {
    (cd "$work" && make --no-print-directory -f "$flow_home/Makefile" \
        FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
        YOSYS_EXE="$(command -v yosys)" "$@")
}

orfs finish > "$folder/flow.log" 2>&1 || fail "the flow stopped, see $folder/flow.log"

results=$work/results/ihp-sg13g2/tm_counter/base
logs=$work/logs/ihp-sg13g2/tm_counter/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# ---------------------------------------------------------------- timing
# one openroad session a corner, with that corner's Liberty alone
export TM_COUNTER_SDC=$root/flow/constraint.sdc
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    liberty=$(orfs "print-$name" | sed -n "s/^$name: //p") || fail "the flow gave no $name"
    [ -n "$liberty" ] || fail "the flow's $name is empty"
    for file in $liberty; do
        [ -f "$file" ] || fail "$name names $file, which is missing"
    done

    TIMING_CORNER=$corner TIMING_LIBERTY=$liberty \
    TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$folder/timing_$corner.rpt" 2>&1 \
        || fail "timing at $corner failed, see $folder/timing_$corner.rpt"
done

# ---------------------------------------------------------------- figures
cd "$root"
python3 -m measure.flow --route "$logs/5_2_route.log" \
    --timing "$folder/timing_slow.rpt" "$folder/timing_fast.rpt" > "$folder/figures.txt" \
    || fail "the reports gave no figures"
cat "$folder/figures.txt"
