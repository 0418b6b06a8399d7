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

# build one testbench in Icarus: name, then the sources
build() {
    local name=$1
    shift
    iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.build.log" 2>&1 \
        || { cat "$work/$name.build.log" >&2; fail "$name does not build"; }
}

# run it: name, then its plusargs
run() {
    local name=$1
    shift
    vvp -n "$work/$name.vvp" "$@" > "$work/$name.log" 2>&1 \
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
build reset_rtl rtl/baoslew_ctrl_reset_tb.sv rtl/baoslew_ctrl.sv
run reset_rtl
reset_rtl=$(figure reset_rtl unknown_outputs)

# the stage's model fitted from block runs at this corner. The bench keeps its own start-up, the
# slowest of any corner, and its own noise
python3 model/fit.py --fit-only --parameters "$work/fit.txt" > "$work/fit.log" 2>&1 \
    || { tail -n 5 "$work/fit.log" >&2; fail "the model fit failed"; }
fitted=()
while read -r name equals value || [[ -n ${name:-} ]]; do
    [[ $equals == "=" && -n $value ]] || fail "unreadable line in $work/fit.txt: $name $equals $value"
    case $name in
        startup|noise) ;;
        *) fitted+=("+$name=$value") ;;
    esac
done < "$work/fit.txt"

# self-checking bench of the RTL in the stage's real-number model
build bench rtl/baoslew_ctrl_tb.sv rtl/baoslew_ctrl.sv model/baoslew_model.sv
run bench "${fitted[@]}"
grep '^FAIL' "$work/bench.log" >&2 || true
failures=$(figure bench failures)

# the same reset test on the stock flow's routed gates, with the kit's functional cell models
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work/flow"
      NUM_CORES=2)
results="$work/flow/results/sky130hd/baoslew_ctrl/base"
routed="$results/6_final.v"
rm -rf "$work/flow"
if "${flow[@]}" > "$work/flow.log" 2>&1 && [ -s "$routed" ]; then
    gates="$routed"
    gates_note="the gate-level reset test ran the routed netlist, ${routed#"$work"/}"
else
    # without a routed netlist the synthesised one stands in, and the output says so
    "${flow[@]}" synth > "$work/synth.log" 2>&1 || { tail -n 20 "$work/synth.log" >&2; fail "synthesis failed"; }
    gates="$results/1_2_yosys.v"
    [ -s "$gates" ] || fail "no gate netlist"
    gates_note="the flow gave no routed netlist (see flow.log), so the gate-level reset test ran the synthesised netlist, ${gates#"$work"/}"
fi
build reset_gates -DFUNCTIONAL -DUNIT_DELAY=#1 rtl/baoslew_ctrl_reset_tb.sv "$gates" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
run reset_gates
reset_gates=$(figure reset_gates unknown_outputs)

# figures only once every test has run, RTL first
echo "note: $gates_note"
echo "unknown_outputs = $reset_rtl"
echo "unknown_outputs = $reset_gates"
echo "failures = $failures"
