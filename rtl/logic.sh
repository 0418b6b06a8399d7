#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work="$(realpath -m "${SIGNOFF_DIR:-build/logic}")"
mkdir -p "$work"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

fail() {
    echo "logic: $*" >&2
    exit 1
}

# build and run one testbench in Icarus: name, then the sources
simulate() {
    local name=$1
    shift
    iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.build.log" 2>&1 \
        || { cat "$work/$name.build.log" >&2; fail "$name does not build"; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 \
        || { tail -n 20 "$work/$name.log" >&2; fail "$name stopped with an error"; }
}

# the one line of a figure in a test's log, as an integer
figure() {
    local name=$1 figure=$2 lines pattern
    lines=$(grep -E "^$figure = " "$work/$name.log" || true)
    pattern="^$figure = [0-9]+\$"
    [[ $lines =~ $pattern ]] || fail "$name printed no single $figure"
    echo "${lines##* = }"
}

# reset test on the RTL
simulate reset_rtl rtl/baoslew_ctrl_reset_tb.sv rtl/baoslew_ctrl.sv
reset_rtl=$(figure reset_rtl unknown_outputs)

# self-checking bench of the RTL in the stage's real-number model
simulate bench rtl/baoslew_ctrl_tb.sv rtl/baoslew_ctrl.sv model/baoslew_model.sv
grep '^FAIL' "$work/bench.log" >&2 || true
failures=$(figure bench failures)

# the same test on the stock flow's synthesised gates, with the kit's functional cell models
make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work/flow" \
    NUM_CORES=2 synth > "$work/synth.log" 2>&1 || { tail -n 20 "$work/synth.log" >&2; fail "synthesis failed"; }
gates="$work/flow/results/sky130hd/baoslew_ctrl/base/1_2_yosys.v"
[ -s "$gates" ] || fail "no gate netlist"
simulate reset_gates -DFUNCTIONAL -DUNIT_DELAY=#1 rtl/baoslew_ctrl_reset_tb.sv "$gates" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
reset_gates=$(figure reset_gates unknown_outputs)

# figures only once every test has run, RTL first
echo "unknown_outputs = $reset_rtl"
echo "unknown_outputs = $reset_gates"
echo "failures = $failures"
