#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/tb}")

fail() {
  echo "tb/run_bench.sh: $*" >&2
  exit 1
}

mkdir -p "$work"
cd "$work"
rm -f sequencer_bench.vvp sequencer_bench.log sequencer_bench.compile.log

iverilog -g2012 -o sequencer_bench.vvp "$root/model/mimsy_model.sv" "$root/rtl/sequencer.sv" \
  "$root/tb/sequencer_bench.sv" >sequencer_bench.compile.log 2>&1 \
  || fail "compilation failed, see $work/sequencer_bench.compile.log"
vvp -n sequencer_bench.vvp >sequencer_bench.log 2>&1 \
  || fail "simulation failed, see $work/sequencer_bench.log"

# exactly one figure line, or the run did not finish
[ "$(grep -cE '^failures = [0-9]+$' sequencer_bench.log)" = 1 ] \
  || fail "no failures line in $work/sequencer_bench.log"
grep -E '^(FAIL |cases = [0-9]+$|failures = [0-9]+$)' sequencer_bench.log
