# sacram

sacram is a 256-bit low-voltage SRAM hard macro for the always-on domain of a SKY130 microcontroller. It stores 64 words of 4 bits in 16 rows of 16 differential 12T cells, with a cross-point write and a read port that never touches the storage nodes. The four bits of a word sit four columns apart (4:1 interleave). The periphery runs from `vdd` (1.0 to 1.2 V). In power-down a PMOS header moves the array supply from `vdd` to the retention pin `vret` (0.7 V), a second PMOS switch cuts the supply of the whole periphery but the sequencer and the `q` latches, and a small sequencer brings both back and raises `ready`.

Every block is a hand-sized SPICE subcircuit for ngspice on the SKY130 device models. The wake-up sequencer is SystemVerilog, taken through the stock OpenROAD flow onto sky130_fd_sc_hd at build time, and the macro simulates the flow's routed netlist with each kit cell as Magic extracts the kit's own layout (junction areas and the cell's wiring capacitance) and each routed net loaded with its wire capacitance from the flow's SPEF.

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

Every figure below is from a CI run on a clean clone in a fresh Python environment with an empty HOME (the recipe under Running): commit 9044c0c on two cores (`taskset -c 0,1`, `signoff run -j 2`), commit 5cafc7a on eight cores (`signoff run -j 5`) and commit 1b38df4 on seven (`taskset -c 0-6`, `signoff run -j 5`), unless a row names another run. The first ended both configurations in `SIGNOFF PASS`. The others ended `signoff/sacram_tile.toml` in `SIGNOFF PASS` and `signoff/sacram.toml` in `SIGNOFF OPEN`, because rows stand in `signoff/pending` (below). Between 9044c0c and 5cafc7a the sample benches, the sequencer bench and the access deck were made cheaper (Cost, below), so the figures of those benches moved a little, and the address and data pins got input buffers, the periphery switch a longer channel, and the wake-up bench a new stimulus. Up to 5cafc7a every bench took the sequencer's kit cells from the kit's plain transistor netlists, without junction areas or layout capacitance, and its routed nets without wire loads; from 1b38df4 on each kit cell is extracted from the kit's layout and each routed net carries its wire load, and the sequencer's next-state logic is new (doc/failures.md, Sequencer with its cells' layout capacitance). The tile (rows 0 to 3, columns 0 and 1, with column 0's precharge and sense amplifier) is drawn, and every bench that holds it simulates its capacitance-only extraction, with the rest of the macro as schematics. The Source column says which. Sample rows use the fixed seeds that signoff assigns (200 a corner, 100 for the sense amplifier).

| Row | Limit | 9044c0c | 5cafc7a | 1b38df4 | Worst corner | Source |
|---|---|---|---|---|---|---|
| Checkerboard, whole macro (`function_tt`, `function`) | 0 of 288 bits wrong | 0 at all five corners | 0 at all five corners | 0 at all five corners | | pattern, extracted tile |
| Address walk (`address_tt`) | 0 of 256 bits wrong | 0 | 0 | 0 | tt | address, extracted tile |
| Read access at 1.0 V, words 0, 4, 8 and 12 (rows 0 to 3, column select 0; the far rows and column selects 1 to 3 are not read) (`access_time`) | 20 ns | 13.42 ns (7.48 to 13.42) | 13.40 ns (7.47 to 13.40) | 13.40 ns (7.47 to 13.40) | ss_cold | access, extracted tile, 0.2 ns time step |
| Bitline split when `sae` rises, 1.0 V (`read_margin`, project) | at least 65 mV | 429.5 mV (429.5 to 752.5) | 429.1 mV (429.1 to 753.9) | 429.1 mV (429.1 to 753.9) | fs_hot | read_margin, extracted tile |
| Extra `q` transitions (`q_transitions`, `q_transitions_pattern`, project) | 0 | 0 at all five corners | 0 at all five corners | 0 at all five corners | | access and pattern, extracted tile |
| Hold SNM at 0.7 V, mean minus 4 sigma (`hold_snm_4sigma_mv`) | at least 60 mV | 140.5 mV (155.3 mean, 3.7 sigma) | 140.5 mV (155.3 mean, 3.7 sigma) | 140.5 mV (155.3 mean, 3.7 sigma) | sf_cold | hold_snm, schematic cell |
| Write margin at 1.0 V, mean minus 4 sigma (`write_margin_4sigma_mv`) | at least 100 mV | 146.6 mV (204.9 mean, 14.6 sigma) | 146.6 mV (204.9 mean, 14.6 sigma) | 146.6 mV (204.9 mean, 14.6 sigma) | fs_hot | write_margin, extracted tile |
| Write margin of the tile alone, nominal (`tile_write_margin`) | at least 100 mV | 212.2 mV (fs_hot; 212.2 to 440.7 over the five corners) | 212.2 mV (fs_hot; 212.2 to 440.7) | 212.2 mV (fs_hot; 212.2 to 440.7) | | write_margin in `signoff/sacram_tile.toml`, extracted tile |
| Half-select droop, every seed (`half_select_droop`) | 50 mV | 18.0 mV | 18.0 mV | 18.0 mV | sf_cold | half_select, schematic row |
| Array retention current at 0.7 V (`retention_current`) | 1 uA | 0.002 uA | 0.003 uA | 0.003 uA | ff_hot | retention, extracted tile |
| Cells flipped by a power-down and wake-up (`retention_data`) | 0 | 0 of 256 | 0 of 256 | 0 of 256 | ff_hot | retention, extracted tile |
| Whole macro in retention, clock running at 25 MHz (`standby_current`, project; bus pins and their sources from 5cafc7a) | 5 uA | 2.27 uA (0.88 uA with the clock stopped) | 1.58 uA, worst of the bus low, high and alternate, pin sources counted | 3.77 uA, the same states | ff_hot | retention, extracted tile |
| Whole macro in retention, clock stopped, stretch (`standby_stopped`, project) | 0.5 uA | 0.88 uA, printed | 0.172 uA | 0.172 uA | ff_hot | retention, extracted tile |
| Wake-up, `pd` falling to first correct read (`wakeup_time`) | 200 ns | 172.9 ns | 172.8 ns, from the operating point in retention | 173.1 ns | ss_cold | wakeup, extracted tile, routed sequencer |
| Reads accepted after a wake-up that returned a wrong word (`wakeup_wrong_reads`, project) | 0 | 0 at all five corners, 7 accepted reads each | the same | 0 at all five corners, 7 accepted reads each | | wakeup, extracted tile |
| Words changed by a write pending through a wake-up (`wakeup_pending_write`, project) | 0 | not run | 0 at all five corners | 0 at all five corners | | wakeup, extracted tile |
| Supply current, reads and writes at 10 MHz, 1.1 V (`supply_current`) | 20 uA | 18.28 uA | 17.80 uA | 18.68 uA | tt | supply, extracted tile |
| Model against transistors, access at 1.0 V (`model_access`) | 15% | 4.6 to 5.8% | 4.5 to 5.9% | 4.5 to 5.9% | sf_cold | model against the access deck, extracted tile |
| Sequencer bench and reset test (`seq_bench`, `seq_reset`) | 0 | 0 failures, 0 unknown outputs | the same | the same | | seq_rtl, RTL in Icarus |
| Sequencer codes that hang or step off the table (`seq_codes_synth`, `seq_codes_routed`, project) | 0 | 0 of 512 in both netlists | the same | the same | | gate-level run in Icarus |
| Sequencer flow (`seq_routing`, `seq_antenna`, `seq_setup`, `seq_hold`, and `seq_delay_cells`, project) | 0, 0, at least 0, at least 0, 0 | 0, 0, 26.44 ns, 0.20 ns, 0 | the same | 0, 0, 22.39 ns, 0.19 ns, 0 | | seq_flow, routed netlist |
| Routed sequencer in transistors at 1.0 V against the RTL (`seq_spice_outputs`, project, pending) | 0 edges | 0 of 254 at all five corners, 0.5 ns step | 0 of 254 at all five corners, 0.5 ns step | 91 at ss_cold and 132 at sf_cold, 0 at the other three | sf_cold | seq_spice, routed netlist |
| Routed sequencer in transistors at 0.95 V (`seq_spice_outputs_margin`, project, pending) | 0 edges | not run | 132 at ss_cold and 135 at sf_cold, 0 at the other three | 162 at ss_cold and at sf_cold, 0 at the other three | ss_cold | seq_spice, routed netlist |
| The same at 0.9 V, stretch (`seq_spice_outputs_floor`, project) | 0 edges | not run | 162 at ss_cold and at sf_cold, 0 at the other three | 162 at ss_cold and at sf_cold, 12 at tt, 0 at ff_hot and fs_hot | ss_cold | seq_spice, routed netlist |
| Routed sequencer in transistors reaches ACTIVE on the state table's edge and holds it, 25 MHz, 1.0 V (`seq_wake_active`, project, pending) | 0 of 4 `settle` codes | not run | not run | 4 at ss_cold and at sf_cold, 0 at the other three | ss_cold | seq_wake, routed netlist |
| Tile DRC, LVS, extraction | 0 errors, match | 0 errors in both decks, match, 612.1 um2 | the same | the same | | `signoff/sacram_tile.toml` |
| Sense-amplifier offset mean (`sense_offset_mean`, project) | within 5 mV | -0.19 mV | -0.19 mV | -0.19 mV | tt | sense_offset, extracted tile |
| Sense-amplifier offset sigma, stretch (`sense_offset`) | 10 mV | 7.67 mV | 7.67 mV | 7.67 mV | tt | sense_offset, extracted tile |
| Checkerboard at 0.9 V, stretch (`function_0v9`) | 0 | 0 of 288 | 0 of 288 | 144 of 288, the sequencer failing at 0.9 V | ss_cold | pattern, extracted tile |
| CI on two cores (`ci_two_cores`, project, pending) | 100 minutes | 150.5 minutes | not run on two cores; 60.9 minutes and 16,845 CPU-seconds on eight cores | not run on two cores; 100.7 minutes and 28,589 CPU-seconds on seven cores | | `.ci/run` under `taskset -c 0,1` |

From 1b38df4 on, the benches that hold the routed sequencer simulate its kit cells as extracted from their layout, so the rows that rest on the sequencer (the wake-up, the retention current with the clock running, the sequencer's own rows and the checkerboard at 0.9 V) are not comparable with the earlier columns. The sequencer rows at 1.0 V and the wake-up row `seq_wake_active` fail at ss_cold and sf_cold and stand in `signoff/pending` with three recorded attempts (doc/failures.md); the specification's `wakeup_time` is met at 173.1 ns.

The wake-up run also prints the peak current into the periphery as its switch closes: 0.45 mA at ss_cold, 0.82 at fs_hot, 1.37 at sf_cold, 1.41 at tt and 2.56 mA at ff_hot in the first two runs, and 0.29, 0.50, 0.92, 0.97 and 1.73 mA in the run of 5cafc7a. That run's bench still summed only two of the switch's three identical fingers, so the peak there is 1.5 times the printed value (0.43 mA at ss_cold to 2.60 mA at ff_hot), about what it was with the earlier switch. The bench now sums all three, and the run of 1b38df4 read 0.46 mA at ss_cold, 0.73 at fs_hot, 1.38 at sf_cold, 1.51 at tt and 2.60 mA at ff_hot. The access time at 1.0 V rose from 8.88 to 9.38 ns at tt and from 11.79 to 13.42 ns at ss_cold against the previous landing, because the `q` latches that stay on in retention now pull up through regular-threshold devices (doc/failures.md).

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
| settle[1:0] | in | static; the sequencer waits `settle`+1 cycles after the header closes; at 1.0 V `settle` 1 to 3 fail at ss_cold and 2 at sf_cold (datasheet, Operating conditions) |
| rst_n | in | reset, active low, asynchronous assertion, released through two flip-flops; puts the array in retention |
| ready | out | 1 while accesses are accepted |
| vdd | supply | periphery, and the array when active |
| vret | supply | array in retention, 0.7 V |
| vss | ground | |

An access is accepted on a rising edge where `ready` was 1 before it. Accesses presented while `ready` is 0 are ignored and `q` holds.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. There are two configurations. `signoff/sacram.toml` is of kind models and holds every row of the specification and of the project. The drawn tile (rows 0 to 3, columns 0 and 1, with column 0's precharge and sense amplifier) has its `layout` key there, so every bench that holds the tile simulates its capacitance-only extraction, and the rest of the array is schematic with wire loads estimated from the drawn pitch. Each kit cell of the routed sequencer and of the benches' drivers and loads is listed there with `parasitics = "c"`, so every bench simulates it as extracted from the kit's layout. `signoff/sacram_tile.toml` is of kind analog and signs off the tile alone: DRC in KLayout's deck and Magic's, LVS, extraction and the locked row `tile_write_margin`, with the planted layout fault. Every item still open stands in `signoff/pending` with its reason, and CI prints that list after the run. No release is cut while any line of that list stands.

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

The test command is `make check`. It builds the synthesized sequencer, runs the sequencer through the stock OpenROAD flow (`build/seq_flow/`, about a minute on two threads) and converts the routed netlist to a SPICE subcircuit of kit cells with the wire load of each routed net (`build/sacram_seq.spice`, by `scripts/seq_spice_netlist.sh`, which refuses a kit cell that `signoff/sacram.toml` does not list for extraction), types the netlists, draws the tile's GDS (`make layout`, written to `build/layout/`), runs the unit tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The number of runs at once is the smaller of what the memory allows when the check starts and the cores that the process may use (`scripts/jobs.sh`: 3.5 GB a whole-macro run, one run's room kept free, a cgroup memory limit where one is set, `nproc` for the cores, at most seven). `make check` prints the memory, the cores and the choice, and `make check JOBS=N` sets it by hand.

CI was proved on a fresh Python environment with an empty HOME. From the project's root, with `../shared` beside it:

```
python3 -m venv /tmp/fresh
cp "$(python3 -c 'import site; print(site.getsitepackages()[0])')/eda.pth" /tmp/fresh/lib/python3.11/site-packages/
mkdir -p /tmp/clean /tmp/emptyhome && ln -sfn "$(cd ../shared && pwd)" /tmp/clean/shared
git clone . /tmp/clean/sacram && cd /tmp/clean/sacram
PATH=/tmp/fresh/bin:$PATH HOME=/tmp/emptyhome CI=true bash .ci/run
```

On commit 49b89bc this installed pytest, numpy and matplotlib into the new environment, passed 208 unit tests, chose six runs at once, ended both configurations in `SIGNOFF PASS` with every planted fault caught, and exited 0 after 3,881 s. On commit 9044c0c, limited to two cores with `taskset -c 0,1`, the same recipe passed 222 unit tests, chose two runs at once and ended both configurations in `SIGNOFF PASS` after 150.5 minutes, which is over the 100 minutes that a two-core machine allows (Cost, Two cores). On commit 1b38df4, limited to seven cores with `taskset -c 0-6`, it passed 284 unit tests, chose five runs at once, ended `signoff/sacram.toml` in `SIGNOFF OPEN` with only the rows of `signoff/pending` failing and every planted fault caught, ended `signoff/sacram_tile.toml` in `SIGNOFF PASS`, and exited 0 after 6,044 s (100.7 minutes). On commit 42f0da8, whose circuits and benches are those of 1b38df4, the same recipe under `taskset -c 0-6` ended the same way and exited 0 after 5,110 s (85.2 minutes).

Every whole-macro deck holds the routed netlist of the sequencer, the one that the flow times, with the clock tree that CTS builds taken out again (doc/failures.md). The synthesized netlist (`build/seq_synth/`) is only read by the gate-level run from every code.

## Cost

Each whole-macro run is one ngspice process on one thread with about 5,000 transistors and the extracted tile, and holds about 3.2 GB. `make check` allows 3.5 GB a run, keeps one run's room free and runs no more at once than the cores that it may use.

### Where a run spends its time

We ran each whole-macro bench once at tt with ngspice's `rusage all` printed at its end, on the benches of commit c10ae91 (`python3 scripts/cost_profile.py prepare` writes a copy of the configuration under `build/profile/` whose decks print it, `signoff sim build/profile/sacram.toml BENCH --corner tt` runs it, and `python3 scripts/cost_profile.py table` reads the logs). The access and model decks run at 1.0 V, since their rows set it. At times up to eleven runs shared the eight cores, and ngspice's own times are wall times, so they read high, the counts exact.

| Bench | ngspice s | time points accepted | rejected | Newton iterations | iterations a point | load s | load ms an iteration | factor s | solve s | expansion s |
|---|---|---|---|---|---|---|---|---|---|---|
| pattern | 1374 | 13876 | 2781 | 81281 | 4.88 | 944 | 11.6 | 220 | 41 | 14.3 |
| address | 1206 | 12001 | 2442 | 71648 | 4.96 | 827 | 11.5 | 194 | 37 | 18.2 |
| access | 281 | 4100 | 38 | 14807 | 3.58 | 174 | 11.7 | 39 | 7 | 19.7 |
| model | 290 | 4100 | 38 | 14807 | 3.58 | 183 | 12.3 | 42 | 8 | 17.0 |
| wakeup | 199 | 2043 | 233 | 10755 | 4.73 | 118 | 10.9 | 29 | 5 | 21.2 |
| retention | 564 | 5126 | 140 | 20283 | 3.85 | 243 | 12.0 | 57 | 11 | 19.7 |
| supply | 212 | 2384 | 257 | 11830 | 4.48 | 130 | 11.0 | 30 | 6 | 16.7 |
| seq_spice | 285 | 54521 | 0 | 185671 | 3.41 | 196 | 1.1 | 48 | 20 | 1.0 |

Every whole-macro run solves 27,697 equations. About 25,000 of them are nodes inside the transistors, because each kit device brings its own source and drain resistance and a body-resistance network (`rbodymod = 1`). One Newton iteration loads the 5,000 transistors in 11 to 12 ms whatever the bench, and factoring adds a quarter of that. `bypass` saves only a fifth of the load (12.1 against 15.2 ms an iteration on the access deck with a 2 ns limit), because every transistor is evaluated again at the first iteration of each time point. The netlist takes 14 to 21 s to expand before the first step, since each kit transistor carries its own copy of its model. So a run costs its time points times about five iterations times 12 ms, and the benches differ only in how many points they take.

- pattern and address take about 100 points and 490 iterations for each 40 ns cycle. Of the 89 accepted points of an access cycle of the checkerboard at tt, 14 cluster at each clock edge, where the clock and the inputs set breakpoints and the step starts again from about 15 ps, 49 fall in the rest of the first half, where the access runs, and 12 in the idle second half, where the 2 ns limit rules. One point in six is rejected for its truncation error. None fails to converge, since `itl4=25` left every count unchanged. The checkerboard's 163 cycles and the walk's 137 set their cost.
- access and the model's access run are the same deck at the same corners. The 0.2 ns step limit sets 3,800 of their 4,138 points, at 3.6 iterations a point.
- wakeup takes 69 points a cycle over 33 cycles, and supply 110 points for each 100 ns cycle over 24.
- retention takes 52 points a cycle over 98 cycles and a stopped one of 1 us, since the periphery is off for most of it. The run at tt above printed no current, because its stopped-clock window does not settle at tt, which is known (doc/failures.md). CI runs it at ff_hot only.
- seq_spice is small (2,814 equations, 1.1 ms an iteration), but its 0.2 ns limit alone set 50,900 of its 54,521 points over 10.18 us of mostly idle clock.
- Saved nodes cost nothing that shows: the decks save the clock, `q` and a few supplies.

### Levers, each on a paired run

Each lever was run before and after at one corner with the same seeds, by `signoff sim` on the configuration before and after (the whole-macro benches through the profile copy, each run in an `--out` folder of its own), timed with `/usr/bin/time -v` (user plus system, with other runs sharing the machine).

| Lever | Bench, corner | Before | After | CPU s before, after |
|---|---|---|---|---|
| Words preloaded by initial conditions, no writes and no trailing cycle (19 periods to 14) | access, tt, 1.0 V | 0 bits wrong, 0 extra `q` transitions, 9.3840 ns; 4,138 points, 14,807 iterations | 0, 0, 9.3826 ns; 3,049 points, 10,833 iterations | 284, 207 |
| The same deck in the model | model, tt, 1.0 V | model 8.9107 ns, transistors 9.3840 ns, error 5.043% | 8.9107, 9.3826, 5.029% | 327, 241 |
| Step limit 0.2 to 0.5 ns | seq_spice, tt, 1.0 V | 0 of 254 edges wrong; 54,521 points, 185,671 iterations | 0 of 254; 24,805 points, 98,829 iterations | 287, about 145 |
| No trailing idle cycle | pattern, tt | 288 bits checked, 0 wrong, 0 extra `q` transitions; 13,876 and 2,781 rejected points, 81,281 iterations | 288, 0, 0; 13,822 and 2,779 rejected, 81,054 iterations | 1,374, 1,347 (ngspice's wall time, since the signoff run held the 0.9 V run too) |
| No trailing idle cycle | address, tt | 256 bits checked, 0 wrong, 0 extra `q` transitions; 12,001 and 2,442 rejected points, 71,648 iterations | 256, 0, 0; 11,947 and 2,440 rejected, 71,421 iterations | 1,177, 1,176 |
| 10 ns step limit and bypass on the 1 mV/ns ramps | write_margin, tt, 1.0 V, 200 seeds | margin mean 333.199, sigma 12.747, min 299.022 mV | 332.492, 12.689, 298.360 mV | 306, 148 |
| Eight bisection steps of 3.2 ns at 20 ps, the split set by `alter` | sense_offset, tt, 100 seeds | offset mean -0.208, sigma 7.669 mV | -0.187, 7.668 mV | 794, 234 |
| 5 mV sweep step | hold_snm, tt, 200 seeds | SNM mean 222.902, sigma 3.708, min 213.160 mV | 222.576, 3.681, 212.520 mV | 173, 148 |
| Run ends at 20 ns, after the droop window | half_select, tt, 200 seeds | droop mean 13.037, sigma 0.489, max 14.310 mV | the same on every seed | 416, 428 |
| 1 ns edges and a 10 ns step limit (commit 5c4313e) | pattern, tt | 288 bits checked, 0 wrong, 0 extra `q` transitions; 13,822 and 2,779 rejected points, 81,054 iterations | 288, 0, 0; 11,724 and 2,770 rejected, 74,325 iterations | 1,347, 1,117 (ngspice's wall times, with other runs on the machine) |
| The same | pattern, tt, 0.9 V | 288, 0, 0; 11,569 and 2,293 rejected, 72,968 iterations | 288, 0, 0; 9,873 and 2,269 rejected, 67,764 iterations | 1,282, 1,000 (wall) |
| The same | address, tt | 256 bits checked, 0 wrong, 0 extra `q` transitions; 11,947 and 2,440 rejected, 71,421 iterations | 256, 0, 0; 10,215 and 2,391 rejected, 65,645 iterations | 1,171, 970 (wall) |
| Reset cycles of 10 ns, since the run starts from the operating point in reset (13 periods of 40 ns to 11 and two of 10 ns) | access, tt, 1.0 V | 0 bits wrong, 0 extra `q` transitions, 9.3826 ns; 3,020 and 29 rejected points, 10,833 iterations | 0, 0, 9.3826 ns; 2,720 and 29 rejected, 9,933 iterations | 213, 176 (wall) |
| The same deck in the model | model, tt, 1.0 V | model 8.9107 ns, transistors 9.3826 ns, error 5.029% | 8.9107, 9.3826, 5.029% | 241, 220 |
| Wake-up from the retention operating point: initial conditions on the true node of each cell and `q` latch alone (520 to 260) | wakeup, ss_cold | 172.761 ns, 7 reads accepted, 0 wrong, 0 pending-write errors; operating point 117 s of 260 s analysis | the same figures (one printed bitline level 0.19 to 0.20 mV); 85 s of 227 s | 271, 238 |

The sequencer bench at 0.5 ns also read 0 wrong edges at the other four corners (721 s of CPU for all five). A 2 ns limit read 0 at tt in 84 s but 4 of 254 wrong at sf_cold, so it was not taken (doc/failures.md). The write margin's ramps stay at 1 mV/ns, because the flip level depends on the ramp rate (412 mV at 0.1 mV/ns, 346 mV at 1 mV/ns and 249 mV at 10 mV/ns, writing 0 at tt, seed 1), and a DC sweep cannot stand in for them: under signoff's HSPICE compatibility every sweep point is solved afresh and the cell does not keep its state. The half-select run's saving is lost in the machine's load, and its loading of some 400 transistor instances (1.2 to 1.6 s of a 2 s run) is what it costs.

Solver settings were tried on the access deck, each once, on a copy of the deck that signoff wrote for the access bench at tt and 1.0 V on commit c10ae91 (the stimulus with its four writes), run by ngspice with signoff's start-up file. None was taken, because each one that saved time moved the access time by more than a tenth of its margin to the model's 15% row (about 0.1 ns) or read a wrong bit.

| Setting | Points accepted, rejected | Iterations | Access time |
|---|---|---|---|
| 0.2 ns step limit, as the bench | 4,100, 38 | 14,807 | 9.384 ns |
| 0.5 ns limit | 2,064, 147 | 9,120 | 9.700 ns |
| 1 ns limit | 1,482, 170 | 7,650 | 9.727 ns |
| 2 ns limit | 1,231, 172 | 6,952 | 9.724 ns |
| 10 ns limit | 1,104, 173 | 6,626 | 9.736 ns |
| 2 ns, without bypass | 1,222, 164 | 6,724 | 9.724 ns |
| 2 ns, `itl4=25` | 1,231, 172 | 6,952 | 9.724 ns |
| 2 ns, `abstol=1e-10 vntol=1e-5` | 1,236, 179 | 6,962 | 9.726 ns |
| 2 ns, `abstol=1e-8 vntol=1e-4` | 1,177, 140 | 6,165 | 9.533 ns |
| 2 ns, `method=gear` | 1,668, 381 | 9,166 | 9.554 ns |
| 2 ns, `reltol=2e-3` | 985, 80 | 5,451 | 10.929 ns |
| 2 ns, `trtol=14` | 984, 77 | 5,596 | 11.143 ns |
| 2 ns, `reltol=5e-3` | 825, 17 | 4,626 | 11.569 ns |
| 5 ns, `reltol=3e-3` | 785, 55 | 5,200 | 11.629 ns |
| 5 ns, `reltol=5e-3` | 710, 36 | 4,957 | a bit read wrong |
| 2 ns, sources as B-source tables without breakpoints | 444, 47 | 4,170 | bits read wrong |

The access time still moves between the 0.5 and 0.2 ns limits, so the bench keeps 0.2 ns, and the checkerboard and the address walk keep ngspice's default tolerances. The time points and iterations that a cycle needs are set by the accuracy of the read path, and the cycles are set by the specification.

### Edges and step limit of the long runs

On the checkerboard at tt a write cycle took about 84 accepted points and a read cycle 95. About 11 of them sat at the falling clock edge, where the inputs move too, and 10 at the rising edge, because after each breakpoint ngspice starts again from a tenth of the distance to the next one, and a 0.15 ns edge makes that 15 ps. The low half of the clock took about 15 more under the 2 ns limit. So the edges and the limit were tried on a copy of the deck that signoff wrote for the checkerboard at tt on commit 9044c0c, cut to its first 42 cycles (the 18 of the wake-up, 12 writes and their 12 reads), each variant once by ngspice with signoff's start-up file, six at once on the eight cores. The access time is the mean of the 36 `q` edges of the 12 reads, from the clock's crossing.

| Variant | CPU s | Points accepted, rejected | Iterations | Bits wrong of 48, extra `q` transitions | Access, ns |
|---|---|---|---|---|---|
| 0.15 ns edges, 2 ns limit, as before | 265 | 3,077, 493 | 16,948 | 0, 0 | 6.68 to 7.09 |
| 10 ns limit | 258 | 2,765, 520 | 16,202 | 0, 0 | |
| 0.5 ns edges | 251 | 2,887, 476 | 16,157 | 0, 0 | |
| 1 ns edges | 251 | 2,777, 524 | 15,957 | 0, 0 | |
| 0.5 ns edges, 10 ns limit | 248 | 2,607, 487 | 15,785 | 0, 0 | |
| 1 ns edges, 10 ns limit, taken | 232 | 2,466, 534 | 15,173 | 0, 0 | 6.93 to 7.34 |
| 2 ns edges, 10 ns limit | 226 | 2,304, 546 | 15,175 | 0, 0 | 7.19 to 7.63 |
| 1 ns edges, 40 ns limit | 240 | 2,477, 523 | 15,823 | 0, 0 | |
| 1 ns edges, 10 ns limit, `reltol=2e-3` | 183 | 1,822, 267 | 12,144 | 0, 0 | 7.52 to 7.95 |
| 1 ns edges, 10 ns limit, `method=gear` | 325 | 3,614, 1,204 | 22,477 | 0, 0 | 6.80 to 7.18 |

The checkerboard and the address walk now take 1 ns edges and a 10 ns limit, 12.5% less CPU on this piece. A 1 ns edge is still a real edge at 25 MHz, and these two benches judge only bits and `q` transitions, for which the read path's 0.25 ns more has no bearing. The access and model decks keep 0.15 ns edges, since their figure is the access time. The 2 ns edge saved 2.5% more for another 0.3 ns on the read path, and was not taken. `reltol=2e-3` saved a further 21% and read no bit wrong, but moved the read path by 0.6 ns more, so it is not used, for the same reason as on the access deck: the checkerboard is the macro's main function at every corner, and we keep its solution as accurate as the access bench's. Gear integration took more points, as on the access deck.

With 1 ns edges and the 10 ns limit, the two clock edges of a cycle took about 6 points in place of 21, and the low half of the clock still about 15. About 50 points of a read cycle fall in the 10 ns after the rising edge, where the wordline, the bitlines, the sense amplifier and `q` move in turn, and they are set by the read itself.

### CI before and after

The table gives each bench's minutes in the CI runs of commit 49b89bc (eight cores, six runs at once), commit 9044c0c (two cores, two runs at once), commit 5cafc7a (eight cores, five runs at once) and commit 1b38df4 (seven cores, five runs at once), read from the run folders as the time from a run's deck to its last file. Each run is one thread, so these add up to its CPU time, with the load of the other runs in it. The run of 5cafc7a holds rows that the first two did not: the sequencer at 0.95 and 0.9 V (ten more runs), the wake-up with a write pending, and retention with the bus in three states. The run of 1b38df4 adds the sequencer's wake-up bench (`seq_wake`), and every bench in it that holds the routed sequencer simulates its kit cells as extracted, with wire loads on its nets.

| Bench | Runs in 1b38df4 | 49b89bc, minutes | 9044c0c, minutes | 5cafc7a, minutes | 1b38df4, minutes | 1b38df4, a run |
|---|---|---|---|---|---|---|
| pattern | 5 corners and 0.9 V at ss_cold | 121.0 | 134.9 | 108.0 | 146.1 | 25.9 to 29.7, and 6.2 at 0.9 V |
| address | tt | 17.9 | 17.6 | 16.2 | 24.0 | 24.0 |
| model, with its own access run | 5 corners | 24.2 | 21.5 | 17.2 | 34.8 | 5.0 to 10.9 |
| access, 0.2 ns step | 5 corners | 21.5 | 20.5 | 15.3 | 30.4 | 4.4 to 8.4 |
| seq_spice | 5 corners at 1.0, 0.95 and 0.9 V | 20.4 | 10.4 | 30.4 (10.0 at 1.0 V) | 74.3 | 3.5 to 6.1 |
| seq_wake | 5 corners | | | | 9.1 | 1.3 to 2.2 |
| wakeup, bypass off from 1b38df4 | 5 corners | 15.3 | 14.3 | 19.5 | 49.8 | 8.7 to 10.8 |
| retention | ff_hot | 7.4 | 8.0 | 10.4 | 22.4 | 22.4 |
| read_margin | 5 corners | 6.1 | 5.4 | 5.6 | 9.7 | 1.2 to 4.1 |
| supply | tt | 3.3 | 3.5 | 3.1 | 4.2 | 4.2 |
| write_margin | 1000 samples | 27.1 | 11.1 | 9.6 | 12.8 | |
| half_select | 1000 samples | 30.9 | 29.2 | 25.0 | 30.7 | |
| hold_snm | 1000 samples | 12.7 | 9.5 | 8.2 | 10.8 | |
| sense_offset | 100 samples | 11.9 | 3.2 | 2.9 | 3.6 | |
| the three planted faults | a copy each, one supply run at tt for two of them | 3.5 | 3.1 | 3.5 | 5.1 | |
| all benches | | 320 | 289 | 275 | 468 | |

The checkerboard's runs took 15.6 to 19.5 minutes in the run of 5cafc7a, against 18.0 to 23.0 in that of 49b89bc, also on eight cores, and the address walk, the access bench and the model moved by about as much, in line with the paired runs above. In the run of 1b38df4 the same runs took 25.9 to 29.7 minutes, and the whole-macro benches took 35% (the checkerboard) to 115% (retention) longer than in that of 5cafc7a, the sequencer's runs 144% longer, and the sample benches, which hold no sequencer, 23 to 33% longer, so part of the rise is the machine's load. No paired run has split the rest between the extracted cells, the wire loads and the new next-state logic, so it stands here as measured.

### Two cores

The last two-core run was `.ci/run` by the fresh-machine recipe (README, Running) on a clean clone of commit 9044c0c, limited to two cores and timed:

```
PATH=/tmp/fresh/bin:$PATH HOME=/tmp/emptyhome CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run
```

It installed pytest, numpy and matplotlib into the new environment, passed 222 unit tests, chose two runs at once (17.9 GB available, 2 cores), ended both configurations in `SIGNOFF PASS` with every planted fault caught, and exited 0. It took 9,029 s (150.5 minutes) of wall time and 17,835 s of CPU (17,354.6 user and 480.4 system, 4.95 CPU hours), and its largest process held 3,254,924 kB. The spec check of `signoff/sacram.toml` took 8,755 s. signoff started the benches in the order of the rows, the locked rows first, so the two cores stayed busy to the end and the order costs little.

The CI run of commit 5cafc7a used the same recipe without `taskset`, on the eight cores, because a two-core run takes longer than the session that made these changes had left. It passed 258 unit tests, chose five runs at once (21.1 GB available, 8 cores), ended `signoff/sacram_tile.toml` in `SIGNOFF PASS` and `signoff/sacram.toml` in `SIGNOFF OPEN` (only the pending sequencer row at 0.95 V failed), caught every planted fault, and exited 0. It took 3,654 s (60.9 minutes) of wall time and 16,845 s of CPU (16,361.3 user and 484.0 system, 4.68 CPU hours), and its largest process held 3,303,276 kB. The spec check took 3,352 s. Two cores cannot do that CPU time in less than 140 minutes, which is an estimate and not a run.

The CI run of commit 1b38df4 used the same recipe under `taskset -c 0-6`, seven cores, since a two-core run takes longer than the session that made these changes had left. It took 6,044 s (100.7 minutes) of wall time and 28,589 s of CPU (27,979.1 user and 609.8 system), and its largest process held 3,333,516 kB. The spec check took 5,628 s. Two cores cannot do that CPU time in less than 238 minutes, which is an estimate and not a run. The CI run of commit 42f0da8, same recipe and cores, took 5,110 s of wall time and 28,707 s of CPU (28,061.4 user and 645.3 system), its largest process held 3,333,144 kB, and its spec check took 4,733 s; on two cores that is at least 239 minutes, also an estimate.

So CI on two cores is still over the 100 minutes and over the landing's 120, and the item stands in `signoff/pending`. The cuts of both rounds took the benches from 320 to 275 minutes while ten sequencer runs and two longer benches were added. What is left is set by the spec's own runs: the checkerboard and the address walk, 124 minutes together, take about 75 time points and five Newton iterations a clocked cycle at the tolerances that the read path needs, and the sample benches' 3,100 runs 46 minutes, of which the half-select runs spend most in loading their netlists.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; `sacram.spice` is the top level; the core, the row decoder and the replica are typed by the Python scripts beside them |
| flow/ | the sequencer's flow configuration, its constraints and the kit cells that it may not use (`dont_use.txt`) |
| layout/ | the tile's drawing, a klayout.db script (`make layout`) |
| rtl/ | the wake-up sequencer |
| benches/ | ngspice decks, and the generated stimulus in `benches/stim/` |
| sacram_tools/ | measurements that the benches use (readback, access time, SNM, droop, flips, standby, wake-up) and the stimulus generator; `cell_floor.py` runs each kit cell that the sequencer's flow may pick in transistors at one corner and supply |
| scripts/ | stimulus generator, sequencer synthesis, flow and RTL bench, plots |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the failure log |
| tests/ | unit tests, with their inputs in `tests/cases/` |
