#!/usr/bin/env bash
set -euo pipefail

report=$(realpath -m "${FA_BIT_REPORT:-$(dirname "$0")/../../runs/fa_bit.csv}")
cd "$(dirname "$0")/../.."
out=build/fa_bit
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

for tool in yosys sta make python3; do
  if ! command -v "$tool" >/dev/null; then
    echo "run.sh: $tool is not on the path" >&2
    exit 1
  fi
done
for file in "$liberty" blocks/fa_bit/carry.tcl "$platform/config.mk" "$FLOW_HOME/scripts/abc_speed.script" \
    "$FLOW_HOME/platforms/common/lcu_kogge_stone.v"; do
  if [[ ! -f $file ]]; then
    echo "run.sh: $file is missing" >&2
    exit 1
  fi
done

# platform settings, read from the platform's own config.mk
platform_value() {
  local value
  value=$(make --no-print-directory -f "$platform/config.mk" PLATFORM_DIR="$platform" \
    --eval "print-value: ; @echo \$($1)" print-value)
  if [[ -z $value ]]; then
    echo "run.sh: the platform sets no $1" >&2
    exit 1
  fi
  echo "$value"
}

export DONT_USE_CELLS ABC_DRIVER_CELL ABC_LOAD_IN_FF TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT MIN_BUF_CELL_AND_PORTS
DONT_USE_CELLS=$(platform_value DONT_USE_CELLS)
ABC_DRIVER_CELL=$(platform_value ABC_DRIVER_CELL)
ABC_LOAD_IN_FF=$(platform_value ABC_LOAD_IN_FF)
TIEHI_CELL_AND_PORT=$(platform_value TIEHI_CELL_AND_PORT)
TIELO_CELL_AND_PORT=$(platform_value TIELO_CELL_AND_PORT)
MIN_BUF_CELL_AND_PORTS=$(platform_value MIN_BUF_CELL_AND_PORTS)

rm -rf "$out"
mkdir -p "$out"

# one run as the flow maps a block, one with extract_fa before abc
for variant in plain extract_fa; do
  FA_BIT_VERILOG=blocks/fa_bit/fa_bit.v \
  FA_BIT_LIBERTY=$liberty \
  FA_BIT_OUT=$out/$variant \
  FA_BIT_EXTRACT_FA=$([[ $variant == extract_fa ]] && echo 1 || echo 0) \
    yosys -q -l "$out/$variant.log" -c blocks/fa_bit/synth.tcl >/dev/null
done

python3 - "$out" <<'PYTHON'
import json
import sys
from pathlib import Path

out = Path(sys.argv[1])
for variant in ("plain", "extract_fa"):
    stat = json.loads((out / f"{variant}.stat.json").read_text())
    module = stat["modules"]["\\fa_bit"]
    area = float(module["area"])
    cells = module["num_cells_by_type"]
    if area <= 0 or not cells or not all(name.startswith("sg13g2_") for name in cells):
        sys.exit(f"run.sh: {variant}: unexpected area {area} or cells {cells}")
    listing = ", ".join(f"{count} {name}" for name, count in sorted(cells.items()))
    print(f"{variant:<10} {area:8.4f} um2  {listing}")
PYTHON

# carry delay over the grid from OpenSTA and input capacitance from the Liberty, for the plain mapping
if ! FA_BIT_LIBERTY=$liberty FA_BIT_NETLIST=$out/plain.v FA_BIT_DELAYS=$out/plain.carry.csv \
    sta -no_init -no_splash -exit blocks/fa_bit/carry.tcl >"$out/plain.sta.log" 2>&1; then
  cat "$out/plain.sta.log" >&2
  echo "run.sh: sta failed on $out/plain.v" >&2
  exit 1
fi

partial=$(mktemp "$report.XXXXXX")
trap 'rm -f "$partial"' EXIT
PYTHONPATH=src python3 -m umpire_adders.fa_bit --liberty "$liberty" --pdk-root "$PDK_ROOT" \
  --stat "$out/plain.stat.json" --netlist "$out/plain.v" --delays "$out/plain.carry.csv" --out "$partial"
chmod 644 "$partial"
mv "$partial" "$report"
