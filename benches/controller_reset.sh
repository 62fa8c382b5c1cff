#!/usr/bin/env bash
# Controller reset test in Icarus, on the synthesised netlist and the kit's cell models
set -u

fail() {
  echo "controller_reset: $*" >&2
  exit 1
}

netlist=build/controller/controller.v
testbench=rtl/controller_reset_tb.sv
rtl=rtl/controller.sv
models=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-build/controller/reset}

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for file in "$testbench" "$rtl" "$netlist" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
  [ -f "$file" ] || fail "$file is missing (the netlist comes from 'make controller')"
done
[ "$netlist" -nt "$rtl" ] || fail "$netlist is older than $rtl, run 'make controller'"
mkdir -p "$work" || fail "cannot create $work"

# compile
# The kit models draw "sorry" messages for their specify blocks, which Icarus skips without
# -gspecify, so those stay in the log. An Icarus that leaves the models' delayed timing-check
# signals undriven would run every flip-flop on X, so such a build counts as unable to compile them.
if iverilog -g2012 -o "$work/models.vvp" "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v" \
     > "$work/compile_models.log" 2>&1 \
   && ! grep -q "will not be driven" "$work/compile_models.log"; then
  echo "note: gate-level netlist with the kit's cell models"
  iverilog -g2012 -o "$work/reset.vvp" "$testbench" "$netlist" "$models/sg13g2_udp.v" \
    "$models/sg13g2_stdcell.v" > "$work/compile.log" 2>&1 \
    || fail "netlist and testbench did not compile (see $work/compile.log)"
else
  echo "note: this Icarus cannot run the kit's cell models (see $work/compile_models.log), so the RTL is tested instead of the netlist"
  iverilog -g2012 -o "$work/reset.vvp" "$testbench" "$rtl" > "$work/compile.log" 2>&1 \
    || fail "RTL and testbench did not compile (see $work/compile.log)"
fi

# simulate
vvp -n "$work/reset.vvp" > "$work/sim.log" 2>&1
status=$?
cat "$work/sim.log"
[ "$status" -eq 0 ] || fail "simulation failed with status $status"

count=$(grep -c -E '^unknown_outputs = [0-9]+$' "$work/sim.log")
[ "$count" -eq 1 ] || fail "expected one 'unknown_outputs = N' line, found $count"
count=$(grep -c -E '^wrong_outputs = [0-9]+$' "$work/sim.log")
[ "$count" -eq 1 ] || fail "expected one 'wrong_outputs = N' line, found $count"
