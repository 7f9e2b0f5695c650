#!/usr/bin/env bash
# Pointer logic bench
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
build=build/logic
mkdir -p "$build"

rtl=rtl/delay_control.sv
wrapper=rtl/delay_control_cosim.sv
testbench=tests/logic/delay_control_tb.sv
reset_test=tests/logic/reset_tb.sv

die() {
  echo "error: $*" >&2
  exit 1
}

# Compile sources into one program, and stop on any error
compile_flags=(-Wall)
compile() {
  local program=$1
  shift
  if ! iverilog -g2012 "${compile_flags[@]}" -o "$program" "$@" > "$program.log" 2>&1; then
    tail -20 "$program.log" >&2
    echo "error: iverilog failed on $*" >&2
    return 1
  fi
  cat "$program.log"
}

# Run a program, keep its log and echo it as it runs
simulate() {
  local program=$1 log=$2
  if ! vvp -n "$program" | tee "$log"; then
    echo "error: vvp failed on $program" >&2
    return 1
  fi
}

# Read the second number of the one summary line of a log
summary_figure() {
  local log=$1 found
  [[ -f $log ]] || { echo "error: no log $log" >&2; return 1; }
  found=$(grep -E '^summary: ' "$log" || true)
  if [[ $(grep -c . <<< "$found") -ne 1 ]] || ! [[ $found =~ ^summary:\ [0-9]+\ [a-z]+,\ ([0-9]+)\ [a-z\ ]+$ ]]; then
    echo "error: $log has no single readable summary line" >&2
    return 1
  fi
  echo "${BASH_REMATCH[1]}"
}

# Run both testbenches on the given RTL and print their figures
run_bench() {
  local design=$1 folder=$2 failures unknowns
  mkdir -p "$folder"

  # Return on every error, because set -e is off inside the self-test's conditions
  echo "compiling delay_control_tb"
  compile "$folder/delay_control_tb.vvp" "$design" "$testbench" || return 1
  echo "compiling reset_tb"
  compile "$folder/reset_tb.vvp" "$design" "$reset_test" || return 1

  echo "running delay_control_tb"
  simulate "$folder/delay_control_tb.vvp" "$folder/delay_control_tb.log" || return 1
  echo "running reset_tb"
  simulate "$folder/reset_tb.vvp" "$folder/reset_tb.log" || return 1

  failures=$(summary_figure "$folder/delay_control_tb.log") || return 1
  unknowns=$(summary_figure "$folder/reset_tb.log") || return 1
  echo "failures = $failures"
  echo "reset_unknowns = $unknowns"
}

# Apply one mutation to a copy of the RTL, and require that the benches see it
check_mutant() {
  local name=$1 expression=$2 figure=$3 folder="$build/self_test/$1" value
  mkdir -p "$folder"
  sed "$expression" "$rtl" > "$folder/delay_control.sv"
  if cmp -s "$folder/delay_control.sv" "$rtl"; then
    echo "self-test $name: the mutation no longer applies to $rtl" >&2
    return 1
  fi
  run_bench "$folder/delay_control.sv" "$folder" > "$folder/bench.log" 2>&1 || true
  value=$(grep -E "^$figure = [0-9]+$" "$folder/bench.log" | sed 's/.* = //' || true)
  if [[ -z $value || $value -eq 0 ]]; then
    echo "self-test $name: the bench missed it ($figure ${value:-missing})" >&2
    return 1
  fi
  echo "self-test $name: caught ($figure $value)"
}

# Require that a missing or garbled input stops the bench
check_refusal() {
  local name=$1
  shift
  if ("$@") > "$build/self_test/refusal.log" 2>&1; then
    echo "self-test $name: accepted, but must fail" >&2
    return 1
  fi
  echo "self-test $name: refused"
}

self_test() {
  local folder="$build/self_test" missed=0
  rm -rf "$folder"
  mkdir -p "$folder"

  echo "self-test: mutants of $rtl"
  check_mutant read_sign 's/next_pointer - delay/next_pointer + delay/' failures || missed=$((missed + 1))
  check_mutant valid_early "s/next_frames > {1'b0, delay}/next_frames >= {1'b0, delay}/" failures || missed=$((missed + 1))
  check_mutant count_short "s/(frames == 5'd16)/(frames == 5'd15)/" failures || missed=$((missed + 1))
  check_mutant one_sync_flop "s/{reset_sync\[0\], 1'b1}/2'b11/" failures || missed=$((missed + 1))
  check_mutant write_late "s/write_row <= 16'd1 << next_pointer/write_row <= 16'd1 << pointer/" failures || missed=$((missed + 1))
  check_mutant falling_edge "s/@(posedge clk or negedge reset_n)/@(negedge clk or negedge reset_n)/" failures || missed=$((missed + 1))
  check_mutant pointer_unreset "/pointer   <= 4'd15;/d" reset_unknowns || missed=$((missed + 1))
  check_mutant valid_unreset "/valid     <= 1'b0;/d" reset_unknowns || missed=$((missed + 1))
  check_mutant sync_reset "s/@(posedge clk or negedge reset_n)/@(posedge clk)/" reset_unknowns || missed=$((missed + 1))

  echo "self-test: missing and garbled inputs"
  printf 'summary: 10 checks, 0 failures\n' > "$folder/good.log"
  printf 'case 1\n  10 checks, 0 failed\n' > "$folder/no_summary.log"
  printf 'summary: 10 checks, x failures\n' > "$folder/garbled.log"
  printf 'summary: 10 checks, 0 failures\nsummary: 10 checks, 3 failures\n' > "$folder/twice.log"
  [[ $(summary_figure "$folder/good.log") == 0 ]] || { echo "self-test good_log: not read" >&2; missed=$((missed + 1)); }
  check_refusal no_summary summary_figure "$folder/no_summary.log" || missed=$((missed + 1))
  check_refusal garbled_summary summary_figure "$folder/garbled.log" || missed=$((missed + 1))
  check_refusal two_summaries summary_figure "$folder/twice.log" || missed=$((missed + 1))
  check_refusal missing_log summary_figure "$folder/absent.log" || missed=$((missed + 1))
  check_refusal missing_rtl run_bench "$folder/absent.sv" "$folder/absent" || missed=$((missed + 1))
  printf 'module delay_control (input logic clk;\n' > "$folder/broken.sv"
  check_refusal broken_rtl run_bench "$folder/broken.sv" "$folder/broken" || missed=$((missed + 1))

  [[ $missed -eq 0 ]] || die "$missed self-test cases failed"
  echo "self-test: all cases passed"
}

# Check the arguments and tools
mode=${1:-}
[[ $mode == "" || $mode == --self-test || ( $mode == --netlist && $# -eq 2 ) ]] \
  || die "usage: logic_bench.sh [--self-test | --netlist FILE]"
command -v iverilog > /dev/null || die "iverilog not found"
command -v vvp > /dev/null || die "vvp not found"
for file in "$rtl" "$wrapper" "$testbench" "$reset_test"; do
  [[ -f $file ]] || die "missing $file"
done

# Build the model that d_cosim loads, and swap it in whole
echo "compiling build/delay_control.vvp for d_cosim"
compile build/delay_control.vvp.tmp "$rtl" "$wrapper"
mv -f build/delay_control.vvp.tmp build/delay_control.vvp
rm -f build/delay_control.vvp.tmp.log

case $mode in
  "")
    run_bench "$rtl" "$build"
    ;;
  --self-test)
    run_bench "$rtl" "$build"
    self_test
    ;;
  --netlist)
    # Run a netlist from the flow on the kit's cell models, with 50 ps for every cell
    netlist=${2:-}
    models=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    [[ -f $netlist ]] || die "no netlist '$netlist'"
    [[ -f $models/sky130_fd_sc_hd.v ]] || die "no cell models in '$models'"
    compile_flags=(-DFUNCTIONAL -DUNIT_DELAY=#0.05 -I "$models" "$models/primitives.v" "$models/sky130_fd_sc_hd.v")
    echo "running on $netlist"
    run_bench "$netlist" "$build/netlist"
    ;;
esac
