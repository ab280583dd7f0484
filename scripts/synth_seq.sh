#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/seq_synth
mkdir -p "$work"

hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
lib=$hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The tie cell is kept out so that the netlist carries no constant, and the lpflow and
# probe cells as in the stock flow.
dont_use="-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__conb_*"

# The registers are named after the wires they drive, as in the flow's synthesis.
yosys -q -l "$work/yosys.log" -p "
    read_liberty -lib $lib
    read_slang --top sacram_seq rtl/sacram_seq.sv
    hierarchy -check -top sacram_seq
    synth -top sacram_seq -flatten
    opt_clean -purge
    rename -wire
    dfflibmap $dont_use -liberty $lib
    abc $dont_use -liberty $lib
    opt_clean -purge
    check -assert
    tee -o $work/stat.txt stat -liberty $lib
    write_json $work/sacram_seq.json
    write_verilog -noattr $work/sacram_seq.v
"
