#!/bin/sh
# Dead-core case (design review R8): the pfet pair wired as diodes
# (tests/faults/dead_core.patch, a deliberate test bug applied to a copy of
# the project in build/dead_core/). main, startup and tune run on that copy
# at tt, on the schematics (--schematic: the patch changes
# cells/kumtank_core.sp, which the drawn core's extraction would not see);
# none of their rows may be met: each figure they print must fail its
# row, or be absent ("not measured"). Run from the project's root.
set -u
copy=build/dead_core/project
rm -rf build/dead_core
mkdir -p "$copy"
git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy" || { echo "dead_core: copying the project failed"; exit 1; }
(cd "$copy" && patch -s -p1 < tests/faults/dead_core.patch) || { echo "dead_core: the patch did not apply"; exit 1; }
# the compiled Verilog-A model, which [spice] osdi loads into every run
(cd "$copy" && make -s osdi > /dev/null) || { echo "dead_core: make osdi failed in the copy"; exit 1; }
status=0
for bench in main startup tune; do
  log="build/dead_core/$bench.log"
  (cd "$copy" && signoff sim signoff/kumtank.toml "$bench" --corner tt --samples 0 --schematic) > "$log" 2>&1
  rc=$?
  echo "dead_core: $bench (signoff sim exit $rc):"
  grep -E "^$bench tt:|^row " "$log" | sed 's/^/  /'
  if grep -q "^SIGNOFF ERROR" "$log" || ! grep -q "^$bench tt:" "$log"; then
    echo "dead_core: FAIL: $bench did not run; see $log"
    status=1
  elif grep -E "^row [a-z_]+, met" "$log" >/dev/null; then
    echo "dead_core: FAIL: $bench printed a figure that meets its row on a dead core"
    status=1
  elif ! grep -E "^row " "$log" >/dev/null; then
    echo "dead_core: FAIL: $bench judged no row"
    status=1
  fi
done
[ $status -eq 0 ] && echo "dead_core: PASS: main, startup and tune printed no passing figure on a dead core"
exit $status
