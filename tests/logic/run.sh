#!/usr/bin/env bash
# Sequencer logic benches

set -u -o pipefail

build=${SIGNOFF_DIR:-build/logic}
netlist=build/sequencer_logic.v
models=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
limit=${LOGIC_TIMEOUT:-600}

fail() {
    echo "logic: $*" >&2
    exit 1
}

# check tools and inputs
for tool in iverilog vvp timeout; do
    command -v $tool > /dev/null || fail "$tool not found"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for file in "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || fail "cell models missing: $file"
done
[ -f $netlist ] || fail "$netlist is missing (make netlist writes it)"
[ $netlist -nt rtl/sequencer.sv ] || echo "$netlist is older than rtl/sequencer.sv, so the reset test runs on an earlier synthesis"
mkdir -p $build || fail "can't make $build"

# compile
echo "compiling the reference bench and the reset test on the RTL and the gate netlist with $(iverilog -V 2>&1 | head -n 1)"
iverilog -g2012 -o $build/sequencer_tb.vvp tests/logic/sequencer_tb.sv rtl/sequencer.sv \
    || fail "the reference bench does not compile"
iverilog -g2012 -o $build/reset_rtl.vvp tests/logic/reset_tb.sv rtl/sequencer.sv \
    || fail "the reset test does not compile on the RTL"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DDUT=sequencer_logic -s reset_tb -o $build/reset_netlist.vvp \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" $netlist tests/logic/reset_tb.sv \
    || fail "the reset test does not compile on $netlist"

# run one simulation, echo its output and keep a log
simulate() {
    local name=$1
    shift
    echo "running $name"
    timeout $limit vvp -n "$@" | tee $build/$name.log
    local status=${PIPESTATUS[0]}
    [ $status -eq 124 ] && fail "$name timed out after $limit s"
    [ $status -eq 0 ] || fail "$name exited with status $status"
}

# read the number in the single result line of a log
result() {
    local log=$1 pattern=$2
    local lines
    lines=$(grep -E -c "$pattern" $log)
    [ "$lines" = 1 ] || fail "$log holds $lines result lines in place of one, so the bench ended early or misprinted"
    sed -n -E "s/$pattern/\1/p" $log
}

# run the reference bench on the RTL
simulate sequencer_tb $build/sequencer_tb.vvp
result $build/sequencer_tb.log '^mismatches = ([0-9]+)$' > /dev/null || exit 1

# run the reset test on the RTL and the gate netlist
simulate reset_rtl $build/reset_rtl.vvp +target=rtl
simulate reset_netlist $build/reset_netlist.vvp +target=netlist
rtl=$(result $build/reset_rtl.log '^reset test on rtl: ([0-9]+) unknown outputs in [0-9]+ checks$') || exit 1
gates=$(result $build/reset_netlist.log '^reset test on netlist: ([0-9]+) unknown outputs in [0-9]+ checks$') || exit 1
echo "unknown_outputs = $((rtl + gates))"
