#!/usr/bin/env bash
# Logic bench of the decimator: Icarus and Verilator runs, Icarus reset test, Yosys mapping
set -euo pipefail

invoked=$(pwd)
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$root"

die() {
  echo "logic: $*" >&2
  exit 1
}

# VOUQA_MODEL points the bench at another model file with the same ports
model=model/vouqa_model.sv
if [ -n "${VOUQA_MODEL:-}" ]; then
  model=$VOUQA_MODEL
  [[ $model == /* ]] || model=$invoked/$model
fi
decimator=rtl/vouqa_decimator.sv
bench=logic/vouqa_decimator_tb.sv
reset_bench=logic/vouqa_decimator_reset_tb.sv
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

for tool in iverilog vvp verilator yosys python3; do
  command -v "$tool" >/dev/null || die "$tool is not installed"
done
for file in "$model" "$decimator" "$bench" "$reset_bench" "$liberty"; do
  [ -f "$file" ] || die "missing $file"
done

rm -rf "$work/icarus" "$work/verilator" "$work/yosys" "$work/summary.log"
mkdir -p "$work/icarus" "$work/verilator" "$work/yosys"

# One field of the result line that a bench prints last
field() {
  local log=$1 prefix=$2 name=$3 value
  grep -q "^$prefix done$" "$log" || die "$log: the simulation did not reach its end"
  [ "$(grep -c "^$prefix result " "$log")" -eq 1 ] || die "$log: expected one result line"
  value=$(grep "^$prefix result " "$log" | sed -n "s/.* $name=\([0-9a-f]*\)\( .*\)\{0,1\}$/\1/p")
  [[ $value =~ ^[0-9a-f]+$ ]] || die "$log: no $name in the result line"
  echo "$value"
}

# Icarus
iverilog -g2012 -o "$work/icarus/bench.vvp" "$model" "$decimator" "$bench" \
  >"$work/icarus/bench_build.log" 2>&1 || die "Icarus could not build the bench (see $work/icarus/bench_build.log)"
vvp -n "$work/icarus/bench.vvp" >"$work/icarus/bench.log" 2>&1 \
  || die "the Icarus bench stopped with an error (see $work/icarus/bench.log)"

iverilog -g2012 -o "$work/icarus/reset.vvp" "$model" "$decimator" "$reset_bench" \
  >"$work/icarus/reset_build.log" 2>&1 || die "Icarus could not build the reset test (see $work/icarus/reset_build.log)"
vvp -n "$work/icarus/reset.vvp" >"$work/icarus/reset.log" 2>&1 \
  || die "the Icarus reset test stopped with an error (see $work/icarus/reset.log)"

# Verilator
verilator --binary --timing -j 2 --timescale 1ns/1fs -Wno-fatal \
  --top-module vouqa_decimator_tb --Mdir "$work/verilator/obj" -o bench \
  "$model" "$decimator" "$bench" >"$work/verilator/build.log" 2>&1 \
  || die "Verilator could not build the bench (see $work/verilator/build.log)"
"$work/verilator/obj/bench" >"$work/verilator/bench.log" 2>&1 \
  || die "the Verilator bench stopped with an error (see $work/verilator/bench.log)"

# Yosys
yosys -q -l "$work/yosys/yosys.log" -p "
  read_slang $decimator --top vouqa_decimator
  synth -top vouqa_decimator -flatten
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  opt_clean -purge
  tee -q -o $work/yosys/stat.json stat -json -liberty $liberty
  write_verilog -noattr $work/yosys/vouqa_decimator.v
" >/dev/null 2>&1 || die "Yosys could not map the decimator (see $work/yosys/yosys.log)"
netlist_failures=$(python3 logic/check_netlist.py "$work/yosys/stat.json" "$liberty" --top vouqa_decimator \
  2>"$work/yosys/check.log") || die "the netlist check could not run (see $work/yosys/check.log)"
[[ $netlist_failures =~ ^[0-9]+$ ]] || die "the netlist check printed no count"

# Results
icarus_failures=$(field "$work/icarus/bench.log" LOGIC failures)
verilator_failures=$(field "$work/verilator/bench.log" LOGIC failures)
reset_failures=$(field "$work/icarus/reset.log" RESET failures)
unknown_outputs=$(field "$work/icarus/reset.log" RESET unknown_outputs)

# Both simulators must have seen the same bits and words
disagreements=0
for name in words word_signature bit_signature; do
  icarus_value=$(field "$work/icarus/bench.log" LOGIC "$name")
  verilator_value=$(field "$work/verilator/bench.log" LOGIC "$name")
  if [ "$icarus_value" != "$verilator_value" ]; then
    disagreements=$((disagreements + 1))
    echo "FAIL: $name is $icarus_value in Icarus and $verilator_value in Verilator" >>"$work/summary.log"
  fi
done

failures=$((10#$icarus_failures + 10#$verilator_failures + 10#$reset_failures + 10#$netlist_failures + disagreements))
{
  echo "Icarus bench failures: $icarus_failures"
  echo "Verilator bench failures: $verilator_failures"
  echo "Icarus reset test failures: $reset_failures, unknown output bits: $unknown_outputs"
  echo "Yosys netlist failures: $netlist_failures"
  echo "Icarus and Verilator disagreements: $disagreements"
} >>"$work/summary.log"

echo "failures = $failures"
echo "unknown_outputs = $((10#$unknown_outputs))"
