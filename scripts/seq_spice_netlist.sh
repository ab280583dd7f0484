#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
flow=build/seq_flow/results/sky130hd/sacram_seq/base
work=build/seq_route
mkdir -p "$work"

hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
lib=$hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# COPY OF THE ROUTED NETLIST
# The final Verilog leaves out physical-only cells, so the placed DEF comes along to restore
# those that hold transistors (decaps). Tap and fill cells have none and are dropped. The SPEF
# of the routed wires gives each net its wire load.
cp "$flow/6_final.v" "$work/sacram_seq.v"
cp "$flow/6_final.def" "$work/sacram_seq.def"
cp "$flow/6_final.spef" "$work/sacram_seq.spef"

# KIT CELLS AS BLACKBOXES
yosys -q -l "$work/yosys.log" -p "
    read_liberty -lib $lib
    read_verilog $work/sacram_seq.v
    hierarchy -check -top sacram_seq
    check -assert
    tee -o $work/stat.txt stat
    write_json $work/sacram_seq.json
"

python3 -m sacram_tools.netlist_spice "$work/sacram_seq.json" "$hd/spice/sky130_fd_sc_hd.spice" \
    build/sacram_seq.spice --top sacram_seq --def "$work/sacram_seq.def" --spef "$work/sacram_seq.spef" \
    --extracted-in signoff/sacram.toml \
    --ports "clk rst_n pd settle1 settle0 arr_on pre_en ready run"
