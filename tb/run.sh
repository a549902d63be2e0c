#!/usr/bin/env bash
# Compiles and runs the divider's self-checking bench in Icarus:
#   bash tb/run.sh          (from any folder; signoff runs it from the root)
# rtl/yamaq_div3.sv with tb/tb_yamaq_div3.sv, iverilog -g2012. Build products
# (the compiled bench, the compile and run logs) go to $SIGNOFF_DIR when it is
# set, else to build/tb/. Prints the bench's lines and its one figure
# `failures = N`, last. Exits non-zero, printing no figure, when the compile or
# the run fails (a $fatal time-out exits vvp with 1), or when the run's log
# does not end in exactly one figure line and no other line of that form.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out"
vvp_file=$out/tb_yamaq_div3.vvp
log=$out/tb_yamaq_div3.log
rm -f "$vvp_file" "$log"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool not found"; exit 1; }
done

# the RTL has no timescale (it has no delays): that warning is left out
if ! iverilog -g2012 -Wall -Wno-timescale -s tb_yamaq_div3 -o "$vvp_file" \
     "$root/rtl/yamaq_div3.sv" "$root/tb/tb_yamaq_div3.sv" > "$out/iverilog.log" 2>&1; then
  cat "$out/iverilog.log"
  echo "run.sh: compile failed (no figure)"
  exit 1
fi
if [ -s "$out/iverilog.log" ]; then cat "$out/iverilog.log"; fi
[ -s "$vvp_file" ] || { echo "run.sh: iverilog wrote no $vvp_file (no figure)"; exit 1; }

(cd "$out" && vvp -n "$vvp_file" > "$log" 2>&1)
rc=$?

figure='^failures = [0-9]+$'
any_figure='^[A-Za-z_][A-Za-z0-9_.]* *= *[-+0-9.eE]+ *$'
# everything but figure lines, so that a failed run shows no figure
grep -Ev "$any_figure" "$log"
n_fig=$(grep -cE "$figure" "$log")
n_any=$(grep -cE "$any_figure" "$log")
if [ "$rc" -ne 0 ]; then
  echo "run.sh: vvp exited $rc (no figure)"
  exit 1
fi
if [ "$n_fig" -ne 1 ] || [ "$n_any" -ne 1 ]; then
  echo "run.sh: the run printed $n_fig figure lines and $n_any lines of that form, not one (no figure)"
  exit 1
fi
grep -E "$figure" "$log"
