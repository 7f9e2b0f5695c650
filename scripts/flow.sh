#!/usr/bin/env bash
# Pointer logic place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
work=$root/build/flow
config=$root/flow/config.mk
sdc=$root/flow/constraint.sdc
cores=${NUM_CORES:-2}

die() {
  echo "error: $*" >&2
  exit 1
}

# Read the figures that the timing session wrote, and print the results.
# The reader is checked on known inputs first, and refuses anything missing or garbled.
read_figures() {
  python3 - "$@" <<'PYTHON'
import json
import math
import sys


def figures(path):
    values = {}
    with open(path) as lines:
        for line in lines:
            words = line.split()
            if not words or words[0] != "figure":
                continue
            if len(words) != 3 or words[1] in values:
                raise ValueError(f"{path}: garbled or repeated line: {line.strip()}")
            value = float(words[2])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {words[1]} is not a number")
            values[words[1]] = value
    return values


def need(values, name, source):
    if name not in values:
        raise ValueError(f"{source}: no {name}")
    return values[name]


def worst(values, corner, source):
    return min(need(values, f"{corner}_setup_ns", source), need(values, f"{corner}_hold_ns", source))


def route_violations(path):
    with open(path) as file:
        metrics = json.load(file)
    return int(need(metrics, "detailedroute__route__drc_errors", path))


def results(figure_file, route_file):
    values = figures(figure_file)
    rows = [(corner, need(values, f"{corner}_setup_ns", figure_file), need(values, f"{corner}_hold_ns", figure_file))
            for corner in ("slow", "fast")]
    for corner, setup, hold in rows:
        print(f"{corner} corner: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
    violations = route_violations(route_file)
    for name in ("slew_violations", "capacitance_violations", "antenna_violations", "constraint_problems",
                 "placement_violations"):
        violations += int(need(values, name, figure_file))
    print(f"slow_slack_ns = {worst(values, 'slow', figure_file):.3f}")
    print(f"fast_slack_ns = {worst(values, 'fast', figure_file):.3f}")
    print(f"violations = {violations}")
    print(f"cell_count = {int(need(values, 'cells', figure_file))}")
    print(f"cell_area_um2 = {need(values, 'cell_area_um2', figure_file):.1f}")
    print(f"die_area_um2 = {need(values, 'die_area_um2', figure_file):.1f}")


def self_test(folder):
    def write(name, text):
        path = f"{folder}/{name}"
        with open(path, "w") as file:
            file.write(text)
        return path

    def refused(call):
        try:
            call()
        except (ValueError, OSError, KeyError):
            return True
        return False

    setup_first = figures(write("setup_first", "figure slow_setup_ns 1.5\nfigure slow_hold_ns 0.2\n"))
    hold_first = figures(write("hold_first", "figure slow_hold_ns 1.5\nfigure slow_setup_ns 0.2\n"))
    negative = figures(write("negative", "figure slow_setup_ns -0.3\nfigure slow_hold_ns 0.1\n"))
    checks = [
        ("worst of setup 1.5 and hold 0.2", worst(setup_first, "slow", "") == 0.2),
        ("worst of hold 1.5 and setup 0.2", worst(hold_first, "slow", "") == 0.2),
        ("negative setup slack kept", worst(negative, "slow", "") == -0.3),
        ("missing hold slack", refused(lambda: worst(figures(write("missing", "figure slow_setup_ns 1.0\n")), "slow", ""))),
        ("garbled slack", refused(lambda: figures(write("garbled", "figure slow_setup_ns abc\n")))),
        ("nan slack", refused(lambda: figures(write("nan", "figure slow_setup_ns nan\n")))),
        ("repeated slack", refused(lambda: figures(write("twice", "figure slow_setup_ns 1\nfigure slow_setup_ns 2\n")))),
        ("route metrics without DRC count", refused(lambda: route_violations(write("route.json", "{}")))),
        ("missing route metrics", refused(lambda: route_violations(f"{folder}/absent.json"))),
    ]
    failed = [name for name, passed in checks if not passed]
    for name, passed in checks:
        print(f"  reader check {name}: {'passed' if passed else 'FAILED'}")
    if failed:
        raise SystemExit(f"error: the figure reader failed {len(failed)} checks")


try:
    if sys.argv[1] == "--self-test":
        self_test(sys.argv[2])
    else:
        results(sys.argv[1], sys.argv[2])
except (ValueError, OSError) as error:
    raise SystemExit(f"error: {error}")
PYTHON
}

# Check the tools and inputs
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || die "FLOW_HOME does not point at the OpenROAD flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || die "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || die "$tool not found"
done
for file in "$config" "$sdc" rtl/delay_control.sv; do
  [[ -f $file ]] || die "missing $file"
done

# Start from a clean folder, and check the figure reader
rm -rf "$work"
mkdir -p "$work/reader_test"
echo "checking the figure reader"
read_figures --self-test "$work/reader_test"

# Run the stock flow, and show each stage as it starts
echo "running the OpenROAD flow in build/flow on $cores cores"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" 2>&1 \
    | tee "$work/flow.log" | grep --line-buffered -E '^Running .*, stage ' | sed -u 's/^Running .*, stage /  stage /'; then
  tail -20 "$work/flow.log" >&2
  die "the flow failed; see build/flow/flow.log"
fi

results=$work/results/sky130hd/delay_control/base
route_metrics=$work/logs/sky130hd/delay_control/base/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.spef" "$route_metrics"; do
  [[ -f $file ]] || die "the flow left no $file"
done

# Time the routed block one corner at a time, with extracted parasitics and the project's constraints
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$(make -s -f "$config" -f - DESIGN_CONFIG="$config" print-SLOW_LIB_FILES <<< 'print-%: ; @echo $($*)')
fast_lib=$(make -s -f "$config" -f - DESIGN_CONFIG="$config" print-FAST_LIB_FILES <<< 'print-%: ; @echo $($*)')
[[ -f $slow_lib && -f $fast_lib ]] || die "Liberty files not found: '$slow_lib' '$fast_lib'"
[[ $slow_lib == "$lib_dir"/* && $fast_lib == "$lib_dir"/* ]] || die "Liberty files are not from $lib_dir"

cat > "$work/timing.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $sdc
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Worst slack of every setup, hold, recovery and removal check
foreach corner {slow fast} {
  puts "figure \${corner}_setup_ns [sta::worst_slack -max -corner \$corner]"
  puts "figure \${corner}_hold_ns [sta::worst_slack -min -corner \$corner]"
  report_checks -path_delay min_max -corner \$corner -digits 3
}

# Electrical limits at both corners. The fanout count is left out, because it crashes
# OpenROAD when the library sets no fanout limit.
report_check_types -max_slew -max_capacitance -violators
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure antenna_violations [check_antennas]"

# check_setup returns 1 when the constraints cover every path
set clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]
puts "figure constraint_problems [expr {\$clean ? 0 : 1}]"
if {[catch {check_placement -verbose} message]} {
  puts "check_placement: \$message"
  puts "figure placement_violations 1"
} else {
  puts "figure placement_violations 0"
}

# Count logic cells, leaving out taps, fill and decaps
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [\$block getInsts] {
  set master [\$inst getMaster]
  if {[\$master isFiller] || [string match *tapvpwrvgnd* [\$master getName]] || [string match *decap* [\$master getName]]} {
    continue
  }
  incr cells
  set area [expr {\$area + double([\$master getWidth]) * [\$master getHeight]}]
}
set dbu [\$block getDbUnitsPerMicron]
puts "figure cells \$cells"
puts "figure cell_area_um2 [expr {\$area / \$dbu / \$dbu}]"
set die [\$block getDieArea]
puts "figure die_area_um2 [expr {double([\$die dx]) * [\$die dy] / \$dbu / \$dbu}]"
EOF

echo "timing the routed block at the slow and fast corners"
openroad -exit -no_init "$work/timing.tcl" > "$work/timing.log" 2>&1 || {
  tail -20 "$work/timing.log" >&2
  die "the timing session failed; see build/flow/timing.log"
}
read_figures "$work/timing.log" "$route_metrics"
