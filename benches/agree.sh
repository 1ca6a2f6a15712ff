#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# agree.sh : agree bench, dco_model against stepped transistor runs
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:?agree.sh runs as a signoff command bench}
vdd=${SIGNOFF_VDD:?agree.sh needs the corner supply}

fail() {
    echo "agree.sh: $*" >&2
    exit 1
}

command -v iverilog >/dev/null || fail "iverilog not found on PATH"
command -v vvp      >/dev/null || fail "vvp not found on PATH"

# ---------------------------------------------------------------- transistor runs
# The small-signal runs, the anchors and the two stepped runs share nothing,
# so all five start at once, one ngspice thread each.
run() {
    local deck=$1 name=$2
    shift 2
    python3 "$root/tools/spice_run.py" "$root/benches/$deck.sp" --quiet \
        --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" \
        --dir "$folder/$name" "$@"
}

cd "$root"
read -r -a codes <<< "$(python3 -m measure.agree codes)"
[ "${#codes[@]}" -eq 8 ] || fail "measure.agree gave ${#codes[@]} codes, 8 needed"
sequence=()
for index in "${!codes[@]}"; do
    sequence+=(--param "c$((index + 1))=${codes[$index]}")
done

pids=()
run model_bank   model_bank                                     & pids+=($!)
run model_tank   model_tank                                     & pids+=($!)
run agree_anchor agree_anchor                                   & pids+=($!)
run agree_step   agree_step_lo --param band=0 "${sequence[@]}"  & pids+=($!)
run agree_step   agree_step_hi --param band=1 "${sequence[@]}"  & pids+=($!)
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
[ "$status" -eq 0 ] || fail "a transistor run failed"

# ---------------------------------------------------------------- parameters
python3 -m measure.model "$folder/model_bank" "$folder/model_tank" \
    --out "$folder/small_signal.txt" --vdd "$vdd" > "$folder/small_signal.log"
python3 -m measure.agree fit "$folder/small_signal.txt" "$folder/agree_anchor" \
    --vdd "$vdd" --out "$folder/dco_parameters.txt" > "$folder/fit.log"

# ---------------------------------------------------------------- model against the runs
python3 -m measure.agree points "$folder/agree_step_lo/step.txt" "$folder/agree_step_hi/step.txt" \
    "$folder/agree_anchor" --out "$folder/points.txt"

iverilog -g2012 -Wall -o "$folder/dco_model_points.vvp" logic/dco_model.sv logic/dco_model_points.sv
vvp -n "$folder/dco_model_points.vvp" +dco_parameters="$folder/dco_parameters.txt" \
    +points="$folder/points.txt" > "$folder/modelled.log"
grep -E '^(lo|hi) [0-9]+ [0-9.]+$' "$folder/modelled.log" > "$folder/modelled.txt" \
    || fail "dco_model printed no frequency, see $folder/modelled.log"

python3 -m measure.agree compare "$folder/points.txt" "$folder/modelled.txt" > "$folder/compare.log"
cat "$folder/fit.log" "$folder/compare.log"

# ---------------------------------------------------------------- committed parameters
# make model and the logic bench read the typical fit committed in
# logic/dco_typical.txt, which a circuit change leaves behind. It need not
# meet this run's anchors at another corner or after a change, so it is
# judged at the stepped codes alone.
committed=$root/logic/dco_typical.txt
[ -s "$committed" ] || fail "no committed parameters in $committed"
vvp -n "$folder/dco_model_points.vvp" +dco_parameters="$committed" \
    +points="$folder/points.txt" > "$folder/committed.log" \
    || fail "dco_model did not read $committed, see $folder/committed.log"
grep -E '^(lo|hi) [0-9]+ [0-9.]+$' "$folder/committed.log" > "$folder/committed.txt" \
    || fail "dco_model printed no frequency, see $folder/committed.log"

python3 -m measure.agree compare "$folder/points.txt" "$folder/committed.txt" --committed \
    > "$folder/committed_compare.log"
cat "$folder/committed_compare.log"
