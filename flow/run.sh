#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"

# RUN FOLDER
# A fresh folder each time, so that no report of an earlier run can stand in for this one.
rm -rf "$run"
mkdir -p "$run/rtl" "$run/flow"
cp "$root"/rtl/*.sv "$run/rtl/"
cp "$root"/flow/config.mk "$root"/flow/*.sdc "$root"/flow/*.tcl "$run/flow/"

# STOCK FLOW
export HERZ_RUN=$run
make -C "$FLOW_HOME" DESIGN_CONFIG="$run/flow/config.mk" WORK_HOME="$run" \
  NUM_CORES="${HERZ_WORKERS:-2}" finish
