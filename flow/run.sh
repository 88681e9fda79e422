#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
results=$work/results/ihp-sg13g2/sequencer/base
metrics=$work/logs/ihp-sg13g2/sequencer/base/5_2_route.json
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

# stock flow, synthesis to finish
# extraction writes a scratch file into the current directory, so make runs in the work folder
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}/ihp-sg13g2/sequencer "$work"/{slack.txt,corners.log}
echo "running the flow in $work" >&2
(cd "$work" && make --file="$flow_home/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 \
  finish) >"$work/flow.log" 2>&1 || fail "flow failed, see $work/flow.log"

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "missing $results/$file"
done
[ -s "$metrics" ] || fail "missing $metrics"

# routed design at both corners, with the flow's extraction
cat >"$work/corners.tcl" <<'EOF'
define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB)
read_liberty -corner fast $env(FAST_LIB)
read_db $env(RESULTS)/6_final.odb
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated
set out [open $env(SLACKS) w]
foreach corner {slow fast} {
  puts $out "setup $corner [worst_slack -corner $corner -max]"
  puts $out "hold $corner [worst_slack -corner $corner -min]"
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded
}
close $out
EOF
(cd "$work" && RESULTS="$results" SDC="$root/flow/constraint.sdc" SLACKS="$work/slack.txt" \
  SLOW_LIB="$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib" \
  FAST_LIB="$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -no_init -no_splash -exit -threads 1 "$work/corners.tcl") >"$work/corners.log" 2>&1 \
  || fail "timing failed, see $work/corners.log"

# worst of both corners, where an infinite slack means that no path was timed
worst() {
  awk -v check="$1" '
    $1 == check && $3 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ && $3 > -1e6 && $3 < 1e6 {
      found++
      if (found == 1 || $3 < least) least = $3
    }
    END { if (found != 2) exit 1; printf "%.4f\n", least }
  ' "$work/slack.txt"
}
setup=$(worst setup) || fail "no setup slack at both corners in $work/slack.txt"
hold=$(worst hold) || fail "no hold slack at both corners in $work/slack.txt"

# detailed-route drc of the final route, plus nets that break the antenna rule
violations=$(python3 - "$metrics" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"])
      + int(metrics["detailedroute__antenna__violating__nets"]))
EOF
) || fail "no drc or antenna count in $metrics"

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
