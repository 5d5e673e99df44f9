#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_bench.sh : Verilator logic bench, then the Icarus reset test
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd -P)
cd "$root"
build=build/model
fit=tests/cases/model/tt.fit

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

# Build from this tree's rtl/
# A build folder copied from another tree still names that tree's sources,
# so it is made afresh.
if [ -f "$build/CMakeCache.txt" ] &&
   ! grep -qxF "CMAKE_HOME_DIRECTORY:INTERNAL=$root/model" "$build/CMakeCache.txt"; then
  rm -rf "$build"
fi
mkdir -p "$build"
if ! { cmake -S model -B "$build" -DCMAKE_BUILD_TYPE=Release &&
       cmake --build "$build" -j 2 --target gondo_logic_bench; } > "$build/logic_bench_build.log" 2>&1; then
  tail -20 "$build/logic_bench_build.log" >&2
  fail "building the bench failed"
fi
test -f "$fit" || fail "no $fit"

# Bench cases
"$build/gondo_logic_bench" --fit "$fit" || fail "the bench stopped"

# Reset test
test -f benches/logic/reset_test.sh || fail "no benches/logic/reset_test.sh"
reset_output=$(bash benches/logic/reset_test.sh) || fail "the reset test failed"
grep -E '^unknown_outputs = [0-9]+$' <<< "$reset_output" || fail "no unknown_outputs line from the reset test"

# CPU of the bench: user and system time of this shell and of every child it
# waited for (the build, the bench and the reset test), as `times` gives them
times > "$build/logic_bench_times.txt"   # run in this shell, not a subshell
cpu_s=$(awk '{ for (i = 1; i <= NF; i++) {
                 split($i, t, "m"); sub("s", "", t[2]); s += t[1] * 60 + t[2] } }
             END { printf "%.1f", s }' "$build/logic_bench_times.txt")
echo "cpu_s = $cpu_s"
