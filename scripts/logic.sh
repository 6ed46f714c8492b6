#!/usr/bin/env bash
# usage: scripts/logic.sh [WORK_FOLDER]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=$root/build/synth/gause_ctrl.v

for tool in iverilog vvp tclsh; do
    command -v "$tool" >/dev/null || { echo "error: missing tool $tool"; exit 1; }
done
[ -f "$netlist" ] || { echo "error: no $netlist (make synth)"; exit 1; }
(cd "$work" && rm -f bench.log bench_compile.log bench.vvp reset.log reset_compile.log reset.vvp \
    force_flops.svh release_flops.svh sg13g2_stdcell.v)

# CELL MODELS WITHOUT SPECIFY BLOCKS
tclsh "$root/scripts/strip_specify.tcl" "$cells/sg13g2_stdcell.v" "$work/sg13g2_stdcell.v"

# SELF-CHECKING BENCH ON THE RTL
iverilog -g2012 -o "$work/bench.vvp" "$root/tb/gause_ctrl_tb.sv" "$root/rtl/gause_ctrl.sv" \
    "$work/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$work/bench_compile.log" 2>&1 \
    || { cat "$work/bench_compile.log"; echo "error: iverilog failed on the bench"; exit 1; }
vvp -n "$work/bench.vvp" > "$work/bench.log" 2>&1 \
    || { tail -20 "$work/bench.log"; echo "error: vvp failed on the bench"; exit 1; }

# RESET TEST ON THE NETLIST
tclsh "$root/scripts/logic_flops.tcl" "$netlist" "$work" ${SIGNOFF_NETLIST:+"$SIGNOFF_NETLIST"}
iverilog -g2012 -I "$work" -o "$work/reset.vvp" "$root/tb/gause_ctrl_reset_tb.sv" "$netlist" \
    "$work/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$work/reset_compile.log" 2>&1 \
    || { cat "$work/reset_compile.log"; echo "error: iverilog failed on the reset test"; exit 1; }
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 \
    || { tail -20 "$work/reset.log"; echo "error: vvp failed on the reset test"; exit 1; }

# FIGURES
grep -h -E '^(miss|listed miss|sweep|latency|reset):' "$work/bench.log" "$work/reset.log" || true
tclsh "$root/scripts/logic.tcl" "$work/bench.log" "$work/reset.log"
