#!/usr/bin/env bash
# runs from the project's root; counted failures exit 0, so they fail the row and not the run
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done

models="rtl/basram_seq.sv rtl/basram_model.sv"
for file in $models benches/logic_bench.sv tests/basram_seq_tb.sv; do
  [ -f "$file" ] || fail "$file missing"
done

# compile and run one top; its log is $out/NAME.log
simulate() {
  local name=$1 top=$2
  if ! iverilog -g2012 -Wall -o "$out/$name.vvp" $models "$top" >"$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    fail "$name: compile failed"
  fi
  if ! vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
    tail -n 20 "$out/$name.log" >&2
    fail "$name: run failed"
  fi
}

# the one value printed under NAME in a log
count() {
  local log=$1 name=$2 found
  found=$(grep -E "^$name = [0-9]+$" "$log")
  [ "$(printf '%s\n' "$found" | grep -c .)" = 1 ] || fail "$log: no single '$name = N' line"
  echo "${found##* }"
}

simulate logic_bench benches/logic_bench.sv
simulate reset_test tests/basram_seq_tb.sv

bench_checks=$(count "$out/logic_bench.log" checks) || exit 1
bench_failures=$(count "$out/logic_bench.log" failures) || exit 1
reset_checks=$(count "$out/reset_test.log" checks) || exit 1
reset_failures=$(count "$out/reset_test.log" failures) || exit 1
unknowns=$(count "$out/reset_test.log" reset_unknowns) || exit 1

# failure lines
for name in logic_bench reset_test; do
  if grep -qE "^(failures|reset_unknowns) = [1-9]" "$out/$name.log"; then
    echo "logic: $name:" >&2
    grep -vE "^(checks|failures|reset_unknowns) = |finish called" "$out/$name.log" | head -n 40 >&2
  fi
done

echo "checks = $((bench_checks + reset_checks))"
echo "failures = $((bench_failures + reset_failures))"
echo "reset_unknowns = $unknowns"
