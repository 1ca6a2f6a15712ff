#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# typical_parameters.sh : dco_model's typical parameters from an agree run
# ----------------------------------------------------------------------------
set -euo pipefail
run=${1:?usage: typical_parameters.sh AGREE_RUN_FOLDER}
[ -s "$run/dco_parameters.txt" ] || { echo "typical_parameters: no $run/dco_parameters.txt" >&2; exit 1; }
[ -s "$run/compare.log" ]        || { echo "typical_parameters: no $run/compare.log" >&2; exit 1; }
error=$(sed -n 's/^max_error_pct = //p' "$run/compare.log")
[ -n "$error" ] || { echo "typical_parameters: $run/compare.log holds no max_error_pct" >&2; exit 1; }
commit=$(git -C "$(dirname "$0")/.." log -1 --format=%h 2>/dev/null || echo unknown)

cat <<HEADER
# ----------------------------------------------------------------------------
# dco_typical.txt : dco_model parameters at typical, generated
# ----------------------------------------------------------------------------
# Written by make typical-parameters (tools/typical_parameters.sh) from the
# agree bench at typical on the extracted core, after commit $commit. The
# model met that run's stepped codes within $error%. Do not edit by hand.
HEADER
cat "$run/dco_parameters.txt"
