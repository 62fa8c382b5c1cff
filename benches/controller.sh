#!/usr/bin/env bash
# Controller reset test, then the controller testbench around the column model
set -u

fail() {
  echo "controller: $*" >&2
  exit 1
}

testbench=benches/controller_tb.sv
package=model/column_params.sv
model=model/column.sv
rtl=rtl/controller.sv
work=${SIGNOFF_DIR:-build/controller/bench}

mkdir -p "$work" || fail "cannot create $work"

# column model parameters: fitted here at the corner that signoff sets, unless COLUMN_PARAMS names a file
if [ -z "${COLUMN_PARAMS:-}" ]; then
  [ -n "${SIGNOFF_NETLIST:-}" ] || fail "neither COLUMN_PARAMS nor a signoff netlist to fit the column model from"
  COLUMN_PARAMS="$work/column_params.txt"
  python3 benches/model.py --fit-only "$COLUMN_PARAMS" > "$work/fit.log" 2>&1 \
    || { tail -n 5 "$work/fit.log" >&2; fail "the column model fit failed (see $work/fit.log)"; }
fi
[ -f "$COLUMN_PARAMS" ] && [ -r "$COLUMN_PARAMS" ] || fail "cannot read the column parameter file $COLUMN_PARAMS"
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
for file in "$testbench" "$package" "$model" "$rtl" benches/controller_reset.sh; do
  [ -f "$file" ] || fail "$file is missing"
done
mkdir -p "$work/reset" || fail "cannot create $work/reset"

# compile
# The testbench is compiled before the reset test runs, so that a build error prints no figure.
iverilog -g2012 -o "$work/bench.vvp" "$package" "$model" "$testbench" "$rtl" > "$work/bench_compile.log" 2>&1 \
  || fail "testbench did not compile (see $work/bench_compile.log)"

# reset test
SIGNOFF_DIR="$work/reset" bash benches/controller_reset.sh > "$work/reset.log" 2> "$work/reset.err"
status=$?
if [ "$status" -ne 0 ]; then
  cat "$work/reset.err" >&2
  fail "reset test failed with status $status"
fi

# testbench
vvp -n "$work/bench.vvp" +column_params="$COLUMN_PARAMS" > "$work/bench.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
  tail -n 20 "$work/bench.log" >&2
  fail "testbench failed with status $status (see $work/bench.log)"
fi
count=$(grep -c -E '^failures = [0-9]+$' "$work/bench.log")
[ "$count" -eq 1 ] || fail "expected one 'failures = N' line, found $count (see $work/bench.log)"

cat "$work/reset.log" "$work/bench.log"
