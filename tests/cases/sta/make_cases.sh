#!/usr/bin/env bash
# STA check cases
# The cases are made from a stand-in netlist with the sequencer's ports, not from the sequencer.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../../.." && pwd)"
lib="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# map the stand-in onto the typical library
echo "make_cases: synthesising $here/sequencer.v"
yosys -q -p "read_verilog $here/sequencer.v; synth -top sequencer -flatten; \
dfflibmap -liberty $lib/sky130_fd_sc_hd__tt_025C_1v80.lib -dont_use *lpflow*; \
abc -liberty $lib/sky130_fd_sc_hd__tt_025C_1v80.lib -dont_use *lpflow*; opt_clean -purge; \
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
write_verilog -noattr -noexpr -nohex -nodec $work/sequencer.v"

# time the slow and the fast corner
for corner in ss:ss_100C_1v60 ff:ff_n40C_1v95; do
  name="${corner%%:*}"
  echo "make_cases: corner $name"
  STA_LIBERTY="$lib/sky130_fd_sc_hd__${corner#*:}.lib" STA_NETLIST="$work/sequencer.v" \
  STA_SDC="$here/sequencer.sdc" STA_OUT="$here/$name" STA_CORNER="$name" \
    sta -no_init -no_splash -exit "$root/scripts/sta_phases.tcl"
done
echo "make_cases: done"
