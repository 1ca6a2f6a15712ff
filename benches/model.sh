#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model.sh : model bench, bank and tank runs into dco_model's linearity
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:?model.sh runs as a signoff command bench}

fail() {
    echo "model.sh: $*" >&2
    exit 1
}

command -v iverilog >/dev/null || fail "iverilog not found on PATH"
command -v vvp      >/dev/null || fail "vvp not found on PATH"

# ---------------------------------------------------------------- transistor runs
# one ngspice run a deck, the two side by side
run() {
    python3 "$root/tools/spice_run.py" "$root/benches/$1.sp" --quiet \
        --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" \
        --dir "$folder/$1"
}

run model_bank &
bank=$!
run model_tank &
tank=$!
status=0
wait "$bank" || status=1
wait "$tank" || status=1
[ "$status" -eq 0 ] || fail "a transistor run failed"

# ---------------------------------------------------------------- parameters
cd "$root"
python3 -m measure.model "$folder/model_bank" "$folder/model_tank" --out "$folder/dco_parameters.txt" \
    --vdd "${SIGNOFF_VDD:?model.sh needs the corner supply}"

# ---------------------------------------------------------------- model sweep
iverilog -g2012 -Wall -o "$folder/dco_model_sweep.vvp" logic/dco_model.sv logic/dco_model_sweep.sv
vvp -n "$folder/dco_model_sweep.vvp" +dco_parameters="$folder/dco_parameters.txt" > "$folder/sweep.log"

# every linearity figure must be there
for name in reversals_lo reversals_hi step_ratio_lo step_ratio_hi; do
    grep -q -E "^$name = [0-9.]+$" "$folder/sweep.log" || fail "the sweep printed no $name, see $folder/sweep.log"
done
cat "$folder/sweep.log"
