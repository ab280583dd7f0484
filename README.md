# sacram

sacram is a 256-bit low-voltage SRAM hard macro for the always-on domain of a SKY130 microcontroller. It stores 64 words of 4 bits in 16 rows of 16 differential 12T cells, with a cross-point write and a read port that never touches the storage nodes. The four bits of a word sit four columns apart (4:1 interleave). The periphery runs from `vdd` (1.0 to 1.2 V). In power-down a PMOS header moves the array supply from `vdd` to the retention pin `vret` (0.7 V), a second PMOS switch cuts the supply of the whole periphery but the sequencer and the `q` latches, and a small sequencer brings both back and raises `ready`.

Every block is a hand-sized SPICE subcircuit for ngspice on the SKY130 device models. The wake-up sequencer is SystemVerilog, taken through the stock OpenROAD flow onto sky130_fd_sc_hd at build time, and the macro simulates the flow's routed netlist as the kit's transistor netlists of its cells.

```
 clk cen wen a[5:0] d[3:0]                 pd rst_n settle[1:0]
   |                                          |
 +-v-----------+   ready, pre_en        +-----v------+  arr_on  +---------------+
 | sacram_ctrl |<-----------------------| sacram_seq |--------->| sacram_header |<- vdd, vret
 | q latches   |          hold          +------------+          +-------+-------+
 | on vdd      |<--------------+          |run |arr_on                  | vdda
 +-+---------+-+               |    +-----v----v-----+                  |
   | ra      | rden, wren, ... +----| sacram_pswitch |<- vdd            |
   |         |                      +-------+--------+                  |
   |         |       vddp to control, row decoder, write drivers        |
   |         |       and column periphery (0 V in retention)            |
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

Every figure below is from the CI run on a clean clone of commit 49b89bc in a fresh Python environment with an empty HOME (the recipe under Running; `signoff run -j 6`), unless a row names another run. The tile (rows 0 to 3, columns 0 and 1, with column 0's precharge and sense amplifier) is drawn, and every bench that holds it simulates its capacitance-only extraction, with the rest of the macro as schematics. The Source column says which. Sample rows use the fixed seeds that signoff assigns (200 a corner, 100 for the sense amplifier). Both configurations ended in `SIGNOFF PASS`.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Checkerboard, whole macro (`function_tt`, `function`) | 0 of 288 bits wrong | 0 at all five corners | | pattern, extracted tile |
| Address walk (`address_tt`) | 0 of 256 bits wrong | 0 | tt | address, extracted tile |
| Read access at 1.0 V (`access_time`) | 20 ns | 13.42 ns (7.48 to 13.42) | ss_cold | access, extracted tile, 0.2 ns time step |
| Bitline split when `sae` rises, 1.0 V (`read_margin`, project) | at least 65 mV | 429.5 mV (429.5 to 752.5) | fs_hot | read_margin, extracted tile |
| Extra `q` transitions (`q_transitions`, `q_transitions_pattern`, project) | 0 | 0 at all five corners | | access and pattern, extracted tile |
| Hold SNM at 0.7 V, mean minus 4 sigma (`hold_snm_4sigma_mv`) | at least 60 mV | 140.5 mV (155.3 mean, 3.7 sigma) | sf_cold | hold_snm, schematic cell |
| Write margin at 1.0 V, mean minus 4 sigma (`write_margin_4sigma_mv`) | at least 100 mV | 145.4 mV (204.6 mean, 14.8 sigma) | fs_hot | write_margin, extracted tile |
| Write margin of the tile alone, nominal (`tile_write_margin`) | at least 100 mV | 212.3 mV | | write_margin in `signoff/sacram_tile.toml`, extracted tile |
| Half-select droop, every seed (`half_select_droop`) | 50 mV | 18.0 mV | sf_cold | half_select, schematic row |
| Array retention current at 0.7 V (`retention_current`) | 1 uA | 0.002 uA | ff_hot | retention, extracted tile |
| Cells flipped by a power-down and wake-up (`retention_data`) | 0 | 0 of 256 | ff_hot | retention, extracted tile |
| Whole macro in retention, clock running at 25 MHz (`standby_current`, project) | 5 uA | 2.27 uA (0.88 uA with the clock stopped, printed) | ff_hot | retention, extracted tile |
| Wake-up, `pd` falling to first correct read (`wakeup_time`) | 200 ns | 172.9 ns | ss_cold | wakeup, extracted tile, routed sequencer |
| Reads accepted after a wake-up that returned a wrong word (`wakeup_wrong_reads`, project) | 0 | 0 at all five corners, 7 accepted reads each | | wakeup, extracted tile |
| Supply current, reads and writes at 10 MHz, 1.1 V (`supply_current`) | 20 uA | 18.28 uA | tt | supply, extracted tile |
| Model against transistors, access at 1.0 V (`model_access`) | 15% | 4.6 to 5.8% | sf_cold | model against the access deck, extracted tile |
| Sequencer bench and reset test (`seq_bench`, `seq_reset`) | 0 | 0 failures, 0 unknown outputs | | seq_rtl, RTL in Icarus |
| Sequencer codes that hang or step off the table (`seq_codes_synth`, `seq_codes_routed`, project) | 0 | 0 of 512 in both netlists | | gate-level run in Icarus |
| Sequencer flow (`seq_routing`, `seq_antenna`, `seq_setup`, `seq_hold`, and `seq_delay_cells`, project) | 0, 0, at least 0, at least 0, 0 | 0, 0, 26.44 ns, 0.20 ns, 0 | | seq_flow, routed netlist |
| Routed sequencer in transistors at 1.0 V against the RTL (`seq_spice_outputs`, project) | 0 edges | 0 of 254 at all five corners | | seq_spice, routed netlist |
| Tile DRC, LVS, extraction | 0 errors, match | 0 errors in both decks, match, 612.1 um2 | | `signoff/sacram_tile.toml` |
| Sense-amplifier offset mean (`sense_offset_mean`, project) | within 5 mV | -0.21 mV | tt | sense_offset, extracted tile |
| Sense-amplifier offset sigma, stretch (`sense_offset`) | 10 mV | 7.67 mV | tt | sense_offset, extracted tile |
| Checkerboard at 0.9 V, stretch (`function_0v9`) | 0 | 0 of 288 | ss_cold | pattern, extracted tile |

The wake-up run also prints the peak current into the periphery as its switch closes: 0.45 mA at ss_cold, 0.82 at fs_hot, 1.37 at sf_cold, 1.41 at tt and 2.56 mA at ff_hot. The access time at 1.0 V rose from 8.88 to 9.38 ns at tt and from 11.79 to 13.42 ns at ss_cold against the previous landing, because the `q` latches that stay on in retention now pull up through regular-threshold devices (doc/failures.md).

The sense-amplifier offset after extraction has a sigma of 7.67 mV and a mean of -0.21 mV over the 100 seeds at tt (1.1 V), against a sigma of 8.1 mV on the schematic in the first landing. At 1.0 V the same seeds gave 6.90 mV and -0.02 mV (`make margins`, doc/model.md). With no mismatch, the common-centroid pair (a cross-quad of two ABBA islands, the amplifier drawn as two mirror images) gives -0.07 mV at tt, against 44.5 mV on the first drawing and -3.3 mV on the first pitch-matched one (doc/failures.md).

The hold SNM bench holds one cell and the half-select bench one row of cells, which lie outside the tile, so they run on schematics. In retention the periphery's rail is pulled to 0 V, so the bitlines float down from `vdd`; the retention bench measures 1.68 us after entry and requires both halves of its window to agree within 5%, so its figures are the settled ones.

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

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. There are two configurations. `signoff/sacram.toml` is of kind models and holds every row of the specification and of the project. The drawn tile (rows 0 to 3, columns 0 and 1, with column 0's precharge and sense amplifier) has its `layout` key there, so every bench that holds the tile simulates its capacitance-only extraction, and the rest of the array is schematic with wire loads estimated from the drawn pitch. `signoff/sacram_tile.toml` is of kind analog and signs off the tile alone: DRC in KLayout's deck and Magic's, LVS, extraction and the locked row `tile_write_margin`, with the planted layout fault. Every item still open stands in `signoff/pending` with its reason, and CI prints that list after the run. No release is cut while any line of that list stands.

Four planted faults check that the sign-off can see a slip. Each is a patch under `tests/faults/` that signoff applies to a copy of the project, and each is aimed at a row of one short run, because a fault reruns its row at every corner that the row names.

| Fault | Slip | Caught by |
|---|---|---|
| `replica_load_on_vss` | the replica's dummy sense input has its source on vss, so it conducts whenever the replica bitline is high, and its inverted gate adds to the replica bitline (with it, the model at tt read a replica capacitance of 40.3 fF against 34.3 and an access time of 8.686 ns against 8.639, in `signoff sim signoff/sacram.toml model --corner tt` on a patched copy of commit dd375ca, before the model took its bitline from the tile) | `supply_current` at tt: 159.6 uA in the CI run |
| `sense_inputs_swapped` | the sense amplifier's subcircuit lists `rblb` before `rbl`, so the fifteen schematic columns read inverted | `supply_reads` at tt: 22 bits wrong |
| `seq_skips_down` | the sequencer goes from ACTIVE straight to RET, losing the DOWN cycle | `seq_bench` (Icarus): 423 failed checks |
| `pair_crossed_drains` | the sense amplifier's input-pair halves are strapped to the wrong drains in the drawing | LVS in `signoff/sacram_tile.toml` |

## Running

On a fresh machine with the tools of this one (ngspice, Yosys, Icarus Verilog, OpenROAD with its flow scripts, and the SKY130 kit under `$PDK_ROOT`):

```
bash .ci/run                          # installs pytest, numpy and matplotlib, then runs the test command below
make sim BENCH=pattern CORNER=tt      # the checkerboard on the whole macro at the typical corner
make margins                          # margin runs for the failure model; an hour with MARGIN_JOBS=1
make -j2 characterize                 # the datasheet's setup, hold, energy and cycle runs, not in CI
```

The test command is `make check`. It builds the synthesized sequencer, runs the sequencer through the stock OpenROAD flow (`build/seq_flow/`, about a minute on two threads) and converts the routed netlist to the kit's transistor cells (`build/sacram_seq.spice`, by `scripts/seq_spice_netlist.sh`), types the netlists, draws the tile's GDS (`make layout`, written to `build/layout/`), runs the unit tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The number of runs at once is the smaller of what the memory allows when the check starts and the cores that the process may use (`scripts/jobs.sh`: 3.5 GB a whole-macro run, one run's room kept free, a cgroup memory limit where one is set, `nproc` for the cores, at most seven). `make check` prints the memory, the cores and the choice, and `make check JOBS=N` sets it by hand.

CI was proved on a fresh Python environment with an empty HOME. From the project's root, with `../shared` beside it:

```
python3 -m venv /tmp/fresh
cp "$(python3 -c 'import site; print(site.getsitepackages()[0])')/eda.pth" /tmp/fresh/lib/python3.11/site-packages/
mkdir -p /tmp/clean /tmp/emptyhome && ln -sfn "$(cd ../shared && pwd)" /tmp/clean/shared
git clone . /tmp/clean/sacram && cd /tmp/clean/sacram
PATH=/tmp/fresh/bin:$PATH HOME=/tmp/emptyhome CI=true bash .ci/run
```

On commit 49b89bc this installed pytest, numpy and matplotlib into the new environment, passed 208 unit tests, chose six runs at once, ended both configurations in `SIGNOFF PASS` with every planted fault caught, and exited 0 after 3,881 s.

Every whole-macro deck holds the routed netlist of the sequencer, the one that the flow times, with the clock tree that CTS builds taken out again (doc/failures.md). The synthesized netlist (`build/seq_synth/`) is only read by the gate-level run from every code.

## Cost

Each whole-macro run is one ngspice process on one thread with about 5,000 devices and the extracted tile. During the CI run below the largest ngspice process held 3.23 GB (3,233,032 kB resident, sampled every 20 s from the process list), and with six runs going the machine had 4.7 GB available at the least. `make check` allows 3.5 GB a run and keeps one run's room free, so on this machine (24.6 GB available at the start) it chose six runs at once, and printed so.

| Bench | Runs | Wall minutes a run in the CI run | CPU minutes in all | minutes set |
|---|---|---|---|---|
| pattern | 5 corners and 0.9 V at ss_cold | 18.0 to 23.0 | 121.0 | 60 |
| address | tt | 17.9 | 17.9 | 50 |
| model, with its own access run | 5 corners | 4.7 to 5.2 | 24.2 | 20 |
| access, 0.2 ns step | 5 corners | 4.1 to 4.5 | 21.5 | 20 |
| seq_spice, routed sequencer alone | 5 corners | 3.8 to 4.3 | 20.4 | 20 |
| wakeup | 5 corners | 2.7 to 3.4 | 15.3 | 12 |
| retention | ff_hot | 7.4 | 7.4 | 30 |
| read_margin | 5 corners | 0.7 to 2.7 | 6.1 | 15 |
| supply | tt | 3.3 | 3.3 | 15 |
| write_margin | 1000 samples | | 27.1 | |
| half_select | 1000 samples | | 30.9 | |
| hold_snm | 1000 samples | | 12.7 | |
| sense_offset | 100 samples | | 11.9 | |
| seq_rtl, seq_codes_synth, seq_codes_routed, seq_flow | one run each | under a minute each | | 3 for seq_flow |
| the three planted faults of `signoff/sacram.toml` | a copy each, one supply run at tt for two of them | 209 s of the faults check | | |
| `signoff/sacram_tile.toml` | DRC, LVS, extraction, 5 corners, the layout fault | about 10 s of checks | | |

The times are read from the run folders of the CI run (last file written against the first), so they are wall times with six runs on eight cores, and since each run is one thread they add up to its CPU time: 320 CPU minutes (5.3 CPU hours) for the benches, and about 8 more for `make all` (the flow takes about a minute), the tests and the faults. A machine with two cores would take well over two hours. The spec check took 3,588 s, and the whole CI took 3,881 s (64.7 minutes). The checkerboard waits 16 cycles after reset before its first write, which the routed sequencer needs at 0.9 V, ss_cold (doc/failures.md); the address walk and the access bench wake in six.

We checked `.option klu bypass=1` on the access bench at tt and 1.1 V against KLU alone, with two copies of the access deck that differ only in that option, each run once by `signoff sim`. Both read every bit right. The access time was 6.3949 ns with bypass and 6.3961 ns without, a difference of 1.2 ps, and bypass took 300 s of CPU time against 403 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; `sacram.spice` is the top level; the core, the row decoder and the replica are typed by the Python scripts beside them |
| layout/ | the tile's drawing, a klayout.db script (`make layout`) |
| rtl/ | the wake-up sequencer |
| benches/ | ngspice decks, and the generated stimulus in `benches/stim/` |
| sacram_tools/ | measurements that the benches use (readback, access time, SNM, droop, flips) and the stimulus generator |
| scripts/ | stimulus generator, sequencer synthesis, flow and RTL bench, plots |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the failure log |
| tests/ | unit tests, with their inputs in `tests/cases/` |
