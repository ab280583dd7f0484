# sacram

sacram is a 256-bit low-voltage SRAM hard macro for the always-on domain of a SKY130 microcontroller. It stores 64 words of 4 bits in 16 rows of 16 differential 12T cells, with a cross-point write and a read port that never touches the storage nodes. The four bits of a word sit four columns apart (4:1 interleave). The periphery runs from `vdd` (1.0 to 1.2 V). In power-down a PMOS header moves the array supply from `vdd` to the retention pin `vret` (0.7 V), and a small sequencer brings the array back and raises `ready`.

Every block is a hand-sized SPICE subcircuit for ngspice on the SKY130 device models. The wake-up sequencer is SystemVerilog, synthesized onto sky130_fd_sc_hd at build time and simulated in the macro as the kit's transistor netlists of its cells.

```
 clk cen wen a[5:0] d[3:0]                 pd rst_n settle[1:0]
   |                                          |
 +-v-----------+   ready, pre_en        +-----v------+  arr_on  +---------------+
 | sacram_ctrl |<-----------------------| sacram_seq |--------->| sacram_header |<- vdd, vret
 +-+---------+-+                        +------------+          +-------+-------+
   | ra      | rden, wren, pre_n, wpre_n, cws[3:0], sae[3:0]            | vdda
 +-v---------v--+   rwl[15:0], wwl[15:0], rrwl                +---------v-----------+
 | sacram_rowdec|============================================>| sacram_core         |
 +--------------+                                             | 16 x 16 sacram_cell |
                     cws[3:0], wdrv, wd[3:0]                  | replica column      |
 +--------------+   wbl/wblb[15:0]                            | 16 x precharge,     |
 | 4 x sacram_  |<===========================================>| sense amplifier     |
 | write        |                                             | tile: rows 0-3,     |
 +--------------+                                             | columns 0-1         |
                      sae_rep, set/reset[15:0]                +---------+-----------+
                      output mux and q latches in sacram_ctrl <---------+  -> q[3:0]
```

## Results

Every figure below is from the transistor schematics; nothing is drawn or extracted yet, and no figure comes from the model unless the row says so. The runs are those of the first full `signoff run signoff/sacram.toml -j 5` on this machine (named by bench and corner), except where a row names another run. The CI run on a clean clone repeated every row; its figures matched the first run's wherever the benches had not changed (pattern, address, supply, wake-up, retention, the sample rows and the goals were read and compared). Sample rows use the fixed seeds that signoff assigns (200 a corner, 100 for the sense amplifier).

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Checkerboard, whole macro (`function_tt`, `function`) | 0 of 288 bits wrong | 0 at all five corners | | pattern, schematic |
| Address walk, every word distinct from its one-bit neighbours (`address_tt`) | 0 of 256 bits wrong | 0 | tt | address, schematic |
| Read access at 1.0 V (`access_time`) | 20 ns | 11.41 ns (7.07 to 11.41) | ss_cold | access, schematic, 0.2 ns time step, CI run on a clean clone |
| Read access at 1.0 V, fs, 0 C (crossing) | 20 ns | 11.00 ns | | access, schematic, doc/crossings.md |
| Hold SNM at 0.7 V, mean minus 4 sigma (`hold_snm_4sigma_mv`) | at least 60 mV | 140.5 mV (155.3 mean, 3.7 sigma) | sf_cold | hold_snm, schematic |
| Write margin at 1.0 V, mean minus 4 sigma (`write_margin_4sigma_mv`) | at least 100 mV | 150.3 mV (206.5 mean, 14.0 sigma) | fs_hot | write_margin, schematic |
| Half-select droop, every seed (`half_select_droop`) | 50 mV | 17.7 mV | sf_cold | half_select, schematic |
| Array retention current at 0.7 V (`retention_current`) | 1 uA | 0.001 uA | ff_hot | retention, schematic |
| Cells flipped in retention (`retention_data`) | 0 | 0 of 256 | ff_hot | retention, schematic |
| Wake-up, `pd` falling to first correct read, 25 MHz (`wakeup_time`) | 200 ns | 172.4 ns | ss_cold | wakeup, schematic |
| Supply current, reads and writes at 10 MHz, 1.1 V (`supply_current`) | 20 uA | 14.0 uA | tt | supply, schematic |
| Model against transistors, access at 1.0 V (`model_access`) | 15% | 2.6 to 4.2% | sf_cold | model, model against schematic, CI run on a clean clone |
| Sequencer bench and reset test (`seq_bench`, `seq_reset`) | 0 | 0 failures of 2222 checks, 0 unknown outputs | | seq_rtl, RTL in Icarus |
| Sequencer flow (`seq_routing`, `seq_antenna`, `seq_setup`, `seq_hold`) | 0, 0, at least 0, at least 0 | 0, 0, 20.03 ns, 0.23 ns | | seq_flow, routed netlist |
| Checkerboard at 0.9 V, stretch (`function_0v9`) | 0 | 40 of 288 bits wrong (unmet) | ss_cold | pattern, schematic |
| Sense-amplifier offset sigma, stretch (`sense_offset`) | 10 mV | 8.1 mV | tt | sense_offset, schematic |

The first full run used a 2 ns time-step limit in the access deck, which interpolated the `q` edges coarsely and read 8.96 ns at tt (12.29 ns at ss_cold). The deck now limits the step to 0.2 ns, which gives 8.58 ns at tt; a 0.1 ns limit gave 8.46 ns in a run made by hand, so the figures still read about 1.4% long. The specification holds the access time, the write margin and the sense offset on the extracted tile, which does not exist yet, so those rows stand on the pending list until it does.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | clock, inputs sampled on the rising edge, 25 MHz at most |
| cen | in | chip enable, active low |
| wen | in | write enable, active low; a read when high |
| a[5:0] | in | word address: `a[5:2]` row, `a[1:0]` column select |
| d[3:0] | in | write data |
| q[3:0] | out | read data, held from one read to the next |
| pd | in | power-down request, synchronous; 1 puts the array in retention |
| settle[1:0] | in | static; the sequencer waits `settle`+1 cycles after the header closes |
| rst_n | in | reset, active low, asynchronous assertion, released through two flip-flops; puts the array in retention |
| ready | out | 1 while accesses are accepted |
| vdd | supply | periphery, and the array when active |
| vret | supply | array in retention, 0.7 V |
| vss | ground | |

An access is accepted on a rising edge where `ready` was 1 before it. Accesses presented while `ready` is 0 are ignored and `q` holds.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. There are two configurations. `signoff/sacram.toml` is of kind models and holds every row of the specification and of the project. The drawn tile (rows 0 to 3, columns 0 and 1, with column 0's precharge and sense amplifier) has its `layout` key there, so every bench that holds the tile simulates its capacitance-only extraction, and the rest of the array is schematic with wire loads estimated from the drawn pitch. `signoff/sacram_tile.toml` is of kind analog and signs off the tile alone: DRC in KLayout's deck and Magic's, LVS, extraction and the locked row `tile_write_margin`, with the planted layout fault. Every item still open stands in `signoff/pending` with its reason, and CI prints that list after the run. The planted faults of the circuits and of the sequencer are not built yet, and no release is cut while any line of that list stands.

## Running

On a fresh machine with the tools of this one (ngspice, Yosys, Icarus Verilog, OpenROAD with its flow scripts, and the SKY130 kit under `$PDK_ROOT`):

```
bash .ci/run                          # installs pytest, then runs the test command below
make sim BENCH=pattern CORNER=tt      # the checkerboard on the whole macro at the typical corner
```

The test command is `make check`. It builds the synthesized sequencer, the typed netlists and the tile's GDS (`make layout`, written to `build/layout/`), runs the unit tests, then `signoff run -j 6` on each configuration in `signoff/`, and prints `signoff/pending`.

## Cost

Each whole-macro run is one ngspice process on one thread with about 4,900 devices. The peak resident memory, read by `/usr/bin/time -v` around `signoff sim`, was 3.18 to 3.20 GB for every whole-macro bench, under the 3.3 GB that the plan allows. The times are CPU minutes of one run. Rows marked "full run" are the wall time of that run inside the first full `signoff run -j 5` (five runs on eight cores, so close to CPU time); the others are the user time of a lone `signoff sim`.

| Bench | tt | ss_cold | Other corners | minutes set |
|---|---|---|---|---|
| pattern | 22.3 (full run) | 20.5 (full run), 16.9 at 0.9 V | 22.9 ff_hot, 23.7 sf_cold, 20.9 fs_hot (full run) | 60 |
| access, 2 ns step | 2.4 (full run and lone) | 2.5 (full run) | 2.3 to 2.7 (full run) | |
| access, 0.2 ns step | 5.4 (lone) | not measured | not measured | 20 |
| address | about 20 (full run, from the process list) | not measured, runs at tt only | | 50 |
| supply | 3.6 (lone), 3.4 (full run) | not measured, runs at tt only | | 15 |
| wakeup | not measured, runs at ss_cold only | 3.7 (lone), 3.3 (full run) | | 15 |
| retention | not measured, runs at ff_hot only | not measured | 12.3 ff_hot (lone, with other runs on the machine), 9.2 (full run) | 30 |
| model, with the 2 ns access deck | 3.2 to 3.7 a corner (lone) | | | 20 |

The first full run took 84 minutes of wall time for its spec check with `-j 5`, which includes about 3,100 small sample runs of 1 to 9 s each. The model bench and the finer access step add about 50 CPU minutes, so CI runs with `-j 6`. The whole CI (`bash .ci/run` on a clean clone with an empty HOME, `-j 6`) took 88 minutes of wall time (5,257 s), of which the spec check took 5,245 s, and ended in `SIGNOFF PASS` with the open items below it.

We checked `.option klu bypass=1` on the access bench at tt and 1.1 V against KLU alone, with two copies of the access deck that differ only in that option, each run once by `signoff sim`. Both read every bit right. The access time was 6.3949 ns with bypass and 6.3961 ns without, a difference of 1.2 ps, and bypass took 300 s of CPU time against 403 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; `sacram.spice` is the top level |
| layout/ | the tile's drawing, a klayout.db script (`make layout`) |
| rtl/ | the wake-up sequencer |
| benches/ | ngspice decks, and the generated stimulus in `benches/stim/` |
| sacram_tools/ | measurements that the benches use (readback, access time, SNM, droop, flips) and the stimulus generator |
| scripts/ | generators of typed netlists and stimulus, sequencer synthesis, flow and RTL bench |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the failure log |
| tests/ | unit tests, with their inputs in `tests/cases/` |
