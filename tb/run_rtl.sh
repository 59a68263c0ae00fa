#!/usr/bin/env bash
# Jujcap rtl bench
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# gate netlist as Liberty functions
echo "rtl bench: flattening build/logic/deskew.v"
LIB=$lib IN=build/logic/deskew.v OUT="$out/deskew_gl.v" TMPDIR=/tmp yosys -q -l "$out/glsim.log" -c flow/glsim.tcl

# both benches on RTL and gates
for bench in deskew_tb deskew_reset_tb dac_model_tb; do
  for view in rtl gl; do
    src=rtl/jujcap_deskew.sv
    [ "$view" = gl ] && src="$out/deskew_gl.v"
    echo "rtl bench: $bench on the $view view"
    iverilog -g2012 -I model -o "$out/${bench}_$view.vvp" "$src" "tb/$bench.sv" model/jujcap_dac_model.sv
    vvp -n "$out/${bench}_$view.vvp" > "$out/${bench}_$view.log"
  done
done

# failures of each run and sum
total=0
for bench in deskew_tb deskew_reset_tb dac_model_tb; do
  for view in rtl gl; do
    log="$out/${bench}_$view.log"
    n=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
    checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$log")
    if [ -z "$n" ] || [ -z "$checks" ] || [ "$checks" -lt 1000 ]; then
      echo "rtl bench: $log did not finish" >&2; exit 1
    fi
    case $bench in
      deskew_tb) name=words ;;
      deskew_reset_tb) name=reset ;;
      dac_model_tb) name=model ;;
    esac
    echo "${name}_${view}_failures = $n"
    total=$((total + n))
  done
done
echo "failures = $total"
