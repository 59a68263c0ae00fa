#!/usr/bin/env bash
# The rtl bench (command bench of signoff/jujcap.toml): the deskew register's bench on the RTL and on
# the gate netlist that the transistor benches use (its cells flattened to their Liberty functions).
# Prints "failures = N", the sum over both runs; exits non-zero when a run does not finish.
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
iverilog -g2012 -o "$out/rtl.vvp" rtl/jujcap_deskew.sv tb/deskew_tb.sv
vvp -n "$out/rtl.vvp" > "$out/rtl.log"
LIB=$lib IN=build/logic/deskew.v OUT="$out/deskew_gl.v" TMPDIR=/tmp yosys -q -l "$out/glsim.log" -c flow/glsim.tcl
iverilog -g2012 -o "$out/gl.vvp" "$out/deskew_gl.v" tb/deskew_tb.sv
vvp -n "$out/gl.vvp" > "$out/gl.log"
total=0
for log in "$out/rtl.log" "$out/gl.log"; do
  n=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
  checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$log")
  if [ -z "$n" ] || [ -z "$checks" ] || [ "$checks" -lt 1000 ]; then
    echo "rtl bench: $log did not finish" >&2; exit 1
  fi
  echo "$(basename "$log" .log)_failures = $n"
  total=$((total + n))
done
echo "failures = $total"
