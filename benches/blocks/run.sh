#!/usr/bin/env bash
# Runs one block bench at typical with ngspice, outside signoff and CI:
#   bash benches/blocks/run.sh yamaq_sense     (bench benches/blocks/yamaq_sense_tb.sp)
# Builds build/blocks/CELL/run.sp from the bench's title, the kit's tt models
# (sky130.lib.spice, tt), .temp 27, .param vdd=1.8 vddh=5.0, the cell
# cells/CELL.spice and the rest of the bench without its own .include of the
# cell, runs ngspice in that folder with one thread and prints 'name = value'.
set -euo pipefail
cell=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$root/benches/blocks/${cell}_tb.sp
out=$root/build/blocks/$cell
[ -f "$deck" ] || { echo "no bench $deck"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }
mkdir -p "$out"
{
  head -n 1 "$deck"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
  echo ".temp 27"
  echo ".param vdd=1.8 vddh=5.0"
  cat "$root/cells/$cell.spice"
  tail -n +2 "$deck" | grep -v -i "^\.include  *cells/"
} > "$out/run.sp"
cd "$out"
printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit
ngspice -b run.sp > run.log 2>&1 || { echo "ngspice failed: $out/run.log"; tail -5 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' run.log
