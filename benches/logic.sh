#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh : logic bench, counter around dco_model and reset test
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:?logic.sh runs as a signoff command bench}

fail() {
    echo "logic.sh: $*" >&2
    exit 1
}

# The saturation run raises scale_hi until code 0x00 of the high band runs at
# this frequency, where the long gate holds about 8,450 divided cycles.
saturation_hz=6.6e9

# ---------------------------------------------------------------- tools and files
command -v iverilog >/dev/null || fail "iverilog not found on PATH"
command -v vvp      >/dev/null || fail "vvp not found on PATH"

for file in tm_counter.sv dco_model.sv tm_counter_bench.sv tm_counter_reset.sv dco_typical.txt; do
    [[ -f $root/logic/$file ]] || fail "logic/$file is missing"
done
parameters=$root/logic/dco_typical.txt
mkdir -p "$folder"

# ---------------------------------------------------------------- compile
compile() {
    local top=$1
    shift
    if ! iverilog -g2012 -Wall -s "$top" -o "$folder/$top.vvp" "$@" > "$folder/$top.compile.log" 2>&1; then
        cat "$folder/$top.compile.log" >&2
        fail "$top does not compile"
    fi
    if [[ -s $folder/$top.compile.log ]]; then
        cat "$folder/$top.compile.log" >&2
    fi
}

compile tm_counter_bench "$root/logic/tm_counter.sv" "$root/logic/dco_model.sv" "$root/logic/tm_counter_bench.sv"
compile tm_counter_reset "$root/logic/tm_counter.sv" "$root/logic/tm_counter_reset.sv"

# ---------------------------------------------------------------- runs
# A run must exit 0, print only lines of its own forms, and end on its figure,
# printed once. Every other ending is a crash, a $fatal or the watchdog.
run() {
    local name=$1 top=$2 figure=$3 forms=$4
    shift 4
    local log=$folder/$name.log

    if ! vvp -n "$folder/$top.vvp" "$@" > "$log" 2>&1; then
        cat "$log" >&2
        fail "the $name run stopped, see $log"
    fi
    if grep -q -v -E "^($forms|$figure = [0-9]+)$" "$log"; then
        grep -v -E "^($forms|$figure = [0-9]+)$" "$log" >&2
        fail "the $name run printed lines of no known form, see $log"
    fi
    [[ $(grep -c -E "^$figure = " "$log") -eq 1 ]] || fail "the $name run printed $figure other than once, see $log"
    [[ $(tail -n 1 "$log") =~ ^$figure\ =\ [0-9]+$ ]] || fail "the $name run did not end on $figure, see $log"
}

figure() {
    sed -n -E "s/^$2 = ([0-9]+)$/\1/p" "$folder/$1.log"
}

# case lines of the bench, whose failures figure must equal its fail lines
cases='(pass|fail|miss) [a-z0-9_]+: .*'

run bench tm_counter_bench failures "$cases|high band top [0-9.e+-]+ Hz" +dco_parameters="$parameters"

# ---------------------------------------------------------------- saturation variant
top=$(sed -n -E 's/^high band top ([0-9.e+-]+) Hz$/\1/p' "$folder/bench.log")
[[ $(grep -c -E '^high band top ' "$folder/bench.log") -eq 1 ]] || fail "the bench run printed the top of the high band other than once"
[[ $(grep -c -E '^scale_hi[[:space:]]' "$parameters") -eq 1 ]] || fail "$parameters holds scale_hi other than once"
variant=$folder/dco_saturation.txt
{
    echo "# written by logic.sh from $parameters, scale_hi raised for $saturation_hz Hz at band 1, code 0x00"
    awk -v top="$top" -v target="$saturation_hz" '
        $1 == "scale_hi" { printf "%-12s %.9e\n", $1, $2 * target / top; next }
        { print }
    ' "$parameters"
} > "$variant"

run saturation tm_counter_bench failures "$cases" +dco_parameters="$variant" +saturation

# ---------------------------------------------------------------- reset test
run reset tm_counter_reset reset_unknowns '[a-z_]+, [A-Za-z_ ]+: [0-9]+ unknown output bits'

# ---------------------------------------------------------------- figures
failures=0
for name in bench saturation; do
    found=$(figure "$name" failures)
    lines=$(grep -c '^fail ' "$folder/$name.log" || true)
    [[ $found -eq $lines ]] || fail "the $name run counts $found failures but prints $lines fail lines"
    failures=$((failures + found))
done
unknowns=$(figure reset reset_unknowns)

grep -h -E "^($cases)$" "$folder/bench.log" "$folder/saturation.log"
grep -v -E '^reset_unknowns = ' "$folder/reset.log"
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
