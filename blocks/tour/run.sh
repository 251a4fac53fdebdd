#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/../.."
project=$(pwd)
work=build/tour/orfs
results=$work/results/ihp-sg13g2/tour/base

for lef in views/lef/*.lef; do
  gds=build/gds/$(basename "$lef" .lef).gds
  if [[ ! -f $gds ]]; then
    echo "run.sh: $gds is missing; draw the cells first" >&2
    exit 1
  fi
done

# fresh flow
rm -rf build/tour
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$project/blocks/tour/config.mk" \
  WORK_HOME="$project/$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish

cp "$results/6_final.odb" "$results/6_final.gds" build/tour/
