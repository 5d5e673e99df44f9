#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset_test.sh : Icarus reset test of the loop logic
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bench="$root/benches/logic/reset_test.sv"
work="$root/build/logic/reset_test"

fail() {
  echo "reset_test: $*" >&2
  exit 1
}

# Inputs and tools
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "missing tool $tool"
done
test -f "$bench" || fail "no $bench; run from the project root"
shopt -s nullglob
sources=("$root"/rtl/*.sv)
[ ${#sources[@]} -gt 0 ] || fail "no logic sources under rtl/"

rm -rf "$work"
mkdir -p "$work"

# Compile and run
if ! iverilog -g2012 -o "$work/reset_test.vvp" "$bench" "${sources[@]}" \
     > "$work/iverilog.log" 2>&1; then
  cat "$work/iverilog.log" >&2
  fail "iverilog failed"
fi
if ! vvp -n "$work/reset_test.vvp" > "$work/vvp.log" 2>&1; then
  tail -20 "$work/vvp.log" >&2
  fail "vvp failed"
fi

# Result line
lines=$(grep -cE '^unknown_outputs = [0-9]+$' "$work/vvp.log" || true)
[ "$lines" = "1" ] || fail "expected one result line in $work/vvp.log, found $lines"
grep -E '^unknown_outputs = [0-9]+$' "$work/vvp.log"
