#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/seq_synth
mkdir -p "$work"

hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
lib=$hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The tie cell is kept out so that the netlist carries no constant, the lpflow and probe cells as
# in the stock flow, and the cells that the flow may not use.
dont_use="-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__conb_*"
while read -r cell; do
    dont_use="$dont_use -dont_use $cell"
done < <(grep -v -e '^#' -e '^$' flow/seq/dont_use.txt)

# The registers are named after the wires they drive, as in the flow's synthesis. The state decode
# is mapped as a module of its own, as in the flow.
yosys -q -l "$work/yosys.log" -p "
    read_liberty -lib $lib
    read_verilog -sv rtl/sacram_seq.sv
    hierarchy -check -top sacram_seq
    setattr -mod -set keep_hierarchy 1 sacram_seq_decode
    synth -top sacram_seq -flatten
    opt_clean -purge
    rename -wire
    dfflibmap $dont_use -liberty $lib
    abc $dont_use -D 2000 -liberty $lib
    setattr -mod -unset keep_hierarchy sacram_seq_decode
    flatten
    hierarchy -top sacram_seq
    opt_clean -purge
    check -assert
    tee -o $work/stat.txt stat -liberty $lib
    write_json $work/sacram_seq.json
    write_verilog -noattr $work/sacram_seq.v
"
