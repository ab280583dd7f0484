#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
netlist=${1:?usage: seq_gates.sh NETLIST.v WORK}
work=${2:?usage: seq_gates.sh NETLIST.v WORK}
[ -f "$netlist" ] || { echo "seq_gates: missing netlist $netlist" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"

hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

# The bench names the flip-flops as this netlist does, so it is written from the netlist itself.
yosys -q -l "$work/yosys.log" -p "
    read_liberty -lib $hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    read_verilog $netlist
    hierarchy -check -top sacram_seq
    write_json $work/netlist.json
"
python3 -m sacram_tools.seq_codes bench "$work/netlist.json" "$work/tb_seq_codes.sv"

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/tb.vvp" -s tb_seq_codes \
    "$hd/verilog/primitives.v" "$hd/verilog/sky130_fd_sc_hd.v" "$netlist" "$work/tb_seq_codes.sv" \
    > "$work/iverilog.log" 2>&1 || { tail -20 "$work/iverilog.log" >&2; exit 1; }
vvp -n "$work/tb.vvp" > "$work/sim.log"

python3 -m sacram_tools.seq_codes judge "$work/sim.log"
