#!/usr/bin/env bash
set -euo pipefail

# Netlists tested: rtl/sequencer.sv as written, and a gate-level netlist synthesised here by
# Yosys onto sg13g2_stdcell (typical corner, 1.2 V) and simulated with the kit's cell models.
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/tb}")
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

fail() {
  echo "tb/run_reset.sh: $*" >&2
  exit 1
}

# runs reset_test on one netlist and prints its count
simulate() {
  local name=$1
  shift
  iverilog -g2012 -o "reset_$name.vvp" "$@" "$root/tb/reset_test.sv" \
    >"reset_$name.compile.log" 2>&1 \
    || fail "compilation failed, see $work/reset_$name.compile.log"
  vvp -n "reset_$name.vvp" "+netlist=$name" >"reset_$name.log" 2>&1 \
    || fail "simulation failed, see $work/reset_$name.log"
  [ "$(grep -cE '^unknown_outputs = [0-9]+$' "reset_$name.log")" = 1 ] \
    || fail "no unknown_outputs line in $work/reset_$name.log"
  grep -E '^UNKNOWN ' "reset_$name.log" >&3 || true
  sed -nE 's/^unknown_outputs = ([0-9]+)$/\1/p' "reset_$name.log"
}

[ -f "$liberty" ] || fail "no liberty file $liberty"
mkdir -p "$work"
cd "$work"
rm -f reset_rtl.* reset_gates.* sequencer_gates.v sequencer_gates.log
exec 3>&1

rtl=$(simulate rtl "$root/rtl/sequencer.sv")

# flops with an enable or an asynchronous set are turned into plain reset flops first,
# because dfflibmap leaves them unmapped
yosys -q -l sequencer_gates.log -p "
  read_liberty -lib $liberty
  read_slang $root/rtl/sequencer.sv
  synth -top sequencer -flatten
  dfflegalize -cell \$_DFF_PN0_ x
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  opt_clean -purge
  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  check -assert
  stat -liberty $liberty
  write_verilog -noattr -noexpr sequencer_gates.v
" >/dev/null 2>&1 || fail "synthesis failed, see $work/sequencer_gates.log"

gates=$(simulate gates sequencer_gates.v "$cells/verilog/sg13g2_udp.v" \
  "$cells/verilog/sg13g2_stdcell.v")

echo "unknown_outputs = $((rtl + gates))"
